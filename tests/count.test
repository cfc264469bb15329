# count.test -- known answers for scripts/count.tcl.

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::scripts count.tcl]

# --- min_step ----------------------------------------------------------------

test min_step-1.1 {increasing counts} {
    count::min_step {3 5 9}
} 2
test min_step-1.2 {decreasing counts give a negative step} {
    count::min_step {9 5 3}
} -4
test min_step-1.3 {unequal steps, least first or last} {
    list [count::min_step {0 1 4}] [count::min_step {0 3 4}]
} {1 1}
test min_step-1.4 {unequal falling steps, steepest first or last} {
    list [count::min_step {4 1 0}] [count::min_step {4 3 0}]
} {-3 -3}
test min_step-1.5 {a rise and a fall in both orders: the fall wins} {
    list [count::min_step {10 16 10}] [count::min_step {16 10 16}]
} {-6 -6}
test min_step-1.6 {fewer than 2 counts is an error} -body {
    count::min_step {7}
} -returnCodes error -match glob -result {*at least 2*}

# --- sampling ------------------------------------------------------------------

# Linear interpolation: on 0 -> 2 over 0..1, t = 0.3 gives 0.6 (a zero at
# level 0.8) and t = 0.45 gives 0.9 (a one). Taking the sample before gives
# 0 ones, the sample after 2.
test ones-1.1 {samples interpolate between points} {
    count::ones {0 1} {0 2} {0.3 0.45} 0.8
} 1
test ones-1.2 {a sample equal to the level is not a one} {
    count::ones {0 1} {0 2} {0.5} 1
} 0
test ones-1.3 {a nan sample is an error} -body {
    count::ones {0 1 2} {0 nan 1} {1.5} 0.5
} -returnCodes error -match glob -result {*not a number*}
test edges-1.1 {fewer clock edges than cycles is an error} -body {
    count::edges {0 1 2 3 4} {0 1 0 1 0} 0.5 3
} -returnCodes error -match glob -result {2 rising clock edges, need 3}

# A 2 MHz clock (T = 500 ns, 10 ns ramps, 0..1.8 V) with rising crossings
# at kT + 50 ns and falling ones at kT + 300 ns, k = 0..K; the record ends
# at KT + 125 ns, after rise K and before fall K.
# y: bit b_k appears 20 ns after fall k (a flip-flop on the falling edge),
#    so rise k+1 sees b_k while fall k still sees b_(k-1).
# ph: the clock inverted and delayed by T/4: high at every rising crossing,
#    low at every falling one.
proc stream {bits} {
    set T 500e-9
    set K [string length $bits]
    set rises {}
    set falls {}
    for {set k 0} {$k <= $K} {incr k} {
        lappend rises [expr {$k * $T + 50e-9}]
        if {$k < $K} { lappend falls [expr {$k * $T + 300e-9}] }
    }
    set clk [support::trapezoid $rises $falls 10e-9 0.0 1.8]
    set y {0.0 0.0}
    set prev 0
    foreach f $falls b [split $bits ""] {
        if {$b != $prev} {
            set t [expr {$f + 20e-9}]
            lappend y [expr {$t - 5e-9}] [expr {1.8 * $prev}] \
                      [expr {$t + 5e-9}] [expr {1.8 * $b}]
            set prev $b
        }
    }
    set ph {}
    foreach {t v} $clk {
        lappend ph [expr {$t + $T / 4}] [expr {1.8 - $v}]
    }
    set tend [expr {$K * $T + 125e-9}]
    set ts [support::grid $tend [concat [support::times $clk] \
            [support::times $y] [support::times $ph]] 2]
    list $ts [support::pwl $clk $ts] [support::pwl $y $ts] [support::pwl $ph $ts]
}

# 24 bits b_0..b_23; the last 16 rising edges see b_8..b_23 =
# 1101001110110101: 10 ones. The last 16 falling edges would see
# b_7..b_22: b_7 = 0 joins, b_23 = 1 leaves: 9 ones.
set bits24 101100101101001110110101
lassign [stream $bits24] ts clk y ph
set f24 [support::wrdata y24.txt {time v(clk) v(xd.y) v(ph)} [list $ts $clk $y $ph]]

test ones-2.1 {bitstream sampled on the rising clock edge} {
    count::ones $ts $y [count::edges $ts $clk 0.9 16] 0.9
} 10
test ones-2.2 {the case tells edges apart: falling-edge samples count 9} {
    count::ones $ts $y [lrange [wave::crossings $ts $clk 0.9 fall] end-15 end] 0.9
} 9
test ones-2.3 {a signal high only around rising edges counts every cycle} {
    list [count::ones $ts $ph [count::edges $ts $clk 0.9 16] 0.9] \
         [count::ones $ts $ph [lrange [wave::crossings $ts $clk 0.9 fall] end-15 end] 0.9]
} {16 0}

# --- command line ----------------------------------------------------------------

test cli-count-1.1 {counts in order, then the least step (a rise)} {
    dict get [support::run count.tcl $f24 clk y ph -level 0.9 -cycles 16] out
} "count = 10\ncount = 16\nmin_step = 6"
test cli-count-1.2 {reversed order: the step falls} {
    dict get [support::run count.tcl $f24 clk ph y -level 0.9 -cycles 16] out
} "count = 16\ncount = 10\nmin_step = -6"
test cli-count-1.3 {one signal: no min_step line} {
    dict get [support::run count.tcl $f24 v(clk) xd.y -level 0.9 -cycles 16] out
} "count = 10"
test cli-count-1.4 {three signals: the least of two unequal steps} {
    dict get [support::run count.tcl $f24 clk y ph ph -level 0.9 -cycles 16] out
} "count = 10\ncount = 16\ncount = 16\nmin_step = 0"

# Default 128 cycles over 130 bits with b_k = 1 for k mod 8 in {0, 3, 5}:
# any 128 consecutive bits hold 128 * 3/8 = 48 ones.
set bits130 [string range [string repeat 10010100 17] 0 129]
lassign [stream $bits130] ts clk y ph
set f130 [support::wrdata y130.txt {time v(clk) v(y) v(ph)} [list $ts $clk $y $ph]]
test cli-count-2.1 {default 128 cycles: density 3/8 gives 48} {
    dict get [support::run count.tcl $f130 clk y ph -level 0.9] out
} "count = 48\ncount = 128\nmin_step = 80"

# --- one run a file (each) -----------------------------------------------------------

# Two runs of the same record; in the second, y and ph swap columns, so the
# counts are 10 and 16 in the first file's order and the step rises by 6.
lassign [stream $bits24] ts clk y ph
set g24 [support::wrdata z24.txt {time v(clk) v(y) v(ph)} [list $ts $clk $ph $y]]
test cli-each-1.1 {one signal a file, in the order of the files} {
    dict get [support::run count.tcl each clk y -level 0.9 -cycles 16 $f24 $g24] out
} "count = 10\ncount = 16\nmin_step = 6"
test cli-each-1.2 {files in the other order: the step falls} {
    dict get [support::run count.tcl each clk y -level 0.9 -cycles 16 $g24 $f24] out
} "count = 16\ncount = 10\nmin_step = -6"
test cli-each-1.3 {a missing file, a missing signal, no file at all} {
    list [support::failed [support::run count.tcl each clk y -level 0.9 -cycles 16 $f24 [file join $support::cases no_such_file.txt]]] \
         [support::failed [support::run count.tcl each clk yy -level 0.9 -cycles 16 $f24 $g24]] \
         [support::failed [support::run count.tcl each clk y -level 0.9 -cycles 16]]
} {1 1 1}
# A record of 10 bits has 11 rising clock edges: enough for 8 cycles, not for 16.
lassign [stream 1011001011] ts10 clk10 y10 ph10
set f10 [support::wrdata y10.txt {time v(clk) v(y)} [list $ts10 $clk10 $y10]]
test cli-each-1.4 {too few clock edges in the second file only} {
    list [support::failed [support::run count.tcl each clk y -level 0.9 -cycles 16 $f24 $f10]] \
         [support::failed [support::run count.tcl each clk y -level 0.9 -cycles 8 $f24 $f10]]
} {1 0}

# --- missing or garbled input ------------------------------------------------------

proc fails {args} { support::failed [support::run count.tcl {*}$args] }
proc case {name} { file join $support::cases $name }

test garbled-1.1 {too few clock edges for the default 128 cycles} {
    fails $f24 clk y -level 0.9
} 1
test garbled-1.2 {absent file, missing clock, missing signal} {
    list [fails [case no_such_file.txt] clk y -level 0.9 -cycles 2] \
         [fails $f24 clock y -level 0.9 -cycles 16] \
         [fails $f24 clk yy -level 0.9 -cycles 16]
} {1 1 1}
test garbled-1.3 {nan, -nan and text in the table} {
    list [fails [case nan.txt] clk vco -level 0.9 -cycles 2] \
         [fails [case minus_nan.txt] clk vco -level 0.9 -cycles 2] \
         [fails [case text.txt] clk vco -level 0.9 -cycles 2]
} {1 1 1}
test garbled-1.4 {bad options: no -level, -cycles 0, -cycles x, no signal} {
    list [fails $f24 clk y -cycles 16] [fails $f24 clk y -level 0.9 -cycles 0] \
         [fails $f24 clk y -level 0.9 -cycles x] [fails $f24 clk -level 0.9 -cycles 16]
} {1 1 1 1}
# good.txt is the file that nan.txt, minus_nan.txt and text.txt break in
# one row (vco sits on the level at the clock crossings: the count itself
# is rounding, not a known answer).
test garbled-1.5 {the unbroken file runs, so the failures above are the input's} {
    set r [support::run count.tcl [case good.txt] clk vco -level 0.9 -cycles 6]
    list [dict get $r rc] [regexp {^count = \d+$} [dict get $r out]]
} {0 1}

# --- samples to discard after start-up ----------------------------------------------

# n zeros (or ones) and then a stream of density 1/2; e(n) = ones - n d.
proc burst {b n rest} {
    concat [lrepeat $n $b] $rest
}
set alt [lrepeat 20 0 1]
# The stream starts 0 1 0 1: after ten zeros e falls to -5.5 and settles in {-5.5, -5}, mean -5.25;
# e(8) = -4 lies 1.25 from it.
test discard-1.1 {ten zeros before a stream of density 1/2: nine to discard} {
    count::discard [burst 0 10 $alt] 0.5
} 9
test discard-1.2 {ten ones before it, the other sign: eight (e settles in {4.5, 5}; e(7) = 3.5)} {
    count::discard [burst 1 10 $alt] 0.5
} 8
test discard-1.3 {settled from the first sample: none to discard} {
    count::discard $alt 0.5
} 0
test discard-1.4 {an unequal start: a short burst discards less than a long one} {
    list [count::discard [burst 0 4 $alt] 0.5] [count::discard [burst 0 16 $alt] 0.5]
} {3 15}
# A stream of density 3/8 (1 0 0 1 0 0 1 0) after six ones: e settles in [3.5, 4.375], its mean over
# the last quarter (samples 53 to 70) 3.9375; e(5) = 3.125 lies within one count of it, e(4) = 2.5 not.
test discard-1.5 {density 3/8 after six ones} {
    count::discard [burst 1 6 [lrepeat 8 1 0 0 1 0 0 1 0]] 0.375
} 5
test discard-1.6 {a density outside (0, 1] is an error} {
    list [catch {count::discard $alt 0}] [catch {count::discard $alt 1.5}] [catch {count::discard $alt x}]
} {1 1 1}
test discard-1.7 {fewer than 8 samples is an error} -body {
    count::discard {0 1 0 1} 0.5
} -returnCodes error -match glob -result {*need at least 8*}
test discard-1.8 {a record that is not settled at the density given is an error} -body {
    count::discard $alt 0.3
} -returnCodes error -match glob -result {*not settled*}
lassign [stream [string cat 0000000000 [string repeat 01 20]]] dts dclk dy dph
set fd [support::wrdata disc.txt {time v(clk) v(y) v(ph)} [list $dts $dclk $dy $dph]]
test cli-discard-1.1 {from the start: the first sample reads the initial 0, then ten zeros} {
    dict get [support::run count.tcl discard $fd clk y -level 0.9 -density 0.5] out
} "discard_samples = 10"
test cli-discard-1.2 {from 1.1 us, after the first three rising edges} {
    dict get [support::run count.tcl discard $fd clk y -level 0.9 -density 0.5 -from 1.1e-6] out
} "discard_samples = 7"
test cli-discard-1.3 {no -density, a bad -from, a missing signal} {
    list [support::failed [support::run count.tcl discard $fd clk y -level 0.9]] \
         [support::failed [support::run count.tcl discard $fd clk y -level 0.9 -density 0.5 -from x]] \
         [support::failed [support::run count.tcl discard $fd clk yy -level 0.9 -density 0.5]]
} {1 1 1}

# --- the count checked against the VCO's phase (each ... -vco; count::measure) -------------------------

# A converter's record as benches/counts.sp writes it (time, v(clk), v(y), v(xc.vco)), 0..1.8 V, 2 ns
# ramps, each crossing of 0.9 V at a ramp's centre. The clock rises at 1 ns + k 500 ns (falls 250 ns
# later) up to tend. The VCO crosses at the times of vx (microseconds; sorted), starting at level v0
# (0 or 1) and changing at each. y is an exact XOR converter: s[k] the VCO's level at clock rise k, y
# after fall k (20 ns later) s[k-1] xor s[k-2] (0 before), so y read at rise m is s[m-2] xor s[m-3].
# flip: clock falls k whose y is inverted (a converter that mis-resolved there). ycross: the VCO whose
# samples make y, when it is not the one written.
proc converter {name vx v0 tend {flip {}} {ycross {}}} {
    set tr 2e-9
    set lvl {0.0 1.8}
    set rises {}
    set falls {}
    for {set k 0} {1e-9 + $k * 500e-9 < $tend} {incr k} {
        lappend rises [expr {1e-9 + $k * 500e-9}]
        lappend falls [expr {1e-9 + $k * 500e-9 + 250e-9}]
    }
    set clk [support::trapezoid $rises $falls $tr 0.0 1.8]
    set vcos {}
    foreach cross [list $vx [expr {$ycross eq "" ? $vx : $ycross}]] {
        set v $v0
        set c [list 0.0 [lindex $lvl $v]]
        foreach t $cross {
            set t [expr {$t * 1e-6}]
            lappend c [expr {$t - $tr / 2}] [lindex $lvl $v]
            set v [expr {1 - $v}]
            lappend c [expr {$t + $tr / 2}] [lindex $lvl $v]
        }
        lappend vcos $c
    }
    lassign $vcos vco vsrc
    set s [lmap v [support::pwl $vsrc $rises] {expr {$v > 0.9}}]
    set y [list 0.0 0.0]
    set prev 0
    set k 0
    foreach f $falls {
        set b [expr {$k >= 2 ? [lindex $s $k-1] ^ [lindex $s $k-2] : 0}]
        if {$k in $flip} { set b [expr {1 - $b}] }
        if {$b != $prev} {
            set t [expr {$f + 20e-9}]
            lappend y [expr {$t - $tr / 2}] [lindex $lvl $prev] [expr {$t + $tr / 2}] [lindex $lvl $b]
            set prev $b
        }
        incr k
    }
    set ts [support::grid $tend [concat [support::times $clk] [support::times $vco] [support::times $y]] 2]
    support::wrdata $name {time v(clk) v(y) v(xc.vco)} \
        [list $ts [support::pwl $clk $ts] [support::pwl $y $ts] [support::pwl $vco $ts]]
}

# The VCO's crossings from rises at r0 + k p up to tend (microseconds), each falling after duty p.
proc square {r0 p duty tend} {
    set out {}
    for {set t $r0} {$t < $tend} {set t [expr {$t + $p}]} {
        lappend out $t [expr {$t + $duty * $p}]
    }
    return $out
}

proc measure_file {file cycles to} {
    set w [wave::read $file {clk y xc.vco}]
    set c [dict get $w columns]
    count::measure [dict get $w time] [dict get $c clk] [dict get $c y] [dict get $c xc.vco] 0.9 $cycles $to
}

# A VCO whose period steps from 2.5 us to 1.25 us: rises at 1.441, 3.941, 6.441 us, then every 1.25 us,
# each falling half a period later; no crossing within 50 ns of a clock rise. With 16 cycles before
# 10.8 us the clock rises k = 6 to 21 are counted, and the span runs from rise 3 (1.501 us) to rise 19
# (9.501 us): the VCO crosses 8 times in it, and its phase there is 1106/125 = 8.848 half cycles (from
# 0.048 of the half cycle after 1.441 to 0.896 of the one after 8.941). The window
# one clock later gives 9.248, on the falling clock edges 9.048.
set stepvx [concat {1.441 2.691 3.941 5.191} [square 6.441 1.25 0.5 14.0]]
set fstep [converter step.dat $stepvx 0 11.9e-6]
test measure-2.1 {the VCO's phase over the counted span in half cycles, and the span} {
    set m [measure_file $fstep 16 10.8e-6]
    list [dict get $m count] [support::near [dict get $m halves] 8.848 1e-9] \
        [support::allnear [dict get $m span] {1.501e-6 9.501e-6} 1e-9]
} {8 1 1}
test measure-2.2 {edges at or after -to stay out of the window (a window one clock later: 9.248)} {
    set a [measure_file $fstep 16 10.8e-6]
    set b [measure_file $fstep 16 11.3e-6]
    list [support::near [dict get $a halves] 8.848 1e-9] [support::near [dict get $b halves] 9.248 1e-9]
} {1 1}
test measure-2.3 {a span that reaches past the VCO's last crossing is an error} -body {
    measure_file [converter stop.dat [lrange $stepvx 0 8] 0 11.9e-6] 16 10.8e-6
} -returnCodes error -match glob -result {*outside the VCO's crossings*}

# Duty 40 %: a period of 2.35 us with a rise 5 ns after the span's start (2.501 us, rise 5 of 24 before
# 11.8 us) and a fall 5 ns before its end (10.501 us). The VCO crosses 8 times in the span: twice its
# phase from the rises alone is 6.809, 1.19 from the count, while its phase in half cycles is 7.00709
# (8 less 1.405/1.41 plus 0.005/1.41), within one.
set dutyvx [square 0.156 2.35 0.4 14.0]
set fduty [converter duty.dat $dutyvx 0 13.0e-6]
test measure-3.1 {an uneven duty cycle: the count is checked against the half cycles, not twice the cycles} {
    set m [measure_file $fduty 16 11.8e-6]
    set w [wave::read $fduty {xc.vco}]
    set rises [wave::crossings [dict get $w time] [dict get $w columns xc.vco] 0.9 rise]
    lassign [dict get $m span] ta tb
    list [dict get $m count] [support::near [dict get $m halves] [expr {8 - 1.405 / 1.41 + 0.005 / 1.41}] 1e-9] \
        [support::near [expr {2 * ([count::phase $rises $tb] - [count::phase $rises $ta])}] \
            [expr {2 * (4 + 0.945 / 2.35 - 2.345 / 2.35)}] 1e-9]
} {8 1 1}

# --- command line, each ... -vco -----------------------------------------------------------------

proc checked {args} {
    support::run count.tcl each clk y -vco xc.vco -level 0.9 -cycles 16 {*}$args
}
test cli-phase-1.1 {each file's count and phase_counts, then min_step} {
    dict get [checked -to 10.8e-6 $fstep [converter step2.dat $stepvx 0 11.9e-6]] out
} "count = 8\nphase_counts = 8.8480\ncount = 8\nphase_counts = 8.8480\nmin_step = 0"
test cli-phase-1.2 {the uneven duty's count passes} {
    dict get [checked -to 11.8e-6 $fduty] out
} "count = 8\nphase_counts = 7.0071"
# y after falls k = 5 to 20 is read in the window: 0 0 1 0 1 0 0 1 0 1 0 1 1 1 1 0 (8 ones).
test cli-phase-2.1 {a count 1.15 off its phase fails, after every file's lines} {
    set r [checked -to 10.8e-6 [converter stray.dat $stepvx 0 11.9e-6 {10 11}] $fstep]
    list [support::failed $r] [string match "count = 10\nphase_counts = 8.8480\ncount = 8\nphase_counts = 8.8480\nerror: count off the VCO's phase by more than one: run 0 (*stray.dat): count 10 is +1.152 from*" [dict get $r out]]
} {1 1}
test cli-phase-2.2 {one flip toward the phase passes (9 against 8.848); one away fails (7)} {
    list [dict get [checked -to 10.8e-6 [converter up.dat $stepvx 0 11.9e-6 {10}]] out] \
         [support::failed [checked -to 10.8e-6 [converter down.dat $stepvx 0 11.9e-6 {7}]]]
} [list "count = 9\nphase_counts = 8.8480" 1]
test cli-phase-2.3 {y of a VCO at half the frequency written (a factor of 2) fails} {
    set r [checked -to 11.8e-6 [converter half.dat [square 0.156 4.7 0.5 16.0] 0 15.0e-6 {} \
        [square 0.156 2.35 0.5 16.0]]]
    list [support::failed $r] [regexp {count = (\d+)\nphase_counts = 3\.\d+\nerror: count off the VCO's phase} [dict get $r out]]
} {1 1}
test cli-phase-3.1 {no VCO column, nan in the table, a bad -to, -to without -vco} {
    list [support::failed [support::run count.tcl each clk y -vco vco2 -level 0.9 -cycles 16 $fstep]] \
         [support::failed [support::run count.tcl each clk vco -vco vco -level 0.9 -cycles 2 [case nan.txt]]] \
         [support::failed [checked -to x $fstep]] \
         [support::failed [support::run count.tcl each clk y -level 0.9 -cycles 16 -to 10.8e-6 $fstep]]
} {1 1 1 1}
test cli-phase-3.2 {too few clock edges before -to} {
    support::failed [checked -to 9.0e-6 $fstep]
} 1

support::cleanup
cleanupTests
