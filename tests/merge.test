# merge.test -- known answers for scripts/merge.tcl (parallel fingers of an extraction merged).

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::scripts merge.tcl]

proc case {name} {
    set fh [open [file join $support::cases $name]]
    set text [read $fh]
    close $fh
    return $text
}

# The devices of the merged text, one line each.
proc devices {text} { lsearch -all -inline -regexp [split $text \n] {^X} }

test merge-known {fingers with the same nets (drain and source either way) and L become one device} -body {
    devices [merge::netlist [case merge_in.spice]]
} -result [list \
    "X0 y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=14 nf=2 ad=3.915 as=3.915 pd=27.87 ps=27.87" \
    "X2 y a vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1393 as=1.5 pd=1818.16 ps=4" \
    "X3 y a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1 as=1 pd=1 ps=1" \
    "X4 a y vss sky130_fd_pr__res_high_po_0p69 l=48.5"]

test merge-others {capacitors and the subcircuit's lines stay as they are} -body {
    set text [merge::netlist [case merge_in.spice]]
    list [regexp -line {^C0 y vss 1.5f$} $text] [regexp -line {^\.subckt cell vdd vss a y$} $text] \
        [regexp -line {^\.ends$} $text]
} -result {1 1 1}

test merge-multiplier {a device that is already a multiple fails} -body {
    merge::netlist "X0 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2\n"
} -returnCodes error -result {merge: X0 has m=2: not a single finger}

test merge-garbled {a finger whose W is not a number fails} -body {
    merge::netlist "X0 y a vss vss sky130_fd_pr__nfet_01v8 w=1x l=1\n"
} -returnCodes error -result {merge: X0 has no numeric w}

test merge-garbled-area {a garbled junction area fails} -body {
    merge::netlist "X0 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=2..5\n"
} -returnCodes error -result {merge: X0 has ad=2..5}

test merge-suffix {SPICE scale suffixes are read} -body {
    list [merge::number 1.392k] [merge::number 3meg] [expr {abs([merge::number 2.5u] - 2.5e-6) < 1e-18}] \
        [merge::number 7] [merge::number 1x]
} -result {1392.0 3000000.0 1 7.0 {}}

test merge-main {the command line writes the file and says how many fingers it merged} -body {
    set out [file join [support::tmpfile merge] out.spice]
    set msg [exec [info nameofexecutable] [file join $support::scripts merge.tcl] \
        [file join $support::cases merge_in.spice] $out]
    list [string match "*: 5 transistor fingers merged into 3 devices" $msg] [file exists $out]
} -result {1 1}

test merge-no-subckt {a file with no subcircuit fails} -body {
    set in [file join [support::tmpfile merge] in.spice]
    file mkdir [file dirname $in]
    set fh [open $in w]; puts $fh "* nothing"; close $fh
    exec [info nameofexecutable] [file join $support::scripts merge.tcl] $in [file join [file dirname $in] o.spice]
} -returnCodes error -match glob -result {merge: * holds no .subckt}

cleanupTests
