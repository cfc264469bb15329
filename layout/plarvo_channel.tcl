# plarvo_channel.tcl -- the whole channel drawn as one macro in Magic: the drawn core plarvo_core and
# the converter plarvo_f2d (both read from build/gds and placed as they are) and the wiring between
# them (the netlist: spice/plarvo_channel.spice).
#
# The converter sits in the core's free bottom right corner, beside the core's buffer (the core's
# pins en, vddr and vco on its bottom edge, iref on its right edge, inp, inn, rng, vdd and vss on its top
# edge): the macro's outline is the core's, about 886 x 616 um. The converter's ports lie on
# fourth-metal tracks 0.8 um apart (too close for a via4's pad), so each leaves the converter as its
# track extended at its own height, then turns:
#   - vco: its track extended left, 25 um of fourth metal over the buffer's free lower edge to a via4 on
#     the core's vco wire beside the buffer;
#   - clk: its track extended left past vco's turn, then down to the macro's bottom edge (the pin);
#   - y: its track extended right, down on fifth metal to the bottom edge (the pin);
#   - vdd: its track extended right, up on fifth metal to the bias cell's vdd track beside the core's own
#     vdd riser (the converter's supply current does not run along the bias's track);
#   - vss: its track extended right and down, up on fifth metal to the core's vss lane.
# clk and y stay in the bottom right corner, 500 um and more from ip and ictl (top row, left part).
# Every port of plarvo_channel is labelled in the macro's top cell on the core's pin or the new wire.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/plarvo_channel.tcl       (make layout: writes build/gds/plarvo_channel.gds and
#                                        build/lef/plarvo_channel.lef)

set here [file dirname [file normalize [info script]]]
source [file join $here place.tcl]
source [file join $here draw.tcl]
set root [file dirname $here]
draw::leaves [list [file join $root build gds plarvo_core.gds] [file join $root build gds plarvo_f2d.gds]]
draw::start plarvo_channel [file join $root build layout plarvo_channel]

proc u {um} { draw::um2u $um }
proc via {x y} { draw::via via4 [u $x] [u $y] }
proc m5v {x y1 y2} { draw::vwire metal5 [u $x] [u $y1] [u $y2] [u 1.6] }
proc m4h {y x1 x2 {w 0.3}} { draw::hwire metal4 [u $y] [u $x1] [u $x2] [u $w] }
proc m4v {x y1 y2 {w 0.3}} { draw::vwire metal4 [u $x] [u $y1] [u $y2] [u $w] }

# ---- Placement (um) ----------------------------------------------------------------------------------
set origin(xcore) {0.0 0.0}
set origin(xf2d)  {726.0 6.0}
draw::inst plarvo_core xcore 0 0
draw::inst plarvo_f2d xf2d [u 726.0] [u 6.0]

# ---- Tracks and wires reached (um): the converter's, in its own coordinates (centre height, left and
# right ends, from its GDS); the core's, in the core's (layout/plarvo_core.tcl) -----------------------
array set track {
    xf2d,vss   {5.11 -2.39 38.54}    xf2d,vdd  {5.91 -2.39 37.22}
    xf2d,clk   {6.71 -2.39 27.995}   xf2d,vco  {7.51 -2.39 2.18}
    xf2d,y     {12.31 36.3 39.65}
    xcore,bias_vdd  {214.425 672.42 820.105}  xcore,bias_iref {208.425 708.29 852.39}
    xcore,vss_lane  {97.335 664.5 878.6}
}
proc at {inst net} {
    lassign $::origin($inst) ox oy
    lassign $::track($inst,$net) y x1 x2
    list [expr {$y + $oy}] [expr {$x1 + $ox}] [expr {$x2 + $ox}]
}
proc tap {inst net x} {
    lassign [at $inst $net] y x1 x2
    if {$x - 0.62 < $x1 || $x + 0.62 > $x2} { error "tap: x $x misses $inst's $net track ($x1 .. $x2)" }
    via $x $y
    return $y
}
proc extend {inst net side x {w 0.3}} {
    lassign [at $inst $net] y x1 x2
    if {$side eq "right"} { m4h $y [expr {$x2 - 0.6}] $x $w } else { m4h $y $x [expr {$x1 + 0.6}] $w }
    return $y
}
# the core's vco wire: fifth metal at x 699 from the bottom edge up to the buffer's output track (11.875)
set corevco {699.0 11.875}

# ---- vco ---------------------------------------------------------------------------------------------
set y [extend xf2d vco left [lindex $corevco 0]]
via [lindex $corevco 0] $y
m5v [lindex $corevco 0] [lindex $corevco 1] $y

# ---- clk: left past vco's turn, down to the bottom edge --------------------------------------------------
set y [extend xf2d clk left 719.0]
m4v 719.0 0.15 $y

# ---- y: right, down on fifth metal to the bottom edge ----------------------------------------------------
set y [extend xf2d y right 775.5]
via 775.5 $y
m5v 775.5 0.8 $y

# ---- vdd: right, up to the bias cell's vdd track ----------------------------------------------------------
set y [extend xf2d vdd right 771.5]
via 771.5 $y
set yb [tap xcore bias_vdd 771.5]
m5v 771.5 $y $yb

# ---- vss: right, down, up to the core's vss lane ----------------------------------------------------------
set y [extend xf2d vss right 767.5]
m4v 767.5 8.0 $y
via 767.5 8.0
set yl [tap xcore vss_lane 767.5]
m5v 767.5 8.0 $yl

# ---- Ports: the core's pins (layout/plarvo_core.tcl) labelled again in this cell, clk and y new ------------
proc pin5 {name x y1 y2} { draw::port $name metal5 [u [expr {$x - 0.8}]] [u $y1] [u [expr {$x + 0.8}]] [u $y2] }
foreach {name x} {inp 153.3 inn 159.9 rng 384.5 vdd 330.0 vss 878.0} { pin5 $name $x 614.4 616.0 }
foreach {name x} {en 336.0 vddr 682.0 y 775.5} { pin5 $name $x 0.0 1.6 }
draw::port iref metal4 [u 887.6] [u 159.8] [u 889.0] [u 160.2]
draw::port clk metal4 [u 718.85] [u 0.0] [u 719.15] [u 1.6]

draw::finish plarvo_channel [file join $root build gds plarvo_channel.gds] 0
# the macro's abstract for a chip's floorplan: its outline, pins and obstructions (build/lef, never
# committed)
file mkdir [file join $root build lef]
lef write [file join $root build lef plarvo_channel.lef] -hide
puts "plarvo_channel: written; its DRC runs in signoff/plarvo_channel.toml"
quit -noprompt
