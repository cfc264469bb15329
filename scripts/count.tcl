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
#   tclsh scripts/count.tcl discard FILE CLOCK SIG -level V -density D [-from T]
#       The samples of SIG to discard after time T (default 0): SIG is
#       sampled at every rising crossing of CLOCK after T; with e(n) the
#       number of ones in the first n samples less n D, and E the mean of e
#       over the last quarter of the record, prints "discard_samples = n"
#       for the least n such that |e(m) - E| <= 1 for every m >= n: from
#       sample n on, the count stays within one count of a converter that
#       had been settled all along (a settled e keeps a band about one
#       count wide, a little more where the VCO's duty cycle is uneven).
#       D is the settled density, 2 f_vco / f_clk from the settled VCO
#       frequency; a record whose last quarter misses D by more than one
#       count is an error (not settled).
#
# The FDC output y changes on the falling clock edge, so it is sampled
# on the rising edge, half a period away from its transitions.
#
# As a library: count::edges, count::ones, count::min_step, count::discard.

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

# The samples to discard at the start of a 0/1 sample list bits that settles at density d.
proc count::discard {bits d} {
    set d [wave::number $d -density]
    if {!($d > 0 && $d <= 1)} {
        wave::fail "-density must lie in (0, 1\], got $d"
    }
    set n [llength $bits]
    if {$n < 8} {
        wave::fail "$n samples, need at least 8"
    }
    # e(k), k = 0 .. n
    set e [list 0.0]
    set c 0
    set k 0
    foreach b $bits {
        incr c $b
        incr k
        lappend e [expr {$c - $k * $d}]
    }
    set q [expr {$n - $n / 4}]
    if {abs([lindex $e end] - [lindex $e $q]) > 1.0} {
        wave::fail "the last [expr {$n - $q}] samples miss the density $d by more than one count: not settled"
    }
    # E: the settled mean of e, over the last quarter; then walk back from the end while e stays
    # within one count of it.
    set sum 0.0
    foreach ek [lrange $e $q end] { set sum [expr {$sum + $ek}] }
    set mean [expr {$sum / ($n - $q + 1)}]
    set first $n
    for {set k $n} {$k >= 0} {incr k -1} {
        if {abs([lindex $e $k] - $mean) > 1.0} { break }
        set first $k
    }
    return $first
}

# 0/1 samples of sig at every rising clock crossing after time from.
proc count::bits {file clock sig level from} {
    set w [wave::read $file [list $clock $sig]]
    set time [dict get $w time]
    set out {}
    foreach t [wave::crossings $time [dict get $w columns $clock] $level rise] {
        if {$t <= $from} { continue }
        lappend out [expr {[ones $time [dict get $w columns $sig] [list $t] $level] > 0}]
    }
    return $out
}

# Ones of each signal of one waveform file over its last `cycles` clock edges, in order.
proc count::of_file {file clock sigs level cycles} {
    set w [wave::read $file [list $clock {*}$sigs]]
    set time [dict get $w time]
    set edges [edges $time [dict get $w columns $clock] $level $cycles]
    lmap sig $sigs {ones $time [dict get $w columns $sig] $edges $level}
}

proc count::cli {argv} {
    set o [wave::options $argv {-level {} -cycles 128 -density {} -from 0}]
    set level [wave::number [wave::required $o -level] -level]
    set cycles [wave::count [dict get $o -cycles] -cycles]
    set words [dict get $o args]
    if {[lindex $words 0] eq "discard"} {
        if {[llength $words] != 4} {
            wave::fail "usage: count.tcl discard FILE CLOCK SIG -level V -density D \[-from T\]"
        }
        lassign $words - file clock sig
        set from [wave::number [dict get $o -from] -from]
        set d [wave::required $o -density]
        puts "discard_samples = [discard [bits $file $clock $sig $level $from] $d]"
        return
    }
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
