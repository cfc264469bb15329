# gain.test -- known answers for the gain bench's phase measurement (scripts/count.tcl, count::phase
# and model::measure; design review R5): the VCO's phase from interpolated rising crossings, and one
# copy's record of benches/gain.sp (clock, y and the VCO's output) read into a count, a phase, a
# frequency and a window; and the start-up file and environment of the benches' own block runs.
#
# The synthetic records are piecewise linear with short ramps, so that each crossing of vdd/2 lies at
# a ramp's centre, exactly, whatever the irregular time grid; the VCO then has a known phase at every
# time, and the measured frequency must equal its own to rounding.

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::scripts model.tcl]

# --- count::phase (the phase code that the gain and counts benches share) ----------------------

test phase-1.1 {evenly spaced rises: the phase counts periods and interpolates inside one} {
    set r {1e-6 2e-6 3e-6 4e-6}
    support::allnear [list [count::phase $r 1e-6] [count::phase $r 2.5e-6] [count::phase $r 3.75e-6]] \
        {0.0 1.5 2.75} 1e-12 1e-12
} 1
test phase-1.2 {unequal periods: linear inside each period} {
    set r {0.0 1.0 3.0 6.0}
    list [count::phase $r 0.5] [count::phase $r 2.0] [count::phase $r 4.5]
} {0.5 1.5 2.5}
test phase-1.3 {a time before the first rise is an error} -body {
    count::phase {1.0 2.0 3.0} 0.5
} -returnCodes error -match glob -result {*outside the VCO's crossings*}
test phase-1.4 {a time at or after the last rise is an error, not an extrapolation} -body {
    count::phase {1.0 2.0 3.0} 3.0
} -returnCodes error -match glob -result {*outside the VCO's crossings*}
test phase-1.5 {fewer than two rises is an error} -body {
    count::phase {1.0} 1.0
} -returnCodes error -match glob -result {*outside the VCO's crossings*}

# --- model::measure -------------------------------------------------------------------------------

# One copy's record as benches/gain.sp writes it: a 2 MHz clock with rises centred at 1 ns + k 500 ns,
# the VCO at fvco with rises centred at tv0 + k / fvco up to tvco, y high from ty on; 1.8 V logic, 2 ns
# ramps, the record to tend.
proc record {name fvco tv0 tvco ty tend} {
    set vdd 1.8
    set tr 2e-9
    set crise {}
    set cfall {}
    for {set k 0} {1e-9 + $k * 500e-9 < $tend} {incr k} {
        lappend crise [expr {1e-9 + $k * 500e-9}]
        lappend cfall [expr {1e-9 + $k * 500e-9 + 250e-9}]
    }
    set vrise {}
    set vfall {}
    for {set k 0} {$tv0 + $k / $fvco < $tvco} {incr k} {
        lappend vrise [expr {$tv0 + $k / $fvco}]
        lappend vfall [expr {$tv0 + ($k + 0.5) / $fvco}]
    }
    set clk [support::trapezoid $crise $cfall $tr 0.0 $vdd]
    set vco [support::trapezoid $vrise $vfall $tr 0.0 $vdd]
    set y [list 0.0 0.0 [expr {$ty - $tr / 2}] 0.0 [expr {$ty + $tr / 2}] $vdd $tend $vdd]
    set ts [support::grid $tend [concat [support::times $clk] [support::times $vco] \
            [support::times $y]] 2]
    support::wrdata $name {time v(clk0) v(y0) v(xc0.vco)} \
        [list $ts [support::pwl $clk $ts] [support::pwl $y $ts] [support::pwl $vco $ts]]
}

# Clock rises k = 0 to 151 lie before 76 us: the window's 128 edges are k = 24 to 151, y read there;
# the phase runs from E[j0-3] (k = 21, 10.501 us) to E[j0+125] (k = 149, 74.501 us), 64 us.
set gainrec [record gain0.dat 437.5e3 0.3e-6 82e-6 40e-6 82e-6]

test measure-1.1 {the frequency and phase of a known VCO over the counted window; half cycles at 50 % duty} {
    set m [model::measure $gainrec 0 1.8]
    list [support::near [dict get $m f] 437.5e3 1e-9] [support::near [dict get $m phase] 28.0 1e-9] \
        [support::near [dict get $m window] 64e-6 1e-9] [support::near [dict get $m halves] 56.0 1e-9]
} {1 1 1 1}
test measure-1.2 {y counted at the last 128 clock rises before 76 us: high from 40 us, k = 80 to 151} {
    dict get [model::measure $gainrec 0 1.8] count
} 72
test measure-1.3 {the clock edges after 76 us (the run's tail) stay out of the window} {
    set a [model::measure [record gain_short.dat 437.5e3 0.3e-6 82e-6 40e-6 77e-6] 0 1.8]
    set b [model::measure $gainrec 0 1.8]
    list [dict get $a count] [support::allnear [concat {*}[dict values $a]] [concat {*}[dict values $b]] 1e-9]
} {72 1}
test measure-1.4 {a VCO that stops crossing before the window's end is an error} -body {
    model::measure [record gain_stop.dat 437.5e3 0.3e-6 70e-6 40e-6 82e-6] 0 1.8
} -returnCodes error -match glob -result {*outside the VCO's crossings*}
test measure-1.5 {a record with too few clock edges for the window is an error} -body {
    model::measure [record gain_few.dat 437.5e3 0.3e-6 60e-6 40e-6 60e-6] 0 1.8
} -returnCodes error -match glob -result {*clock edges, need*}
test measure-1.6 {a copy that the record does not hold is an error} -body {
    model::measure $gainrec 1 1.8
} -returnCodes error -match glob -result {*v(clk1)*}

# --- the block runs' start-up file and environment (scripts/wave.tcl) ------------------------------

test spiceinit-1.1 {each ngspice run of the benches' own gets signoff's start-up lines, one thread} {
    set dir [support::tmpfile init]
    file mkdir $dir
    wave::spiceinit $dir
    set fh [open [file join $dir .spiceinit]]
    set text [read $fh]
    close $fh
    set text
} "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
test env-1.1 {a required variable that is not set is an error, with the reason given} -body {
    unset -nocomplain ::env(PLARVO_TEST_UNSET)
    model::env PLARVO_TEST_UNSET
} -returnCodes error -result {PLARVO_TEST_UNSET is not set: the bench runs under signoff (signoff sim CONFIG BENCH)}
test env-1.2 {a set variable is returned as it is} -body {
    set ::env(PLARVO_TEST_SET) /some/dir
    wave::env PLARVO_TEST_SET
} -cleanup { unset -nocomplain ::env(PLARVO_TEST_SET) } -result /some/dir


# model::flatprobes: probes inside the core's cells renamed where the netlist holds the core flat.
set flatcore ".subckt plarvo_core vdd vddr vss inp inn rng en iref vco\nX0 xring_vbp xring_vbp vddr vddr sky130_fd_pr__pfet_01v8_lvt w=50 l=10\n.ends plarvo_core\n"
set hiercore ".subckt plarvo_core vdd vddr vss inp inn rng en iref vco\nxring vddr vss ictl en ph1 ph2 ph3 ph4 ph5 plarvo_ring\n.ends plarvo_core\n"
test flatprobes-1.1 {a probe inside the ring becomes the flat core's net; a core net stays} -body {
    model::flatprobes "noise v(xc.xring.vbp) vd dec 20 1 250 1\nmeas tran t trig v(xc.ph5) val=0.7 rise=3" $flatcore
} -result "noise v(xc.xring_vbp) vd dec 20 1 250 1\nmeas tran t trig v(xc.ph5) val=0.7 rise=3"
test flatprobes-1.2 {the schematic's core, whose cells are instances, keeps the deck as it is} -body {
    model::flatprobes "noise v(xc.xring.vbp) vd dec 20 1 250 1" $hiercore
} -result "noise v(xc.xring.vbp) vd dec 20 1 250 1"
test flatprobes-1.3 {no plarvo_core in the netlist: the deck as it is} -body {
    model::flatprobes "noise v(xc.xring.vbp) vd dec 20 1 250 1" ".subckt plarvo_ring a b\nX0 a b a a sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
} -result "noise v(xc.xring.vbp) vd dec 20 1 250 1"

# model::state_ic: the counts bench's restart, every node voltage of the last row as an .ic line; the
# time, branch currents and the devices' own inner nodes (m.NAME#...) left out. The table is written
# here in wrdata's form with wr_vecnames and wr_singlescale (a header, then one scale column).
set state "time clk xc.vco vdd#branch m.xc.x0.msky130_fd_pr__nfet_01v8#body xly.a_27_47# y\n 6.198e-05 1.8e+00 2.5e-01 -5.0e-05 1.0e-03 1.7e+00 0.0e+00\n 6.200e-05 -2.7e-04 1.2e+00 -6.3e-05 2.0e-03 1.8e+00 1.5e-03\n"
test state_ic-1.1 {the last row's node voltages, in column order; time, branches and device nodes left out} -body {
    model::state_ic [support::text state.dat $state]
} -result ".ic v(clk)=-0.00027\n.ic v(xc.vco)=1.2\n.ic v(xly.a_27_47#)=1.8\n.ic v(y)=0.0015"
test state_ic-1.2 {a header and no rows is an error} -body {
    model::state_ic [support::text state_empty.dat "time clk y\n"]
} -returnCodes error -match glob -result {*no state*}
test state_ic-1.3 {a short last row is an error, not a shifted state} -body {
    model::state_ic [support::text state_short.dat "time clk y\n 1e-6 0.5 0.6\n 2e-6 0.5\n"]
} -returnCodes error -match glob -result {*3 names and 2 values*}
test state_ic-1.4 {a value that is no number is an error} -body {
    model::state_ic [support::text state_nan.dat "time clk y\n 2e-6 0.5 nan\n"]
} -returnCodes error -match glob -result {*y*}
test state_ic-1.5 {no node voltage at all is an error} -body {
    model::state_ic [support::text state_none.dat "time vdd#branch\n 2e-6 -1e-5\n"]
} -returnCodes error -match glob -result {*no node voltages*}

cleanupTests
