# noise.test -- known answers for scripts/noise.tcl, the noise bench's post.

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::scripts noise.tcl]

proc case {name} { noise::readfile [file join $support::cases $name] }
proc near {a b} { expr {abs($a - $b) <= 1e-9 * abs($b)} }

# Schematic netlist: diode 0.3 and 0.4 -> 0.5; replica 0.6 and 0.8 -> 1.0; pfet diode 2.0 (uV);
# n_starve = sqrt(0.25^2 + 1.0^2 + (1.0^2 + 2.0^2) / 4) = sqrt(2.3125);
# total = sqrt(4^2 + 1^2 + 0.5^2 + 0.5^2 + 2.3125) = sqrt(19.8125).
test schematic-known {the groups of a schematic netlist, by name and nets} -body {
    set r [noise::estimate [case noise_run.log] [case noise_cells_schematic.spice]]
    list [near [dict get $r diode_uvrms] 0.5] [near [dict get $r replica_uvrms] 1.0] \
        [near [dict get $r pdiode_uvrms] 2.0] [near [dict get $r starving_uvrms] [expr {sqrt(2.3125)}]] \
        [near [dict get $r noise_low_uvrms] [expr {sqrt(19.8125)}]] \
        [dict get $r diode_devices] [dict get $r replica_devices] [dict get $r pdiode_devices]
} -result {1 1 1 1 1 2 2 1}

# Extracted netlist: fingers with numbers for names, drain and source swapped on some; a footer
# (gate ictl, other nets) stays out. Diode sqrt(0.2^2 + 0.2^2 + 0.4^2) = sqrt(0.24); pfet diode
# sqrt(1.2^2 + 1.6^2) = 2.0; n_starve^2 = 0.06 + 1 + 1.25 = 2.31; total^2 = 17.5 + 2.31.
test extracted-known {fingers found by their nets, in either order} -body {
    set r [noise::estimate [case noise_run_extracted.log] [case noise_cells_extracted.spice]]
    list [near [dict get $r diode_uvrms] [expr {sqrt(0.24)}]] [near [dict get $r pdiode_uvrms] 2.0] \
        [near [dict get $r starving_uvrms] [expr {sqrt(2.31)}]] \
        [near [dict get $r noise_low_uvrms] [expr {sqrt(19.81)}]] \
        [dict get $r diode_devices] [dict get $r replica_devices] [dict get $r pdiode_devices]
} -result {1 1 1 1 3 2 2}

# The core's flat extraction: the same devices as the case above, the ring's inner nets xring_*, its
# supply vddr; the bias's pfet diode (gate vbp between vbp and vdd) and I_0 are not the ring's and stay
# out, so the figures are those of the case above.
test core-flat-known {the ring's devices found by their nets in the core's flat extraction} -body {
    set r [noise::estimate [case noise_run_core_flat.log] [case noise_cells_core_flat.spice]]
    list [near [dict get $r diode_uvrms] [expr {sqrt(0.24)}]] [near [dict get $r pdiode_uvrms] 2.0] \
        [near [dict get $r starving_uvrms] [expr {sqrt(2.31)}]] \
        [near [dict get $r noise_low_uvrms] [expr {sqrt(19.81)}]] \
        [dict get $r diode_devices] [dict get $r replica_devices] [dict get $r pdiode_devices]
} -result {1 1 1 1 3 2 2}

test core-flat-path {shares under the ring's path do not serve the core's flat devices} -body {
    noise::estimate [case noise_run_extracted.log] [case noise_cells_core_flat.spice]
} -returnCodes error -match glob -result {noise: control diode device xc.x* has no share in the run log}

test missing-share {a group's device with no share in the log fails} -body {
    noise::estimate [case noise_run.log] [case noise_cells_extracted.spice]
} -returnCodes error -match glob -result {noise: control diode device xc.xring.x* has no share in the run log}

test missing-term {a log without one of the terms fails} -body {
    noise::estimate [string map {"jitter_uvrms = 0.5" ""} [case noise_run.log]] [case noise_cells_schematic.spice]
} -returnCodes error -result {noise: the run log has no jitter_uvrms}

test garbled-share {a share that is not a number fails} -body {
    noise::estimate [string map {"= 4.0e-07" "= 4.0e-0x"} [case noise_run.log]] [case noise_cells_schematic.spice]
} -returnCodes error -result {noise: share of xc.xring.xmd2 is "4.0e-0x", not a number}

test no-list {a log cut before the second list fails} -body {
    set text [case noise_run.log]
    noise::estimate [string range $text 0 [string first "noise at the ring" $text]-1] [case noise_cells_schematic.spice]
} -returnCodes error -result {noise: no device shares in the vbp list}

test no-ring {a netlist without the ring fails} -body {
    noise::estimate [case noise_run.log] ".subckt plarvo_bias a b\nXM1 a a b b sky130_fd_pr__pfet_01v8 l=1 w=1\n.ends\n"
} -returnCodes error -result {noise: no transistors found in .subckt plarvo_ring}

test main-usage {the command line wants two files} -body {
    exec [info nameofexecutable] [file join $support::scripts noise.tcl] only_one
} -returnCodes error -result {usage: tclsh scripts/noise.tcl RUNLOG CELLS}

test main-prints {the command line prints the figure} -body {
    set out [exec [info nameofexecutable] [file join $support::scripts noise.tcl] \
        [file join $support::cases noise_run.log] [file join $support::cases noise_cells_schematic.spice]]
    regexp -line {^noise_low_uvrms = (\S+)$} $out -> v
    expr {abs($v - sqrt(19.8125)) < 1e-5}
} -result 1

cleanupTests
