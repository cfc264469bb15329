# plarvo_buf.tcl -- the level-restoring buffer drawn in Magic: three inverters, M1P/M1N (0.42/1, the
# slow input's stage), M2P/M2N and M3P/M3N (1/0.15 and 0.65/0.15, kit-like); sizes and their reasons:
# the schematic. One row of the kit's devices, each in its guard ring, the pfets left on a vdd rail and
# the nfets right on a vss rail (first metal joining the guard rings); each device's two stripes taken
# out sideways on second metal and each net on a fourth-metal track above the row, reached by
# third-metal risers.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/plarvo_buf.tcl           (make layout: writes build/gds/plarvo_buf.gds)

set here [file dirname [file normalize [info script]]]
source [file join $here place.tcl]
source [file join $here draw.tcl]
set root [file dirname $here]
draw::start plarvo_buf [file join $root build layout plarvo_buf]

set pfet sky130_fd_pr__pfet_01v8
set nfet sky130_fd_pr__nfet_01v8
# each device: name, model, W, L, and the nets of its left stripe, gate and right stripe
set devs [list \
    m1p $pfet 0.42 1    vdd a  b1 \
    m2p $pfet 1    0.15 vdd b1 b2 \
    m3p $pfet 1    0.15 vdd b2 y \
    m1n $nfet 0.42 1    vss a  b1 \
    m2n $nfet 0.65 0.15 vss b1 b2 \
    m3n $nfet 0.65 0.15 vss b2 y]

# 3 um between devices: each device's stripes go 0.9 um out sideways, and its gate rises between them
set gap [draw::um2u 3.0]
set ext [draw::um2u 0.9]
set x 0
foreach {name model w l ns ng nd} $devs {
    set dev($name) [draw::dev $name $model $x 0 w $w l $l nf 1 viagb 100 botc 0]
    set x [expr {[lindex [dict get $dev($name) bbox] 2] + $gap}]
}

set top [tcl::mathfunc::max {*}[lmap {name model w l ns ng nd} $devs {lindex [dict get $dev($name) bbox] 3}]]
set pitch [draw::um2u 1.5]
foreach net {a b1 b2 y vdd vss} k {1 2 3 4 5 6} { set ty($net) [expr {$top + $k * $pitch}]; set xs($net) {} }

proc rise {net x y from} {
    global ty xs
    draw::riseto $net $x $y $from $ty($net)
    lappend xs($net) $x
}
foreach {name model w l ns ng nd} $devs {
    set t [draw::mosterms1 $dev($name)]
    lassign [dict get $t sd] sl sr
    # stripes: a via on each (narrow pads: at L = 0.15 um the stripes stand 0.44 um apart), a
    # second-metal bar from each out of the device sideways, and the risers at the bars' outer ends
    foreach r [list $sl $sr] net [list $ns $nd] dir {-1 1} {
        lassign $r x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2}]
        set yc [expr {($y1 + $y2) / 2}]
        draw::stripevia $xc $yc
        set xo [expr {$xc + $dir * $ext}]
        draw::rect metal2 [expr {min($xc, $xo) - 26}] [expr {$yc - 30}] [expr {max($xc, $xo) + 26}] [expr {$yc + 30}]
        rise $net $xo $yc 2
    }
    # gate: its top contact, widened on first metal to a via pad that grows upwards
    lassign [lindex [dict get $t top] 0] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2}]
    draw::rect metal1 [expr {$xc - 38}] $y1 [expr {$xc + 38}] [expr {$y1 + 76}]
    rise $ng $xc [expr {$y1 + 38}] 1
    set g($name) [lindex [dict get $t guard] 0]
}

# Rails: the guard rings' bottom metal joined, vdd under the pfets, vss under the nfets, each onto its
# track from the middle of the gap after its first device (a device's own risers stand over it).
draw::rect metal1 [lindex $g(m1p) 0] [lindex $g(m1p) 1] [lindex $g(m3p) 2] [lindex $g(m3p) 3]
draw::rect metal1 [lindex $g(m1n) 0] [lindex $g(m1n) 1] [lindex $g(m3n) 2] [lindex $g(m3n) 3]
foreach {net d} {vdd m1p vss m1n} {
    lassign $g($d) x1 y1 x2 y2
    rise $net [expr {[lindex [dict get $dev($d) bbox] 2] + $gap / 2}] [expr {($y1 + $y2) / 2}] 1
}

foreach net {a b1 b2 y vdd vss} {
    set x1 [tcl::mathfunc::min {*}$xs($net)]
    set x2 [tcl::mathfunc::max {*}$xs($net)]
    draw::track $ty($net) [expr {$x1 - 200}] $x2
}
# Ports, labelled on the fourth-metal tracks at their left ends, clear of the vias.
foreach net {vdd vss a y} {
    set x1 [tcl::mathfunc::min {*}$xs($net)]
    draw::port $net metal4 [expr {$x1 - 238}] [expr {$ty($net) - 30}] [expr {$x1 - 138}] [expr {$ty($net) + 30}]
}

set errors [draw::finish plarvo_buf [file join $root build gds plarvo_buf.gds]]
puts "plarvo_buf: $errors DRC errors in Magic's full rules"
quit -noprompt
