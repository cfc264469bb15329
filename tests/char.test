# char.test -- known answers for scripts/char.tcl, the range characterization's measurements: the
# words to discard after en (analysis, and benches/model_startup.sv in Icarus), the settled-word check,
# the sensitivity to I_ref, the noise terms' densities, the figures read from a log and the mismatch
# run's table.
# Missing iverilog or vvp is an error, so the Icarus tests fail rather than skip.

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::scripts char.tcl]
namespace import support::near

proc err {script} { expr {[catch {uplevel 1 $script}] == 1} }

# ---- discard: words whose window reaches a bit at or before edge `bad` ----------------------------
# The word read at edge r holds bits r - 2R - 1 to r - 3; with R = 1000 and bad = 67 the words read at
# edges up to 2068 are off: three when the first is read at edge 68 or before, two from edge 69.
test char-1.1 {discard: three words when the first word after en comes within the bad bits} {
    list [char::discard 1 67] [char::discard 68 67] [char::discard 69 67] [char::discard 1000 67]
} {3 3 2 2}

test char-1.2 {discard: no bad bit still drops the words reaching before en} {
    list [char::discard 1 0] [char::discard 2 0] [char::discard 1000 0]
} {3 2 2}

test char-1.3 {discard: a small ratio} {
    list [char::discard 1 5 10] [char::discard 6 5 10] [char::discard 7 5 10] [char::discard 10 5 10]
} {3 3 2 2}

test char-1.4 {discard: bad arguments are errors} {
    list [err {char::discard 0 67}] [err {char::discard 1001 67}] [err {char::discard 1 -1}] [err {char::discard x 67}]
} {1 1 1 1}

# ---- unsettled: words before the first from which all lie in the settled band -------------------
test char-2.1 {unsettled: the band from the tail, in either order} {
    list [char::unsettled {0 100 500000 500010 500005 500000 500003} 4 0] \
        [char::unsettled {0 100 500000 500010 500000 500003 500005} 4 0] \
        [char::unsettled {0 100 500011 500010 500005 500000 500003} 4 0]
} {2 2 3}

test char-2.2 {unsettled: the tolerance widens the band on both sides} {
    list [char::unsettled {0 499100 500000 501900 500000} 3 1000] \
        [char::unsettled {0 498900 500000 502100 500000} 3 1000] \
        [char::unsettled {500000 500000 500000} 1 0]
} {1 2 0}

test char-2.3 {unsettled: fewer than two settled words is an error} {
    err {char::unsettled {1 2 3} 3 0}
} 1

# ---- sensitivity --------------------------------------------------------------------------------
test char-3.1 {sensitivity: % per unit from three points} {
    list [near [char::sensitivity 4.5 95.0 5.0 100.0 5.5 105.0] 10.0] \
        [near [char::sensitivity 4.5 105.0 5.0 100.0 5.5 95.0] -10.0] \
        [near [char::sensitivity 1.0 2.0 2.0 4.0 5.0 8.0] 37.5]
} {1 1 1}

test char-3.2 {sensitivity: points out of order or a zero nominal are errors} {
    list [err {char::sensitivity 5.5 1 5.0 1 4.5 1}] [err {char::sensitivity 4.5 1 6.0 1 5.5 1}] \
        [err {char::sensitivity 4.5 1 5.0 0 5.5 1}]
} {1 1 1}

# ---- noisedensity -------------------------------------------------------------------------------
# The flicker terms' band power over 1 Hz to 250 Hz is their term's n^2, the jitter term's likewise over
# 249 Hz, and the quantization density integrates to the noise deck's (1/12)(pi^2/3)/OSR^3/(dd/dv)^2.
test char-4.1 {noisedensity: each term's density integrates to its term over the band} {
    set pi [expr {acos(-1.0)}]
    set n_st 2.0e-6; set n_ir 1.0e-6; set n_jt 0.5e-6; set f0 480e3; set kd1 7.5
    set sst 0.0; set sir 0.0; set sjt 0.0; set sq 0.0
    # midpoint sums: log-spaced for the 1/f terms, linear for the others
    set m 20000
    for {set i 0} {$i < $m} {incr i} {
        set fl [expr {pow(250.0, ($i + 0.5) / $m)}]
        set df [expr {pow(250.0, ($i + 1.0) / $m) - pow(250.0, double($i) / $m)}]
        set d [char::noisedensity $fl 0.0 $n_st $n_ir $n_jt $f0 $kd1]
        set sst [expr {$sst + [dict get $d starving] ** 2 * $df}]
        set sir [expr {$sir + [dict get $d iref] ** 2 * $df}]
        set f [expr {1.0 + 249.0 * ($i + 0.5) / $m}]
        set d [char::noisedensity $f 0.0 $n_st $n_ir $n_jt $f0 $kd1]
        set sjt [expr {$sjt + [dict get $d jitter] ** 2 * 249.0 / $m}]
        set f [expr {250.0 * ($i + 0.5) / $m}]
        set d [char::noisedensity $f 0.0 $n_st $n_ir $n_jt $f0 $kd1]
        set sq [expr {$sq + [dict get $d quant] ** 2 * 250.0 / $m}]
    }
    set osr [expr {2.0e6 / 500.0}]
    set ddv [expr {2.0 * $f0 * $kd1 / 2.0e6}]
    set q [expr {(1.0 / 12.0) * ($pi * $pi / 3.0) / $osr ** 3 / $ddv ** 2}]
    list [near $sst [expr {$n_st ** 2}] 1e-6] [near $sir [expr {$n_ir ** 2}] 1e-6] \
        [near $sjt [expr {$n_jt ** 2}] 1e-9] [near $sq $q 1e-5]
} {1 1 1 1}

test char-4.2 {noisedensity: the total is the root sum of squares, the core passed through} {
    set d [char::noisedensity 10.0 3e-9 2e-6 1e-6 0.5e-6 480e3 7.5]
    set rss [expr {sqrt([dict get $d core] ** 2 + [dict get $d starving] ** 2 + [dict get $d iref] ** 2
        + [dict get $d jitter] ** 2 + [dict get $d quant] ** 2)}]
    list [near [dict get $d core] 3e-9] [near [dict get $d total] $rss] \
        [near [dict get $d starving] [expr {2e-6 / sqrt(log(250.0) * 10.0)}]]
} {1 1 1}

# ---- logfigures ---------------------------------------------------------------------------------
test char-5.1 {logfigures: the last value under a name; other lines passed over} {
    set f [char::logfigures "a = 1\nnot a figure\n  b = 2.5e3\na = 3\nc: corner tt" test]
    list [dict get $f a] [dict get $f b] [dict exists $f c]
} {3.0 2500.0 0}

test char-5.2 {logfigures: a value that is not a number is an error} {
    list [err {char::logfigures "a = nan" test}] [err {char::logfigures "a = 1x" test}]
} {1 1}

# ---- benches/model_startup.sv in Icarus -----------------------------------------------------------
# The model at a density of 0.54 exactly (F0 500 kHz, k_d1 8 /V, 10 mV). Alignment known answers with
# y forced to ones for NSU bits after en: the word read at edge r holds the bit of edge b with weight
# tri(r - 2 - b), b from r - 2001 to r - 3. Read at edge 2 it holds only the held channel's zeros (0);
# at edge 1002, ones at 1 to 999 with weights 999 down to 1 (499500); at edge 2002, bits 1 to 1999,
# all ones when NSU = 1999 (R^2 = 1000000), one short at most when NSU = 1998. With the decimator reset
# at en its bits 1 to 3 are held at 0: read at 1001, ones at 4 to 998 (weights 995 to 1: 495510); at
# 2001, bit 0 (weight 1) and bits 1 to 3 (weights 2, 3, 4) short of 1000000 (999990).
set p {f0 500e3 k_d1 8.0 k_d2 0.0 k_d3 0.0}
proc srun {first rsten nsu} {
    global p
    set en [expr {2001 - $first}]
    char::startuprun [support::tmpfile ms] $en $rsten $nsu $p 0.01
}

test char-6.1 {model_startup: the words' edges after en, the held channel's zeros, the forced ones} {
    lassign [srun 2 0 1999] words edges
    list [lrange $edges 0 3] [lrange $words 0 2]
} {{2 1002 2002 3002} {0 499500 1000000}}

test char-6.2 {model_startup: one bit fewer forced reaches the word read at edge 2002} {
    lassign [srun 2 0 1998] words edges
    expr {[lindex $words 2] in {999999 1000000} && [lindex $words 1] == 499500}
} 1

test char-6.3 {model_startup: the decimator reset at en holds its first three bits} {
    lassign [srun 1 1 2999] words edges
    list [lrange $edges 0 2] [lrange $words 0 2]
} {{1001 2001 3001} {495510 999990 1000000}}

test char-6.4 {model_startup: no start-up, first word at edge 500: two words off, then the density} {
    lassign [srun 500 0 0] words edges
    set tail [lrange $words 3 end]
    list [lindex $edges 0] [char::unsettled $words 6 1000] [char::discard 500 0] \
        [expr {[tcl::mathfunc::min {*}$tail] >= 539990 && [tcl::mathfunc::max {*}$tail] <= 540010}]
} {500 2 2 1}

support::cleanup
# ---- mismatch: the char_fit mismatch run's table ----------------------------------------------------
# Three samples in each range. Low range: f0 470, 472, 468 kHz (sigma 2 kHz), gain f0 k_d1 with k_d1 7.5,
# 3.525 MHz/V on average (offset sigma 0.567 mV, 2.27 % of 25 mV), k_d2 0.1, -0.1, 0 (sigma 0.1), k_d1 7.5: second harmonic
# 0.025 x 0.1 / 15 = 1.67e-4, -75.6 dBc. High range f0 100, 100, 300 Hz above the low range's: the
# difference's sigma 0.115 kHz.
proc mmrun {root rng sample f0 k2 sdr} {
    set dir [file join $root spec char_fit tt_rng_${rng}.0_temp_27.0_vdd_1.8_sample_$sample]
    file mkdir $dir
    set span [expr {$rng ? 0.25 : 0.025}]
    set kd1 [expr {$rng ? 0.75 : 7.5}]
    set fh [open [file join $dir command.log] w]
    puts $fh "char_fit: corner tt, range $rng"
    foreach {k v} [list rng $rng span_v $span f0 $f0 k_d1 $kd1 k_d2 $k2 k_d3 0 sdr_db $sdr \
            gain_hz_per_v [expr {$f0 * $kd1}]] {
        puts $fh "$k = $v"
    }
    close $fh
}
proc mmcase {{drop {}}} {
    set root [support::tmpfile mismatch]
    foreach s {1 2 3} f0 {470000 472000 468000} d {100 100 300} k2 {0.1 -0.1 0} sdr {80 81 82} {
        mmrun $root 0 $s $f0 $k2 $sdr
        if {$s ne $drop} { mmrun $root 1 $s [expr {$f0 + $d}] [expr {$k2 / 100}] $sdr }
    }
    return $root
}
test char-7.1 {mismatch: the low range's spread, offset, k_d2 and second harmonic} {
    set lines [char::mismatch [mmcase]]
    set low [lsearch -inline $lines "| low |*"]
    regexp {^\| low \| 3 \| 468.0 to 472.0 \| 2.00 \| (\S+) \| (\S+) \| -0.1 to 0.1 \| 0.1 \| (\S+) \| 80.0 to 82.0 \|$} \
        $low -> off pct hd2
    list [near $off 0.567 1e-3] [near $pct 2.27 1e-3] $hd2
} {1 1 -75.6}
test char-7.2 {mismatch: the spread of f0(high) - f0(low) over the same samples} {
    lindex [char::mismatch [mmcase]] end
} {f0(high) - f0(low), the same sample: sigma 0.115 kHz over 3 samples.}
test char-7.3 {mismatch: a sample missing from one range is an error} -body {
    char::mismatch [mmcase 2]
} -returnCodes error -match glob -result {*samples of the two ranges differ*}
test char-7.4 {mismatch: a folder with no runs is an error} -body {
    char::mismatch [support::tmpfile empty]
} -returnCodes error -match glob -result {*samples of the two ranges differ or are too few*}

# ---- row: one table row of the report ------------------------------------------------------------
test char-8.1 {row: names with the range's suffix or in place of @, a frequency in kHz} {
    char::row {f0_low 469400.0 k_d1_low 7.44 sdr_fit_low_db 80.66} tt low {f0 k_d1 sdr_fit_@_db} 0 "%.1f | %.2f | %.1f"
} {| tt | low | 469.4 | 7.44 | 80.7 |}
test char-8.2 {row: a missing figure is an error} -body {
    char::row {f0_low 469400.0} tt low {f0 k_d1} 0 "%.1f | %.2f"
} -returnCodes error -match glob -result {*printed no k_d1_low*}

cleanupTests
