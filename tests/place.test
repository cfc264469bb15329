# place.test -- known answers for layout/place.tcl, the placement procedures of the layout scripts.

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] layout place.tcl]

# The centroid of each group's positions in a row (positions 0 .. n-1).
proc centroids {row} {
    set out {}
    foreach name [lsort -unique $row] {
        set sum 0.0
        set n 0
        foreach i [lsearch -all -exact $row $name] { set sum [expr {$sum + $i}]; incr n }
        lappend out $name [expr {$sum / $n}]
    }
    return $out
}

test centroid-known {a known pattern: two groups of four} -body {
    place::centroid {A 4 B 4}
} -result {B A B A A B A B}

test centroid-centred {every group's centroid at the row's centre} -body {
    set row [place::centroid {A 10 B 10}]
    list [llength $row] [centroids $row]
} -result {20 {A 9.5 B 9.5}}

test centroid-unequal-ab {unequal groups, small one given first} -body {
    place::centroid {A 2 B 6}
} -result {B B A B B A B B}

test centroid-unequal-ba {unequal groups, small one given last: the same row with names swapped} -body {
    place::centroid {B 6 A 2}
} -result {B B A B B A B B}

test centroid-unequal-centred {unequal groups keep the common centroid} -body {
    centroids [place::centroid {A 4 B 12 C 2}]
} -result {A 8.5 B 8.5 C 8.5}

test centroid-odd {one odd group in a row of odd length takes the middle} -body {
    place::centroid {A 3 B 2}
} -result {B A A A B}

test centroid-two-odd {two odd groups in a row of even length cannot share a centroid} -body {
    place::centroid {A 3 B 3}
} -returnCodes error -result {place: groups A, B have odd counts in a row of even length: no common centroid}

test centroid-garbled {a garbled count fails} -body {
    place::centroid {A 4 B 4x}
} -returnCodes error -result {place: count of B is "4x", not a whole number of at least 1}

test centroid-zero {a count of zero fails} -body {
    place::centroid {A 0 B 4}
} -returnCodes error -result {place: count of A is "0", not a whole number of at least 1}

test centroid-pairs {a name without a count fails} -body {
    place::centroid {A 4 B}
} -returnCodes error -result {place: groups must be name and count pairs, got "A 4 B"}

test centroid-twice {a name given twice fails} -body {
    place::centroid {A 2 A 2}
} -returnCodes error -result {place: group A given twice}

test interdigit-known {interdigitated with one dummy at each end} -body {
    place::interdigit {A 4 B 2} -dummy D -ends 1
} -result {D A B A A B A D}

test interdigit-unequal-order {the same groups in the other order give the same row} -body {
    place::interdigit {B 2 A 4} -dummy D -ends 1
} -result {D A B A A B A D}

test interdigit-ends {two dummies at each end} -body {
    place::interdigit {A 2 B 2} -dummy X -ends 2
} -result {X X B A A B X X}

test interdigit-dummy-name {a group named like the dummy fails} -body {
    place::interdigit {D 2 B 2} -dummy D
} -returnCodes error -result {place: group D has the dummy's name}

test interdigit-garbled-ends {a garbled dummy count fails} -body {
    place::interdigit {A 2 B 2} -ends one
} -returnCodes error -result {place: -ends must be a whole number, got "one"}

# The centroid of each group over both rows of place::tworows (row r at height r).
proc centroids2 {rows} {
    set out {}
    foreach name [lsort -unique [concat {*}$rows]] {
        set sx 0.0; set sy 0.0; set n 0
        set r 0
        foreach row $rows {
            foreach i [lsearch -all -exact $row $name] { set sx [expr {$sx + $i}]; set sy [expr {$sy + $r}]; incr n }
            incr r
        }
        lappend out $name [expr {$sx / $n}] [expr {$sy / $n}]
    }
    return $out
}

test tworows-known {four groups of six, the mirror's array: one dummy at each end} -body {
    place::tworows {MI1 6 MI2 6 MO1 6 MO2 6} -dummy D -ends 1
} -result {{D MI1 MI2 MO1 MO2 MI1 MI2 MO1 MO2 MI1 MI2 MO1 MO2 D} {D MO2 MO1 MI2 MI1 MO2 MO1 MI2 MI1 MO2 MO1 MI2 MI1 D}}

test tworows-centred {every group's centroid at the array's centre, both ways} -body {
    centroids2 [place::tworows {MI1 6 MI2 6 MO1 6 MO2 6} -ends 0]
} -result {MI1 5.5 0.5 MI2 5.5 0.5 MO1 5.5 0.5 MO2 5.5 0.5}

test tworows-unequal-ab {unequal groups, small one given first} -body {
    place::tworows {A 2 B 6} -dummy D -ends 1
} -result {{D B A B B D} {D B B A B D}}

test tworows-unequal-ba {unequal groups, small one given last: the same rows} -body {
    place::tworows {B 6 A 2} -dummy D -ends 1
} -result {{D B A B B D} {D B B A B D}}

test tworows-odd {an odd count cannot be halved between the rows} -body {
    place::tworows {A 4 B 3}
} -returnCodes error -result {place: group B has an odd count 3: two rows cannot halve it}

test tworows-garbled {a garbled count fails} -body {
    place::tworows {A 4 B four}
} -returnCodes error -result {place: count of B is "four", not a whole number of at least 1}

test tworows-dummy-name {a group named like the dummy fails} -body {
    place::tworows {D 2 B 2} -dummy D
} -returnCodes error -result {place: group D has the dummy's name}

test spread-known {proportional spread of one half} -body {
    place::spread {A 1 B 3}
} -result {B A B B}

test merge-known {touching rectangles merge, a corner contact does not} -body {
    place::mergerects {{0 0 10 10} {10 0 20 5} {20 5 25 6} {30 30 40 40} {35 40 36 50}}
} -result {{0 0 20 10} {20 5 25 6} {30 30 40 50}}

test merge-order {groups come left to right, then bottom to top} -body {
    place::mergerects {{5 10 6 12} {0 0 1 1} {5 0 6 2}}
} -result {{0 0 1 1} {5 0 6 2} {5 10 6 12}}

test merge-garbled {a rectangle with three numbers fails} -body {
    place::mergerects {{0 0 10} {1 1 2 2}}
} -returnCodes error -result {place: rectangle "0 0 10" is not x1 y1 x2 y2}

cleanupTests
