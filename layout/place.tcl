# place.tcl -- the placement procedures that the layout scripts share. Plain Tcl, no Magic:
# tests/place.test holds their known answers.
#
#   place::centroid {A 4 B 4}      -> B A B A A B A B
#       Unit order of a row in common centroid: groups given as name and unit count. The two
#       halves of the row mirror each other, so every group with an even count has its
#       centroid at the row's centre. A group with an odd count puts its odd unit in the middle;
#       at most one group may have an odd count when the row's length is even, and exactly one
#       when it is odd. Within each half the units are spread in proportion to their counts
#       (largest remainder), so a group of 2 among 8 lands near each quarter, not at the ends.
#   place::interdigit {A 4 B 2} -dummy D -ends 1
#                                  -> D A B A A B A D
#       Unit order of an interdigitated row: the same mirrored spread, with `ends` dummy units
#       at each end of the row (the dummies are not counted in any group).
#   place::tworows {A 2 B 6} -dummy D -ends 1
#                                  -> {D B A B B D} {D B B A B D}
#       Unit orders of two rows in common centroid (the plarvo_mirror array): the first row holds
#       half of each group, spread in proportion, with `ends` dummies at each end; the second row
#       is the first reversed, so the array is point-symmetric and every group's centroid lies at
#       its centre in both directions. Every count must be even.
#   place::spread {A 2 B 2}        -> A B A B
#       One half's order for the counts given (the proportional spread used above).
#   place::mergerects RECTS        -> the bounding boxes of the groups of touching rectangles
#       RECTS is a list of {x1 y1 x2 y2}; two rectangles that overlap or share an edge are in
#       one group. Used on a kit device's metal to find its terminals.
#
# A count that is not a whole number of at least 1, a name given twice, or an odd count that
# cannot be centred is an error: the caller's layout is wrong, and no order is guessed.

namespace eval place {}

proc place::checkgroups {groups} {
    if {[llength $groups] == 0 || [llength $groups] % 2} {
        error "place: groups must be name and count pairs, got \"$groups\""
    }
    set seen {}
    foreach {name n} $groups {
        if {![string is integer -strict $n] || $n < 1} {
            error "place: count of $name is \"$n\", not a whole number of at least 1"
        }
        if {$name in $seen} { error "place: group $name given twice" }
        lappend seen $name
    }
}

# The units of one half (counts given), spread in proportion: the k-th slot of the half goes
# to the group whose share k * n_g / N is furthest ahead of the units it has placed.
proc place::spread {groups} {
    place::checkgroups $groups
    # ties go to the name first in sort order, so the order the groups are given in does not matter
    set sorted {}
    foreach name [lsort [dict keys $groups]] { lappend sorted $name [dict get $groups $name] }
    set groups $sorted
    set total 0
    foreach {name n} $groups { incr total $n }
    foreach {name n} $groups { set placed($name) 0 }
    set order {}
    for {set k 1} {$k <= $total} {incr k} {
        set best ""
        set bestlead -1e9
        foreach {name n} $groups {
            if {$placed($name) >= $n} continue
            # how far the group is behind its proportional share after k slots
            set lead [expr {double($k) * $n / $total - $placed($name)}]
            if {$lead > $bestlead + 1e-9} { set best $name; set bestlead $lead }
        }
        lappend order $best
        incr placed($best)
    }
    return $order
}

proc place::centroid {groups} {
    place::checkgroups $groups
    set half {}
    set odd {}
    set total 0
    foreach {name n} $groups {
        incr total $n
        if {$n % 2} { lappend odd $name }
        if {$n / 2 > 0} { lappend half $name [expr {$n / 2}] }
    }
    if {$total % 2 == 0 && [llength $odd] > 0} {
        error "place: groups [join $odd {, }] have odd counts in a row of even length: no common centroid"
    }
    if {$total % 2 == 1 && [llength $odd] != 1} {
        error "place: a row of odd length needs exactly one group with an odd count, has [llength $odd]"
    }
    set left {}
    if {[llength $half]} { set left [place::spread $half] }
    # the left half runs from the row's end to its centre: reversed, the groups that the spread
    # puts first sit next to the centre, and the right half mirrors the left
    set left [lreverse $left]
    return [concat $left $odd [lreverse $left]]
}

# The options of a row with dummies at its ends: -dummy NAME (default D) and -ends N (default 1).
proc place::rowoptions {opts} {
    set dummy D
    set ends 1
    foreach {key value} $opts {
        switch -- $key {
            -dummy { set dummy $value }
            -ends {
                if {![string is integer -strict $value] || $value < 0} {
                    error "place: -ends must be a whole number, got \"$value\""
                }
                set ends $value
            }
            default { error "place: unknown option $key" }
        }
    }
    return [list $dummy $ends]
}

proc place::interdigit {groups args} {
    lassign [place::rowoptions $args] dummy ends
    place::checkgroups $groups
    foreach {name n} $groups {
        if {$name eq $dummy} { error "place: group $name has the dummy's name" }
    }
    set row [place::centroid $groups]
    return [concat [lrepeat $ends $dummy] $row [lrepeat $ends $dummy]]
}

proc place::tworows {groups args} {
    lassign [place::rowoptions $args] dummy ends
    place::checkgroups $groups
    set half {}
    foreach {name n} $groups {
        if {$name eq $dummy} { error "place: group $name has the dummy's name" }
        if {$n % 2} { error "place: group $name has an odd count $n: two rows cannot halve it" }
        lappend half $name [expr {$n / 2}]
    }
    set row [concat [lrepeat $ends $dummy] [place::spread $half] [lrepeat $ends $dummy]]
    return [list $row [lreverse $row]]
}

proc place::mergerects {rects} {
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} {
        set r [lindex $rects $i]
        if {[llength $r] != 4} { error "place: rectangle \"$r\" is not x1 y1 x2 y2" }
        foreach v $r {
            if {![string is integer -strict $v]} { error "place: rectangle \"$r\" is not in whole units" }
        }
        set parent($i) $i
    }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rects $i] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $rects $j] bx1 by1 bx2 by2
            if {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2} {
                # touching corners alone do not join
                set xo [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
                set yo [expr {min($ay2, $by2) - max($ay1, $by1)}]
                if {$xo == 0 && $yo == 0} continue
                set pi [place::root parent $i]
                set pj [place::root parent $j]
                if {$pi != $pj} { set parent($pi) $pj }
            }
        }
    }
    set roots {}
    for {set i 0} {$i < $n} {incr i} {
        set root [place::root parent $i]
        lassign [lindex $rects $i] x1 y1 x2 y2
        if {[info exists box($root)]} {
            lassign $box($root) bx1 by1 bx2 by2
            set box($root) [list [expr {min($x1,$bx1)}] [expr {min($y1,$by1)}] \
                                 [expr {max($x2,$bx2)}] [expr {max($y2,$by2)}]]
        } else {
            set box($root) [list $x1 $y1 $x2 $y2]
            lappend roots $root
        }
    }
    set out {}
    foreach root $roots { lappend out $box($root) }
    # left to right, then bottom to top
    return [lsort -command place::rectorder $out]
}

proc place::root {parentVar i} {
    upvar 1 $parentVar parent
    while {$parent($i) != $i} { set i $parent($i) }
    return $i
}

proc place::rectorder {a b} {
    lassign $a ax1 ay1
    lassign $b bx1 by1
    if {$ax1 != $bx1} { return [expr {$ax1 < $bx1 ? -1 : 1}] }
    if {$ay1 != $by1} { return [expr {$ay1 < $by1 ? -1 : 1}] }
    return 0
}
