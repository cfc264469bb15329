# freq.tcl -- frequency and start-up settling time of an oscillating node
# from an ngspice wrdata table.
#
#   tclsh scripts/freq.tcl freq FILE SIG... -level V [-from T] [-to T] [-name NAME]
#       prints "NAME = f" in Hz for each SIG, in the order given.
#       f = (n-1)/(t_last - t_first) over the n >= 3 rising crossings of
#       V that lie within [from, to].
#
#   tclsh scripts/freq.tcl settle FILE SIG -level V -ref REFSIG -reflevel VR
#                          [-tol 0.01] [-name startup_us]
#       prints "NAME = t" in microseconds from the first rising crossing
#       of REFSIG through VR (the supply at 90 %) to the start of the first
#       period of SIG from which every later period stays within tol
#       (relative) of the final period (mean of the last 4; at least 8
#       periods needed). 0 when the ring had settled before REFSIG rose.
#
# As a library: freq::crossings, freq::frequency, freq::settle.

source [file join [file dirname [info script]] wave.tcl]

namespace eval freq {
    namespace import ::wave::crossings
}

# Frequency from the rising crossings of `level` within [from, to].
proc freq::frequency {times values level {from -Inf} {to Inf}} {
    set inside {}
    foreach t [crossings $times $values $level rise] {
        if {$t >= $from && $t <= $to} {
            lappend inside $t
        }
    }
    set n [llength $inside]
    if {$n < 3} {
        wave::fail "$n rising crossings of $level within \[$from, $to\], need 3"
    }
    set span [expr {[lindex $inside end] - [lindex $inside 0]}]
    if {$span <= 0} {
        wave::fail "rising crossings of $level span no time"
    }
    return [expr {($n - 1) / $span}]
}

# Settling delay in seconds: from the first rising crossing of the
# reference (rtimes, rvalues) through reflevel to the start of the first
# period (between rising crossings of `level`) from which every later
# period is within tol of the final period, the mean of the last 4.
# 0 if that start lies before the reference crossing.
proc freq::settle {times values level rtimes rvalues reflevel {tol 0.01}} {
    if {!($tol > 0 && $tol < 1)} {
        wave::fail "tolerance must lie in (0, 1), got $tol"
    }
    set ref [crossings $rtimes $rvalues $reflevel rise]
    if {[llength $ref] == 0} {
        wave::fail "reference never rises through $reflevel"
    }
    set tref [lindex $ref 0]
    set c [crossings $times $values $level rise]
    set m [expr {[llength $c] - 1}]
    if {$m < 8} {
        wave::fail "[expr {max($m, 0)}] periods at level $level, need 8"
    }
    set periods {}
    for {set k 0} {$k < $m} {incr k} {
        lappend periods [expr {[lindex $c $k+1] - [lindex $c $k]}]
    }
    set sum 0.0
    foreach p [lrange $periods end-3 end] {
        set sum [expr {$sum + $p}]
    }
    set final [expr {$sum / 4.0}]
    if {$final <= 0} {
        wave::fail "final period is not positive"
    }
    # Walk back from the end while the periods stay within tolerance.
    set s $m
    while {$s > 0 && abs([lindex $periods $s-1] - $final) <= $tol * $final} {
        incr s -1
    }
    if {$s > $m - 4} {
        wave::fail "not settled by the end of the run: the last 4 periods\
                are not within $tol of their mean $final s"
    }
    return [expr {max(0.0, [lindex $c $s] - $tref)}]
}

proc freq::cli {argv} {
    set mode [lindex $argv 0]
    set rest [lrange $argv 1 end]
    switch -- $mode {
        freq {
            set o [wave::options $rest {-level {} -from -Inf -to Inf -name freq}]
            set level [wave::number [wave::required $o -level] -level]
            lassign [wave::window $o] from to
            set words [dict get $o args]
            if {[llength $words] < 2} {
                wave::fail "usage: freq.tcl freq FILE SIG... -level V\
                        \[-from T\] \[-to T\] \[-name NAME\]"
            }
            set sigs [lrange $words 1 end]
            set w [wave::read [lindex $words 0] $sigs]
            set out {}
            foreach sig $sigs {
                lappend out [frequency [dict get $w time] \
                        [dict get $w columns $sig] $level $from $to]
            }
            foreach f $out {
                wave::report [dict get $o -name] $f
            }
        }
        settle {
            set o [wave::options $rest {-level {} -ref {} -reflevel {}
                    -tol 0.01 -name startup_us}]
            set level [wave::number [wave::required $o -level] -level]
            set refsig [wave::required $o -ref]
            set reflevel [wave::number [wave::required $o -reflevel] -reflevel]
            set tol [wave::number [dict get $o -tol] -tol]
            set words [dict get $o args]
            if {[llength $words] != 2} {
                wave::fail "usage: freq.tcl settle FILE SIG -level V -ref REFSIG\
                        -reflevel VR \[-tol 0.01\] \[-name startup_us\]"
            }
            lassign $words file sig
            set w [wave::read $file [list $sig $refsig]]
            set time [dict get $w time]
            set d [settle $time [dict get $w columns $sig] $level \
                    $time [dict get $w columns $refsig] $reflevel $tol]
            wave::report [dict get $o -name] [expr {$d * 1e6}]
        }
        default {
            wave::fail "usage: freq.tcl freq|settle FILE SIG... -level V ..."
        }
    }
}

if {[info exists argv0]
        && [file normalize $argv0] eq [file normalize [info script]]} {
    wave::main { freq::cli $argv }
}
