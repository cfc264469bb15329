# plarvo_ring.tcl -- the ring VCO drawn in Magic: the control diode MD1/MD2 with its source resistor
# RL, the replica MR1/MR2 and the pfet diode MP, the clamp bias MIR1/MIR2/MZP, and five equal stages
# (sizes and their reasons: the schematic).
#
# Two rows of the kit's devices, each device in its guard ring, with a band of fourth-metal tracks
# between them (one track a net; the stages' own nets h, n, f, m share one track height, each stage
# on its own stretch): the lower row's nets rise to the band on third metal, the upper row's fall to
# it. Guard rings of one body are joined by first-metal rails along the rows' bottoms.
#   - The control diode and its replica in common centroid: each of MD1 MD2 MR1 MR2 is 5 fingers of
#     90 um, each finger in a guard ring of its own, all in one orientation; MD1 and MR1 alternate in
#     the upper row, MR2 and MD2 below them in the lower row, so MD's and MR's centroids coincide.
#   - The stages in columns, in the ring's interleaved order 1 5 2 4 3, so that no phase wire spans
#     more than two columns (ph5 back to stage 1 included); each stage drawn by one procedure, and
#     every phase track drawn to the same length. Upper row of a stage: MKP MH MPA MPB MYP and the MIM
#     XC (its top plate is the phase node; no other third or fourth metal over it); lower row: MKN on
#     the floor, MNA MNB MYN raised under the band (short phase risers), the footers MFa MFb. Stage 5
#     leaves MYP and MYN out (the schematic's dummies stand for plarvo_buf, which ph5 drives) and keeps
#     their places empty.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/plarvo_ring.tcl          (make build/gds/plarvo_ring.gds)

set here [file dirname [file normalize [info script]]]
source [file join $here place.tcl]
source [file join $here draw.tcl]
set root [file dirname $here]
draw::start plarvo_ring [file join $root build layout plarvo_ring]

set gap [draw::um2u 3.0]
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt

proc right {dev} { lindex [dict get $dev bbox] 2 }
proc top {dev} { lindex [dict get $dev bbox] 3 }

# ---- Lower row, bias part: MR2 and MD2 (under MD1 and MR1), MP, RL -----------------------------------
# the diode's and the replica's fingers each in a guard ring of its own (a 90 um stripe between two
# 20 um fingers would lie over 15 um from any tap), alternating, the lower row's order the upper's
# mirror: MR2 MD2 MR2 ... under MD1 MR1 MD1 ...
set x 0
set lowdiodes {}
for {set i 0} {$i < 10} {incr i} {
    set kind [expr {$i % 2 ? "md2" : "mr2"}]
    set d [draw::dev ${kind}_$i $nfet $x 0 w 90 l 20 nf 1 viagb 100]
    lappend lowdiodes [list $kind $d]
    set x [expr {[right $d] + $gap}]
}
set mp [draw::dev mp $plvt $x 0 w 20 l 10 nf 5 viagb 100]
set x [expr {[right $mp] + $gap}]
set rl [draw::dev rl sky130_fd_pr__res_high_po_2p85 $x 0 l 3.8 viagb 100]
set xlow [expr {[right $rl] + $gap}]

# ---- Upper row, bias part: MD1 MR1, MZP (own well: body kp), MIR1 MIR2 --------------------------------
# the upper row's height: over the lower row's tallest device, the band of tracks, and a margin
set lowtop [tcl::mathfunc::max [top [lindex $lowdiodes 0 1]] [top $mp]]
set pitch [draw::um2u 1.2]
# vss and vdd have a track at each side of the band (vss for the lower row, vsu for the upper; vdd
# for the upper row, vdl for the lower), joined at the band's left end, so that few risers cross it;
# next to each phase track lies the track of a steady net, not another phase.
set nets {vss ictl vdl m f n kp dsrc dmid ph1 en ph2 rmid ph3 ir0 ph4 - ph5 - vbp vsu vdd h}
set k 0
foreach net $nets { set ty($net) [expr {$lowtop + [draw::um2u 2.5] + $k * $pitch}]; incr k }
set yup [expr {$ty(vdd) + [draw::um2u 3.0]}]

set x 0
set updiodes {}
for {set i 0} {$i < 10} {incr i} {
    set kind [expr {$i % 2 ? "mr1" : "md1"}]
    set d [draw::dev ${kind}_$i $nfet $x $yup w 90 l 20 nf 1 viagb 100]
    lappend updiodes [list $kind $d]
    set x [expr {[right $d] + $gap}]
}
set mzp [draw::dev mzp $pfet $x $yup w 8 l 1 nf 1 viagb 100]
set x [expr {[right $mzp] + $gap}]
set mir1 [draw::dev mir1 $pfet $x $yup w 0.42 l 18 nf 1 viagb 100]
set x [expr {[right $mir1] + $gap}]
set mir2 [draw::dev mir2 $pfet $x $yup w 0.42 l 18 nf 1 viagb 100]
set xup [expr {[right $mir2] + $gap}]

# ---- Risers -------------------------------------------------------------------------------------
# Two third-metal stubs that pass one another (their heights come within 1 um) stand 0.8 um apart at
# least (at one x they would short, and their vias' pads are 0.44 um wide): draw::meets and
# draw::claim keep each stub. xs(net) collects each net's risers for its track.
foreach net $nets { set xs($net) {} }
proc trackof {net} {
    if {[regexp {^(h|n|f|m)[1-5]$} $net -> base]} { return $base }
    return $net
}
# The first free x from x0 along the bar (lo .. hi), stepping 0.9 um away from x0 either way, for a
# stub of the net from ya to yb (a stub of the same net may touch it); the stub is then claimed.
proc freex {x0 lo hi ya yb net} {
    for {set s 0} {$s < 40} {incr s} {
        foreach x [list [expr {$x0 + $s * 180}] [expr {$x0 - $s * 180}]] {
            if {$x < $lo || $x > $hi} continue
            if {[draw::meets $net $x $ya $yb 160 200] eq ""} {
                draw::claim $net $x $ya $yb
                return $x
            }
        }
    }
    error "freex: no free riser x near $x0 in $lo .. $hi for $ya .. $yb"
}
# A riser from a bar (rectangle, on metal `from`) to its net's track, at a fraction along the bar.
# On a thin first-metal bar the via's pad sits on the bar's edge and grows away from the device:
# `up` for a gate contact above the channel, `down` for a guard ring's bottom metal. The risers are
# drawn after all are asked for, those on the shortest bars first (they have the least room to move).
set pending {}
proc rise {args} { lappend ::pending $args }
proc dorise {net bar from frac {grow up}} {
    global ty xs
    lassign $bar x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2}]
    if {$from == 1 && $y2 - $y1 < 76} {
        set y [expr {$grow eq "up" ? $y1 + 38 : $y2 - 38}]
    }
    set t [trackof $net]
    set xc [expr {($x1 + $x2) / 2}]
    set x0 [expr {$x2 - $x1 < 80 ? $xc : int(round($x1 + 40 + $frac * ($x2 - $x1 - 80)))}]
    set x [freex $x0 [expr {min($x1 + 40, $xc)}] [expr {max($x2 - 40, $xc)}] $y $ty($t) $net]
    draw::riser $x $y $from $ty($t)
    lappend xs($net) $x
}

# A short gate's contact (a short device's top gate contact is narrow) widened for its riser: a
# first-metal bar 4 um long over it, from its lower edge up (the stripes' tops lie 0.16 um or more
# below). Returns the bar.
proc flag {pad} {
    lassign $pad x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2}]
    set bar [list [expr {$xc - 400}] $y1 [expr {$xc + 400}] [expr {$y1 + 60}]]
    draw::rect metal1 {*}$bar
    return $bar
}

# ---- Bias part wiring ---------------------------------------------------------------------------
set j(mp) [draw::mosjoin $mp]
foreach d {mzp mir1 mir2} { set j($d) [draw::mosside [set $d] 0.5 [draw::um2u 1.0]] }
# the diodes' fingers: MD1 drain and gate ictl, source dmid; MD2 drain dmid, gate ictl, source dsrc;
# MR1 drain vbp, gate ictl, source rmid; MR2 drain rmid, gate ictl, source vss
foreach u [concat $updiodes $lowdiodes] {
    lassign $u kind d
    set jd [draw::mosside $d [expr {$kind in {md1 mr1} ? 0.25 : 0.75}] [draw::um2u 1.0]]
    switch $kind {
        md1 { set s dmid; set dr ictl }
        md2 { set s dsrc; set dr dmid }
        mr1 { set s rmid; set dr vbp }
        mr2 { set s vss;  set dr rmid }
    }
    rise $s   [dict get $jd s] 2 0.0
    rise $dr  [dict get $jd d] 2 1.0
    rise ictl [dict get $jd gate] 1 0.5
}
# RL: bottom end vss (reached 0.9 um to the right on second metal), top end dsrc
set r [draw::resterms $rl]
rise vss  [draw::sidestep [lindex [dict get $r ends] 0]] 2 0.5
rise dsrc [lindex [dict get $r ends] 1] 1 0.5
# MP: the pfet diode, drain and gate vbp, source vdd; its guard ring (body vdd) on its own riser
rise vdl  [dict get $j(mp) s] 2 0.0
rise vbp  [dict get $j(mp) d] 2 1.0
rise vbp  [dict get $j(mp) gate] 1 0.25
rise vdl  [lindex [dict get $j(mp) guard] 0] 1 0.5 down
# MZP: drain and gate vss, source and body kp
rise vsu  [dict get $j(mzp) s] 2 0.0
rise kp   [dict get $j(mzp) d] 2 1.0
rise vsu  [dict get $j(mzp) gate] 1 0.5
rise kp   [lindex [dict get $j(mzp) guard] 0] 1 0.5 down
# MIR1: source vdd, gate vss, drain ir0; MIR2: source ir0, gate vss, drain kp
rise vdd  [dict get $j(mir1) s] 2 0.0
rise ir0  [dict get $j(mir1) d] 2 1.0
rise vsu  [dict get $j(mir1) gate] 1 0.5
rise ir0  [dict get $j(mir2) s] 2 0.0
rise kp   [dict get $j(mir2) d] 2 1.0
rise vsu  [dict get $j(mir2) gate] 1 0.5

# The MIM's stubs: the bottom plate (third metal) falls to vss straight from its lower edge; the top
# plate reaches past the bottom plate's lower edge on fourth metal, and falls to the phase track from
# there.
set mims {}
proc stubs {xc out} {
    global ty xs
    lassign [dict get $xc plate] px1 py1 px2 py2
    lassign [dict get $xc top] tx1 ty1 tx2 ty2
    set xv [freex [expr {$px1 + 200}] [expr {$px1 + 100}] [expr {$px2 - 300}] $ty(vsu) $py1 vss]
    draw::rect metal3 [expr {$xv - 30}] $ty(vsu) [expr {$xv + 30}] [expr {$py1 + 10}]
    draw::via via3 $xv $ty(vsu)
    lappend xs(vsu) $xv
    # (1.34 um from the capacitor's edge, capm.11)
    set yv [expr {$py1 - 280}]
    set xt [freex [expr {($tx1 + $tx2) / 2}] [expr {$tx1 + 100}] [expr {$tx2 - 100}] $ty($out) $yv $out]
    draw::rect metal4 [expr {$xt - 38}] [expr {$yv - 38}] [expr {$xt + 38}] [expr {$ty1 + 10}]
    draw::via via3 $xt $yv
    draw::rect metal3 [expr {$xt - 30}] $ty($out) [expr {$xt + 30}] $yv
    draw::via via3 $xt $ty($out)
    lappend xs($out) $xt
}

# A rail over the devices given (one body), from the first's guard to the last's; every guard on it
# must lie at the same height.
proc rail {net devs grow} {
    set gs {}
    foreach d $devs {
        set m1 [lsort -integer -index 1 [dict get $d m1]]
        lappend gs [lindex $m1 0]
    }
    set y1 [lindex $gs 0 1]
    set y2 [lindex $gs 0 3]
    foreach g $gs {
        if {[lindex $g 1] != $y1 || [lindex $g 3] != $y2} { error "rail $net: guard $g not at $y1 .. $y2" }
    }
    set bar [list [lindex $gs 0 0] $y1 [lindex $gs end 2] $y2]
    draw::rect metal1 {*}$bar
    return $gs
}
# ---- The stages ---------------------------------------------------------------------------------
# One stage in a column from x: k its number, in and out its phases, ben the enable devices' gate
# (en in stage 1, vdd in the others: both devices then on). Returns the column's right edge and the
# devices whose guard rings the rails join.
proc stage {k x in out ben dummy} {
    global nfet pfet plvt gap yup
    set ext [draw::um2u 1.0]
    # upper row: MKP MH MPA MPB MYP, the MIM (the switches over the footers, clear of the lower row's
    # switches, whose risers cross the band; the header's gate riser moves along its wide contact)
    set u $x
    set mkp [draw::dev mkp$k $plvt $u $yup w 80 l 0.5 nf 1 viagb 100]
    set u [expr {[right $mkp] + $gap}]
    set mh [draw::dev mh$k $plvt $u $yup w 20 l 10 nf 1 viagb 100]
    set u [expr {[right $mh] + $gap}]
    set mpa [draw::dev mpa$k $plvt $u $yup w 4 l 0.35 nf 1 viagb 100 botc 0]
    set u [expr {[right $mpa] + $gap}]
    set mpb [draw::dev mpb$k $pfet $u $yup w 1 l 0.15 nf 1 viagb 100 botc 0]
    set u [expr {[right $mpb] + $gap}]
    if {$dummy} {
        set myp [draw::dev myp$k $pfet $u $yup w 0.42 l 1 nf 1 viagb 100]
        set ::wmyp [expr {[right $myp] - $u}]
    }
    set u [expr {$u + $::wmyp + $gap}]
    set xc [draw::mim xc$k $u [expr {$yup + [draw::um2u 3.0]}] 14.0 14.0]
    set u [expr {[lindex [dict get $xc plate] 2] + $gap}]
    # lower row: MKN MNA MNB MYN, the footers MFa MFb
    # lower row: MKN on the row's floor; MNA MNB MYN (a few um tall, and on the phases) raised to just
    # under the band, so that their risers are short, on a vss rail of their own
    set yhi [expr {$::lowtop - [draw::um2u 7.0]}]
    set l $x
    set mkn [draw::dev mkn$k $nfet $l 0 w 20 l 0.5 nf 1 viagb 100]
    set l [expr {[right $mkn] + $gap}]
    set mna [draw::dev mna$k $nfet $l $yhi w 4 l 0.15 nf 1 viagb 100 botc 0]
    set l [expr {[right $mna] + $gap}]
    set mnb [draw::dev mnb$k $nfet $l $yhi w 4 l 0.15 nf 1 viagb 100 botc 0]
    set l [expr {[right $mnb] + $gap}]
    if {$dummy} {
        set myn [draw::dev myn$k $nfet $l $yhi w 0.42 l 1 nf 1 viagb 100]
        set ::wmyn [expr {[right $myn] - $l}]
    }
    set l [expr {$l + $::wmyn + $gap}]
    set mfa [draw::dev mfa$k $nfet $l 0 w 90 l 20 nf 1 viagb 100]
    set l [expr {[right $mfa] + $gap}]
    set mfb [draw::dev mfb$k $nfet $l 0 w 90 l 20 nf 1 viagb 100]
    set l [expr {[right $mfb] + $gap}]

    # the upper row's stripes joined low (their risers fall), the lower row's high (theirs rise)
    set ups {mpa mpb mh mkp}
    set lows {mkn mna mnb mfa mfb}
    set high {mna mnb}
    if {$dummy} { lappend ups myp; lappend lows myn; lappend high myn }
    foreach d $ups { set j($d) [draw::mosside [set $d] 0.25 $ext] }
    foreach d $lows { set j($d) [draw::mosside [set $d] 0.75 $ext] }
    # MPA: h to out, gate in; MPB: h to out, gate ben
    rise h$k  [dict get $j(mpa) s] 2 0.0
    rise $out [dict get $j(mpa) d] 2 1.0
    rise $in  [flag [dict get $j(mpa) gate]] 1 0.5
    rise h$k  [dict get $j(mpb) s] 2 0.0
    rise $out [dict get $j(mpb) d] 2 1.0
    rise $ben [flag [dict get $j(mpb) gate]] 1 0.5
    # MH: vdd to h, gate vbp; MKP: h to vss, gate kp
    rise vdd  [dict get $j(mh) s] 2 0.0
    rise h$k  [dict get $j(mh) d] 2 1.0
    rise vbp  [dict get $j(mh) gate] 1 0.5
    rise h$k  [dict get $j(mkp) s] 2 0.0
    rise vsu  [dict get $j(mkp) d] 2 1.0
    rise kp   [flag [dict get $j(mkp) gate]] 1 0.5
    # MYP: the dummy gate, drain and source on vdd
    if {$dummy} {
        rise vdd  [dict get $j(myp) s] 2 0.0
        rise vdd  [dict get $j(myp) d] 2 1.0
        rise $out [flag [dict get $j(myp) gate]] 1 0.5
    }
    lappend ::mims [list $xc $out]
    # MNA: out to n, gate in; MNB: n to f, gate ben
    rise $out [dict get $j(mna) s] 2 0.0
    rise n$k  [dict get $j(mna) d] 2 1.0
    rise $in  [flag [dict get $j(mna) gate]] 1 0.5
    rise n$k  [dict get $j(mnb) s] 2 0.0
    rise f$k  [dict get $j(mnb) d] 2 1.0
    rise [expr {$ben eq "vdd" ? "vdl" : $ben}] [flag [dict get $j(mnb) gate]] 1 0.5
    # MKN: vdd to f, gate kp; MYN: the dummy gate, drain and source on vss
    rise vdl  [dict get $j(mkn) s] 2 0.0
    rise f$k  [dict get $j(mkn) d] 2 1.0
    rise kp   [flag [dict get $j(mkn) gate]] 1 0.5
    if {$dummy} {
        rise vss  [dict get $j(myn) s] 2 0.0
        rise vss  [dict get $j(myn) d] 2 1.0
        rise $out [flag [dict get $j(myn) gate]] 1 0.5
    }
    # MFa: f to m, gate ictl; MFb: m to vss, gate ictl
    rise f$k  [dict get $j(mfa) s] 2 0.0
    rise m$k  [dict get $j(mfa) d] 2 1.0
    rise ictl [dict get $j(mfa) gate] 1 0.5
    rise m$k  [dict get $j(mfb) s] 2 0.0
    rise vss  [dict get $j(mfb) d] 2 1.0
    rise ictl [dict get $j(mfb) gate] 1 0.5
    set g [rail vss [lmap d $high {set $d}] down]
    rise vss [list [lindex $g 0 0] [lindex $g 0 1] [lindex $g end 2] [lindex $g 0 3]] 1 0.5 down
    return [dict create right [expr {max($u, $l)}] \
        upper [lmap d $ups {set $d}] lower [list $mkn $mfa $mfb] \
        vddtap [lindex [dict get $j(mh) guard] 0] vsstap [lindex [dict get $j(mfa) guard] 0]]
}

set x [expr {max($xlow, $xup)}]
set upper [list $mir1 $mir2]
set taps {}
set lower {}
foreach k {1 5 2 4 3} {
    set in ph[expr {$k == 1 ? 5 : $k - 1}]
    set ben [expr {$k == 1 ? "en" : "vdd"}]
    # the dummy gates stand for plarvo_buf's input on ph1 .. ph4 (ph5 drives the buffer itself): stage 5
    # leaves their places empty
    set s [stage $k $x $in ph$k $ben [expr {$k != 5}]]
    lappend taps [dict get $s vddtap] [dict get $s vsstap]
    set x [dict get $s right]
    lappend upper {*}[dict get $s upper]
    lappend lower {*}[dict get $s lower]
}

# ---- Rails: the guard rings' bottom metal joined along each row --------------------------------------
# vss under the lower diodes (RL's guard ring on its own riser); vss under the upper diodes; vdd under MIR1 MIR2 and the stages' pfets; vss under the
# stages' nfets; each rail reaches its track through risers on its devices' guard metal
set g [rail vss [lmap u $lowdiodes {lindex $u 1}] down]
foreach k {1 5 9} { rise vss [lindex $g $k] 1 0.5 down }
rise vss [lindex [dict get $r guard] 0] 1 0.5 down
set g [rail vss [lmap u $updiodes {lindex $u 1}] down]
foreach k {0 4 8} { rise vsu [lindex $g $k] 1 0.5 down }
set g [rail vdd $upper down]
rise vdd [lindex $g 0] 1 0.5 down
rail vss $lower down
foreach {tv ts} $taps {
    rise vdd $tv 1 0.5 down
    rise vss $ts 1 0.5 down
}

# ---- The risers, shortest bars first, then the MIMs' stubs -----------------------
foreach p [lsort -integer -command {apply {{a b} {
    expr {([lindex $a 1 2] - [lindex $a 1 0]) - ([lindex $b 1 2] - [lindex $b 1 0])}}}} $pending] {
    dorise {*}$p
}
foreach m $mims { stubs {*}$m }

# ---- Tracks and ports ----------------------------------------------------------------------------------
# the phase tracks all as long as the longest (each from its first riser; from its last riser
# backwards where that would run past the cell)
set xend [expr {$x - $gap}]
set span 0
foreach k {1 2 3 4 5} {
    set x1 [tcl::mathfunc::min {*}$xs(ph$k)]
    set x2 [tcl::mathfunc::max {*}$xs(ph$k)]
    set span [expr {max($span, $x2 - $x1)}]
}
foreach k {1 2 3 4 5} {
    set x1 [tcl::mathfunc::min {*}$xs(ph$k)]
    set x2 [tcl::mathfunc::max {*}$xs(ph$k)]
    if {$x1 + $span <= $xend} { set x2 [expr {$x1 + $span}] } else { set x1 [expr {$x2 - $span}] }
    set ext(ph$k) [list $x1 $x2]
}
foreach net [array names xs] {
    if {[llength $xs($net)] == 0} continue
    if {[info exists ext($net)]} {
        lassign $ext($net) x1 x2
    } else {
        set x1 [tcl::mathfunc::min {*}$xs($net)]
        set x2 [tcl::mathfunc::max {*}$xs($net)]
    }
    set t [trackof $net]
    if {$net in {vsu vdl}} {
        draw::track $ty($t) $x1 $x2
        set track($net) [list $x1 $x2]
    } elseif {$t eq $net} {
        # a port's track reaches 1 um further left for its label
        draw::track $ty($t) [expr {$x1 - 200}] $x2
        set track($net) [list $x1 $x2]
    } else {
        draw::track $ty($t) $x1 $x2
    }
}
# the joins: vss to vsu and vdd to vdl, on third metal left of every track's start
set xmin [tcl::mathfunc::min {*}[lmap n [array names track] {lindex $track($n) 0}]]
foreach {a b} {vss vsu vdd vdl} dx {-700 -900} {
    set xj [expr {$xmin + $dx}]
    draw::rect metal3 [expr {$xj - 30}] [expr {min($ty($a), $ty($b))}] [expr {$xj + 30}] [expr {max($ty($a), $ty($b))}]
    foreach n [list $a $b] {
        draw::via via3 $xj $ty($n)
        draw::track $ty($n) $xj [lindex $track($n) 0]
    }
}
foreach net {vdd vss ictl en ph1 ph2 ph3 ph4 ph5} {
    set x1 [lindex $track($net) 0]
    draw::port $net metal4 [expr {$x1 - 238}] [expr {$ty($net) - 30}] [expr {$x1 - 138}] [expr {$ty($net) + 30}]
}

set errors [draw::finish plarvo_ring [file join $root build gds plarvo_ring.gds]]
puts "plarvo_ring: $errors DRC errors in Magic's full rules"
quit -noprompt
