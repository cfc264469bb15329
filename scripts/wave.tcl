# wave.tcl -- common code of the measurement scripts: reading an ngspice
# wrdata table, picking columns, interpolated level crossings, sampling,
# option parsing and the command-line error convention.
#
# Input: a deck run with `set wr_singlescale` and `set wr_vecnames`, then
# `wrdata FILE v(a) v(b) ...`. First line: the vector names, the scale
# (time) first. Then one row per time point of whitespace-separated
# numbers. Any field that is not a finite number (nan, -nan, inf, text) is
# an error: a broken run must never yield a measurement.

package require Tcl 8.6

namespace eval wave {
    namespace export crossings sample
    # The start-up lines of each ngspice run that a script makes itself (scripts/model.tcl,
    # scripts/dec_flow.tcl), those of signoff's own runs: one thread, no model check, no reference value.
    variable spiceinit {set num_threads=1 set ng_nomodcheck set norefvalue set numdgt=10 set ngbehavior=hsa}
}

# Write those lines as DIR/.spiceinit, one a line.
proc wave::spiceinit {dir} {
    variable spiceinit
    set fh [open [file join $dir .spiceinit] w]
    foreach {verb setting} $spiceinit { puts $fh "$verb $setting" }
    close $fh
}

# The value of the environment variable NAME, which must be set and not empty; WHY is added to the
# error.
proc wave::env {name {why ""}} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set[expr {$why eq "" ? "" : ": $why"}]"
    }
    return $::env($name)
}

# The whole text of a file that must be there and readable.
proc wave::readtext {file} {
    if {![file isfile $file] || ![file readable $file]} { fail "cannot read $file" }
    set fh [open $file]
    set text [::read $fh]
    close $fh
    return $text
}

# Write text to a file as it is, making its folder.
proc wave::writetext {file text} {
    file mkdir [file dirname $file]
    set fh [open $file w]
    puts -nonewline $fh $text
    close $fh
}

# Throw a measurement error; the command line turns it into "error: ...".
proc wave::fail {msg} {
    return -code error -errorcode {PLARVO MEASURE} $msg
}

# True if text is one finite number (no nan, no inf, nothing after it);
# the value goes to the variable named var. scan, not expr, reads "010"
# as ten rather than octal eight.
proc wave::finite {text var} {
    upvar 1 $var v
    expr {[scan $text %g%c v extra] == 1 && $v == $v
          && abs($v) <= 1.7976931348623157e308}
}

# A finite number given as text, else an error naming `what`.
proc wave::number {text what} {
    if {![finite $text v]} {
        fail "$what: not a finite number: \"$text\""
    }
    return $v
}

# A whole count >= min, else an error.
proc wave::count {text what {min 1}} {
    if {![string is digit -strict $text]} {
        fail "$what: not a whole number: \"$text\""
    }
    scan $text %d n
    if {$n < $min} {
        fail "$what: must be at least $min, got $n"
    }
    return $n
}

# Index of the column called `name` in the header list. An exact header
# name wins; otherwise the name may be given without the v(...) wrapper,
# and a hierarchical tail matches too (vco or xc0.vco both match
# v(xc0.vco)). Nothing or more than one match is an error.
proc wave::column {header name} {
    set exact [lsearch -all -exact $header $name]
    if {[llength $exact] == 1} {
        return [lindex $exact 0]
    }
    if {[llength $exact] > 1} {
        fail "column \"$name\" appears [llength $exact] times in the header"
    }
    set hits {}
    set i 0
    foreach h $header {
        if {[regexp {^v\((.*)\)$} $h -> inner]
                && ($inner eq $name
                    || [string match "*.$name" $inner] && [string length $name] > 0)} {
            lappend hits $i
        }
        incr i
    }
    if {[llength $hits] == 0} {
        fail "no column \"$name\" in the header: $header"
    }
    if {[llength $hits] > 1} {
        set which {}
        foreach i $hits { lappend which [lindex $header $i] }
        fail "column name \"$name\" is ambiguous: matches $which"
    }
    return [lindex $hits 0]
}

# Read FILE and return a dict: header (the names), time (the scale column)
# and columns, a dict from each requested name to its list of values.
# Every field of every row is checked; time must not decrease (repeated
# time points, which ngspice writes at breakpoints, are allowed).
proc wave::read {file names} {
    if {![file isfile $file] || ![file readable $file]} {
        fail "cannot read waveform file \"$file\""
    }
    set ch [open $file r]
    try {
        set text [::read $ch]
    } finally {
        close $ch
    }
    set lines [split $text \n]
    set header {}
    set lineno 0
    foreach line $lines {
        incr lineno
        set header [regexp -all -inline {\S+} $line]
        if {[llength $header] > 0} break
    }
    if {[llength $header] < 2} {
        fail "$file: no header with a scale and at least one vector"
    }
    if {[finite [lindex $header 0] _]} {
        fail "$file: first line holds numbers, not names (run with set wr_vecnames)"
    }
    set ncol [llength $header]
    set idx {}
    foreach name $names {
        lappend idx [column $header $name]
    }
    # One scan per row: ncol numbers and nothing after them. scan reads
    # neither nan nor -nan; inf it reads, so a row holding the letter n
    # (which no finite number has) is refused as well.
    set fmt "[string repeat {%g } $ncol]%s"
    set vars {}
    for {set i 0} {$i <= $ncol} {incr i} {
        lappend vars v($i)
    }
    set time {}
    set k 0
    foreach i $idx {
        set col($k) {}
        incr k
    }
    set nrow 0
    set tprev -Inf
    foreach line [lrange $lines $lineno end] {
        incr lineno
        if {[string is space $line]} continue
        if {[scan $line $fmt {*}$vars] != $ncol
                || [string first n $line] >= 0 || [string first N $line] >= 0} {
            fail "$file: line $lineno: not $ncol finite numbers:\
                    [string range [string trim $line] 0 99]"
        }
        set t $v(0)
        if {$t < $tprev} {
            fail "$file: line $lineno: time decreases ($t after $tprev)"
        }
        set tprev $t
        lappend time $t
        set k 0
        foreach i $idx {
            # Overflowed exponents (1e999) scan as Inf: refuse them too.
            if {abs($v($i)) > 1.7976931348623157e308} {
                fail "$file: line $lineno: value out of range in [lindex $header $i]"
            }
            lappend col($k) $v($i)
            incr k
        }
        incr nrow
    }
    if {$nrow < 2} {
        fail "$file: fewer than 2 data rows"
    }
    if {abs($tprev) > 1.7976931348623157e308} {
        fail "$file: time out of range"
    }
    set columns [dict create]
    set k 0
    foreach name $names {
        dict set columns $name $col($k)
        incr k
    }
    return [dict create header $header time $time columns $columns]
}

# Times where `values` (sampled at `times`) crosses `level`, rising
# (dir rise) or falling (dir fall), by linear interpolation between the two
# samples around the crossing. A sample counts as above when >= level, so
# rises and falls alternate even when a sample sits on the level. A
# crossing inside a zero-length step (a repeated time point) is at that time.
proc wave::crossings {times values level dir} {
    if {$dir ni {rise fall}} {
        fail "crossing direction must be rise or fall, got \"$dir\""
    }
    if {[llength $times] != [llength $values]} {
        fail "[llength $times] times but [llength $values] values"
    }
    set out {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    set above0 [expr {$v0 >= $level}]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set above1 [expr {$v1 >= $level}]
        if {$above1 != $above0 && ($dir eq "rise") == $above1} {
            lappend out [expr {$t0 + double($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
        set above0 $above1
    }
    return $out
}

# Value of `values` at time t by linear interpolation; at a repeated time
# point the later sample is used. t outside the samples is an error.
proc wave::sample {times values t} {
    set n [llength $times]
    if {$n < 2 || $t < [lindex $times 0] || $t > [lindex $times end]} {
        fail "sample time $t outside the waveform"
    }
    # Binary search: last index i with times(i) <= t.
    set lo 0
    set hi [expr {$n - 1}]
    while {$lo < $hi} {
        set mid [expr {($lo + $hi + 1) / 2}]
        if {[lindex $times $mid] <= $t} {
            set lo $mid
        } else {
            set hi [expr {$mid - 1}]
        }
    }
    set t0 [lindex $times $lo]
    set v0 [lindex $values $lo]
    if {$t == $t0 || $lo == $n - 1} {
        return [expr {double($v0)}]
    }
    set t1 [lindex $times $lo+1]
    set v1 [lindex $values $lo+1]
    return [expr {$v0 + double($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Split a command line into options and positional words. spec is a dict
# from each known option (with its dash) to its default value; a default
# of {} marks an option without default. Every option takes a value.
# Returns a dict: the options (given or default) plus "args", the
# positional words in order.
proc wave::options {argv spec} {
    set opts $spec
    set pos {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {[string match -* $a] && [string length $a] > 1} {
            if {![dict exists $spec $a]} {
                fail "unknown option \"$a\" (known: [dict keys $spec])"
            }
            if {$i + 1 >= [llength $argv]} {
                fail "option $a needs a value"
            }
            incr i
            dict set opts $a [lindex $argv $i]
        } else {
            lappend pos $a
        }
    }
    dict set opts args $pos
    return $opts
}

# The value of a required option, else an error.
proc wave::required {opts name} {
    set v [dict get $opts $name]
    if {$v eq ""} {
        fail "option $name is required"
    }
    return $v
}

# The time window {from to} of options -from and -to; either may be
# absent (defaults -Inf and Inf stand for the ends of the waveform).
proc wave::window {opts} {
    set from [dict get $opts -from]
    set to [dict get $opts -to]
    if {$from ne "-Inf"} { set from [number $from -from] }
    if {$to ne "Inf"} { set to [number $to -to] }
    if {$from >= $to} {
        fail "-from $from is not before -to $to"
    }
    return [list $from $to]
}

# Print "NAME = value" with 10 significant digits.
proc wave::report {name value} {
    puts [format "%s = %.10g" $name $value]
}

# Run a command-line body; any error prints "error: ..." on stdout and
# stderr and exits 1, so a check that cannot run never passes silently.
proc wave::main {body} {
    if {[catch {uplevel 1 $body} msg]} {
        set line "error: [lindex [split $msg \n] 0]"
        puts stdout $line
        flush stdout
        puts stderr $line
        exit 1
    }
    exit 0
}
