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
#   tclsh scripts/count.tcl each CLOCK SIG -vco VCO -level V [-cycles 128] [-to T] FILE...
#       The same, each count checked against the VCO's phase (design review
#       R5, V1): the window's edges are the last `cycles` rising crossings
#       of CLOCK before T (default: the end of each file); prints for each
#       file "count = N" and "phase_counts = X", X being the VCO's half
#       cycles over the counted window (count::measure), then "min_step";
#       a count further than one from its X fails the run (exit 1) after
#       every file's lines are printed.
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
# The converter's window (plarvo_f2d): y read at rising edge m is
# q[m-2] xor q[m-3], q[k] the VCO sampled at rising edge k (sampler,
# retiming and previous-sample flip-flops, the output register on the
# falling edge). The count over the edges E[j0] to E[j0+cycles-1] is then
# the number of VCO edges (rising and falling) between E[j0-3] and
# E[j0+cycles-3]; over that span the VCO's interpolated phase, in half
# cycles, must lie within one of it.
#
# As a library: count::edges, count::ones, count::min_step, count::discard,
# count::phase, count::measure.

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

# The VCO's phase at time t from its crossings (a sorted list): i + (t - c_i) / (c_i+1 - c_i), the
# crossings counted from 0. From the rising crossings alone it is in cycles; from the rising and
# falling crossings merged, in half cycles. A time outside the crossings is an error, never an
# extrapolation.
proc count::phase {crossings t} {
    set n [llength $crossings]
    if {$n < 2 || $t < [lindex $crossings 0] || $t >= [lindex $crossings end]} {
        wave::fail "time $t outside the VCO's crossings"
    }
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $crossings $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    set t0 [lindex $crossings $lo]
    set t1 [lindex $crossings $hi]
    return [expr {$lo + ($t - $t0) / ($t1 - $t0)}]
}

# One converter's record: t, and the clock, y and the VCO's output sampled at t; logic level level.
# The window: the last `cycles` rising clock crossings before time to. Returns a dict:
#   count   ones of y at the window's edges;
#   span    {ta tb}: E[j0-3] and E[j0+cycles-3], the span whose VCO edges the count holds;
#   halves  the VCO's phase in half cycles (crossings of both directions) over the span: the count of
#           an exact converter lies within one of it, whatever the VCO's duty cycle.
proc count::measure {t clk y vco level cycles {to Inf}} {
    set edges {}
    foreach e [wave::crossings $t $clk $level rise] { if {$e < $to} { lappend edges $e } }
    set n [llength $edges]
    if {$n < $cycles + 3} { wave::fail "$n clock edges, need [expr {$cycles + 3}]" }
    set j0 [expr {$n - $cycles}]
    set count [ones $t $y [lrange $edges $j0 end] $level]
    set ta [lindex $edges [expr {$j0 - 3}]]
    set tb [lindex $edges end-2]
    set both [lsort -real [concat [wave::crossings $t $vco $level rise] [wave::crossings $t $vco $level fall]]]
    set halves [expr {[phase $both $tb] - [phase $both $ta]}]
    return [dict create count $count span [list $ta $tb] halves $halves]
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

# each ... -vco: every file's count and phase_counts, then min_step; a count further than one from its
# phase_counts fails, after all files are printed.
proc count::checked {clock sig vco level cycles to files} {
    set counts {}
    set stray {}
    set k 0
    foreach file $files {
        set w [wave::read $file [list $clock $sig $vco]]
        set c [dict get $w columns]
        set m [measure [dict get $w time] [dict get $c $clock] [dict get $c $sig] [dict get $c $vco] \
                $level $cycles $to]
        set n [dict get $m count]
        set x [dict get $m halves]
        puts "count = $n"
        puts [format "phase_counts = %.4f" $x]
        lappend counts $n
        if {abs($n - $x) > 1.0} {
            lappend stray "run $k ([file tail $file]): count $n is [format %+.3f [expr {$n - $x}]] from\
                    the VCO's [format %.3f $x] half cycles over its window"
        }
        incr k
    }
    if {[llength $stray] > 0} {
        wave::fail "count off the VCO's phase by more than one: [join $stray {; }]"
    }
    if {[llength $counts] >= 2} {
        puts "min_step = [min_step $counts]"
    }
}

proc count::cli {argv} {
    set o [wave::options $argv {-level {} -cycles 128 -density {} -from 0 -vco {} -to Inf}]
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
        set vco [dict get $o -vco]
        if {$vco ne ""} {
            set to [dict get $o -to]
            if {$to ne "Inf"} { set to [wave::number $to -to] }
            checked $clock $sig $vco $level $cycles $to [lrange $words 3 end]
            return
        }
        if {[dict get $o -to] ne "Inf"} {
            wave::fail "-to needs -vco"
        }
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
