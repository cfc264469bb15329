# plarvo_bias.tcl -- the bias cell drawn in Magic: the reference diode MD, the cascode bias
# source MB, the resistor RF1 and the stack MC1/MC2 (sizes and their reasons: the schematic).
# One row of the kit's devices, each in its guard ring; each device's fingers joined on first and
# second metal; the guard rings joined by first-metal rails under the row (vdd under the pfets,
# vss under the resistor and the nfets); each other net on a fourth-metal track above the row,
# reached by third-metal risers.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/plarvo_bias.tcl          (make layout: writes build/gds/plarvo_bias.gds)

set here [file dirname [file normalize [info script]]]
source [file join $here place.tcl]
source [file join $here draw.tcl]
set root [file dirname $here]
draw::start plarvo_bias [file join $root build layout plarvo_bias]

set gap [draw::um2u 2.0]
set x 0
# MD: the reference diode, pfet_01v8_lvt 90/14 in 10 fingers
set md [draw::dev md sky130_fd_pr__pfet_01v8_lvt $x 0 w 9 l 14 nf 10 viagb 100]
set x [expr {[lindex [dict get $md bbox] 2] + $gap}]
# MB: the cascode bias source, 18/14 in 2 fingers
set mb [draw::dev mb sky130_fd_pr__pfet_01v8_lvt $x 0 w 9 l 14 nf 2 viagb 100]
set x [expr {[lindex [dict get $mb bbox] 2] + $gap}]
# RF1: res_high_po_0p69, L = 5
set rf [draw::dev rf sky130_fd_pr__res_high_po_0p69 $x 0 l 5 viagb 100]
set x [expr {[lindex [dict get $rf bbox] 2] + $gap}]
# MC1: nfet_01v8 8/4 in 2 fingers
set mc1 [draw::dev mc1 sky130_fd_pr__nfet_01v8 $x 0 w 4 l 4 nf 2 viagb 100]
set x [expr {[lindex [dict get $mc1 bbox] 2] + $gap}]
# MC2: nfet_01v8 2.2/20
set mc2 [draw::dev mc2 sky130_fd_pr__nfet_01v8 $x 0 w 2.2 l 20 nf 1 viagb 100]

foreach d {md mb mc1 mc2} { set j($d) [draw::mosjoin [set $d]] }
set r [draw::resterms $rf]

# Rails: each guard ring's bottom metal, joined along the row.
set g(md) [lindex [dict get $j(md) guard] 0]
set g(mb) [lindex [dict get $j(mb) guard] 0]
set g(rf) [lindex [dict get $r guard] 0]
set g(mc2) [lindex [dict get $j(mc2) guard] 0]
draw::rect metal1 [lindex $g(md) 0] [lindex $g(md) 1] [lindex $g(mb) 2] [lindex $g(mb) 3]
draw::rect metal1 [lindex $g(rf) 0] [lindex $g(rf) 1] [lindex $g(mc2) 2] [lindex $g(mc2) 3]

# Tracks above the row, 1.5 um apart: iref, vbp, vbc, nc, vdd, vss.
set top [tcl::mathfunc::max {*}[lmap d {md mb rf mc1 mc2} {lindex [dict get [set $d] bbox] 3}]]
set pitch [draw::um2u 1.5]
foreach net {iref vbp vbc nc vdd vss} k {1 2 3 4 5 6} { set ty($net) [expr {$top + $k * $pitch}] }
set xs(iref) {}; set xs(vbp) {}; set xs(vbc) {}; set xs(nc) {}; set xs(vdd) {}; set xs(vss) {}

# A riser from a bar (rectangle, on metal `from`) to the net's track, at a fraction along the bar:
# a device's risers stand apart, the first terminal's at its bar's left end, the second's at the
# right end, the gate's a quarter along its bar.
proc rise {net bar from frac} {
    global ty xs
    lassign $bar x1 y1 x2 y2
    set x [expr {int(round($x1 + 40 + $frac * ($x2 - $x1 - 80)))}]
    set y [expr {($y1 + $y2) / 2}]
    # on a thin first-metal bar (a gate bar), the via's pad sits on the bar's lower edge and grows
    # upwards, away from the source and drain stripes below
    if {$from == 1 && $y2 - $y1 < 76} { set y [expr {$y1 + 38}] }
    draw::riseto $net $x $y $from $ty($net)
    lappend xs($net) $x
}
# MD: source vdd, drain and gate iref
rise vdd  [dict get $j(md) s] 2 0.0
rise iref [dict get $j(md) d] 2 1.0
rise iref [dict get $j(md) gate] 1 0.25
# MB: source vdd, gate vbp, drain vbc
rise vdd  [dict get $j(mb) s] 2 0.0
rise vbc  [dict get $j(mb) d] 2 1.0
rise vbp  [dict get $j(mb) gate] 1 0.25
# RF1: bottom end vbp, top end iref
# (the bottom end's riser stands 0.9 um to the right, reached on second metal, clear of the top's)
rise vbp  [draw::sidestep [lindex [dict get $r ends] 0]] 2 0.5
rise iref [lindex [dict get $r ends] 1] 1 0.5
# MC1: drain and gate vbc, source nc
rise nc   [dict get $j(mc1) s] 2 0.0
rise vbc  [dict get $j(mc1) d] 2 1.0
rise vbc  [dict get $j(mc1) gate] 1 0.25
# MC2: drain nc, gate vbc, source vss
rise vss  [dict get $j(mc2) s] 2 0.0
rise nc   [dict get $j(mc2) d] 2 1.0
rise vbc  [dict get $j(mc2) gate] 1 0.25
# the rails onto their tracks
rise vdd  $g(md) 1 0.5
rise vss  $g(mc2) 1 0.9

foreach net {iref vbp vbc nc vdd vss} {
    set x1 [tcl::mathfunc::min {*}$xs($net)]
    set x2 [tcl::mathfunc::max {*}$xs($net)]
    draw::track $ty($net) [expr {$x1 - 200}] $x2
}
# Ports, labelled on the fourth-metal tracks at their left ends, clear of the vias.
foreach net {vdd vss iref vbp vbc} {
    set x1 [tcl::mathfunc::min {*}$xs($net)]
    draw::port $net metal4 [expr {$x1 - 238}] [expr {$ty($net) - 30}] [expr {$x1 - 138}] [expr {$ty($net) + 30}]
}

set errors [draw::finish plarvo_bias [file join $root build gds plarvo_bias.gds]]
puts "plarvo_bias: $errors DRC errors in Magic's full rules"
quit -noprompt
