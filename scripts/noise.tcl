# noise.tcl -- the post of the noise bench: the starving-device term and the low-range noise
# estimate, from the bench's run log and the cells' netlist of the same run.
#
#   tclsh scripts/noise.tcl RUNLOG CELLS
#
# RUNLOG is benches/noise.sp's log. It holds two lists of device shares, each device's input-referred
# noise in V rms over the band, "inoise_total.m.PATH.msky130_fd_pr__MODEL = V": the first after the
# line starting "noise at ictl:", the second after "noise at the ring's header bias:", up to "end of
# the device shares"; and the terms core_uvrms, iref_term_uvrms, jitter_uvrms and quant_uvrms.
# CELLS is the run's cells.spice, which holds the ring as simulated: the core's flat extraction (the
# core drawn whole: .subckt plarvo_core holds every device, with numbers for names, the ring's inner
# nets named xring_NET and its supply vddr), or else .subckt plarvo_ring, its schematic or the
# extraction of the ring cell alone.
#
# The devices are found by the nets they join, with drain and source in either order (the extraction
# does not keep which is which): the control diode, nfets with gate ictl between ictl and dmid and
# between dmid and dsrc; the replica, nfets with gate ictl between vbp and rmid and between rmid and
# vss; the pfet diode, pfets with gate vbp between vbp and vdd (the ring's own nets; in the flat core
# xring_dmid, xring_dsrc, xring_vbp, xring_rmid, ictl, vss and vddr). A group's share is the root sum of
# squares of its devices' shares (devices that are independent noise sources), the control diode's from
# the first list, the replica's and the pfet diode's from the second.
#
# Starving-device term. The period is the sum of ten edges, five charged by headers and five
# discharged by footers, so df/f = (1/10) sum dI_k/I_k. Each footer is a fifth of the control diode
# and each header a fifth of the replica's pfet diode, at a fifth of their current: a fifth of the area
# at the same density, so each has five times the relative noise power, and the five independent
# footers together move f as one device of the diode's size moving half the edges: input-referred,
# half the control diode's share. The same holds for the headers against the pfet diode. The replica's
# nfet and pfet diode move all five headers together: half their shares at the headers' bias node,
# which the input reaches through the replica as the headers' signal does.
#   n_starve = sqrt((v_diode / 2)^2 + (v_pdiode / 2)^2 + (v_rep^2 + v_pdiode^2) / 4)
#   noise_low = sqrt(core^2 + n_starve^2 + iref^2 + jitter^2 + quant^2)
# Prints the three group shares, starving_uvrms and noise_low_uvrms (an ESTIMATE: .noise at the
# operating point plus stated terms, not a simulation of the clocked circuit's noise).
#
# A missing file, list, term or device group, a group's device with no share, or a value that is not
# a number is an error (exit 1): no figure is printed from part of the record.

namespace eval noise {}

proc noise::readfile {path} {
    if {![file readable $path]} { error "noise: cannot read $path" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# The two lists of shares: a dict list -> {path value}, list being ictl or vbp; and the terms.
proc noise::parselog {text} {
    set section ""
    set shares [dict create ictl {} vbp {}]
    set terms {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "noise at ictl:*" $line]} { set section ictl; continue }
        if {[string match "noise at the ring's header bias:*" $line]} { set section vbp; continue }
        if {$line eq "end of the device shares"} { set section ""; continue }
        if {$section ne "" && [regexp {^inoise_total\.m\.(\S+)\.msky130_fd_pr__(\w+) = (\S+)$} $line -> path model value]} {
            if {![string is double -strict $value]} { error "noise: share of $path is \"$value\", not a number" }
            dict set shares $section [string tolower $path] $value
            continue
        }
        if {[regexp {^(core_uvrms|iref_term_uvrms|jitter_uvrms|quant_uvrms) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} { error "noise: $name is \"$value\", not a number" }
            dict set terms $name $value
        }
    }
    foreach section {ictl vbp} {
        if {[dict size [dict get $shares $section]] == 0} { error "noise: no device shares in the $section list" }
    }
    foreach name {core_uvrms iref_term_uvrms jitter_uvrms quant_uvrms} {
        if {![dict exists $terms $name]} { error "noise: the run log has no $name" }
    }
    return [list $shares $terms]
}

# The transistors of a subcircuit: a list of {name model d g s b}, names in lower case; an empty
# list where the subcircuit has none (or is not there).
proc noise::transistors {text subckt} {
    # join continuation lines
    regsub -all {\n\+} $text { } text
    set inside 0
    set out {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0} continue
        if {[lindex $words 0] eq ".subckt"} { set inside [expr {[lindex $words 1] eq $subckt}]; continue }
        if {[lindex $words 0] eq ".ends"} { set inside 0; continue }
        if {!$inside || ![string match x* [lindex $words 0]]} continue
        set i [lsearch -glob $words sky130_fd_pr__*fet*]
        if {$i != 5} continue
        lassign $words name d g s b model
        lappend out [list $name [string range $model 14 end] $d $g $s $b]
    }
    return $out
}

# The devices of a subcircuit, as noise::transistors; an error where it has none.
proc noise::devices {text subckt} {
    set out [noise::transistors $text $subckt]
    if {[llength $out] == 0} { error "noise: no transistors found in .subckt $subckt" }
    return $out
}

# The ring's devices as simulated: a dict of devs (as noise::devices, their nets renamed to the ring's
# own: ictl dmid dsrc vbp rmid vss vdd), prefix (the instance path of their shares) and where (the
# subcircuit they were read from). The core's flat extraction first, else the ring's subcircuit.
proc noise::ring {cellstext} {
    set flat [noise::transistors $cellstext plarvo_core]
    if {[llength $flat] > 0} {
        set map {xring_dmid dmid xring_dsrc dsrc xring_vbp vbp xring_rmid rmid vddr vdd vdd vdd_frontend}
        set devs {}
        foreach dev $flat {
            lassign $dev name model d g s b
            set nets [lmap n [list $d $g $s $b] {
                if {[dict exists $map $n]} { dict get $map $n } elseif {$n in {ictl vss}} { set n } else { string cat core: $n }
            }]
            lappend devs [list $name $model {*}$nets]
        }
        return [dict create devs $devs prefix xc where plarvo_core]
    }
    return [dict create devs [noise::devices $cellstext plarvo_ring] prefix xc.xring where plarvo_ring]
}

# The devices of the instance path given whose model matches `kind` (nfet or pfet), gate `g` and
# drain and source {a b} in either order; the root sum of squares of their shares in `shares`.
proc noise::group {devs prefix kind g pairs shares what} {
    set sum 0.0
    set n 0
    foreach dev $devs {
        lassign $dev name model dd gg ss bb
        if {![string match ${kind}_* $model] || $gg ne $g} continue
        set hit 0
        foreach pair $pairs {
            lassign $pair a b
            if {($dd eq $a && $ss eq $b) || ($dd eq $b && $ss eq $a)} { set hit 1 }
        }
        if {!$hit} continue
        set path $prefix.$name
        if {![dict exists $shares $path]} { error "noise: $what device $path has no share in the run log" }
        set v [dict get $shares $path]
        set sum [expr {$sum + $v * $v}]
        incr n
    }
    if {$n == 0} { error "noise: no $what devices found in the ring's netlist" }
    return [list [expr {sqrt($sum)}] $n]
}

proc noise::estimate {logtext cellstext} {
    lassign [noise::parselog $logtext] shares terms
    set ring [noise::ring $cellstext]
    set devs [dict get $ring devs]
    set prefix [dict get $ring prefix]
    lassign [noise::group $devs $prefix nfet ictl {{ictl dmid} {dmid dsrc}} [dict get $shares ictl] "control diode"] v_diode n_diode
    lassign [noise::group $devs $prefix nfet ictl {{vbp rmid} {rmid vss}} [dict get $shares vbp] "replica"] v_rep n_rep
    lassign [noise::group $devs $prefix pfet vbp {{vbp vdd}} [dict get $shares vbp] "pfet diode"] v_pdiode n_pdiode
    set n_starve [expr {sqrt(pow($v_diode / 2, 2) + pow($v_pdiode / 2, 2) + (pow($v_rep, 2) + pow($v_pdiode, 2)) / 4)}]
    set starve [expr {1e6 * $n_starve}]
    set total 0.0
    foreach name {core_uvrms iref_term_uvrms jitter_uvrms quant_uvrms} {
        set total [expr {$total + pow([dict get $terms $name], 2)}]
    }
    set total [expr {sqrt($total + $starve * $starve)}]
    return [dict create diode_uvrms [expr {1e6 * $v_diode}] diode_devices $n_diode \
        replica_uvrms [expr {1e6 * $v_rep}] replica_devices $n_rep \
        pdiode_uvrms [expr {1e6 * $v_pdiode}] pdiode_devices $n_pdiode \
        starving_uvrms $starve noise_low_uvrms $total]
}

proc noise::main {argv} {
    if {[llength $argv] != 2} { error "usage: tclsh scripts/noise.tcl RUNLOG CELLS" }
    lassign $argv log cells
    set r [noise::estimate [noise::readfile $log] [noise::readfile $cells]]
    puts "noise: the figure below is an ESTIMATE (.noise at the operating point plus stated terms), not a simulation of the clocked circuit's noise"
    puts [format "control diode: %d devices, share %.4g uVrms" [dict get $r diode_devices] [dict get $r diode_uvrms]]
    puts [format "replica: %d devices, share %.4g uVrms at the headers' bias" [dict get $r replica_devices] [dict get $r replica_uvrms]]
    puts [format "pfet diode: %d devices, share %.4g uVrms at the headers' bias" [dict get $r pdiode_devices] [dict get $r pdiode_uvrms]]
    puts [format "starving_uvrms = %.6g" [dict get $r starving_uvrms]]
    puts [format "noise_low_uvrms = %.6g" [dict get $r noise_low_uvrms]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {noise::main $argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
