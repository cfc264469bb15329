# support.tcl -- shared helpers of the measurement tests: synthetic
# piecewise-linear signals on irregular time grids, wrdata-format files in
# a private temporary directory, and running a script as a command line.

package require tcltest 2

namespace eval support {
    namespace export near allnear
    variable here [file dirname [file normalize [info script]]]
    variable scripts [file join [file dirname $here] scripts]
    variable cases [file join $here cases]
    variable tmpdir {}
    variable nfile 0
}

# |a - b| <= rel * |b| (rel relative; abs floor for b == 0).
proc support::near {a b {rel 1e-9} {abs 0.0}} {
    expr {abs($a - $b) <= max($rel * abs($b), $abs)}
}

# Element-wise near for two lists of equal length.
proc support::allnear {as bs {rel 1e-9} {abs 0.0}} {
    if {[llength $as] != [llength $bs]} { return 0 }
    foreach a $as b $bs {
        if {![near $a $b $rel $abs]} { return 0 }
    }
    return 1
}

# Time grid on [0, tend]: every corner time of the signals plus about
# `per` points between neighbouring corners, at irregular (seeded)
# positions, so a signal that is linear between corners is exact at
# every crossing only when crossings are interpolated.
proc support::grid {tend corners per {seed 7}} {
    expr {srand($seed)}
    set ts [list 0.0 $tend]
    foreach t $corners {
        if {$t >= 0 && $t <= $tend} { lappend ts $t }
    }
    set ts [lsort -real -unique $ts]
    set out {}
    foreach a [lrange $ts 0 end-1] b [lrange $ts 1 end] {
        lappend out $a
        set n [expr {1 + int(rand() * $per)}]
        set pts {}
        for {set i 0} {$i < $n} {incr i} {
            lappend pts [expr {$a + ($b - $a) * (0.05 + 0.9 * rand())}]
        }
        lappend out {*}[lsort -real $pts]
    }
    lappend out [lindex $ts end]
    return $out
}

# Values at times ts of the piecewise-linear signal through the corners
# {t0 v0 t1 v1 ...} (held flat outside them). ts must be sorted.
proc support::pwl {corners ts} {
    set ct {}
    set cv {}
    foreach {t v} $corners { lappend ct $t; lappend cv $v }
    set out {}
    set i 0
    set n [llength $ct]
    foreach t $ts {
        while {$i < $n - 1 && [lindex $ct $i+1] <= $t} { incr i }
        set t0 [lindex $ct $i]
        set v0 [lindex $cv $i]
        if {$t <= $t0 || $i == $n - 1} {
            lappend out $v0
        } else {
            set t1 [lindex $ct $i+1]
            set v1 [lindex $cv $i+1]
            lappend out [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return $out
}

# Corner times of a corner list {t v ...}.
proc support::times {corners} {
    set out {}
    foreach {t v} $corners { lappend out $t }
    return $out
}

# Trapezoid corners from lo to hi: a rising ramp of length tr centred on
# each time in rises, a falling ramp centred on the matching time in falls.
proc support::trapezoid {rises falls tr lo hi} {
    set out [list 0.0 $lo]
    foreach r $rises f $falls {
        lappend out [expr {$r - $tr / 2}] $lo [expr {$r + $tr / 2}] $hi
        if {$f ne ""} {
            lappend out [expr {$f - $tr / 2}] $hi [expr {$f + $tr / 2}] $lo
        }
    }
    return $out
}

# A fresh path in the private temporary directory.
proc support::tmpfile {name} {
    variable tmpdir
    variable nfile
    if {$tmpdir eq ""} {
        set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
        set tmpdir [file join $base plarvo-tests-[pid]-[clock clicks]]
        file mkdir $tmpdir
    }
    incr nfile
    return [file join $tmpdir $nfile-$name]
}

# Write a wrdata-style table: header names, then columns (lists of equal
# length) row by row, as ngspice does. Returns the path.
proc support::wrdata {name names columns} {
    set path [tmpfile $name]
    set ch [open $path w]
    puts $ch " [join $names {  }]"
    set n [llength [lindex $columns 0]]
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        foreach c $columns { lappend row [format %.15e [lindex $c $i]] }
        puts $ch " [join $row {  }]"
    }
    close $ch
    return $path
}

# Write text to a temporary file; returns the path.
proc support::text {name body} {
    set path [tmpfile $name]
    set ch [open $path w]
    puts -nonewline $ch $body
    close $ch
    return $path
}

# Run scripts/<script> as a command line. Returns a dict: rc, out (stdout)
# and err (stderr).
proc support::run {script args} {
    variable scripts
    set errfile [tmpfile stderr.txt]
    set rc 0
    if {[catch {exec [info nameofexecutable] [file join $scripts $script] \
            {*}$args 2> $errfile} out opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set rc [lindex $code 2]
        } else {
            set rc -1
        }
    }
    # exec appends this line to stdout when the exit status is not zero.
    regsub {\n?child process exited abnormally$} $out {} out
    set ch [open $errfile]
    set err [read $ch]
    close $ch
    return [dict create rc $rc out $out err $err]
}

# "NAME = value" lines of a run's stdout as a flat list {name value ...}.
proc support::values {result} {
    set out {}
    foreach line [split [dict get $result out] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> k v]} {
            lappend out $k $v
        }
    }
    return $out
}

# True when a run failed the agreed way: non-zero exit and a stdout line
# starting with "error:".
proc support::failed {result} {
    expr {[dict get $result rc] != 0
          && [regexp -line {^error:} [dict get $result out]]}
}

# Remove the temporary directory.
proc support::cleanup {} {
    variable tmpdir
    if {$tmpdir ne ""} {
        file delete -force $tmpdir
        set tmpdir {}
    }
}
