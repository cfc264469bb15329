# count.tcl -- count the ones of bitstreams sampled on a clock, from an
# ngspice wrdata table.
#
#   tclsh scripts/count.tcl FILE CLOCK SIG... -level V [-cycles 128]
#       Each SIG is sampled (linear interpolation) at the last `cycles`
#       rising crossings of CLOCK through V; a sample above V is a one.
#       Prints "count = N" for each SIG in the order given, then, with two
#       or more SIGs, "min_step = M": the least of count[i+1] - count[i]
#       over adjacent SIGs (negative when a pair falls).
#   tclsh scripts/count.tcl each CLOCK SIG -level V [-cycles 128] FILE...
#       The same, with one run a file: SIG is counted on the CLOCK of its
#       own file, the files in the order given (a bench that simulates its
#       inputs one after another).
#
# The FDC output y changes on the falling clock edge, so it is sampled
# on the rising edge, half a period away from its transitions.
#
# As a library: count::edges, count::ones, count::min_step.

source [file join [file dirname [info script]] wave.tcl]

namespace eval count {}

# The last `cycles` rising crossings of the clock through level.
proc count::edges {times clock level cycles} {
    set rises [wave::crossings $times $clock $level rise]
    if {[llength $rises] < $cycles} {
        wave::fail "[llength $rises] rising clock edges, need $cycles"
    }
    return [lrange $rises end-[expr {$cycles - 1}] end]
}

# Number of ones of one signal sampled at the given edge times.
proc count::ones {times values edges level} {
    set n 0
    foreach t $edges {
        if {[catch {wave::sample $times $values $t} v] || !($v == $v)} {
            wave::fail "sample at $t is not a number: $v"
        }
        if {$v > $level} {
            incr n
        }
    }
    return $n
}

# Least rise between adjacent entries of a list of counts.
proc count::min_step {counts} {
    if {[llength $counts] < 2} {
        wave::fail "min_step needs at least 2 counts, got [llength $counts]"
    }
    set least {}
    foreach a [lrange $counts 0 end-1] b [lrange $counts 1 end] {
        set step [expr {$b - $a}]
        if {$least eq {} || $step < $least} {
            set least $step
        }
    }
    return $least
}

# Ones of each signal of one waveform file over its last `cycles` clock edges, in order.
proc count::of_file {file clock sigs level cycles} {
    set w [wave::read $file [list $clock {*}$sigs]]
    set time [dict get $w time]
    set edges [edges $time [dict get $w columns $clock] $level $cycles]
    lmap sig $sigs {ones $time [dict get $w columns $sig] $edges $level}
}

proc count::cli {argv} {
    set o [wave::options $argv {-level {} -cycles 128}]
    set level [wave::number [wave::required $o -level] -level]
    set cycles [wave::count [dict get $o -cycles] -cycles]
    set words [dict get $o args]
    if {[lindex $words 0] eq "each"} {
        if {[llength $words] < 4} {
            wave::fail "usage: count.tcl each CLOCK SIG -level V \[-cycles 128\] FILE..."
        }
        lassign $words - clock sig
        set counts {}
        foreach file [lrange $words 3 end] {
            lappend counts {*}[of_file $file $clock [list $sig] $level $cycles]
        }
    } else {
        if {[llength $words] < 3} {
            wave::fail "usage: count.tcl FILE CLOCK SIG... -level V \[-cycles 128\]"
        }
        set counts [of_file [lindex $words 0] [lindex $words 1] [lrange $words 2 end] $level $cycles]
    }
    foreach n $counts {
        puts "count = $n"
    }
    if {[llength $counts] >= 2} {
        puts "min_step = [min_step $counts]"
    }
}

if {[info exists argv0]
        && [file normalize $argv0] eq [file normalize [info script]]} {
    wave::main { count::cli $argv }
}
