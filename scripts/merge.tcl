# merge.tcl -- a drawn cell's extracted netlist with its parallel fingers merged, for simulation.
#
#   tclsh scripts/merge.tcl IN.spice OUT.spice
#
# IN is the flat netlist that `signoff extract` writes for a drawn cell (build/extracted/CELL.spice:
# Magic's capacitance-only extraction with the schematic's port order and net names), in which each
# finger of a transistor is a device of its own. OUT is the same netlist with every group of parallel
# fingers written as one multi-finger device: the transistors of one model and one L whose gate, body
# and the unordered pair of drain and source are the same nets. The group's device takes the first
# finger's name and terminal order, W the sum of the fingers' W, nf their number, and AD, AS, PD and
# PS the sums (the kit's subcircuits take W as the total over nf fingers, as the schematic's devices
# do). Every other line (capacitors, resistors, MIMs, the .subckt and .ends lines) is copied as it is.
# A device with m or nf of its own, or a finger whose W or L is not a number, is an error.
#
# Why: the channel's transient benches simulate the extraction, and a simulator's time grows with the
# number of devices. Merged, the cell has its schematic's device count and the same capacitance; the
# kit's mismatch of a device scales as 1/sqrt(W L mult), so one draw of the merged device has the
# spread of the sum of its fingers. The signoff configuration names OUT as the cell's `extracted`
# netlist, which the sign-off matches against the schematic before it simulates it.

namespace eval merge {}

# Continuation lines joined; comment lines kept.
proc merge::lines {text} {
    set out {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $out] > 0} {
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# A SPICE number, with its scale suffix if any (1.392k, 2.5u, 3meg); "" if it is none.
proc merge::number {text} {
    if {[string is double -strict $text]} { return [expr {double($text)}] }
    if {[regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])$} $text -> v suffix]} {
        set scale [dict get {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} [string tolower $suffix]]
        return [expr {$v * $scale}]
    }
    return ""
}

proc merge::params {words} {
    set p [dict create]
    foreach w $words {
        if {![regexp {^([A-Za-z_]+)=(.*)$} $w -> key value]} { error "merge: \"$w\" is not key=value" }
        dict set p [string tolower $key] $value
    }
    return $p
}

proc merge::netlist {text} {
    set out {}
    set groups [dict create]   ;# key -> index into out
    foreach line [merge::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] >= 6 && [string match -nocase x* [lindex $words 0]] \
                && [regexp -nocase {^sky130_fd_pr__[np]fet} [lindex $words 5]]} {
            lassign $words name d g s b model
            set p [merge::params [lrange $words 6 end]]
            foreach key {m nf mult} {
                if {[dict exists $p $key] && [dict get $p $key] != 1} {
                    error "merge: $name has $key=[dict get $p $key]: not a single finger"
                }
            }
            foreach key {w l} {
                if {![dict exists $p $key] || [merge::number [dict get $p $key]] eq ""} {
                    error "merge: $name has no numeric $key"
                }
            }
            foreach key {ad as pd ps} {
                if {![dict exists $p $key]} { dict set p $key 0 }
                set v [merge::number [dict get $p $key]]
                if {$v eq ""} { error "merge: $name has $key=[dict get $p $key]" }
                dict set p $key $v
            }
            dict set p w [merge::number [dict get $p w]]
            set key [list [string tolower $model] [dict get $p l] $g $b [lsort [list $d $s]]]
            if {[dict exists $groups $key]} {
                set i [dict get $groups $key]
                set dev [lindex $out $i]
                foreach k {w ad as pd ps} { dict set dev $k [expr {[dict get $dev $k] + [dict get $p $k]}] }
                dict incr dev nf
                lset out $i $dev
            } else {
                dict set groups $key [llength $out]
                lappend out [dict create name $name d $d g $g s $s b $b model $model l [dict get $p l] \
                    w [dict get $p w] nf 1 ad [dict get $p ad] as [dict get $p as] pd [dict get $p pd] ps [dict get $p ps]]
            }
        } else {
            lappend out [list line $line]
        }
    }
    set text {}
    foreach item $out {
        if {[lindex $item 0] eq "line" && [llength $item] == 2} {
            lappend text [lindex $item 1]
        } else {
            dict with item {
                lappend text [format "%s %s %s %s %s %s w=%.6g l=%s nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
                    $name $d $g $s $b $model $w $l $nf $ad $as $pd $ps]
            }
        }
    }
    return [join $text \n]
}

proc merge::main {argv} {
    if {[llength $argv] != 2} { error "usage: tclsh scripts/merge.tcl IN.spice OUT.spice" }
    lassign $argv in outpath
    if {![file readable $in]} { error "merge: cannot read $in" }
    set fh [open $in]
    set text [read $fh]
    close $fh
    if {![regexp -line {^\.subckt } $text]} { error "merge: $in holds no .subckt" }
    set merged [merge::netlist $text]
    file mkdir [file dirname $outpath]
    set fh [open $outpath w]
    puts $fh "* generated by scripts/merge.tcl from $in: parallel fingers merged"
    puts $fh $merged
    close $fh
    set before [llength [regexp -all -inline -line {^[Xx]\S* .*sky130_fd_pr__[np]fet} $text]]
    set after [llength [regexp -all -inline -line {^[Xx]\S* .*sky130_fd_pr__[np]fet} $merged]]
    puts "$outpath: $before transistor fingers merged into $after devices"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {merge::main $argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
