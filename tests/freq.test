# freq.test -- known answers for scripts/freq.tcl (and the table reader of
# scripts/wave.tcl that it shares with count.tcl and fit.tcl).

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::scripts freq.tcl]
namespace import support::near support::allnear

# --- crossings -----------------------------------------------------------

# Rises: 0 + (0.5-0)/(2-0)*1 = 0.25; 3 + (0.5+2)/(1+2)*1 = 3.8333...
# Falls: 1 + (0.5-2)/(-2-2)*2 = 1.75; 4 + (0.5-1)/(-1-1)*3 = 4.75.
test crossings-1.1 {rising crossings interpolate between samples} {
    allnear [freq::crossings {0 1 3 4 7} {0 2 -2 1 -1} 0.5 rise] \
            [list 0.25 [expr {3 + 2.5 / 3}]] 1e-12
} 1
test crossings-1.2 {falling crossings are the other edge} {
    allnear [freq::crossings {0 1 3 4 7} {0 2 -2 1 -1} 0.5 fall] {1.75 4.75} 1e-12
} 1
test crossings-1.3 {a sample on the level counts as above: one rise, one fall} {
    list [freq::crossings {0 1 2 3} {0 1 1 0} 1 rise] \
         [freq::crossings {0 1 2 3} {0 1 1 0} 1 fall]
} {1.0 2.0}
test crossings-1.4 {a step at a repeated time point crosses at that time} {
    freq::crossings {0 1 1 2} {0 0 1 1} 0.5 rise
} 1.0
test crossings-1.5 {an unknown direction is an error} -body {
    freq::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

# --- reading the table ------------------------------------------------------

proc case {name} { file join $support::cases $name }
set hdr {time v(xc0.vco) v(xc1.vco) v(clk) i(vdd0) v(x[3].a)}
test column-1.1 {exact name, name without v(), hierarchical tail} {
    list [wave::column $hdr v(clk)] [wave::column $hdr clk] \
         [wave::column $hdr xc1.vco] [wave::column $hdr i(vdd0)] \
         [wave::column $hdr x\[3\].a] [wave::column $hdr time]
} {3 3 2 4 5 0}
test column-1.2 {a tail matching two columns is an error} -body {
    wave::column $hdr vco
} -returnCodes error -match glob -result {*ambiguous*v(xc0.vco) v(xc1.vco)}
test column-1.3 {a name twice in the header is an error} -body {
    wave::column {time v(a) v(a)} v(a)
} -returnCodes error -match glob -result {*appears 2 times*}
test column-1.4 {no match is an error; a tail starts after a dot} -body {
    wave::column $hdr c0.vco
} -returnCodes error -match glob -result {no column "c0.vco"*}
test read-1.1 {columns by name, scale first} {
    set w [wave::read [case good.txt] {clk vco}]
    list [lrange [dict get $w time] 0 2] [lrange [dict get $w columns clk] 0 2] \
         [lrange [dict get $w columns vco] 0 2]
} {{0.0 2.5e-7 5e-7} {0.0 1.8 0.0} {0.0 1.8 1.8}}
test read-1.2 {inf or -inf in a column not asked for still fails} -body {
    list [catch {wave::read [case inf_other.txt] vco} m1] $m1 \
         [catch {wave::read [case minus_inf_other.txt] vco} m2] $m2
} -match glob -result {1 {*line 8: not 3 finite numbers*} 1 {*line 8: not 3 finite numbers*}}
test read-1.3 {a header and no rows} -body {
    wave::read [case header_only.txt] vco
} -returnCodes error -match glob -result {*fewer than 2 data rows}
test read-1.4 {numbers where the names belong} -body {
    wave::read [case no_header.txt] vco
} -returnCodes error -match glob -result {*wr_vecnames*}
test read-1.5 {time going back} -body {
    wave::read [case decreasing.txt] vco
} -returnCodes error -match glob -result {*line 9: time decreases (1.5e-6 after 1.75e-6)}

# --- frequency -------------------------------------------------------------

# A 1.234567 MHz clock with trapezoid edges (ramp 4 % of T) and a duty
# that changes every cycle (0.30 .. 0.70), sampled on an irregular grid
# that holds the corners: the signal is linear between samples, so
# interpolated rising crossings are exact; falling ones are not periodic.
set f1 1.234567e6
set T1 [expr {1.0 / $f1}]
set rises {}
set falls {}
for {set k 0} {$k < 10} {incr k} {
    set r [expr {(0.1 + $k) * $T1}]
    lappend rises $r
    lappend falls [expr {$r + (0.3 + 0.04 * (($k * 7) % 11)) * $T1}]
}
set pwm [support::trapezoid $rises $falls [expr {0.04 * $T1}] 0.0 1.8]
set ts [support::grid [expr {10.2 * $T1}] [support::times $pwm] 30]
set vs [support::pwl $pwm $ts]

test frequency-1.1 {clock frequency from interpolated rising crossings} {
    near [freq::frequency $ts $vs 0.9] $f1 1e-9
} 1
test frequency-1.2 {the case tells edges apart: falling crossings give another f} {
    set c [freq::crossings $ts $vs 0.9 fall]
    set ff [expr {([llength $c] - 1) / ([lindex $c end] - [lindex $c 0])}]
    expr {abs($ff / $f1 - 1) > 0.01}
} 1
test frequency-1.3 {the case needs interpolation: first samples past the level miss} {
    set c {}
    foreach t0 [lrange $ts 0 end-1] t1 [lrange $ts 1 end] \
            v0 [lrange $vs 0 end-1] v1 [lrange $vs 1 end] {
        if {$v0 < 0.9 && $v1 >= 0.9} { lappend c $t1 }
    }
    set fs [expr {([llength $c] - 1) / ([lindex $c end] - [lindex $c 0])}]
    expr {abs($fs / $f1 - 1) > 1e-6}
} 1

# A 2.5 MHz sine, 0.9 + 0.9 sin(2 pi f t), about 34 irregular samples a
# period; level 0.9 is its zero crossing. A chord across it misplaces the
# crossing by up to about 1e-4 T (the x^3/6 term), so 1e-4 relative; a
# crossing put on the next sample instead would be off by about 1e-2 T.
# Rising crossings at T, 2T, ... 10T (t = 0 starts on the level).
set f2 2.5e6
set T2 [expr {1.0 / $f2}]
set corners {}
for {set k 0} {$k < 74} {incr k} { lappend corners [expr {($k + 0.3) * $T2 / 7}] }
set sts [support::grid [expr {10.5 * $T2}] $corners 6]
set svs {}
foreach t $sts { lappend svs [expr {0.9 + 0.9 * sin(2 * acos(-1) * $f2 * $t)}] }
test frequency-2.1 {sine on irregular steps} {
    list [llength [freq::crossings $sts $svs 0.9 rise]] \
         [near [freq::frequency $sts $svs 0.9] $f2 1e-4]
} {10 1}
test frequency-2.2 {window [from, to] picks crossings inside it} {
    # Crossings at 3T .. 7T inside [2.5T, 7.5T]: 5 crossings, 4 periods.
    near [freq::frequency $sts $svs 0.9 [expr {2.5 * $T2}] [expr {7.5 * $T2}]] $f2 1e-4
} 1
test frequency-2.3 {fewer than 3 crossings is an error} -body {
    freq::frequency $sts $svs 0.9 [expr {2.5 * $T2}] [expr {4.5 * $T2}]
} -returnCodes error -match glob -result {2 rising crossings*need 3*}
test frequency-2.4 {a flat signal is an error, not 0 Hz} -body {
    freq::frequency {0 1 2 3} {0 0 0 0} 0.9
} -returnCodes error -match glob -result {0 rising crossings*}

# --- command line: freq ----------------------------------------------------

# good.txt: v(xc0.vco) is a 1 MHz square (rises at 0.125, 1.125, 2.125 us),
# v(clk) a 2 MHz square (rises every 0.5 us from 0.125 us).
set good [file join $support::cases good.txt]

test cli-freq-1.1 {one line per signal, in the order given} {
    dict get [support::run freq.tcl freq $good vco clk -level 0.9] out
} "freq = 1000000\nfreq = 2000000"
test cli-freq-1.2 {order follows the command line; -name names the lines} {
    dict get [support::run freq.tcl freq $good clk vco -level 0.9 -name f_vco] out
} "f_vco = 2000000\nf_vco = 1000000"
test cli-freq-1.3 {column by exact name, without v(), or by hierarchical tail} {
    set out {}
    foreach name {v(xc0.vco) xc0.vco vco} {
        lappend out [dict get [support::run freq.tcl freq $good $name -level 0.9] out]
    }
    set out
} {{freq = 1000000} {freq = 1000000} {freq = 1000000}}

# Two frequencies in one record: 1 MHz rises at 0.5 .. 5.5 us, then
# 1.5 MHz rises at 5.5 + j/1.5 us, j = 1..6 (6.1667 .. 9.5 us).
set rises {}
for {set k 0} {$k < 6} {incr k} { lappend rises [expr {(0.5 + $k) * 1e-6}] }
for {set j 1} {$j <= 6} {incr j} { lappend rises [expr {(5.5 + $j / 1.5) * 1e-6}] }
set falls {}
foreach a [lrange $rises 0 end-1] b [lrange $rises 1 end] {
    lappend falls [expr {($a + $b) / 2}]
}
set two [support::trapezoid $rises $falls 20e-9 0.0 1.8]
set tts [support::grid 10e-6 [support::times $two] 8]
set twofile [support::wrdata two.txt {time v(osc)} [list $tts [support::pwl $two $tts]]]

test cli-freq-2.1 {-from selects the later, faster part} {
    lassign [support::values [support::run freq.tcl freq $twofile osc \
            -level 0.9 -from 6e-6]] name value
    list $name [near $value 1.5e6 1e-8]
} {freq 1}
test cli-freq-2.2 {-to selects the earlier, slower part} {
    lassign [support::values [support::run freq.tcl freq $twofile osc \
            -level 0.9 -to 5.6e-6]] name value
    near $value 1e6 1e-8
} 1
test cli-freq-2.3 {whole record: 11 periods over 9 us} {
    lassign [support::values [support::run freq.tcl freq $twofile osc -level 0.9]] name value
    near $value [expr {11 / 9e-6}] 1e-8
} 1

# --- settle ------------------------------------------------------------------

# A ring whose period p_k = P (1 + d_k), P = 0.2 us, rises from c_0 = 1 us.
# Supply ramp 0 -> 1.8 V over 0 .. 2 us: 90 % (1.62 V) at t_ref = 1.8 us.
proc ring {ds {ramp {0.0 0.0 2e-6 1.8}}} {
    set P 0.2e-6
    set c 1e-6
    set rises [list $c]
    set falls {}
    foreach d $ds {
        set p [expr {$P * (1 + $d)}]
        lappend falls [expr {$c + $p / 2}]
        set c [expr {$c + $p}]
        lappend rises $c
    }
    set ring [support::trapezoid $rises $falls 10e-9 0.0 1.8]
    set tend [expr {$c + $P}]
    lappend ramp $tend [lindex $ramp end]
    set ts [support::grid $tend [concat [support::times $ring] [support::times $ramp]] 4]
    list $ts [support::pwl $ring $ts] [support::pwl $ramp $ts]
}
# d_2 = 0.005 is inside 1 % but later periods leave it again; from d_8 on
# every period stays inside, and the last 4 (d = 0) make the final period P.
set chirp {0.5 0.3 0.005 0.2 0.1 0.05 0.02 0.012 0.008 -0.006 0.004 0 0 0 0 0 0 0}
lassign [ring $chirp] cts cring cvdd

# By hand: settled from c_8 = 1 + 0.2 (8 + 0.5+0.3+0.005+0.2+0.1+0.05+0.02+0.012)
#   = 1 + 0.2 * 9.187 = 2.8374 us; minus t_ref 1.8 us = 1.0374 us.
test settle-1.1 {settling time of a chirp, from the supply at 90 %} {
    near [freq::settle $cts $cring 0.9 $cts $cvdd 1.62 0.01] 1.0374e-6 1e-9
} 1
# With tol 0.03, d_6 = 0.02 is the first that stays inside: c_6 =
#   1 + 0.2 (6 + 0.5+0.3+0.005+0.2+0.1+0.05) = 1 + 0.2 * 7.155 = 2.431 us;
#   minus 1.8 us = 0.631 us.
test settle-1.2 {a wider tolerance settles earlier} {
    near [freq::settle $cts $cring 0.9 $cts $cvdd 1.62 0.03] 0.631e-6 1e-9
} 1
set chirpfile [support::wrdata chirp.txt {time v(xc0.ring) v(vdd)} [list $cts $cring $cvdd]]
test settle-1.3 {command line prints microseconds} {
    support::values [support::run freq.tcl settle $chirpfile ring -level 0.9 \
            -ref vdd -reflevel 1.62]
} {startup_us 1.0374}
test settle-1.4 {command line -tol and -name} {
    support::values [support::run freq.tcl settle $chirpfile xc0.ring -level 0.9 \
            -ref v(vdd) -reflevel 1.62 -tol 0.03 -name t_start]
} {t_start 0.631}
# A ring that steps to a 8 % longer period: d = 0.3 0.2 0.1, 0 (x5), then
# 0.08 (x4). The final period is the mean of the last 4 (1.08 P); the
# periods at P are 7.4 % away, so it settles at c_8 = 1 + 0.2 (8 + 0.6)
#   = 2.72 us; minus 1.8 us = 0.92 us.
test settle-1.10 {a step in period: the final period is the mean of the last 4} {
    lassign [ring {0.3 0.2 0.1 0 0 0 0 0 0.08 0.08 0.08 0.08}] ts r v
    near [freq::settle $ts $r 0.9 $ts $v 1.62 0.01] 0.92e-6 1e-9
} 1
test settle-1.5 {settled before the supply reached 90 %: 0} {
    # Ramp reaches 1.62 V at 0.9 * 5.5556 = 5 us, after the ring settled.
    lassign [ring $chirp {0.0 0.0 5.5556e-6 1.8}] ts r v
    freq::settle $ts $r 0.9 $ts $v 1.62 0.01
} 0.0
# Last 4 periods d = 0.04 0.02 0.01 0.01, mean 0.02: the last two are
# within 1 % of it (0.98 %), 0.04 is not (1.96 %): still drifting.
test settle-1.6 {still drifting at the end of the run is an error} -body {
    lassign [ring {0.5 0.3 0.2 0.1 0.08 0.06 0.04 0.02 0.01 0.01}] ts r v
    freq::settle $ts $r 0.9 $ts $v 1.62 0.01
} -returnCodes error -match glob -result {not settled*}
test settle-1.7 {fewer than 8 periods is an error} -body {
    lassign [ring {0 0 0 0 0 0 0}] ts r v
    freq::settle $ts $r 0.9 $ts $v 1.62 0.01
} -returnCodes error -match glob -result {7 periods*need 8}
test settle-1.8 {no crossings at all is an error} -body {
    freq::settle {0 1e-6 2e-6} {0 0 0} 0.9 {0 1e-6 2e-6} {0 1.8 1.8} 1.62 0.01
} -returnCodes error -match glob -result {0 periods*}
test settle-1.9 {a supply that never reaches the reference level is an error} -body {
    freq::settle $cts $cring 0.9 $cts $cvdd 1.9 0.01
} -returnCodes error -match glob -result {reference never rises*}

# --- missing or garbled input: the command line must fail ----------------

proc fails {args} { support::failed [support::run freq.tcl {*}$args] }

test garbled-1.1 {absent file} {
    fails freq [case no_such_file.txt] vco -level 0.9
} 1
test garbled-1.2 {missing column} {
    fails freq $good vdd -level 0.9
} 1
test garbled-1.3 {a tail must follow a dot: c0.vco is no column} {
    fails freq $good c0.vco -level 0.9
} 1
test garbled-1.4 {nan, -nan, inf, text, short and long rows} {
    set out {}
    foreach c {nan.txt minus_nan.txt inf.txt text.txt short_row.txt long_row.txt} {
        lappend out [fails freq [case $c] vco -level 0.9]
    }
    set out
} {1 1 1 1 1 1}
test garbled-1.5 {a nan or inf in a column not asked for still fails the run} {
    list [fails freq [case minus_nan.txt] vco -level 0.9] \
         [fails freq [case inf_other.txt] vco -level 0.9]
} {1 1}
test garbled-1.6 {time going back} {
    fails freq [case decreasing.txt] vco -level 0.9
} 1
test garbled-1.7 {no header line, or a header and no rows} {
    list [fails freq [case no_header.txt] vco -level 0.9] \
         [fails freq [case header_only.txt] vco -level 0.9]
} {1 1}
test garbled-1.8 {a name matching two columns} {
    list [fails freq [case ambiguous.txt] vco -level 0.9] \
         [fails freq [case duplicate.txt] v(xc0.vco) -level 0.9]
} {1 1}
test garbled-1.9 {too few edges in the window} {
    fails freq $good vco -level 0.9 -to 2e-6
} 1
test garbled-1.10 {missing -level, unknown option, bad number, bad mode} {
    list [fails freq $good vco] [fails freq $good vco -level 0.9 -lvl 1] \
         [fails freq $good vco -level 0.9x] [fails period $good vco -level 0.9]
} {1 1 1 1}
test garbled-1.11 {settle: missing -ref, missing reference column, two signals} {
    list [fails settle $chirpfile ring -level 0.9 -reflevel 1.62] \
         [fails settle $chirpfile ring -level 0.9 -ref vdd2 -reflevel 1.62] \
         [fails settle $chirpfile ring vdd -level 0.9 -ref vdd -reflevel 1.62]
} {1 1 1}
test garbled-1.12 {the error line goes to stdout and stderr} {
    set r [support::run freq.tcl freq $good vdd -level 0.9]
    list [dict get $r rc] [string match "error: *" [dict get $r out]] \
         [string match "error: *" [dict get $r err]]
} {1 1 1}

support::cleanup
cleanupTests
