# draw.tcl -- the few Magic drawing steps that the cell scripts share: place one of the kit's
# devices (drawn by the kit's own generator), find its terminals, paint a wire or a via, label a
# port, and write the cell out. Coordinates are Magic's internal units of 5 nm (um2u converts);
# the cell scripts hold the placement and the wiring of each cell.
#
# Sourced by Magic (with the kit's magicrc), after layout/place.tcl.

namespace eval draw {
    variable scratch ""
    # every riser's third-metal stub claimed so far, as {net x ylo yhi} (draw::claim, draw::meets)
    variable stubs {}
}

proc draw::um2u {um} { expr {int(round($um * 200.0))} }
proc draw::u2um {u} { expr {$u / 200.0} }

# Open a new cell; the kit's generated device cells are written to a scratch folder (they are
# read back to find their terminals) and never kept: the GDS holds them.
proc draw::start {cell scratch} {
    file mkdir $scratch
    set draw::scratch [file normalize $scratch]
    cd $draw::scratch
    units internal
    snap internal
    drc off
    load $cell -silent
    box values 0 0 0 0
}

proc draw::rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# A via of the given kind centred at x y, with the metals on both sides (Magic's contact types
# carry both of their layers): via1 joins m1 and m2, via2 m2 and m3, mcon li and m1.
proc draw::via {kind x y} {
    switch -- $kind {
        mcon { set h 17; set pads {locali metal1} }
        via1 { set h 26; set pads {metal1 metal2} }
        via2 { set h 32; set pads {metal2 metal3} }
        via3 { set h 32; set pads {metal3 metal4} }
        via4 { set h 118; set pads {metal4 metal5} }
        default { error "draw::via: unknown via $kind" }
    }
    draw::rect $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    # Magic's contact type holds the least enclosure of its cut; the metals get 0.03 um more on
    # every side (0.06 um at via2), for the rules that want more in one direction
    set e [expr {$kind eq "via2" ? 12 : 6}]
    foreach layer $pads {
        # fifth metal is never narrower than 1.6 um (met5.1)
        set p [expr {$layer eq "metal5" ? 160 : $h + $e}]
        draw::rect $layer [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    }
}

# The shapes of one layer group in a generated device cell, read back from its .mag: each group of
# touching rectangles as one bounding box, in the cell's own coordinates.
proc draw::shapes {def layers} {
    variable scratch
    set path [file join $scratch $def.mag]
    if {![file exists $path]} { error "draw::shapes: no $path (the device cell was not written)" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set rects {}
    set take 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { set take [expr {$layer in $layers}]; continue }
        if {$take && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list $x1 $y1 $x2 $y2]
        }
    }
    return [place::mergerects $rects]
}

# A kit device drawn by the kit's generator (magic::gencell) as instance `name`, with the kit's
# defaults changed by the key and value pairs given, its bounding box's lower left corner at x y; its
# cell written to the scratch folder. Returns the instance's bounding box and the cell's name.
proc draw::gen {name model x y pairs} {
    set params [sky130::${model}_defaults]
    foreach {key value} $pairs { dict set params $key $value }
    box values $x $y $x $y
    magic::gencell sky130::$model $name {*}$params
    select cell $name
    set bbox [box values]
    set def [instance list celldef $name]
    pushbox
    writeall force $def
    popbox
    return [list $bbox $def]
}

# One kit device, drawn by the kit's generator with the parameters given (the rest are the kit's
# defaults), its bounding box's lower left corner at x y. Returns a dict: name, model, bbox, and
# m1 -- the merged first-metal shapes (with their contacts) in the parent's coordinates.
proc draw::dev {name model x y args} {
    lassign [draw::gen $name $model $x $y $args] bbox def
    # the device cell's own box, to move its shapes into the parent's coordinates
    set own [draw::shapes $def {metal1 viali}]
    set all [draw::shapes $def {nwell pwell psubdiff nsubdiff ndiff pdiff poly locali metal1 xpolycontact}]
    set ox [expr {[lindex $bbox 0] - [tcl::mathfunc::min {*}[lmap r $all {lindex $r 0}]]}]
    set oy [expr {[lindex $bbox 1] - [tcl::mathfunc::min {*}[lmap r $all {lindex $r 1}]]}]
    set m1 {}
    foreach r $own {
        lassign $r x1 y1 x2 y2
        lappend m1 [list [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]]
    }
    select clear
    return [dict create name $name model $model bbox $bbox m1 $m1]
}

# A MOS device's terminals from its first metal: sd, the source and drain stripes left to right
# (the first, third ... are one terminal, the second, fourth ... the other); top and bot, the gate
# contacts above and below the channel; guard, the guard ring's metal (with via coverage set).
proc draw::mosterms {dev} {
    set sd {}
    set others {}
    foreach r [dict get $dev m1] {
        lassign $r x1 y1 x2 y2
        if {($y2 - $y1) > 2 * ($x2 - $x1)} { lappend sd $r } else { lappend others $r }
    }
    if {[llength $sd] < 2} { error "draw::mosterms: [dict get $dev name] has [llength $sd] source and drain stripes" }
    set ylo [tcl::mathfunc::min {*}[lmap r $sd {lindex $r 1}]]
    set yhi [tcl::mathfunc::max {*}[lmap r $sd {lindex $r 3}]]
    set xlo [tcl::mathfunc::min {*}[lmap r $sd {lindex $r 0}]]
    set xhi [tcl::mathfunc::max {*}[lmap r $sd {lindex $r 2}]]
    set top {}
    set bot {}
    set guard {}
    foreach r $others {
        lassign $r x1 y1 x2 y2
        set yc [expr {($y1 + $y2) / 2}]
        # the guard ring's metal reaches past the outer stripes; the gate contacts lie between them
        if {$x1 < $xlo || $x2 > $xhi} {
            lappend guard $r
        } elseif {$yc > $yhi} {
            lappend top $r
        } elseif {$yc < $ylo} {
            lappend bot $r
        } else {
            lappend guard $r
        }
    }
    return [dict create sd $sd top $top bot $bot guard $guard]
}

# A resistor's terminals from its first metal: ends, its two end contacts bottom to top; guard,
# the guard ring's bottom metal (with viagb set), the shape reaching furthest down.
proc draw::resterms {dev} {
    set m1 [lsort -integer -index 1 [dict get $dev m1]]
    if {[llength $m1] != 3} { error "draw::resterms: [dict get $dev name] has [llength $m1] metal shapes, not 3" }
    return [dict create guard [list [lindex $m1 0]] ends [lrange $m1 1 2]]
}

# A resistor's two ends share one x, so one end is reached sideways: a via1 at the middle of the end's
# metal and a second-metal bar 1.1 um to the right. Returns the bar's last 0.4 um, on which a riser (at
# any fraction) stands 0.9 um beside the end, clear of the other end's riser.
proc draw::sidestep {end} {
    lassign $end x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2}]
    set yc [expr {($y1 + $y2) / 2}]
    draw::via via1 $xc $yc
    draw::rect metal2 $xc [expr {$yc - 30}] [expr {$xc + 220}] [expr {$yc + 30}]
    return [list [expr {$xc + 140}] [expr {$yc - 30}] [expr {$xc + 220}] [expr {$yc + 30}]]
}

# Join a MOS device's fingers: the gate contacts of each row by a first-metal bar over them, the
# stripes of each terminal by a second-metal bar across the channel with a via on each of its
# stripes (the first terminal's bar at a quarter of the channel's height, the second's at three
# quarters). Returns a dict: gate (the top bar, or the bottom one where there is no top row),
# gbot (the bottom bar, if any), s and d (the second-metal bars of the first and second terminal).
proc draw::mosjoin {dev {bar 60}} {
    set t [draw::mosterms $dev]
    set out {}
    foreach side {top bot} key {gate gbot} {
        set pads [dict get $t $side]
        if {[llength $pads] == 0} continue
        set x1 [tcl::mathfunc::min {*}[lmap r $pads {lindex $r 0}]]
        set y1 [tcl::mathfunc::min {*}[lmap r $pads {lindex $r 1}]]
        set x2 [tcl::mathfunc::max {*}[lmap r $pads {lindex $r 2}]]
        set y2 [tcl::mathfunc::max {*}[lmap r $pads {lindex $r 3}]]
        draw::rect metal1 $x1 $y1 $x2 $y2
        dict set out $key [list $x1 $y1 $x2 $y2]
    }
    if {![dict exists $out gate]} { dict set out gate [dict get $out gbot] }
    set sd [dict get $t sd]
    set ylo [tcl::mathfunc::min {*}[lmap r $sd {lindex $r 1}]]
    set yhi [tcl::mathfunc::max {*}[lmap r $sd {lindex $r 3}]]
    foreach term {s d} parity {0 1} frac {0.25 0.75} {
        set y [expr {int(round($ylo + $frac * ($yhi - $ylo)))}]
        set xs {}
        set i 0
        foreach r $sd {
            if {$i % 2 == $parity} {
                set x [expr {([lindex $r 0] + [lindex $r 2]) / 2}]
                draw::via via1 $x $y
                lappend xs $x
            }
            incr i
        }
        set b [list [expr {[lindex $xs 0] - 32}] [expr {$y - $bar / 2}] [expr {[lindex $xs end] + 32}] [expr {$y + $bar / 2}]]
        draw::rect metal2 {*}$b
        dict set out $term $b
    }
    dict set out guard [dict get $t guard]
    return $out
}

# A via1 on a source or drain stripe whose neighbour is close (stripes 0.44 um apart at L = 0.15 um):
# its metals get their extra 0.03 um only along the stripe (vertically), none across it.
proc draw::stripevia {x y} {
    draw::rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    draw::rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    draw::rect metal2 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
}

# A stack of vias from one metal up to another at x y: from 1 (first metal) or 0 (local
# interconnect) up to 4.
proc draw::stack {x y from to} {
    set kinds {mcon via1 via2 via3}
    for {set k $from} {$k < $to} {incr k} { draw::via [lindex $kinds $k] $x $y }
}

# A riser: from a bar on metal `from` (1 or 2) at x y, up to third metal, a third-metal stub straight
# up or down to a fourth-metal track at ytrack, and a via onto the track.
proc draw::riser {x y from ytrack} {
    draw::stack $x $y $from 3
    draw::rect metal3 [expr {$x - 30}] $y [expr {$x + 30}] $ytrack
    draw::via via3 $x $ytrack
}

# Risers of two nets must never meet: their third-metal stubs at one x short, and Magic's DRC sees
# one shape. A cell script asks draw::meets before it places a stub and draw::claim after; each
# script gives its own clearance (dx across, dy along the stubs, in internal units).
# The first claimed stub of another net closer than dx whose height comes within dy of ya .. yb, or "".
proc draw::meets {net x ya yb {dx 150} {dy 150}} {
    variable stubs
    set lo [expr {min($ya, $yb)}]
    set hi [expr {max($ya, $yb)}]
    foreach st $stubs {
        lassign $st n sx s1 s2
        if {$n ne $net && abs($x - $sx) < $dx && $lo < $s2 + $dy && $s1 < $hi + $dy} { return $st }
    }
    return ""
}
proc draw::claim {net x ya yb} {
    variable stubs
    lappend stubs [list $net $x [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]]
}
# A riser (draw::riser) for the net, after the check that it meets no other net's stub; then claimed.
proc draw::riseto {net x y from ytrack {dx 150} {dy 150}} {
    set other [draw::meets $net $x $y $ytrack $dx $dy]
    if {$other ne ""} { error "draw: a riser of $net at x $x from $y to $ytrack meets the stub $other" }
    draw::riser $x $y $from $ytrack
    draw::claim $net $x $y $ytrack
}
# Every pair of claimed stubs of two nets that meet (the same clearances): a list of pairs.
proc draw::clashes {{dx 150} {dy 150}} {
    variable stubs
    set out {}
    set n [llength $stubs]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $stubs $i] na xa a1 a2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $stubs $j] nb xb b1 b2
            if {$na ne $nb && abs($xa - $xb) < $dx && $a1 < $b2 + $dy && $b1 < $a2 + $dy} {
                lappend out [list [lindex $stubs $i] [lindex $stubs $j]]
            }
        }
    }
    return $out
}

# ---- Levels above the leaves: drawn cells placed whole, wires between them ----

# Read drawn cells from their GDS, read-only: Magic writes each back as it was read (the cells are
# placed, never changed). Called before draw::start.
proc draw::leaves {files} {
    gds readonly true
    gds rescale false
    foreach f $files { gds read [file normalize $f] }
}

# An instance `name` of a cell already read, its own origin at x y (internal units).
proc draw::inst {cell name x y} {
    box values $x $y $x $y
    getcell $cell child 0 0
    identify $name
    select clear
}

# A wire on one metal of width w: horizontal at y from x1 to x2, or vertical at x from y1 to y2 (its
# ends reach w/2 past the points given, so that wires meeting at a point overlap).
proc draw::hwire {layer y x1 x2 w} {
    set h [expr {$w / 2}]
    draw::rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $w - $h}]
}
proc draw::vwire {layer x y1 y2 w} {
    set h [expr {$w / 2}]
    draw::rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $w - $h}] [expr {max($y1, $y2) + $h}]
}

# A fourth-metal track of 0.3 um from x1 to x2 at y.
proc draw::track {y x1 x2 {w 60}} {
    draw::rect metal4 [expr {$x1 - 38}] [expr {$y - $w / 2}] [expr {$x2 + 38}] [expr {$y + $w / 2}]
}

# A label that makes a port, on the metal under the rectangle given.
proc draw::port {name layer x1 y1 x2 y2} {
    draw::rect $layer $x1 $y1 $x2 $y2
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    label $name c $layer
    # Magic's port command fails when called from inside a namespace: run it at the global level
    uplevel #0 {port make}
}

# Write the cell's GDS, then check it with Magic's full rules. Returns Magic's DRC error count (the
# sign-off's own DRC, with the kit's KLayout deck too, is what judges the cell). A level above the
# leaves (check 0) is written only: its own configuration's DRC runs Magic's full rules and the kit's
# deck on it, and Magic's check here took two to three minutes a build for the core and the macro.
proc draw::finish {cell gds {check 1}} {
    select top cell
    # the GDS first: Magic 8.3.629 leaves the precision resistors' RPM layer out of any GDS written
    # after a DRC check or an earlier GDS write in the same session
    file mkdir [file dirname $gds]
    gds write $gds
    if {!$check} { return "" }
    drc on
    drc style drc(full)
    drc check
    drc catchup
    set count 0
    foreach {c n} [join [drc listall count]] { if {$c eq $cell} { set count $n } }
    if {$count > 0} {
        foreach {why boxes} [drc listall why] {
            puts "drc: $why ([llength $boxes]): [lrange $boxes 0 2]"
        }
    }
    return $count
}

# ---- plarvo_ring: single-finger devices and the MIM capacitor ----

# A single-finger MOS device's terminals from its first metal, for devices whose stripes are too
# short for draw::mosterms (W = 0.42 um): guard, the guard ring's bottom metal (the shape reaching
# lowest); sd, the two stripes (the leftmost and the rightmost of the rest); top and bot, the gate
# contacts between them, above and below the channel.
proc draw::mosterms1 {dev} {
    set m1 [lsort -integer -index 1 [dict get $dev m1]]
    set guard [list [lindex $m1 0]]
    set rest [lsort -integer -index 0 [lrange $m1 1 end]]
    if {[llength $rest] < 3} { error "draw::mosterms1: [dict get $dev name] has [llength $rest] shapes inside its guard ring" }
    set left [lindex $rest 0]
    set right [lindex [lsort -integer -index 2 $rest] end]
    set sd [list $left $right]
    set ylo [lindex $left 1]
    set yhi [lindex $left 3]
    set top {}
    set bot {}
    foreach r $rest {
        if {$r eq $left || $r eq $right} continue
        if {([lindex $r 1] + [lindex $r 3]) / 2 > ($ylo + $yhi) / 2} { lappend top $r } else { lappend bot $r }
    }
    return [dict create sd $sd top $top bot $bot guard $guard]
}

# Join a single-finger device's two stripes sideways: a via1 on the left stripe at `frac` of its
# height and on the right stripe 0.5 um higher (apart where the stripes are close; both kept inside
# their stripes), and a second-metal bar from each via outward by `ext` (the left stripe's to the left,
# the right stripe's to the right), so that the risers on them stand clear of the device.
# Returns a dict: s and d (the bars, left and right), gate (the top gate contact), guard.
proc draw::mosside {dev frac ext {bar 60}} {
    set t [draw::mosterms1 $dev]
    lassign [dict get $t sd] l r
    set out {}
    foreach term {s d} stripe [list $l $r] dir {-1 1} up {0 100} {
        lassign $stripe x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        set y [expr {int(round($y1 + $frac * ($y2 - $y1))) + $up}]
        set y [expr {max($y1 + 32, min($y2 - 32, $y))}]
        draw::via via1 $x $y
        set xo [expr {$x + $dir * $ext}]
        set b [list [expr {min($x, $xo) - 32}] [expr {$y - $bar / 2}] [expr {max($x, $xo) + 32}] [expr {$y + $bar / 2}]]
        draw::rect metal2 {*}$b
        dict set out $term $b
    }
    dict set out gate [lindex [dict get $t top] 0]
    dict set out guard [dict get $t guard]
    return $out
}

# A kit MIM capacitor (cap_mim_m3_1 w x l), drawn by the kit's generator with its bottom plate's
# lower left corner at x y. Returns a dict: name, plate (the bottom plate's third metal) and top
# (the top plate's fourth metal), in the parent's coordinates.
proc draw::mim {name x y w l} {
    lassign [draw::gen $name sky130_fd_pr__cap_mim_m3_1 $x $y [list w $w l $l]] bbox def
    set m3 [draw::shapes $def {metal3 via3}]
    set m4 [draw::shapes $def {metal4}]
    set ox [expr {[lindex $bbox 0] - [tcl::mathfunc::min {*}[lmap r $m3 {lindex $r 0}]]}]
    set oy [expr {[lindex $bbox 1] - [tcl::mathfunc::min {*}[lmap r $m3 {lindex $r 1}]]}]
    set shift [list $ox $oy $ox $oy]
    set plate [lmap v [lindex $m3 0] d $shift {expr {$v + $d}}]
    # the top plate is the largest fourth-metal shape (the other is the bottom plate's strap)
    set best {}
    set area 0
    foreach r $m4 {
        lassign $r x1 y1 x2 y2
        if {($x2 - $x1) * ($y2 - $y1) > $area} { set area [expr {($x2 - $x1) * ($y2 - $y1)}]; set best $r }
    }
    set top [lmap v $best d $shift {expr {$v + $d}}]
    select clear
    return [dict create name $name plate $plate top $top]
}
