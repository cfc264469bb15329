# sndr.test -- known answers for scripts/sndr.tcl, the SNDR of the model
# bench's decimated words.

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::scripts sndr.tcl]
namespace import support::near support::allnear

proc case {name} { file join $support::cases $name }
proc fails {args} { support::failed [support::run sndr.tcl {*}$args] }

set N 4000
set fs 2000.0
set pi [expr {acos(-1.0)}]

# --- a seeded Gaussian generator ---------------------------------------------
# Park and Miller's minimal standard generator, x <- 16807 x mod (2^31 - 1),
# a uniform number in (0, 1), and the Box-Muller transform, two Gaussian
# samples from two uniform ones.
proc gauss {count seed} {
    set x $seed
    set out {}
    set twopi [expr {2.0 * acos(-1.0)}]
    while {[llength $out] < $count} {
        set x [expr {(16807 * $x) % 2147483647}]
        set u1 [expr {$x / 2147483647.0}]
        set x [expr {(16807 * $x) % 2147483647}]
        set u2 [expr {$x / 2147483647.0}]
        set r [expr {sqrt(-2.0 * log($u1))}]
        lappend out [expr {$r * cos($twopi * $u2)}] [expr {$r * sin($twopi * $u2)}]
    }
    lrange $out 0 $count-1
}

# A record: words = round(offset + sum of sines + s g + drift(i)), with the
# sines {amplitude bin phase ...} on the N-point grid, g the generator's
# samples (or none for s = 0) and drift a lambda of i. Returns
# {words ideal}: the words and the same record before rounding, without g.
proc record {sines s {seed 1} {offset 524288} {drift {{i} {expr 0}}} {count 4000}} {
    global N pi
    set g [expr {$s > 0 ? [gauss $count $seed] : [lrepeat $count 0.0]}]
    set words {}
    set ideal {}
    for {set i 0} {$i < $count} {incr i} {
        set v [expr {$offset + [apply $drift $i]}]
        foreach {a k ph} $sines {
            set v [expr {$v + $a * sin(2.0 * $pi * $k * $i / $N + $ph)}]
        }
        lappend ideal $v
        lappend words [expr {round($v + $s * [lindex $g $i])}]
    }
    list $words $ideal
}

# The in-band power of e (words^2) outside the bins k0-1 .. k0+1, by
# another route than the script's: the error's mean removed, Hann window,
# and a plain DFT, sum over i of e w cos and sin from a table, bin by bin.
proc inband {e {kl 2} {kh 500} {k0 20}} {
    global N pi
    set mean 0.0
    foreach v $e { set mean [expr {$mean + $v}] }
    set mean [expr {$mean / $N}]
    set ew {}
    set s2 0.0
    set i 0
    foreach v $e {
        set w [expr {0.5 - 0.5 * cos(2.0 * $pi * $i / $N)}]
        lappend ew [expr {($v - $mean) * $w}]
        set s2 [expr {$s2 + $w * $w}]
        incr i
    }
    set c {}
    set s {}
    for {set m 0} {$m < $N} {incr m} {
        lappend c [expr {cos(2.0 * $pi * $m / $N)}]
        lappend s [expr {sin(2.0 * $pi * $m / $N)}]
    }
    set p 0.0
    for {set k $kl} {$k <= $kh} {incr k} {
        if {abs($k - $k0) <= 1} continue
        set re 0.0
        set im 0.0
        set m 0
        foreach v $ew {
            set re [expr {$re + $v * [lindex $c $m]}]
            set im [expr {$im + $v * [lindex $s $m]}]
            set m [expr {($m + $k) % $N}]
        }
        set p [expr {$p + 2.0 * ($re * $re + $im * $im) / ($N * $s2)}]
    }
    return $p
}

# Words less their ideal record: the noise the script should find.
proc residual {words ideal} {
    lmap w $words v $ideal { expr {$w - $v} }
}

# Write words to a file in the private temporary directory.
proc wordfile {name words} {
    support::text $name "[join $words \n]\n"
}

# One number from a command-line run: the value printed under name.
proc figure {result name} {
    dict get [support::values $result] $name
}

# --- the transform -------------------------------------------------------------

# A plain DFT, the definition, for lengths 60 = 2^2 3 5 and 7 (prime).
proc dft {re im} {
    set n [llength $re]
    set twopi [expr {2.0 * acos(-1.0)}]
    set or {}
    set oi {}
    for {set k 0} {$k < $n} {incr k} {
        set a 0.0
        set b 0.0
        for {set i 0} {$i < $n} {incr i} {
            set ph [expr {-$twopi * $k * $i / $n}]
            set a [expr {$a + [lindex $re $i] * cos($ph) - [lindex $im $i] * sin($ph)}]
            set b [expr {$b + [lindex $re $i] * sin($ph) + [lindex $im $i] * cos($ph)}]
        }
        lappend or $a
        lappend oi $b
    }
    list $or $oi
}
test fft-1.1 {mixed radix agrees with the definition: 60 and 7 points} {
    set out {}
    foreach n {60 7} {
        set re [gauss $n 11]
        set im [gauss $n 13]
        lassign [sndr::fft $re $im] fr fi
        lassign [dft $re $im] dr di
        lappend out [allnear $fr $dr 0 1e-12] [allnear $fi $di 0 1e-12]
    }
    set out
} {1 1 1 1}

# --- known answers -------------------------------------------------------------

# A: tone of 8000 words at bin 20 (10 Hz), white noise s = 2 words, an
# offset of 2^19 words. The exact answer from the record itself: the
# words less the ideal tone are the noise (the generator's and the
# rounding), whose in-band power inband() finds by a plain DFT.
set A 8000.0
set s 2.0
lassign [record [list $A 20 0.7] $s] wA iA
set pA [inband [residual $wA $iA]]
set refA [expr {10.0 * log10($A * $A / 2.0 / $pA)}]
set rA [sndr::measure $wA $fs 10 1 250 $N]

test known-1.1 {white noise: the SNDR within 0.1 dB of the record's own answer} {
    list [expr {abs([dict get $rA sndr_db] - $refA) < 0.1}] [dict get $rA noise_bins] \
         [dict get $rA band] [dict get $rA tone_bin]
} {1 496 {2 500} 20}
test known-1.2 {white noise: amplitude and rms noise in words} {
    list [near [dict get $rA amp] $A 1e-3] [near [dict get $rA noise] [expr {sqrt($pA)}] 0.01]
} {1 1}
# From the variance alone: (s^2 + 1/12) 2/N in each of the 496 bins; the
# record's realised in-band power scatters about this by some 0.27 dB (one
# standard deviation: 496 bins, neighbours correlated by the window).
test known-1.3 {white noise: near the answer from the noise's variance} {
    set pv [expr {($s * $s + 1.0 / 12) * 2.0 / $N * 496}]
    expr {abs([dict get $rA sndr_db] - 10.0 * log10($A * $A / 2.0 / $pv)) < 0.8}
} 1

# B: the same noise under half the tone: 6.02 dB less, and told apart.
lassign [record [list [expr {$A / 2}] 20 0.7] $s] wB iB
set refB [expr {10.0 * log10($A * $A / 8.0 / [inband [residual $wB $iB]])}]
set rB [sndr::measure $wB $fs 10 1 250 $N]
test known-2.1 {half the amplitude: its own answer within 0.1 dB, and 6.02 dB below A's} {
    set d [expr {[dict get $rA sndr_db] - [dict get $rB sndr_db]}]
    list [expr {abs([dict get $rB sndr_db] - $refB) < 0.1}] \
         [expr {abs($d - 20.0 * log10(2.0)) < 0.1}] \
         [expr {abs([dict get $rB sndr_db] - $refA) > 5.0}] \
         [near [dict get $rB amp] [expr {$A / 2}] 1e-3]
} {1 1 1 1}

# C: second harmonic at -50 dBc (bin 40), third at -60 dBc (bin 60), the
# rounding's noise only: the distortion counts at h2^2/2 + h3^2/2.
set h2 [expr {$A * 10 ** (-50 / 20.0)}]
set h3 [expr {$A * 10 ** (-60 / 20.0)}]
lassign [record [list $A 20 0.7 $h2 40 0.2 $h3 60 1.9] 0] wC iC
set pC [inband [residual $wC $iC]]
set refC [expr {10.0 * log10($A * $A / ($h2 * $h2 + $h3 * $h3 + 2.0 * $pC))}]
test known-3.1 {harmonics count as distortion: -50 and -60 dBc give 49.59 dB} {
    set r [sndr::measure $wC $fs 10 1 250 $N]
    list [expr {abs([dict get $r sndr_db] - $refC) < 0.1}] \
         [expr {abs($refC - 10.0 * log10(1.0 / 1.1e-5)) < 0.05}]
} {1 1}
test known-3.2 {a harmonic above the band does not count} {
    # bin 520 (260 Hz) at -50 dBc: outside 1 to 250 Hz.
    lassign [record [list $A 20 0.7 $h2 520 0.2] 0] w i
    set ref [expr {10.0 * log10($A * $A / 2.0 / [inband [residual $w $i]])}]
    set r [sndr::measure $w $fs 10 1 250 $N]
    list [expr {abs([dict get $r sndr_db] - $ref) < 0.1}] [expr {[dict get $r sndr_db] > 90}]
} {1 1}

# D: offset and slow drift. The noise of A, the offset at 1000 or 2^20;
# slow: a ramp of the tone's size, a 0.02 Hz sine as large as the tone
# and a 0.05 Hz one a quarter of it (the script's header: under -100 dBc
# spilled at degree 3); fast: a 0.1 Hz sine as large as the tone (-68 dBc
# at degree 3, -115 dBc at degree 5).
proc drift {expr} { list {i} [list expr $expr] }
set slow [drift {8000.0 * $i / 4000 + 8000.0 * sin(2 * acos(-1) * 0.02 * $i / 2000.0 + 1.0)
        + 2000.0 * sin(2 * acos(-1) * 0.05 * $i / 2000.0 + 2.0)}]
set fast [drift {8000.0 * sin(2 * acos(-1) * 0.1 * $i / 2000.0 + 1.0)}]
lassign [record [list $A 20 0.7] $s 1 1000] wD0
lassign [record [list $A 20 0.7] $s 1 1048576] wD1
lassign [record [list $A 20 0.7] $s 1 524288 $slow] wD2 iD2
lassign [record [list $A 20 0.7] $s 1 524288 $fast] wD3 iD3
# Each record's own answer: its words less the ideal (drift included), so
# the drift is not in it; the rounding differs from A's, by about 0.15 dB.
set refD2 [expr {10.0 * log10($A * $A / 2.0 / [inband [residual $wD2 $iD2]])}]
set refD3 [expr {10.0 * log10($A * $A / 2.0 / [inband [residual $wD3 $iD3]])}]
test drift-1.1 {the offset does not count} {
    set a [dict get [sndr::measure $wD0 $fs 10 1 250 $N] sndr_db]
    set b [dict get [sndr::measure $wD1 $fs 10 1 250 $N] sndr_db]
    list [expr {abs($a - $refA) < 0.1}] [expr {abs($b - $refA) < 0.1}]
} {1 1}
test drift-1.2 {a ramp and a slow drift do not count (default degree 3)} {
    expr {abs([dict get [sndr::measure $wD2 $fs 10 1 250 $N] sndr_db] - $refD2) < 0.1}
} 1
test drift-1.3 {the same drift, only the mean removed: it counts (the case has teeth)} {
    expr {[dict get [sndr::measure $wD2 $fs 10 1 250 $N 0 0] sndr_db] < $refD2 - 20}
} 1
test drift-1.4 {the drift fit does not take the tone: amplitude kept} {
    near [dict get [sndr::measure $wD2 $fs 10 1 250 $N] amp] $A 1e-3
} 1
test drift-1.5 {0.1 Hz as large as the tone: counts at degree 3, not at degree 5} {
    set a [dict get [sndr::measure $wD3 $fs 10 1 250 $N] sndr_db]
    set b [figure [support::run sndr.tcl [wordfile d3.txt $wD3] -drift 5] sndr_db]
    list [expr {$a < $refD3 - 3}] [expr {abs($b - $refD3) < 0.1}]
} {1 1}

# E: the decimator's start-up: 7 words of settling before the record.
set wE [concat {0 0 0 17 262144 1048575 700000} $wA]
test skip-1.1 {skip 7 gives A's answer; no skip is spoiled} {
    set a [dict get [sndr::measure $wE $fs 10 1 250 $N 7] sndr_db]
    set b [dict get [sndr::measure $wE $fs 10 1 250 $N 0] sndr_db]
    list [near $a [dict get $rA sndr_db] 1e-12] [expr {$b < $a - 20}]
} {1 1}

# --- reading words -----------------------------------------------------------

test readwords-1.1 {signs, leading zeros, blanks around, no final newline} {
    sndr::readwords [support::text w.txt "12\n-3\n+4\n007\n  0 \n\t-0010"]
} {12 -3 4 7 0 -10}
test readwords-1.2 {a header line is not a word} -body {
    sndr::readwords [case words_header.txt]
} -returnCodes error -match glob -result {*line 1: not an integer word*}
test readwords-1.3 {an empty file} -body {
    sndr::readwords [case words_empty.txt]
} -returnCodes error -match glob -result {*no words}
test readwords-1.4 {not integers: text, a decimal, an exponent, nan, two words, a blank line} {
    set out {}
    foreach bad {12a 1.5 1e3 nan {3 4} {} 0x10 1234567890123456} {
        set f [support::text bad.txt "1\n2\n$bad\n4\n"]
        lappend out [catch {sndr::readwords $f} m] [string match {*line 3: not an integer*} $m]
    }
    set out
} {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

# --- the command line ----------------------------------------------------------

set fA [wordfile a.txt $wA]
set fE [wordfile e.txt $wE]
test cli-1.1 {figures under the names given, A's answers} {
    set r [support::run sndr.tcl $fE -skip 7 -name sndr_low_db -ampname amp_low \
            -noisename noise_low]
    set v [support::values $r]
    list [dict get $r rc] [dict keys $v] \
         [near [dict get $v sndr_low_db] [dict get $rA sndr_db] 1e-9] \
         [near [dict get $v amp_low] $A 1e-3]
} {0 {amp_low noise_low sndr_low_db} 1 1}
test cli-1.2 {the defaults: 2000 Hz, 10 Hz, 1 to 250 Hz, 4000 words} {
    set a [figure [support::run sndr.tcl $fA] sndr_db]
    set b [figure [support::run sndr.tcl $fA -fs 2000 -tone 10 -band "1 250" \
            -n 4000 -skip 0 -drift 3] sndr_db]
    list [near $a [dict get $rA sndr_db] 1e-9] [expr {$a == $b}]
} {1 1}

# --- what must fail ------------------------------------------------------------

test fail-1.1 {a short record: fewer words than skip + n} {
    list [fails $fA -skip 1] [fails [wordfile short.txt [lrange $wA 0 3998]]] \
         [catch {sndr::measure [lrange $wA 0 3998] $fs 10 1 250 $N} m] $m
} {1 1 1 {3999 words, need skip + n = 4000}}
test fail-1.2 {a garbled record: a word not a number, an empty file, a header, no file} {
    list [fails [wordfile garbled.txt [lreplace $wA 1234 1234 1234x]]] \
         [fails [case words_empty.txt]] [fails [case words_header.txt]] \
         [fails [case no_such_words.txt]]
} {1 1 1 1}
test fail-1.3 {a tone off its bin: 10.1 Hz, or 10 Hz on 3999 words} -body {
    list [fails $fA -tone 10.1] [fails $fA -n 3999] \
         [catch {sndr::measure $wA $fs 10.1 1 250 $N} m] $m
} -match glob -result {1 1 1 {tone 10.1 Hz is not on a bin*not coherent}}
test fail-1.4 {a band outside (0, fs/2) or without the tone's bins} {
    list [fails $fA -band "0 250"] [fails $fA -band "1 1000"] [fails $fA -band "-1 250"] \
         [fails $fA -band "250 1"] [fails $fA -band "1 10"] [fails $fA -band "10 250"] \
         [fails $fA -band "1"] [fails $fA -band "1 250 300"] [fails $fA -fs 0]
} {1 1 1 1 1 1 1 1 1}
test fail-1.5 {n too small, and too few noise bins} {
    list [fails $fA -n 32 -tone 250] [fails $fA -n 63] \
         [fails $fA -band "8 12"] [fails $fA -n x] [fails $fA -n 0]
} {1 1 1 1 1}
test fail-1.6 {no noise: a tone at fs/4 is exact in integers; the SNDR is infinite} -body {
    set w [lrepeat 1000 0 1000 0 -1000]
    list [fails [wordfile exact.txt $w] -tone 500 -band "1 600"] \
         [catch {sndr::measure $w $fs 500 1 600 $N} m] $m
} -match glob -result {1 1 {*infinite, not a measurement}}
test fail-1.7 {no tone: a constant record} {
    fails [wordfile const.txt [lrepeat 4000 524288]]
} 1
test fail-1.8 {no file, two files, unknown option, bad drift degree} {
    list [fails] [fails $fA $fA] [fails $fA -tones 10] [fails $fA -drift 6] [fails $fA -drift -1]
} {1 1 1 1 1}
test fail-1.9 {the error line goes to stdout and stderr, and no figure} {
    set r [support::run sndr.tcl $fA -tone 10.1]
    list [dict get $r rc] [string match "error: *" [dict get $r out]] \
         [string match "error: *" [dict get $r err]] [support::values $r]
} {1 1 1 {}}

# --- spectrum: the record relative to the tone, for the datasheet's plot -------
# A coherent tone under Hann puts 1, 1/4 and 1/4 of its power in bins k0,
# k0 +- 1: the centre bin at 10 log10(1 / 1.5) = -1.761 dB of the tone's three
# bins, the two beside it at -7.782 dB; a second tone at bin 100 with a hundredth
# of the amplitude shows 40 dB lower, at 50 Hz.
test spectrum-1.1 {spectrum: bins, frequencies and levels relative to the tone} {
    lassign [record [list 100000.0 20 0.3 1000.0 100 1.1] 0] w
    set s [sndr::spectrum $w $fs 10 $N]
    set at {{s k} {lindex $s [expr {2 * ($k - 1) + 1}]}}
    list [expr {[llength $s] / 2}] [lindex $s 0] [lindex $s [expr {2 * 99}]] \
        [near [apply $at $s 20] -1.76091 0 0.001] [near [apply $at $s 19] -7.78151 0 0.001] \
        [near [apply $at $s 21] -7.78151 0 0.001] [near [apply $at $s 100] -41.76091 0 0.01] \
        [expr {[apply $at $s 60] < -90}]
} {1999 0.5 50.0 1 1 1 1 1}
test spectrum-1.2 {spectrum: the measurement's errors hold (too few words, no tone)} {
    lassign [record [list 100000.0 20 0.3] 0] w
    list [catch {sndr::spectrum [lrange $w 0 3000] $fs 10 $N}] \
        [catch {sndr::spectrum [lrepeat 4000 524288] $fs 10 $N}]
} {1 1}

support::cleanup
cleanupTests
