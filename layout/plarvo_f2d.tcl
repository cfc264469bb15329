# plarvo_f2d.tcl -- the XOR frequency-to-digital converter drawn in Magic: the kit's own layouts of its
# standard cells (sky130_fd_sc_hd, as the kit ships them, never redrawn) in one row, a kit tap cell
# (tapvpwrvgnd_1) before, between and after them, so that no diffusion lies more than a cell's width
# from a tap; the row inside a p+ substrate ring on vss of its own, which keeps its distance from the
# row's n-well. Wiring by explicit segments: each pin by a contact stack onto a second-metal stub
# straight up, over the ring, to a fourth-metal track of its net above the row. Ports vdd vss vco clk y
# labelled on the fourth-metal tracks at the cell's edge: vco and clk on the left (where the core's
# buffer will be), y on the right.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/plarvo_f2d.tcl           (make layout: writes build/gds/plarvo_f2d.gds)

set here [file dirname [file normalize [info script]]]
source [file join $here place.tcl]
source [file join $here draw.tcl]
set root [file dirname $here]
draw::start plarvo_f2d [file join $root build layout plarvo_f2d]
addpath [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]

# The row, left to right: the converter's cells as in spice/plarvo_f2d.spice, each with its pins' nets
# (the schematic's order of signal pins). The one list to change when the converter gains a cell.
set row {
    Xsamp dfxtp_1  {CLK clk D vco Q q0}
    Xretm dfxtp_1  {CLK clk D q0 Q qn}
    Xprev dfxtp_1  {CLK clk D qn Q qp}
    Xdiff xor2_1   {A qn B qp X dn}
    Xclkn clkinv_1 {A clk Y clkb}
    Xout  dfxtp_1  {CLK clkb D dn Q y}
}
set tap sky130_fd_sc_hd__tapvpwrvgnd_1

# Where each kit cell's pins are reached: a first contact (mcon) centred at x y of the cell's own
# coordinates (5 nm units, from the kit's .mag), wholly on the pin's local interconnect and away from
# the cell's contacts to poly and diffusion (clkbuf_1's and buf_1's inputs have no room beside their
# poly contact: there the mcon stands over it), and far enough from the cell's own first metal for the
# stack's 0.32 um first-metal pad. clkbuf_1, clkbuf_2 and buf_1 are not in the converter yet: a trial
# row with them drew clean in Magic's rules (no LVS or KLayout run).
set pins {
    dfxtp_1  {CLK {46 300} D {306 170} Q {1410 360}}
    xor2_1   {A {257 232} B {102 306} X {584 290}}
    clkinv_1 {A {41 150} Y {225 205}}
    clkbuf_1 {A {230 238} X {34 230}}
    clkbuf_2 {A {138 170} X {311 270}}
    buf_1    {A {46 238} X {241 230}}
}

# ---- The row: tap, cell, tap, cell ... tap, abutted on the kit's 2.72 um site ----
set x 0
set n 0
set taps {}
proc place {def name x} {
    box values $x 0 $x 0
    getcell $def child 0 0
    identify $name
    select clear
}
place $tap tap0 $x
lappend taps $x
set x [expr {$x + 92}]
foreach {inst kind conns} $row {
    place sky130_fd_sc_hd__$kind $inst $x
    set at($inst) $x
    set w [lindex [cellname property sky130_fd_sc_hd__$kind FIXED_BBOX] 2]
    set x [expr {$x + $w}]
    incr n
    place $tap tap$n $x
    lappend taps $x
    set x [expr {$x + 92}]
}
set rowx $x
set rowh 544

# ---- The guard ring: p+ substrate tap on vss, 0.6 um wide, its inner edge 0.6 um clear of the row's
# n-well (the cells' n-well reaches 0.19 um past the row's sides and its top) and of the rails' metal
set gx1 [expr {-38 - 120}]
set gy1 [expr {-48 - 120}]
set gx2 [expr {$rowx + 38 + 120}]
set gy2 [expr {582 + 120}]
set gw 120
proc ringside {x1 y1 x2 y2} {
    # the tap with its contacts in a strip down the middle: licon 0.17 um, local interconnect 0.4 um,
    # mcon 0.17 um, first metal 0.4 um; Magic lays the cuts out in arrays
    draw::rect psubdiff $x1 $y1 $x2 $y2
    set horiz [expr {($x2 - $x1) > ($y2 - $y1)}]
    foreach {layer half} {locali 40 metal1 40 psubdiffcont 17 mcon 17} {
        if {$horiz} {
            set yc [expr {($y1 + $y2) / 2}]
            draw::rect $layer [expr {$x1 + 60 - $half}] [expr {$yc - $half}] [expr {$x2 - 60 + $half}] [expr {$yc + $half}]
        } else {
            set xc [expr {($x1 + $x2) / 2}]
            draw::rect $layer [expr {$xc - $half}] [expr {$y1 + 60 - $half}] [expr {$xc + $half}] [expr {$y2 - 60 + $half}]
        }
    }
}
ringside [expr {$gx1 - $gw}] [expr {$gy1 - $gw}] [expr {$gx2 + $gw}] $gy1
ringside [expr {$gx1 - $gw}] $gy2 [expr {$gx2 + $gw}] [expr {$gy2 + $gw}]
ringside [expr {$gx1 - $gw}] [expr {$gy1 - $gw}] $gx1 [expr {$gy2 + $gw}]
ringside $gx2 [expr {$gy1 - $gw}] [expr {$gx2 + $gw}] [expr {$gy2 + $gw}]
# the ring's first metal joined to the row's vss rail at both ends
set rx1 [expr {$gx1 - $gw / 2}]
set rx2 [expr {$gx2 + $gw / 2}]
draw::rect metal1 [expr {$rx1 - 40}] -48 0 48
draw::rect metal1 $rowx -48 [expr {$rx2 + 40}] 48

# ---- Wiring ----
# Tracks of fourth metal above the ring, 0.8 um apart, one a net; stubs of second metal 0.2 um wide.
# (the supplies first, then the nets in the order the row meets them)
set nets {vss vdd}
foreach {inst kind conns} $row {
    foreach {pin net} $conns { if {$net ni $nets} { lappend nets $net } }
}
set pitch 160
set y0 [expr {$gy2 + $gw + 200}]
set k 0
foreach net $nets { set ty($net) [expr {$y0 + $k * $pitch}]; set xs($net) {}; incr k }

# Every second-metal shape claimed so far, as {net x1 y1 x2 y2}: a new one of another net must keep
# 0.14 um (28 units) from each, or the script stops (draw::meets does this for third-metal stubs).
set m2 {}
proc m2rect {net x1 y1 x2 y2} {
    global m2
    foreach r $m2 {
        lassign $r n a b c d
        if {$n ne $net && $x1 < $c + 28 && $a < $x2 + 28 && $y1 < $d + 28 && $b < $y2 + 28} {
            error "plarvo_f2d: second metal of $net at $x1 $y1 $x2 $y2 comes within 0.14 um of $r"
        }
    }
    lappend m2 [list $net $x1 $y1 $x2 $y2]
    draw::rect metal2 $x1 $y1 $x2 $y2
}
# The second-metal shapes of a stub (stub, below) from x y to the net's track.
proc stubrects {net x y} {
    global ty
    list [list [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]] \
        [list [expr {$x - 20}] $y [expr {$x + 20}] $ty($net)] \
        [list [expr {$x - 44}] [expr {$ty($net) - 44}] [expr {$x + 44}] [expr {$ty($net) + 44}]]
}
# Whether a stub of the net from x y keeps its distance from every other net's second metal.
proc fits {net x y} {
    global m2
    foreach s [stubrects $net $x $y] {
        lassign $s x1 y1 x2 y2
        foreach r $m2 {
            lassign $r n a b c d
            if {$n ne $net && $x1 < $c + 28 && $a < $x2 + 28 && $y1 < $d + 28 && $b < $y2 + 28} { return 0 }
        }
    }
    return 1
}
# A stub from first metal at x y (a via1 there, its pads 0.32 um) straight up to the net's track (a
# via2 and a via3 there, second- and third-metal pads 0.44 um), then the track's extent noted.
proc stub {net x y} {
    global ty xs
    draw::rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    draw::rect metal1 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    foreach r [stubrects $net $x $y] { m2rect $net {*}$r }
    draw::via via2 $x $ty($net)
    draw::via via3 $x $ty($net)
    # the stack's third metal widened along the track to the layer's least area (0.24 um2)
    draw::rect metal3 [expr {$x - 60}] [expr {$ty($net) - 44}] [expr {$x + 60}] [expr {$ty($net) + 44}]
    lappend xs($net) $x
}

# each cell's pins: an mcon on the pin's local interconnect (no wider pad there), and a stub
foreach {inst kind conns} $row {
    foreach {pin net} $conns {
        lassign [dict get $pins $kind $pin] px py
        set px [expr {$at($inst) + $px}]
        draw::rect mcon [expr {$px - 17}] [expr {$py - 17}] [expr {$px + 17}] [expr {$py + 17}]
        stub $net $px $py
    }
}
# vdd: from the row's vdd rail over every tap cell; vss: from the ring's top side beyond each end of
# the row, clear of the pins' stubs
# (a tap's stub moved along the rail, up to 0.5 um either way, where a pin's stub stands close; a tap
# with no room is left without)
set vddstubs 0
foreach tx $taps {
    foreach dx {0 -20 20 -40 40 -60 60 -80 80 -100 100} {
        if {[fits vdd [expr {$tx + 46 + $dx}] 544]} { stub vdd [expr {$tx + 46 + $dx}] 544; incr vddstubs; break }
    }
}
if {$vddstubs < 2} { error "plarvo_f2d: only $vddstubs stubs from the vdd rail" }
stub vss [expr {$gx1 - $gw / 2}] [expr {$gy2 + $gw / 2}]
stub vss [expr {$gx2 + $gw / 2}] [expr {$gy2 + $gw / 2}]

# The tracks; the ports' tracks run to the cell's edge: vdd, vss, vco and clk on the left, y on the right.
set left [expr {$gx1 - $gw - 200}]
set right [expr {$gx2 + $gw + 200}]
foreach net $nets {
    # two stacks of one net closer than the third metal's spacing: their pads joined into one shape
    set sorted [lsort -integer $xs($net)]
    foreach xa [lrange $sorted 0 end-1] xb [lrange $sorted 1 end] {
        if {$xb - $xa < 180} {
            draw::rect metal3 [expr {$xa - 60}] [expr {$ty($net) - 44}] [expr {$xb + 60}] [expr {$ty($net) + 44}]
        }
    }
    set x1 [tcl::mathfunc::min {*}$xs($net)]
    set x2 [tcl::mathfunc::max {*}$xs($net)]
    if {$net in {vdd vss vco clk}} { set x1 [expr {$left + 38}] }
    if {$net eq "y"} { set x2 [expr {$right - 38}] }
    draw::track $ty($net) $x1 $x2
}
foreach net {vdd vss vco clk} {
    draw::port $net metal4 $left [expr {$ty($net) - 30}] [expr {$left + 100}] [expr {$ty($net) + 30}]
}
draw::port y metal4 [expr {$right - 100}] [expr {$ty(y) - 30}] $right [expr {$ty(y) + 30}]

puts "plarvo_f2d: [llength $taps] taps, row [draw::u2um $rowx] um long, cell [draw::u2um [expr {$right - $left}]] x [draw::u2um [expr {$ty(y) + 30 - $gy1 + $gw}]] um"
set errors [draw::finish plarvo_f2d [file join $root build gds plarvo_f2d.gds]]
puts "plarvo_f2d: $errors DRC errors in Magic's full rules"
quit -noprompt
