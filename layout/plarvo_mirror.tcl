# plarvo_mirror.tcl -- the cascode mirror drawn in Magic: the four long bottom devices MI1, MI2,
# MO1, MO2 (1680/15 each), the cascodes MCI, MCO (160/4) and M0 (81/14); sizes and their reasons:
# the schematic. Every device is built of units, each a kit device in its own guard ring:
#   rows 0 and 1  the bottom devices, twelve units of one 140/15 finger each, in two rows in common
#                 centroid (place::tworows: the second row is the first reversed), with a 140/15
#                 dummy at each end of each row (one finger a guard ring: the diffusion between two
#                 fingers of L = 15 lies over 15 um from the ring's taps, against the latch-up rule
#                 LU.2);
#   row 2         the cascodes, two units of one 80/4 finger each, interdigitated with an 80/4
#                 dummy at each end; M0 at its right, 9 fingers of 9/14 in its own well.
# Each unit's fingers are joined on first and second metal; the guard rings by first-metal rails
# under each row, joined by a first-metal strap on the left. Each net runs on a fourth-metal track
# in the channel between rows 0 and 1 (channel A) or between rows 1 and 2 (channel C), reached
# by third-metal risers; na, nb and ip pass from channel A to channel C on third metal in the gaps
# of row 1. Dummies have drain, source and gate on their guard ring (vss).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/plarvo_mirror.tcl        (make build/gds/plarvo_mirror.gds)

set here [file dirname [file normalize [info script]]]
source [file join $here place.tcl]
source [file join $here draw.tcl]
set root [file dirname $here]
draw::start plarvo_mirror [file join $root build layout plarvo_mirror]

set gap [draw::um2u 1.0]
set pitch [draw::um2u 1.5]
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8_lvt

# Each kind of unit: model, finger width, length, fingers; the nets of its first terminal (outer
# stripes), second terminal and gate ({} for a dummy).
set kind(MI1) [list $nfet 140 15 1 na1 na ip]
set kind(MI2) [list $nfet 140 15 1 vss na1 ip]
set kind(MO1) [list $nfet 140 15 1 nb1 nb ip]
set kind(MO2) [list $nfet 140 15 1 vss nb1 ip]
set kind(D)   [list $nfet 140 15 1 {} {} {}]
set kind(MCI) [list $nfet 80 4 1 na ip vbc]
set kind(MCO) [list $nfet 80 4 1 nb ictl vbc]
set kind(DC)  [list $nfet 80 4 1 {} {} {}]
set kind(M0)  [list $pfet 9 14 9 vdd ictl vbp]

# A row of units left to right from x at y, a gap apart; returns a list of {kind dev} pairs.
proc row {order x y prefix} {
    global kind gap
    set out {}
    set i 0
    foreach k $order {
        lassign $kind($k) model w l nf
        set dev [draw::dev ${prefix}_[incr i]_[string tolower $k] $model $x $y w $w l $l nf $nf viagb 100]
        lappend out [list $k $dev]
        set x [expr {[lindex [dict get $dev bbox] 2] + $gap}]
    }
    return $out
}
proc top {units} { tcl::mathfunc::max {*}[lmap u $units {lindex [dict get [lindex $u 1] bbox] 3}] }

# The mirror's array: rows 0 and 1.
lassign [place::tworows {MI1 12 MI2 12 MO1 12 MO2 12} -dummy D -ends 1] order0 order1
set row0 [row $order0 0 0 r0]
set ytop0 [top $row0]
# channel A: its tracks bottom to top
set nets(A) {vss na1 nb1 na nb ip}
set k 0
foreach net $nets(A) { set ty(A,$net) [expr {$ytop0 + [incr k] * $pitch}] }
set row1 [row $order1 0 [expr {$ytop0 + ([llength $nets(A)] + 1) * $pitch}] r1]
set ytop1 [top $row1]
# channel C
set nets(C) {na nb ip vbc ictl vbp vdd}
set k 0
foreach net $nets(C) { set ty(C,$net) [expr {$ytop1 + [incr k] * $pitch}] }
# row 2: the cascodes interdigitated, then M0
set y2 [expr {$ytop1 + ([llength $nets(C)] + 1) * $pitch}]
set row2 [row [place::interdigit {MCI 2 MCO 2} -dummy DC -ends 1] 0 $y2 r2]
set x2 [expr {[lindex [dict get [lindex $row2 end 1] bbox] 2] + $gap}]
lappend row2 {*}[row M0 $x2 $y2 r2m]

# Risers: each third-metal stub is claimed (draw::claim) for the check below that stubs of two nets
# never stand closer than 0.75 um where their heights come within 0.5 um (DRC would not see the short).
set xs {}
# Where a stub at the fraction asked for would meet another net's, the riser moves along its bar in
# steps of 2 % of the bar either way, up to 40 %, to the first place that is clear.
proc clear {net x ya yb} { expr {[draw::meets $net $x $ya $yb 150 100] eq ""} }
proc rise {net bar from frac ytrack} {
    global xs
    lassign $bar x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2}]
    # on a thin first-metal gate bar the via's pad grows upwards, away from the stripes below
    if {$from == 1 && $y2 - $y1 < 76} { set y [expr {$y1 + 38}] }
    set x [expr {int(round($x1 + 40 + $frac * ($x2 - $x1 - 80)))}]
    for {set step 1} {$step <= 20 && ![clear $net $x $y $ytrack]} {incr step} {
        foreach sign {1 -1} {
            set f [expr {$frac + $sign * 0.02 * $step}]
            if {$f < 0.0 || $f > 1.0} continue
            set x [expr {int(round($x1 + 40 + $f * ($x2 - $x1 - 80)))}]
            if {[clear $net $x $y $ytrack]} break
        }
    }
    draw::riser $x $y $from $ytrack
    draw::claim $net $x $y $ytrack
    dict lappend xs $ytrack $x
}
# A trunk: a third-metal stub between two tracks of one net, at x.
proc trunk {net x ya yb} {
    global xs
    draw::via via3 $x $ya
    draw::via via3 $x $yb
    draw::rect metal3 [expr {$x - 30}] $ya [expr {$x + 30}] $yb
    draw::claim $net $x $ya $yb
    dict lappend xs $ya $x
    dict lappend xs $yb $x
}

# Wire one row: join each unit's fingers and raise its nets to channel ch; `fr` holds the
# fractions along the bars (first terminal, gate, second terminal), and `ext` carries the first
# terminal's bar that many units to the right and the second's to the left first (so row 1's
# risers stand where row 0 has none). A dummy's stripes and gate contacts are joined to its
# guard ring on first metal. Returns the rails.
proc wire {units ch fr ext} {
    global kind ty
    set rails {}
    foreach u $units {
        lassign $u k dev
        lassign $kind($k) model w l nf s d g
        if {$s eq ""} {
            set t [draw::mosterms $dev]
            set sd [dict get $t sd]
            set gd [lindex [dict get $t guard] 0]
            draw::rect metal1 [lindex $sd 0 0] [lindex $gd 1] [lindex $sd end 2] [expr {[lindex $sd 0 1] + 60}]
            lappend rails [list vss $gd]
            continue
        }
        set j [draw::mosjoin $dev]
        lassign $fr fs fg fd
        lassign [dict get $j s] x1 y1 x2 y2
        if {$ext} { draw::rect metal2 $x2 $y1 [incr x2 $ext] $y2 }
        rise $s [list $x1 $y1 $x2 $y2] 2 $fs $ty($ch,$s)
        rise $g [dict get $j gate] 1 $fg $ty($ch,$g)
        lassign [dict get $j d] x1 y1 x2 y2
        if {$ext} { draw::rect metal2 $x1 $y1 [incr x1 -$ext] $y2 }
        rise $d [list $x1 $y1 $x2 $y2] 2 $fd $ty($ch,$d)
        lappend rails [list [expr {$model eq $::pfet ? "vdd" : "vss"}] [lindex [dict get $j guard] 0]]
    }
    return $rails
}
set rails0 [wire $row0 A {0.0 0.25 1.0} 0]
set rails1 [wire $row1 A {1.0 0.75 0.0} [draw::um2u 2.5]]
set rails2 [wire $row2 C {0.0 0.25 1.0} 0]

# Rails: the guard rings' bottom metal of each row joined (the nfets' on vss; M0's ring is its
# well tap, on vdd), and the vss rails joined by a strap left of the rows.
proc rail {rails net} {
    set gs [lmap r $rails {if {[lindex $r 0] ne $net} continue; lindex $r 1}]
    set x1 [tcl::mathfunc::min {*}[lmap g $gs {lindex $g 0}]]
    set x2 [tcl::mathfunc::max {*}[lmap g $gs {lindex $g 2}]]
    set g [lindex $gs 0]
    draw::rect metal1 $x1 [lindex $g 1] $x2 [lindex $g 3]
    return [list $x1 [lindex $g 1] $x2 [lindex $g 3]]
}
set sx [expr {-[draw::um2u 2.0]}]
set rv {}
foreach rails [list $rails0 $rails1 $rails2] {
    set r [rail $rails vss]
    draw::rect metal1 $sx [lindex $r 1] [lindex $r 0] [lindex $r 3]
    lappend rv $r
}
draw::rect metal1 $sx [lindex $rv 0 1] [expr {$sx + 100}] [lindex $rv 2 3]
# row 1's rail onto channel A's vss track, and M0's ring onto vdd, from gaps clear of the units
proc gapx {units i} {
    expr {([lindex [dict get [lindex $units $i 1] bbox] 2] + [lindex [dict get [lindex $units [expr {$i + 1}] 1] bbox] 0]) / 2}
}
foreach i {0 24} {
    set x [gapx $row1 $i]
    rise vss [list [expr {$x - 40}] [lindex $rv 1 1] [expr {$x + 40}] [lindex $rv 1 3]] 1 0.5 $ty(A,vss)
}
rise vdd [rail $rails2 vdd] 1 0.5 $ty(C,vdd)
# na, nb, ip from channel A to channel C in gaps of row 1
foreach net {na nb ip} i {8 9 10} {
    trunk $net [gapx $row1 $i] $ty(A,$net) $ty(C,$net)
}

# Tracks, each from its first via to its last, with room on the left for the port's label.
foreach ch {A C} {
    foreach net $nets($ch) {
        set vx [dict get $xs $ty($ch,$net)]
        set lx($ch,$net) [tcl::mathfunc::min {*}$vx]
        draw::track $ty($ch,$net) [expr {$lx($ch,$net) - 200}] [tcl::mathfunc::max {*}$vx]
    }
}
# Ports, labelled on the fourth-metal tracks at their left ends, clear of the vias.
foreach {net ch} {vss A ip A vbc C ictl C vbp C vdd C} {
    set x1 $lx($ch,$net)
    draw::port $net metal4 [expr {$x1 - 238}] [expr {$ty($ch,$net) - 30}] [expr {$x1 - 138}] [expr {$ty($ch,$net) + 30}]
}

# The check of the risers: two nets' stubs closer than a via's pad and a stub's spacing.
set clashes [draw::clashes 150 100]
foreach pair $clashes {
    lassign $pair a b
    puts "plarvo_mirror: risers of [lindex $a 0] and [lindex $b 0] meet at x [draw::u2um [lindex $a 1]] and [draw::u2um [lindex $b 1]] um"
}
if {[llength $clashes]} { quit -noprompt }

set errors [draw::finish plarvo_mirror [file join $root build gds plarvo_mirror.gds]]
puts "plarvo_mirror: $errors DRC errors in Magic's full rules"
quit -noprompt
