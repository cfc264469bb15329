# plarvo_core.tcl -- the analog core drawn whole in Magic: the five drawn cells (build/gds, placed as
# they are) and the wiring between them (the netlist: spice/plarvo_core.spice).
#
# Floorplan (um, the core's own coordinates; about 886 x 616):
#
#     +--------------------+-------------------------+
#     | (free)             |                         |  inp inn rng vdd vss: pins on the top edge
#     | gm  396 x 270      | mirror  461 x 388       |
#     |                    |                         |
#     +--------------------+---------------+---------+
#     | ring  662 x 215                    | bias    |  iref: pin on the right edge
#     |                                    |         |
#     |                                    | buf  (the converter's place, in the macro)
#     +------------------------------------+---------+  en vddr vco: pins on the bottom edge
#
# Every port of a drawn cell lies on a fourth-metal track inside it. The wiring: fifth metal (1.6 um,
# met5.1) runs up and down over the cells, fourth metal across, only where the cells have no fourth
# metal (the cells' tracks lie in bands: the gm's at 144 to 166 um, the mirror's at 143 to 151 and 295
# to 305, the ring's at 94 to 140, the bias's and the buffer's over their whole height); each wire
# reaches a cell's track by a via4 on it (its pad 1.24 um on tracks 1.2 um apart or more), or by a
# fourth-metal extension of the track out of the cell at its own height.
#   - ip: the gm's ip track extended right, a jog in the gap between the gm and the mirror, into the
#     mirror's ip track from its left end: 60 um of fourth metal, in the top row alone.
#   - ictl: up from the ring's ictl track at x 108 (over the ring's bias part, the control diodes; the
#     phase tracks and the stages lie right of x 300) to the gm's ictl track, and from its right end up
#     to the mirror's ictl track, entered from its left end. No phase, vco or clock wire crosses or
#     runs beside ip or ictl.
#   - inp and inn: two equal fifth-metal wires from the gm's tracks to the top edge, side by side with
#     a vss wire on each side and between them (vss inp vss inn vss), of one length and one height.
#   - ph5: the ring's ph5 track extended right out of the ring, down to the buffer's input.
#   - vddr: the ring's vdd track extended right, to the buffer's vdd and the pin; vdd apart: the
#     bias's, gm's and mirror's vdd on a lane over the mirror, to the pin.
#   - vss: one net: the ring's track extended right, the buffer, the bias, the mirror's track
#     extended right, a lane along the top edge with the gm's vss and the three wires around inp and
#     inn; each cell's vss track joins its guard rings (the substrate taps).
#   - vbp, vbc: from the bias up the right side to lanes over the mirror, dropped onto the mirror's
#     and the gm's tracks.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/plarvo_core.tcl          (make layout: writes build/gds/plarvo_core.gds)

set here [file dirname [file normalize [info script]]]
source [file join $here place.tcl]
source [file join $here draw.tcl]
set root [file dirname $here]
set leaves {plarvo_bias plarvo_gm plarvo_mirror plarvo_ring plarvo_buf}
draw::leaves [lmap c $leaves {file join $root build gds $c.gds}]
draw::start plarvo_core [file join $root build layout plarvo_core]

proc u {um} { draw::um2u $um }

# ---- Placement: each instance's origin (um) ---------------------------------------------------------
# gaps: 4.8 um between the gm and the mirror (the ip jog), 8.4 um between the rows, 7.2 um between the
# ring and the bias; the buffer 15 um right of the ring.
set origin(xring) {8.0 3.0}
set origin(xgm)   {3.5 226.0}
set origin(xmir)  {406.0 226.0}
set origin(xbias) {673.0 196.0}
set origin(xbuf)  {682.0 3.3}
foreach {name cell} {xring plarvo_ring xgm plarvo_gm xmir plarvo_mirror xbias plarvo_bias xbuf plarvo_buf} {
    lassign $origin($name) ox oy
    draw::inst $cell $name [u $ox] [u $oy]
}

# ---- The cells' tracks (um, each cell's own coordinates: centre height, left and right ends) -------
# Measured from the cells' GDS (the fourth-metal shape under each port's label); a via that misses
# its track is an error here, and a moved track shows in the core's LVS.
array set track {
    xbias,vdd  {18.425 -0.58 147.105}   xbias,vss  {19.925 193.78 213.655}
    xbias,iref {12.425 35.29 179.39}    xbias,vbp  {13.925 153.015 180.29}
    xbias,vbc  {15.425 159.935 200.375}
    xgm,vdd    {150.425 10.105 387.185} xgm,vss    {165.425 353.575 393.03}
    xgm,inp    {147.425 29.78 354.275}  xgm,inn    {148.925 4.925 379.13}
    xgm,rng    {162.425 376.67 395.585} xgm,vbp    {157.925 4.925 321.85}
    xgm,ip     {144.425 45.645 370.14}  xgm,in     {145.925 20.79 394.995}
    xmir,vss   {143.335 15.87 441.93}   xmir,ip    {150.835 21.08 436.725}
    xmir,vbc   {300.17 7.33 28.795}     xmir,ictl  {301.67 10.325 169.5}
    xmir,vbp   {303.17 71.885 73.265}   xmir,vdd   {304.67 39.59 105.235}
    xring,vdd  {119.535 -5.08 622.72}   xring,vss  {94.335 -4.08 657.215}
    xring,ictl {95.535 9.525 646.11}    xring,en   {106.335 319.69 335.965}
    xring,ph5  {114.735 314.845 492.855}
    xbuf,vdd   {10.075 -1.52 10.4}      xbuf,vss   {11.575 13.865 25.785}
    xbuf,a     {4.075 0.025 16.79}      xbuf,y     {8.575 11.26 28.025}
}
# A track in the core's coordinates (um): y, left end, right end.
proc at {inst net} {
    lassign $::origin($inst) ox oy
    lassign $::track($inst,$net) y x1 x2
    list [expr {$y + $oy}] [expr {$x1 + $ox}] [expr {$x2 + $ox}]
}
# A via4 onto a cell's track at x (um, core), its pad inside the track's ends. Returns the track's y.
proc tap {inst net x} {
    lassign [at $inst $net] y x1 x2
    if {$x - 0.62 < $x1 || $x + 0.62 > $x2} { error "tap: x $x misses $inst's $net track ($x1 .. $x2)" }
    draw::via via4 [u $x] [u $y]
    return $y
}
# A via4 in free space at x y (um): a fifth-metal wire onto a fourth-metal one.
proc via {x y} { draw::via via4 [u $x] [u $y] }
# Wires (um): fifth metal 1.6 um wide, fourth metal as given.
proc m5v {x y1 y2} { draw::vwire metal5 [u $x] [u $y1] [u $y2] [u 1.6] }
proc m4h {y x1 x2 {w 0.3}} { draw::hwire metal4 [u $y] [u $x1] [u $x2] [u $w] }
proc m4v {x y1 y2 {w 0.3}} { draw::vwire metal4 [u $x] [u $y1] [u $y2] [u $w] }
# A track extended out of its cell at its own height to x (overlapping the track's end by 0.6 um).
proc extend {inst net side x {w 0.3}} {
    lassign [at $inst $net] y x1 x2
    if {$side eq "right"} { m4h $y [expr {$x2 - 0.6}] $x $w } else { m4h $y $x [expr {$x1 + 0.6}] $w }
    return $y
}

# The core's edges (um): the pins' outer edges lie on them.
set top 616.0
set bottom 0.0
set right 889.0

# ---- ictl ----------------------------------------------------------------------------------------
set y1 [tap xring ictl 108.0]
set y2 [tap xgm in 108.0]
m5v 108.0 $y1 $y2
tap xgm in 393.5
set y3 [extend xmir ictl left 393.5]
via 393.5 $y3
m5v 393.5 $y2 $y3

# ---- ip: fourth metal in the top row ---------------------------------------------------------------
set ya [extend xgm ip right 401.6]
set yb [extend xmir ip left 401.6]
m4v 401.6 $ya $yb

# ---- inp and inn, and the vss wires around them -----------------------------------------------------
# both wires from the same height (the lower track's via) to the top edge
set yin [lindex [at xgm inp] 0]
tap xgm inp 153.3
tap xgm inn 159.9
foreach x {150.0 153.3 156.6 159.9 163.2} { m5v $x $yin [expr {$top - 0.8}] }

# ---- rng --------------------------------------------------------------------------------------------
set y [tap xgm rng 384.5]
m5v 384.5 $y [expr {$top - 0.8}]

# ---- vdd: the gm, the mirror and the bias on a lane over the mirror ----------------------------------
set lane(vbc) 533.0
set lane(vbp) 535.0
set lane(vdd) 537.0
set y [tap xgm vdd 330.0]
m5v 330.0 $y [expr {$top - 0.8}]
via 330.0 $lane(vdd)
set y [tap xmir vdd 452.0]
m5v 452.0 $y $lane(vdd)
via 452.0 $lane(vdd)
set y [tap xbias vdd 810.0]
m5v 810.0 $y $lane(vdd)
via 810.0 $lane(vdd)
m4h $lane(vdd) 330.0 810.0 0.8

# ---- vbp and vbc -------------------------------------------------------------------------------------
set y [tap xgm vbp 300.0]
m5v 300.0 $y $lane(vbp)
via 300.0 $lane(vbp)
set y [tap xmir vbp 478.575]
m5v 478.575 $y $lane(vbp)
via 478.575 $lane(vbp)
set y [tap xbias vbp 840.0]
m5v 840.0 $y $lane(vbp)
via 840.0 $lane(vbp)
m4h $lane(vbp) 300.0 840.0 0.4

set y [tap xmir vbc 424.0]
m5v 424.0 $y $lane(vbc)
via 424.0 $lane(vbc)
set y [tap xbias vbc 869.0]
m5v 869.0 $y $lane(vbc)
via 869.0 $lane(vbc)
m4h $lane(vbc) 424.0 869.0 0.4

# ---- vss -----------------------------------------------------------------------------------------------
# a riser at x 878 from the ring's lane to the top edge, through the bias and the mirror's track
set lane(vss) 600.0
set yr [extend xring vss right 878.0 0.6]
via 878.0 $yr
tap xbias vss 878.0
set ym [extend xmir vss right 878.0]
via 878.0 $ym
via 878.0 $lane(vss)
m5v 878.0 $yr [expr {$top - 0.8}]
# the buffer's vss onto the ring's lane
set y [tap xbuf vss 705.0]
via 705.0 $yr
m5v 705.0 $y $yr
# the top lane: the gm's vss and the three wires around inp and inn
set y [tap xgm vss 362.0]
m5v 362.0 $y $lane(vss)
foreach x {150.0 156.6 163.2 362.0} { via $x $lane(vss) }
m4h $lane(vss) 150.0 878.0 1.0

# ---- vddr: the ring's vdd track extended right, to the buffer and the bottom edge ----------------------
set y [extend xring vdd right 682.0 0.6]
via 682.0 $y
tap xbuf vdd 682.0
m5v 682.0 [expr {$bottom + 0.8}] $y

# ---- ph5: the ring's ph5 track extended right, down to the buffer's input -----------------------------
set y [extend xring ph5 right 686.0]
via 686.0 $y
set ya [tap xbuf a 686.0]
m5v 686.0 $ya $y

# ---- vco, en, iref --------------------------------------------------------------------------------------
set y [tap xbuf y 699.0]
m5v 699.0 [expr {$bottom + 0.8}] $y
set y [tap xring en 336.0]
m5v 336.0 [expr {$bottom + 0.8}] $y
set y [tap xbias iref 712.0]
m5v 712.0 160.0 $y
via 712.0 160.0
m4h 160.0 712.0 [expr {$right - 0.2}] 0.4

# ---- Ports: on the wires' ends at the core's edges -------------------------------------------------------
proc pin5 {name x y1 y2} { draw::port $name metal5 [u [expr {$x - 0.8}]] [u $y1] [u [expr {$x + 0.8}]] [u $y2] }
foreach {name x} {inp 153.3 inn 159.9 rng 384.5 vdd 330.0 vss 878.0} { pin5 $name $x [expr {$top - 1.6}] $top }
foreach {name x} {en 336.0 vddr 682.0 vco 699.0} { pin5 $name $x $bottom [expr {$bottom + 1.6}] }
draw::port iref metal4 [u [expr {$right - 1.4}]] [u 159.8] [u $right] [u 160.2]

draw::finish plarvo_core [file join $root build gds plarvo_core.gds] 0
puts "plarvo_core: written; its DRC runs in signoff/plarvo_core.toml"
quit -noprompt
