# fit.test -- known answers for scripts/fit.tcl.

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::scripts fit.tcl]
namespace import support::near support::allnear

# f(v) = 5e6 + 8e6 v - 6e6 v^2 + 2e7 v^3 (Hz, v in V):
# k_d1 = 8e6/5e6 = 1.6, k_d2 = -6e6/5e6 = -1.2, k_d3 = 2e7/5e6 = 4.
set c {5e6 8e6 -6e6 2e7}
proc cubic {c v} {
    lassign $c c0 c1 c2 c3
    expr {$c0 + $c1 * $v + $c2 * $v ** 2 + $c3 * $v ** 3}
}
set vs {-0.2 -0.13 -0.05 0 0.04 0.11 0.2}
set fs [lmap v $vs {cubic $c $v}]

# SDR at A = 0.1 V, by hand:
#   (4 A k_d1)^2   = (4 * 0.1 * 1.6)^2      = 0.64^2   = 0.4096
#   (2 A^2 k_d2)^2 = (2 * 0.01 * -1.2)^2    = 0.024^2  = 0.000576
#   (A^3 k_d3)^2   = (0.001 * 4)^2          = 0.004^2  = 0.000016
#   ratio = 0.4096 / 0.000592 = 25600/37 = 691.8918918918919
#   SDR = 10 log10(25600/37) = 10 (4.408239965311849 - 1.568201724066995)
#       = 28.40038241244854 dB
# bow = rss(0.1 * -1.2 / (2 * 1.6), 0.01 * 4 / (4 * 1.6))
#     = rss(-0.0375, 0.00625) = sqrt(0.0014453125) = 0.03801726581436387
set sdr_hand 28.40038241244854
set bow_hand 0.03801726581436387

test poly3-1.1 {a cubic is recovered to 1e-9} {
    allnear [fit::poly3 $vs $fs] $c 1e-9
} 1
test poly3-1.2 {point order does not matter} {
    set order {4 0 6 2 5 1 3}
    allnear [fit::poly3 [lmap i $order {lindex $vs $i}] [lmap i $order {lindex $fs $i}]] $c 1e-9
} 1
test poly3-1.3 {inputs far from 0 (0.8 .. 1.0 V) keep 1e-9} {
    set v2 {0.8 0.83 0.86 0.9 0.93 0.97 1.0}
    allnear [fit::poly3 $v2 [lmap v $v2 {cubic $c $v}]] $c 1e-9
} 1
test poly3-1.4 {least squares: symmetric noise on 6 points leaves the cubic} {
    # +e, -e on pairs at the same input average out exactly.
    set v3 {}; set f3 {}
    foreach v {-0.2 -0.1 0.05 0.2} s {1 -1 1 -1} {
        lappend v3 $v $v
        lappend f3 [expr {[cubic $c $v] + 1000}] [expr {[cubic $c $v] - 1000}]
    }
    allnear [fit::poly3 $v3 $f3] $c 1e-9
} 1
test normalise-1.1 {normalised coefficients} {
    set k [fit::normalise $c]
    allnear [dict values $k] {5e6 1.6 -1.2 4} 1e-15
} 1
test sdr-1.1 {SDR against the hand value} {
    near [fit::sdr 0.1 1.6 -1.2 4] $sdr_hand 1e-12
} 1
test sdr-1.2 {SDR does not depend on the signs of the distortion terms} {
    near [fit::sdr 0.1 1.6 1.2 -4] $sdr_hand 1e-12
} 1
test sdr-1.3 {twice the amplitude: second order term 4x, third 16x} {
    # (0.8*1.6)^2 = 1.6384; (2*0.04*1.2)^2 = 0.009216; (0.008*4)^2 = 0.001024
    # 10 log10(1.6384 / 0.01024) = 10 log10(160) = 22.04119982655925 dB
    near [fit::sdr 0.2 1.6 -1.2 4] 22.04119982655925 1e-12
} 1
test bow-1.1 {bow against the hand value, and bow = 10^(-SDR/20)} {
    set b [fit::bow 0.1 1.6 -1.2 4]
    list [near $b $bow_hand 1e-12] [near $b [expr {10 ** (-$sdr_hand / 20)}] 1e-12]
} {1 1}
test bow-1.2 {bow keeps the sign of neither term} {
    near [fit::bow 0.1 -1.6 1.2 -4] $bow_hand 1e-12
} 1

# --- errors in the library -------------------------------------------------------

test poly3-2.1 {fewer than 5 points} -body {
    fit::poly3 {0 1 2 3} {1 2 3 5}
} -returnCodes error -match glob -result {4 fit points, need at least 5}
test poly3-2.2 {a non-number} -body {
    fit::poly3 {0 1 2 3 x} {1 2 3 5 6}
} -returnCodes error -match glob -result {*not a finite number*}
test poly3-2.3 {5 points on 3 inputs: singular} -body {
    fit::poly3 {0 0 1 1 2} {1 1 2 2 4}
} -returnCodes error -match glob -result {*singular*}
test poly3-2.4 {5 equal inputs: singular} -body {
    fit::poly3 {1 1 1 1 1} {1 2 3 4 5}
} -returnCodes error -match glob -result {*singular*}
test poly3-2.5 {unequal lengths} -body {
    fit::poly3 {0 1 2 3 4} {1 2 3 4}
} -returnCodes error -match glob -result {5 inputs but 4 frequencies}
test sdr-2.1 {no distortion: infinite SDR is an error, not a number} -body {
    fit::sdr 0.1 1.6 0 0
} -returnCodes error -match glob -result {*infinite*}
test sdr-2.2 {a linear fit leaves only rounding: still no measurement} -body {
    set k [fit::normalise [fit::poly3 $vs [lmap v $vs {expr {5e6 + 8e6 * $v}}]]]
    fit::sdr 0.1 [dict get $k k_d1] [dict get $k k_d2] [dict get $k k_d3]
} -returnCodes error -match glob -result {*infinite*}
test sdr-2.3 {no linear gain, no amplitude} -body {
    list [catch {fit::sdr 0.1 0 1 1}] [catch {fit::sdr 0 1.6 1 1}] \
         [catch {fit::bow 0.1 0 1 1}] [catch {fit::bow -0.1 1.6 1 1}]
} -result {1 1 1 1}
test normalise-2.1 {c0 = 0 cannot be normalised} -body {
    fit::normalise {0 1 2 3}
} -returnCodes error -match glob -result {c0 is zero*}

# --- command line ----------------------------------------------------------------

set pairs {}
foreach v $vs f $fs { lappend pairs $v $f }

test cli-fit-1.1 {-pairs: freq lines in order, then the figures} {
    set got [support::values [support::run fit.tcl -amp 0.1 -pairs $pairs]]
    set names {}
    foreach {n x} $got { lappend names $n }
    set want [concat $fs {5e6 1.6 -1.2 4} $bow_hand $sdr_hand]
    list $names [allnear [lmap {n x} $got {set x}] $want 1e-9]
} {{freq freq freq freq freq freq freq f0 k_d1 k_d2 k_d3 bow sdr_db} 1}
test cli-fit-1.2 {-sdrname} {
    lindex [support::values [support::run fit.tcl -amp 0.1 -pairs $pairs \
            -sdrname sdr_100mv]] end-1
} sdr_100mv

# Five rings whose frequencies follow the cubic at v = -0.2, -0.1, 0, 0.1,
# 0.2: square waves with 2 ns ramps, irregular samples over 3 us.
set v5 {-0.2 -0.1 0 0.1 0.2}
set cols {}
set names {}
set corners {}
set pwls {}
set i 0
foreach v $v5 {
    set T [expr {1.0 / [cubic $c $v]}]
    set rises {}
    set falls {}
    for {set t [expr {0.1e-6 + 0.013e-6 * $i}]} {$t < 2.9e-6} {set t [expr {$t + $T}]} {
        lappend rises $t
        lappend falls [expr {$t + $T / 2}]
    }
    set p [support::trapezoid $rises $falls 2e-9 0.0 1.8]
    lappend pwls $p
    lappend corners {*}[support::times $p]
    lappend names v(xring$i.out)
    incr i
}
set wts [support::grid 3e-6 $corners 2]
set wfile [support::wrdata rings.txt [concat time $names] \
        [concat [list $wts] [lmap p $pwls {support::pwl $p $wts}]]]
test cli-fit-2.1 {-wave: frequencies from the waveforms, then the fit} {
    set got [support::values [support::run fit.tcl -amp 0.1 -inputs $v5 \
            -wave $wfile -level 0.9 xring0.out xring1.out xring2.out xring3.out xring4.out]]
    set want [concat [lmap v $v5 {cubic $c $v}] {5e6 1.6 -1.2 4}]
    list [allnear [lmap {n x} [lrange $got 0 17] {set x}] $want 1e-8] \
         [near [lindex $got end] $sdr_hand 1e-7]
} {1 1}
test cli-fit-2.2 {-wave with -from/-to: too few crossings fails} {
    support::failed [support::run fit.tcl -amp 0.1 -inputs $v5 -wave $wfile \
            -level 0.9 -from 1e-6 -to 1.3e-6 xring0.out xring1.out xring2.out \
            xring3.out xring4.out]
} 1

# -waves: the same five rings, one a file, each under the name v(xc.ph5).
set wfiles {}
set i 0
foreach p $pwls {
    lappend wfiles [support::wrdata ring$i.txt {time v(xc.ph5)} \
            [list $wts [support::pwl $p $wts]]]
    incr i
}
test cli-fit-3.1 {-waves: one file a point gives the same fit as -wave} {
    set got [support::values [support::run fit.tcl -amp 0.1 -inputs $v5 \
            -waves $wfiles -level 0.9 xc.ph5]]
    set want [concat [lmap v $v5 {cubic $c $v}] {5e6 1.6 -1.2 4}]
    list [allnear [lmap {n x} [lrange $got 0 17] {set x}] $want 1e-8] \
         [near [lindex $got end] $sdr_hand 1e-7]
} {1 1}
test cli-fit-3.2 {-waves in the reverse order: odd terms change sign, the even one does not} {
    set got [support::values [support::run fit.tcl -amp 0.1 -inputs $v5 \
            -waves [lreverse $wfiles] -level 0.9 xc.ph5]]
    list [near [lindex $got 13] -1.6 1e-8] [near [lindex $got 15] -1.2 1e-8] \
         [near [lindex $got 17] -4 1e-8]
} {1 1 1}
test cli-fit-3.3 {-waves: count mismatch, two signals, with -wave, a missing file} {
    list [support::failed [support::run fit.tcl -amp 0.1 -inputs $v5 -waves [lrange $wfiles 0 3] -level 0.9 xc.ph5]] \
         [support::failed [support::run fit.tcl -amp 0.1 -inputs $v5 -waves $wfiles -level 0.9 xc.ph5 xc.ph5]] \
         [support::failed [support::run fit.tcl -amp 0.1 -inputs $v5 -waves $wfiles -wave $wfile -level 0.9 xc.ph5]] \
         [support::failed [support::run fit.tcl -amp 0.1 -inputs $v5 -waves [lreplace $wfiles 2 2 [file join $support::cases none.txt]] -level 0.9 xc.ph5]]
} {1 1 1 1}

# --- missing or garbled input: the command line must fail ----------------------

proc fails {args} { support::failed [support::run fit.tcl {*}$args] }

test garbled-1.1 {too few points, odd pairs, a non-number, nan} {
    list [fails -amp 0.1 -pairs "0 1 1 2 2 3 3 5"] \
         [fails -amp 0.1 -pairs "0 1 1 2 2 3 3 5 4"] \
         [fails -amp 0.1 -pairs "0 1 1 2 2 3 3 5 4 x"] \
         [fails -amp 0.1 -pairs "0 1 1 2 2 3 3 5 4 nan"]
} {1 1 1 1}
test garbled-1.2 {singular inputs, linear data} {
    list [fails -amp 0.1 -pairs "0 1 0 1 1 2 1 2 2 4"] \
         [fails -amp 0.1 -pairs "0 1 1 2 2 3 3 4 4 5"]
} {1 1}
test garbled-1.3 {no -amp, zero -amp, a signal name with -pairs} {
    list [fails -pairs $pairs] [fails -amp 0 -pairs $pairs] \
         [fails -amp 0.1 -pairs $pairs xring0.out]
} {1 1 1}
test garbled-1.4 {-wave: absent file, missing column, count mismatch, no -level} {
    set s {xring0.out xring1.out xring2.out xring3.out xring4.out}
    list [fails -amp 0.1 -inputs $v5 -wave [file join $support::cases none.txt] -level 0.9 {*}$s] \
         [fails -amp 0.1 -inputs $v5 -wave $wfile -level 0.9 {*}[lrange $s 0 3] xring9.out] \
         [fails -amp 0.1 -inputs $v5 -wave $wfile -level 0.9 {*}[lrange $s 0 3]] \
         [fails -amp 0.1 -inputs $v5 -wave $wfile {*}$s]
} {1 1 1 1}
test garbled-1.5 {-wave on a table holding nan} {
    fails -amp 0.1 -inputs "0 1 2 3 4" -wave [file join $support::cases nan.txt] \
            -level 0.9 vco vco vco vco vco
} 1

support::cleanup
cleanupTests
