# plarvo_gm.tcl -- the transconductor drawn in Magic: the pair M1/M2, the tails MT1/MT2, the
# cascodes MC1/MC2, the degeneration array (R_h = RH1..RH20, R_l's branch RBA1, RBB1), the range
# switch MSP/MSN and the range inverter MIP/MIN (sizes and their reasons: the schematic).
# Two rows of the kit's devices, each unit in its guard ring, with one channel of fourth-metal tracks
# between them, reached by third-metal risers. Every unit is at most 5 fingers wide, so that all its
# diffusion lies within 15 um of its guard ring's side taps (latch-up rules LU.2, LU.3: the fingers
# are far longer than 30 um):
#   bottom row: the pair, 16 units of 5 fingers of 140/4 (8 for each device), in common centroid
#   (B A B A B A B A A B A B A B A B);
#   top row: MC1 in 4 units of 5 fingers (100/4), the tails in common centroid (B A B A A B A B,
#   units of one finger of 90/14), MC2 as MC1 (the two groups stand symmetric about the
#   tails' centre, each unit in its own well), the resistor array, the switch and the inverter.
# The resistor array: 24 units of res_high_po_0p69 L = 48.5 in one guard ring, a dummy at each end
# (both ends on vss), the 20 R_h units and the 2 R_l units in common centroid (RBA1 and RBB1 mirror
# each other about the centre); R_h is one chain through its units, joined end to end on first metal
# (on second metal over an R_l unit).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/plarvo_gm.tcl            (make build/gds/plarvo_gm.gds)

set here [file dirname [file normalize [info script]]]
source [file join $here place.tcl]
source [file join $here draw.tcl]
set root [file dirname $here]
draw::start plarvo_gm [file join $root build layout plarvo_gm]

set pfet sky130_fd_pr__pfet_01v8_lvt
set gap [draw::um2u 2.0]

# ---- Bottom row: the pair, M1 (A: gate inp, source s1, drain ip) and M2 (B: inn, s2, in) ----------
set porder [place::centroid {A 8 B 8}]
set x 0
set i 0
foreach u $porder {
    incr i
    # 5 fingers of 140/4: 8 units make each device's 5600/4 in 40 fingers
    set d [draw::dev p$i $pfet $x 0 w 140 l 4 nf 5 viagt 100]
    set pair(p$i) [list $u $d]
    set x [expr {[lindex [dict get $d bbox] 2] + $gap}]
}
set ytop1 [tcl::mathfunc::max {*}[lmap k [array names pair] {lindex [dict get [lindex $pair($k) 1] bbox] 3}]]

# ---- The channel: fourth-metal tracks 1.5 um apart, the pair's nets lowest, the top row's highest --
set nets {ip in inp inn vdd s1 s2 t1 t2 vbp m1 m2 rng rngb vss}
set pitch [draw::um2u 1.5]
set k 0
foreach net $nets {
    set ty($net) [expr {$ytop1 + [draw::um2u 2.5] + $k * $pitch}]
    set xs($net) {}
    incr k
}
set y2 [expr {$ytop1 + [draw::um2u 5.0] + ($k - 1) * $pitch}]

# A riser at x y from a bar on metal `from` to the net's track; rise takes it at a fraction along a
# bar: on a thin first-metal bar (a gate bar or a guard ring's bar) the via's pad sits on the bar's
# edge and grows towards the track, away from the source and drain stripes.
# No two risers of different nets may touch (draw::meets, 0.75 um across and along).
proc riseat {net x y from} {
    global ty xs
    draw::riseto $net $x $y $from $ty($net)
    lappend xs($net) $x
}
# A riser at a fraction along a bar; where it would meet another net's riser, it moves along the bar
# by steps of 2 % either way.
proc rise {net bar from frac} {
    global ty
    lassign $bar x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2}]
    if {$from == 1 && $y2 - $y1 < 76} {
        set y [expr {$ty($net) > $y ? $y1 + 38 : $y2 - 38}]
    }
    foreach step {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6} {
        set f [expr {$frac + 0.02 * $step}]
        if {$f < 0 || $f > 1} continue
        set x [expr {int(round($x1 + 40 + $f * ($x2 - $x1 - 80)))}]
        if {[draw::meets $net $x $y $ty($net)] eq ""} break
    }
    riseat $net $x $y $from
}

# ---- Top row -----------------------------------------------------------------------------------
set x 0
# MC1: pfet_01v8_lvt 2000/4 in 4 units of 5 fingers of 100, each unit's well on the source t1
set mcs {}
for {set i 1} {$i <= 4} {incr i} {
    set d [draw::dev mca$i $pfet $x $y2 w 100 l 4 nf 5 viagb 100]
    lappend mcs [list t1 s1 $d]
    set x [expr {[lindex [dict get $d bbox] 2] + $gap}]
}
# the tails: MT1 (A, drain t1) and MT2 (B, drain t2), units of one finger of 90/14 (4 fingers each)
set torder [place::centroid {A 4 B 4}]
set i 0
foreach u $torder {
    incr i
    set d [draw::dev mt$i $pfet $x $y2 w 90 l 14 nf 1 viagb 100]
    set tail(mt$i) [list $u $d]
    set x [expr {[lindex [dict get $d bbox] 2] + $gap}]
}
# MC2: as MC1, its wells on t2
for {set i 1} {$i <= 4} {incr i} {
    set d [draw::dev mcb$i $pfet $x $y2 w 100 l 4 nf 5 viagb 100]
    lappend mcs [list t2 s2 $d]
    set x [expr {[lindex [dict get $d bbox] 2] + $gap}]
}
# the resistor array: 24 units in one guard ring (vss)
set rorder [place::interdigit {H 20 L 2} -dummy D -ends 1]
set ra [draw::dev ra sky130_fd_pr__res_high_po_0p69 $x $y2 l 48.5 nx [llength $rorder] viagb 100]
set x [expr {[lindex [dict get $ra bbox] 2] + [draw::um2u 3.0]}]
# the switch and the inverter (risers beside them: 4 um between them)
set msp [draw::dev msp $pfet $x $y2 w 10 l 0.35 nf 4 viagb 100]
set x [expr {[lindex [dict get $msp bbox] 2] + [draw::um2u 4.0]}]
set msn [draw::dev msn sky130_fd_pr__nfet_01v8 $x $y2 w 10 l 0.15 nf 1 viagb 100]
set x [expr {[lindex [dict get $msn bbox] 2] + [draw::um2u 4.0]}]
set mip [draw::dev mip sky130_fd_pr__pfet_01v8 $x $y2 w 1 l 0.15 nf 1 viagb 100]
set x [expr {[lindex [dict get $mip bbox] 2] + [draw::um2u 4.0]}]
set mn [draw::dev mn sky130_fd_pr__nfet_01v8 $x $y2 w 0.5 l 0.15 nf 1 viagb 100]

# MC1, MC2: source and well t, drain s, gate vbp
foreach unit $mcs {
    lassign $unit t s dev
    set j [draw::mosjoin $dev]
    rise $t   [dict get $j s] 2 0.0
    rise $s   [dict get $j d] 2 1.0
    rise vbp  [dict get $j gbot] 1 0.25
    rise $t   [lindex [dict get $j guard] 0] 1 0.5
}
# the tails: source and well vdd, drain t1 or t2, gate vbp
foreach k [lsort -dictionary [array names tail]] {
    lassign $tail($k) u d
    set j [draw::mosjoin $d]
    set t [expr {$u eq "A" ? "t1" : "t2"}]
    rise vdd  [dict get $j s] 2 0.0
    rise $t   [dict get $j d] 2 1.0
    rise vbp  [dict get $j gbot] 1 0.25
    rise vdd  [lindex [dict get $j guard] 0] 1 0.75
}

# The resistor array. Its first metal: the guard ring's bottom bar, and each unit's two end contacts.
set bars {}
set lo {}
set hi {}
set ymid [expr {([lindex [dict get $ra bbox] 1] + [lindex [dict get $ra bbox] 3]) / 2}]
foreach r [dict get $ra m1] {
    lassign $r x1 y1 x2 y2r
    if {$x2 - $x1 > 1000} { lappend bars $r } elseif {$y1 < $ymid} { lappend lo $r } else { lappend hi $r }
}
set lo [lsort -integer -index 0 $lo]
set hi [lsort -integer -index 0 $hi]
if {[llength $bars] != 1 || [llength $lo] != [llength $rorder] || [llength $hi] != [llength $rorder]} {
    error "plarvo_gm: the resistor array's metal is not one bar and [llength $rorder] units"
}
set rguard [lindex $bars 0]
proc cx {r} { expr {([lindex $r 0] + [lindex $r 2]) / 2} }
proc cy {r} { expr {([lindex $r 1] + [lindex $r 3]) / 2} }
# the units' roles, left to right: dummies, the R_h chain's units 1..20, then RBA1 and RBB1
set chain {}
set lunits {}
set pos 0
foreach u $rorder {
    switch -- $u {
        D {
            # both ends on the guard's bar (vss)
            lassign [lindex $lo $pos] x1
            lassign [lindex $hi $pos] - - x2 yt
            draw::rect metal1 $x1 [lindex $rguard 1] $x2 $yt
        }
        H { lappend chain $pos }
        L { lappend lunits $pos }
    }
    incr pos
}
# the chain: unit c (from 1) enters at the bottom when c is odd, at the top when even; each link
# joins unit c's exit to unit c+1's entry, on first metal between neighbours, on second metal
# (up and over the array) across an R_l unit
set ytopa [lindex [dict get $ra bbox] 3]
for {set c 0} {$c < [llength $chain] - 1} {incr c} {
    set a [lindex $chain $c]
    set b [lindex $chain [expr {$c + 1}]]
    set ends [expr {$c % 2 == 0 ? $hi : $lo}]
    set ra_ [lindex $ends $a]
    set rb_ [lindex $ends $b]
    if {$b == $a + 1} {
        draw::rect metal1 [lindex $ra_ 0] [lindex $ra_ 1] [lindex $rb_ 2] [lindex $rb_ 3]
    } else {
        if {$c % 2 != 0} { error "plarvo_gm: a second-metal link at the bottom of the array" }
        set xa [cx $ra_]; set xb [cx $rb_]; set ye [cy $ra_]
        set yj [expr {$ytopa + 100}]
        draw::via via1 $xa $ye
        draw::via via1 $xb $ye
        draw::rect metal2 [expr {$xa - 30}] $ye [expr {$xa + 30}] [expr {$yj + 30}]
        draw::rect metal2 [expr {$xb - 30}] $ye [expr {$xb + 30}] [expr {$yj + 30}]
        draw::rect metal2 [expr {$xa - 30}] [expr {$yj - 30}] [expr {$xb + 30}] [expr {$yj + 30}]
    }
}
# the chain's ends: s1 at the first unit's bottom, s2 at the last unit's exit (the bottom: 20 units)
if {[llength $chain] % 2} { error "plarvo_gm: the chain must end at the bottom" }
set first [lindex $lo [lindex $chain 0]]
set last  [lindex $lo [lindex $chain end]]
lassign $lunits la lb
# RBA1: bottom end s1 (joined to the chain's first unit on second metal), top end m1; RBB1 mirrors it
foreach end [list $first $last] other [list [lindex $lo $la] [lindex $lo $lb]] net {s1 s2} {
    set xe [cx $end]; set xo [cx $other]; set ye [cy $end]
    draw::via via1 $xe $ye
    draw::via via1 $xo $ye
    draw::rect metal2 [expr {min($xe, $xo) - 30}] [expr {$ye - 30}] [expr {max($xe, $xo) + 30}] [expr {$ye + 30}]
    riseat $net $xe $ye 2
}
riseat m1 [cx [lindex $hi $la]] [cy [lindex $hi $la]] 1
riseat m2 [cx [lindex $hi $lb]] [cy [lindex $hi $lb]] 1
rise vss $rguard 1 0.5

# The switch: MSP (gate rng) and MSN (gate rngb), first terminal m1, second m2; each terminal's bar
# runs out of the device on second metal to a riser beside it (0.7 um out), so no riser crosses another
set out [draw::um2u 0.7]
proc outside {net bar side dev} {
    global out
    lassign $bar x1 y1 x2 y2
    lassign [dict get $dev bbox] bx1 - bx2
    set y [expr {($y1 + $y2) / 2}]
    if {$side eq "left"} { set xr [expr {$bx1 - $out}] } else { set xr [expr {$bx2 + $out}] }
    draw::rect metal2 [expr {min($x1, $xr)}] $y1 [expr {max($x2, $xr)}] $y2
    riseat $net $xr $y 2
}
# the gate's bottom bar runs out to the right on first metal, to a riser 1.5 um beside the device
proc gateout {net bar dev} {
    lassign $bar x1 y1 x2 y2
    set xr [expr {[lindex [dict get $dev bbox] 2] + [draw::um2u 1.5]}]
    draw::rect metal1 $x1 $y1 [expr {$xr + 32}] $y2
    riseat $net $xr [expr {$y2 - 38}] 1
}
# a lone top gate contact's first metal is under the least area (met1.6): widen it along the row
proc widen {pads} {
    foreach r $pads {
        lassign $r x1 y1 x2 y2
        draw::rect metal1 [expr {$x1 - 40}] $y1 [expr {$x2 + 40}] $y2
    }
}
foreach dev [list $msp $msn] g {rng rngb} well {vdd vss} {
    set j [draw::mosjoin $dev]
    widen [dict get [draw::mosterms $dev] top]
    outside m1 [dict get $j s] left $dev
    outside m2 [dict get $j d] right $dev
    gateout $g [dict get $j gbot] $dev
    rise $well [lindex [dict get $j guard] 0] 1 0.5
}
# The inverter: MIP (source vdd) and MIN (source vss), drains rngb, gates rng. Their stripes stand
# 0.44 um apart: each via's pads get their extra 0.03 um only along the stripe (draw::stripevia).
foreach dev [list $mip $mn] src {vdd vss} {
    set t [draw::mosterms $dev]
    lassign [dict get $t sd] sl sr
    foreach r [list $sl $sr] { draw::stripevia [cx $r] [cy $r] }
    outside $src [list [cx $sl] [expr {[cy $sl] - 26}] [cx $sl] [expr {[cy $sl] + 26}]] left $dev
    outside rngb [list [cx $sr] [expr {[cy $sr] - 26}] [cx $sr] [expr {[cy $sr] + 26}]] right $dev
    widen [dict get $t top]
    set gb [lindex [dict get $t bot] 0]
    draw::rect metal1 {*}$gb
    gateout rng $gb $dev
    rise $src [lindex [dict get $t guard] 0] 1 0.5
}

# The pair's risers last: theirs are the long bars, along which a riser can move.
foreach k [lsort -dictionary [array names pair]] {
    lassign $pair($k) u d
    set j [draw::mosjoin $d]
    if {$u eq "A"} { lassign {inp s1 ip} g s dr } else { lassign {inn s2 in} g s dr }
    rise $s   [dict get $j s] 2 0.0
    rise $dr  [dict get $j d] 2 1.0
    rise $g   [dict get $j gate] 1 0.25
    rise vdd  [lindex [dict get $j guard] 0] 1 0.5
}

# ---- Tracks, and the ports labelled on them at their left ends, clear of the vias ----------------
foreach net $nets {
    set x1 [tcl::mathfunc::min {*}$xs($net)]
    set x2 [tcl::mathfunc::max {*}$xs($net)]
    draw::track $ty($net) [expr {$x1 - 200}] $x2
}
foreach net {vdd vss inp inn rng vbp ip in} {
    set x1 [tcl::mathfunc::min {*}$xs($net)]
    draw::port $net metal4 [expr {$x1 - 238}] [expr {$ty($net) - 30}] [expr {$x1 - 138}] [expr {$ty($net) + 30}]
}

set errors [draw::finish plarvo_gm [file join $root build gds plarvo_gm.gds]]
puts "plarvo_gm: $errors DRC errors in Magic's full rules"
quit -noprompt
