# fit.tcl -- third-order fit of the VCO tuning curve f(v) and the
# signal-to-distortion ratio it implies.
#
#   tclsh scripts/fit.tcl -amp A -inputs "v1 ... vN" -wave FILE -level V
#                         [-from T] [-to T] [-sdrname sdr_db] SIG1 ... SIGN
#       frequency of each SIGi (freq.tcl: rising crossings of V within
#       [from, to]) paired with input vi.
#   tclsh scripts/fit.tcl -amp A -inputs "v1 ... vN" -waves "FILE1 ... FILEN" -level V
#                         [-from T] [-to T] [-sdrname sdr_db] SIG
#       the same with one run a file: the frequency of SIG in FILEi.
#   tclsh scripts/fit.tcl -amp A -pairs "v1 f1 v2 f2 ..." [-sdrname sdr_db]
#
# Prints "freq = fi" for each point in order, then f0, k_d1, k_d2, k_d3,
# bow and "<sdrname> = SDR in dB" at differential peak amplitude A (V).
#
#   f(v) = c0 + c1 v + c2 v^2 + c3 v^3, least squares over N >= 5 points
#   f0 = c0, k_d1 = c1/c0, k_d2 = c2/c0, k_d3 = c3/c0
#   SDR = 10 log10( (4 A k_d1)^2 / ((2 A^2 k_d2)^2 + (A^3 k_d3)^2) )
#       (Cardes et al., "SNDR Limits of Oscillator-Based Sensor Readout
#       Circuits", Sensors 2018, section 5, eq. 16: the fundamental is
#       k_d1 A, the second harmonic k_d2 A^2/2, the third k_d3 A^3/4)
#   bow = rss(A k_d2 / (2 k_d1), A^2 k_d3 / (4 k_d1)) = 10^(-SDR/20)
#
# The fit scales v to u in [-1, 1], solves by Householder QR (no normal
# equations) and maps the coefficients back to powers of v.
#
# As a library: fit::poly3, fit::normalise, fit::sdr, fit::bow.

source [file join [file dirname [info script]] freq.tcl]

namespace eval fit {
    # An SDR above this is below the resolution of a double-precision fit:
    # the distortion terms are zero and the SDR is not a measurement.
    variable sdr_ceiling_db 240.0
}

# Least-squares cubic through the points (vs, fs): returns {c0 c1 c2 c3}.
proc fit::poly3 {vs fs} {
    set n [llength $vs]
    if {$n != [llength $fs]} {
        wave::fail "[llength $vs] inputs but [llength $fs] frequencies"
    }
    if {$n < 5} {
        wave::fail "$n fit points, need at least 5"
    }
    set v {}
    set f {}
    foreach a $vs b $fs {
        lappend v [wave::number $a "fit input"]
        lappend f [wave::number $b "fit frequency"]
    }
    if {[llength [lsort -real -unique $v]] < 4} {
        wave::fail "fewer than 4 distinct inputs: the cubic fit is singular"
    }
    set lo [tcl::mathfunc::min {*}$v]
    set hi [tcl::mathfunc::max {*}$v]
    set mid [expr {($hi + $lo) / 2.0}]
    set half [expr {($hi - $lo) / 2.0}]
    # Columns 1, u, u^2, u^3 of the design matrix, u = (v - mid)/half.
    set cols [lrepeat 4 {}]
    foreach x $v {
        set u [expr {($x - $mid) / $half}]
        set p 1.0
        for {set j 0} {$j < 4} {incr j} {
            lset cols $j end+1 $p
            set p [expr {$p * $u}]
        }
    }
    set b $f
    # Householder QR: column j below row j is reflected onto row j.
    set rdiag {}
    for {set j 0} {$j < 4} {incr j} {
        set x [lrange [lindex $cols $j] $j end]
        set norm 0.0
        foreach e $x { set norm [expr {$norm + $e * $e}] }
        set norm [expr {sqrt($norm)}]
        if {$norm <= 1e-9 * sqrt($n)} {
            wave::fail "inputs make the cubic fit singular"
        }
        set alpha [expr {[lindex $x 0] > 0 ? -$norm : $norm}]
        set w [lreplace $x 0 0 [expr {[lindex $x 0] - $alpha}]]
        set ww 0.0
        foreach e $w { set ww [expr {$ww + $e * $e}] }
        for {set k $j} {$k <= 4} {incr k} {
            if {$k < 4} {
                set y [lrange [lindex $cols $k] $j end]
            } else {
                set y [lrange $b $j end]
            }
            set dot 0.0
            foreach e $w z $y { set dot [expr {$dot + $e * $z}] }
            set g [expr {2.0 * $dot / $ww}]
            set y2 {}
            foreach e $w z $y { lappend y2 [expr {$z - $g * $e}] }
            if {$k < 4} {
                lset cols $k [lreplace [lindex $cols $k] $j end {*}$y2]
            } else {
                set b [lreplace $b $j end {*}$y2]
            }
        }
        lappend rdiag $alpha
    }
    # Back substitution R a = (Q^T f)(0..3): a are the coefficients in u.
    set a {0 0 0 0}
    for {set i 3} {$i >= 0} {incr i -1} {
        set s [lindex $b $i]
        for {set k [expr {$i + 1}]} {$k < 4} {incr k} {
            set s [expr {$s - [lindex $cols $k $i] * [lindex $a $k]}]
        }
        lset a $i [expr {$s / [lindex $cols $i $i]}]
    }
    # Back to powers of v: u^k = sum_j C(k,j) v^j (-mid)^(k-j) / half^k.
    set binom {{1} {1 1} {1 2 1} {1 3 3 1}}
    set c {0.0 0.0 0.0 0.0}
    for {set k 0} {$k < 4} {incr k} {
        set ak [expr {[lindex $a $k] / pow($half, $k)}]
        for {set j 0} {$j <= $k} {incr j} {
            lset c $j [expr {[lindex $c $j]
                    + $ak * [lindex $binom $k $j] * pow(-$mid, $k - $j)}]
        }
    }
    return $c
}

# Normalised coefficients: dict f0 k_d1 k_d2 k_d3.
proc fit::normalise {c} {
    lassign $c c0 c1 c2 c3
    if {$c0 == 0} {
        wave::fail "c0 is zero: coefficients cannot be normalised"
    }
    return [dict create f0 $c0 k_d1 [expr {$c1 / $c0}] \
            k_d2 [expr {$c2 / $c0}] k_d3 [expr {$c3 / $c0}]]
}

# Guard shared by sdr and bow: a positive amplitude and a linear gain.
proc fit::check {amp k1} {
    if {!($amp > 0)} {
        wave::fail "amplitude must be positive, got $amp"
    }
    if {$k1 == 0} {
        wave::fail "k_d1 is zero: no linear gain"
    }
}

# SDR in dB at differential peak amplitude amp (Cardes 2018, eq. 16).
proc fit::sdr {amp k1 k2 k3} {
    variable sdr_ceiling_db
    check $amp $k1
    set sig [expr {pow(4.0 * $amp * $k1, 2)}]
    set dist [expr {pow(2.0 * $amp**2 * $k2, 2) + pow($amp**3 * $k3, 2)}]
    if {$dist == 0 || $sig / $dist > 10.0 ** ($sdr_ceiling_db / 10.0)} {
        wave::fail "distortion terms are zero: the SDR is infinite"
    }
    return [expr {10.0 * log10($sig / $dist)}]
}

# Bow: root sum square of the second and third order terms relative to
# the linear term at amplitude amp.
proc fit::bow {amp k1 k2 k3} {
    check $amp $k1
    return [expr {hypot($amp * $k2 / (2.0 * $k1), $amp**2 * $k3 / (4.0 * $k1))}]
}

# The frequency of each signal of one waveform file, in order.
proc fit::frequencies {file sigs level from to} {
    set w [wave::read $file $sigs]
    lmap sig $sigs {
        freq::frequency [dict get $w time] [dict get $w columns $sig] $level $from $to
    }
}

proc fit::cli {argv} {
    set o [wave::options $argv {-amp {} -inputs {} -wave {} -waves {} -level {}
            -from -Inf -to Inf -sdrname sdr_db -pairs {}}]
    set amp [wave::number [wave::required $o -amp] -amp]
    set sigs [dict get $o args]
    if {[dict get $o -pairs] ne ""} {
        foreach opt {-inputs -wave -waves -level} {
            if {[dict get $o $opt] ne ""} {
                wave::fail "-pairs excludes $opt"
            }
        }
        if {[dict get $o -from] ne "-Inf" || [dict get $o -to] ne "Inf"} {
            wave::fail "-pairs excludes -from and -to"
        }
        if {[llength $sigs] > 0} {
            wave::fail "-pairs takes no signal names, got: $sigs"
        }
        set pairs [dict get $o -pairs]
        if {[catch {llength $pairs} np] || $np % 2 != 0} {
            wave::fail "-pairs needs an even number of values"
        }
        set vs {}
        set fs {}
        foreach {a b} $pairs {
            lappend vs [wave::number $a "fit input"]
            lappend fs [wave::number $b "fit frequency"]
        }
    } elseif {[dict get $o -waves] ne ""} {
        # One run a file: the one signal's frequency in each file, in order.
        if {[dict get $o -wave] ne ""} {
            wave::fail "-waves excludes -wave"
        }
        set vs [wave::required $o -inputs]
        set files [dict get $o -waves]
        set level [wave::number [wave::required $o -level] -level]
        lassign [wave::window $o] from to
        if {[llength $sigs] != 1} {
            wave::fail "-waves takes one signal name, got [llength $sigs]"
        }
        if {[catch {llength $vs} nv] || [catch {llength $files} nf] || $nv != $nf} {
            wave::fail "the inputs \"$vs\" and the files \"$files\" differ in number"
        }
        set fs {}
        foreach file $files {
            lappend fs {*}[frequencies $file $sigs $level $from $to]
        }
    } else {
        set vs [wave::required $o -inputs]
        set file [wave::required $o -wave]
        set level [wave::number [wave::required $o -level] -level]
        lassign [wave::window $o] from to
        if {[catch {llength $vs} nv] || $nv != [llength $sigs]} {
            wave::fail "[llength $sigs] signals for the inputs \"$vs\""
        }
        set fs [frequencies $file $sigs $level $from $to]
    }
    set k [normalise [poly3 $vs $fs]]
    set ks [lmap name {k_d1 k_d2 k_d3} {dict get $k $name}]
    set b [bow $amp {*}$ks]
    set s [sdr $amp {*}$ks]
    foreach fi $fs {
        wave::report freq $fi
    }
    foreach name {f0 k_d1 k_d2 k_d3} {
        wave::report $name [dict get $k $name]
    }
    wave::report bow $b
    wave::report [dict get $o -sdrname] $s
}

if {[info exists argv0]
        && [file normalize $argv0] eq [file normalize [info script]]} {
    wave::main { fit::cli $argv }
}
