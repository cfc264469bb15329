# dec_flow.test -- known answers for scripts/dec_flow.tcl, the decimator's flow bench: y's delays and the
# slews from a small known waveform, the constraints taken from the corners, the flow's variables, the
# detailed router's DRC count and the per-corner timing log; a missing or garbled record fails.
#
# Cases (tests/cases/): route_metrics_clean.json and route_metrics_38.json are the route step's metrics
# of the decimator (the flow's clean run, and detailed_route stopped after two iterations, -droute_end_iter
# 1, on the same global route); route_drc_38.rpt is the latter's DRC report; sta_slow.log is flow/sta.tcl's
# log at the slow corner of a dec_flow run.

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::scripts dec_flow.tcl]

proc case {name} {
    set fh [open [file join $support::cases $name]]
    try { return [read $fh] } finally { close $fh }
}

# A clk and y waveform at vdd = 1.8 V, clk 500 ns (rising edges at 1 us + k 500 ns, 0.2 ns edges), y
# changing `yd` after the falling edges that ys names (a list of {edge delay}, alternately rising and
# falling, 0.1 ns edges). Returns the wrdata file's path.
proc waves {ys {tend 5.5e-6}} {
    set p 500e-9
    set rises {}
    set falls {}
    for {set k 0} {$k < 9} {incr k} {
        lappend rises [expr {1e-6 + $k * $p}]
        lappend falls [expr {1e-6 + $k * $p + $p / 2}]
    }
    set clk [support::trapezoid $rises $falls 0.2e-9 0.0 1.8]
    set yr {}
    set yf {}
    set i 0
    foreach {k d} $ys {
        set t [expr {[lindex $falls $k] + $d}]
        if {$i % 2 == 0} { lappend yr $t } else { lappend yf $t }
        incr i
    }
    set y [support::trapezoid $yr $yf 0.1e-9 0.0 1.8]
    set ts [support::grid $tend [concat [support::times $clk] [support::times $y]] 3]
    return [support::wrdata ydelay.dat {time v(clk) v(y)} \
            [list $ts [support::pwl $clk $ts] [support::pwl $y $ts]]]
}

proc ns {d key} { expr {[dict get $d $key] * 1e9} }

# y rises after clk's falling edges 0, 2, 4, 6 and falls after 1, 3, 5.
set good {0 0.5e-9 1 0.4e-9 2 0.52e-9 3 0.41e-9 4 0.5e-9 5 0.4e-9 6 0.51e-9}

test ydelay-1.1 {delays of both edges of y from clk's falling edges} {
    set d [dec_flow::ydelay [waves $good] 1.8 0.5e-6]
    list [dict get $d nrise] [dict get $d nfall] \
        [support::allnear [list [ns $d rise_max] [ns $d rise_min] [ns $d fall_max] [ns $d fall_min]] \
            {0.52 0.5 0.41 0.4} 1e-9]
} {4 3 1}
test ydelay-1.2 {20 to 80 % transitions: 0.6 of the 0-100 % edge, y's and clk's} {
    set d [dec_flow::ydelay [waves $good] 1.8 0.5e-6]
    support::allnear [list [ns $d y_slew_max] [ns $d y_slew_min] [ns $d clk_slew_max] [ns $d clk_slew_min]] \
        {0.06 0.06 0.12 0.12} 1e-9
} 1
test ydelay-1.3 {edges before the start of the count are left out} {
    # the first rise and fall (edges 0 and 1) lie before 1.9 us
    set d [dec_flow::ydelay [waves {0 0.9e-9 1 0.8e-9 2 0.52e-9 3 0.41e-9 4 0.5e-9 5 0.4e-9 6 0.51e-9
                                     7 0.45e-9}] 1.8 1.9e-6]
    list [dict get $d nrise] [dict get $d nfall] [support::near [ns $d rise_max] 0.52 1e-9] \
        [support::near [ns $d fall_max] 0.45 1e-9]
} {3 3 1 1}
test ydelay-1.4 {half the supply is the level: at 4 V the 1.8 V waveform never crosses it} -body {
    dec_flow::ydelay [waves $good] 4.0 0.5e-6
} -returnCodes error -match glob -result {*y rises 0 times*need 3}
test ydelay-2.1 {y changing more than half a period after a falling edge is an error} -body {
    # the last fall comes 260 ns after edge 5's falling edge, past the next rising edge
    dec_flow::ydelay [waves {0 0.5e-9 1 0.4e-9 2 0.52e-9 3 0.41e-9 4 0.5e-9 5 260e-9}] 1.8 0.5e-6
} -returnCodes error -match glob -result {*not within half a period*}
test ydelay-2.2 {y changing twice after one falling edge is an error} -body {
    dec_flow::ydelay [waves {0 0.5e-9 0 1.5e-9 2 0.52e-9 3 0.41e-9 4 0.5e-9 5 0.4e-9 6 0.51e-9}] 1.8 0.5e-6
} -returnCodes error -match glob -result {*y changed twice after clk's falling edge*}
test ydelay-2.3 {fewer than three falls is an error} -body {
    dec_flow::ydelay [waves {0 0.5e-9 1 0.4e-9 2 0.52e-9 3 0.41e-9 4 0.5e-9}] 1.8 0.5e-6
} -returnCodes error -match glob -result {*y falls 2 times*need 3}
test ydelay-2.4 {y changing before any falling clock edge is an error} -body {
    dec_flow::ydelay [waves {0 -0.3e-6 1 0.4e-9 2 0.52e-9 3 0.41e-9 4 0.5e-9 5 0.4e-9 6 0.51e-9}] 1.8 0.5e-6
} -returnCodes error -match glob -result {*follows no falling clock edge}
test ydelay-2.5 {an edge cut off by the end of the run has no 80 % crossing: an error} -body {
    # y's last rise crosses 50 % 0.5 ns after edge 6's falling edge, at 4.2505 us, and 80 % 0.03 ns later;
    # the run ends 0.02 ns after the 50 % crossing
    dec_flow::ydelay [waves $good 4.25052e-6] 1.8 0.5e-6
} -returnCodes error -match glob -result {*no 20 or 80 % crossing around it}
test ydelay-2.6 {a file without the y column is an error} -body {
    set f [support::wrdata ydelay.dat {time v(clk) v(x)} {{0 1e-9} {0 1} {0 1}}]
    dec_flow::ydelay $f 1.8 0.5e-6
} -returnCodes error -match glob -result {no column "v(y)"*}
test ydelay-2.7 {a missing waveform file is an error} -body {
    dec_flow::ydelay [support::tmpfile none.dat] 1.8
} -returnCodes error -match glob -result {cannot read waveform file*}
test ydelay-2.8 {a waveform with nan is an error} -body {
    set f [support::text ydelay.dat " time v(clk) v(y)\n 0 0 0\n 1e-9 nan 0\n"]
    dec_flow::ydelay $f 1.8
} -returnCodes error -match glob -result {*not 3 finite numbers*}

# Records of made-up corners, ns as seconds
proc rec {rmax rmin fmax fmin ysmax ysmin csmax csmin} {
    dict create rise_max ${rmax}e-9 rise_min ${rmin}e-9 fall_max ${fmax}e-9 fall_min ${fmin}e-9 \
        y_slew_max ${ysmax}e-9 y_slew_min ${ysmin}e-9 clk_slew_max ${csmax}e-9 clk_slew_min ${csmin}e-9
}

test constraints-1.1 {y_max the largest delay of the slow corners, y_min the least of the fast} {
    set c [dec_flow::constraints [dict create \
        s0 [list slow [rec 0.50 0.49 0.40 0.39 0.12 0.05 0.20 0.06]] \
        s7 [list slow [rec 0.48 0.47 0.53 0.52 0.11 0.04 0.21 0.07]] \
        f0 [list fast [rec 0.15 0.14 0.13 0.12 0.04 0.02 0.08 0.03]] \
        f7 [list fast [rec 0.14 0.11 0.14 0.13 0.05 0.03 0.09 0.01]]]]
    support::allnear [lmap k {y_max y_min y_slew_max y_slew_min clk_slew_max clk_slew_min} {ns $c $k}] \
        {0.53 0.11 0.12 0.02 0.21 0.01} 1e-9
} 1
test constraints-1.2 {a fast corner's larger delay does not set y_max} {
    set c [dec_flow::constraints [dict create \
        s0 [list slow [rec 0.50 0.49 0.40 0.39 0.12 0.05 0.20 0.06]] \
        f0 [list fast [rec 0.90 0.14 0.13 0.12 0.04 0.02 0.08 0.03]]]]
    support::near [ns $c y_max] 0.50 1e-9
} 1
test constraints-2.1 {no fast corner is an error} -body {
    dec_flow::constraints [dict create s0 [list slow [rec 0.5 0.4 0.4 0.3 0.1 0.1 0.1 0.1]]]
} -returnCodes error -result {the constraints need a slow and a fast corner}
test constraints-2.2 {an unknown side is an error} -body {
    dec_flow::constraints [dict create t0 [list typical [rec 0.5 0.4 0.4 0.3 0.1 0.1 0.1 0.1]]]
} -returnCodes error -match glob -result {corner t0: side must be slow or fast*}

set vars "RESULTS_DIR: /w/results/sky130hd/plarvo_sinc2/base\nSLOW_LIB_FILES: /k/ss.lib\nFAST_LIB_FILES: /k/ff.lib\n"
test makevars-1.1 {the flow's print lines} {
    dec_flow::makevars $vars {RESULTS_DIR FAST_LIB_FILES}
} {RESULTS_DIR /w/results/sky130hd/plarvo_sinc2/base FAST_LIB_FILES /k/ff.lib}
test makevars-2.1 {a missing variable is an error} -body {
    dec_flow::makevars $vars {LOG_DIR}
} -returnCodes error -result {the flow printed 0 values of LOG_DIR, not one}
test makevars-2.2 {an empty variable is an error} -body {
    dec_flow::makevars "LOG_DIR: \n" {LOG_DIR}
} -returnCodes error -result {the flow's LOG_DIR is empty}
test makevars-2.3 {a variable printed twice is an error} -body {
    dec_flow::makevars "$vars${vars}" {SLOW_LIB_FILES}
} -returnCodes error -result {the flow printed 2 values of SLOW_LIB_FILES, not one}

test drc-1.1 {the clean run: 0 in the metrics, an empty report} {
    dec_flow::drc_count [case route_metrics_clean.json] ""
} 0
test drc-1.2 {two iterations: 38 in the metrics and 38 entries in the report} {
    dec_flow::drc_count [case route_metrics_38.json] [case route_drc_38.rpt]
} 38
test drc-2.1 {metrics and report that disagree are an error} -body {
    dec_flow::drc_count [case route_metrics_clean.json] [case route_drc_38.rpt]
} -returnCodes error -result {the route metrics count 0 violations, its DRC report lists 38}
test drc-2.2 {a cut report disagrees with the metrics} -body {
    dec_flow::drc_count [case route_metrics_38.json] [string range [case route_drc_38.rpt] 0 999]
} -returnCodes error -match glob -result {the route metrics count 38 violations, its DRC report lists *}
test drc-2.3 {metrics without the final count are an error} -body {
    dec_flow::drc_count [string map {{"detailedroute__route__drc_errors":} {"other":}} \
        [case route_metrics_clean.json]] ""
} -returnCodes error -result {the route metrics have no detailedroute__route__drc_errors}
test drc-2.4 {garbled metrics are an error} -body {
    dec_flow::drc_count [string range [case route_metrics_clean.json] 0 200] ""
} -returnCodes error -match glob -result {the route metrics are not JSON*}
test drc-2.5 {a count that is not a whole number is an error} -body {
    dec_flow::drc_count {{"detailedroute__route__drc_errors": -1}} ""
} -returnCodes error -match glob -result {*not a whole number*}
test drc-2.6 {empty metrics are an error} -body {
    dec_flow::drc_count "" ""
} -returnCodes error -match glob -result {the route metrics are not*}

test sta-1.1 {the slow corner's log: setup side, hold side} {
    dec_flow::sta_figures [case sta_slow.log] slow
} {240.595 0.7145}
test sta-2.1 {a missing hold line is an error} -body {
    dec_flow::sta_figures [regsub -line {^worst slack min .*$} [case sta_slow.log] {}] slow
} -returnCodes error -result {slow: 0 lines "worst slack min", not one}
test sta-2.2 {an infinite slack (nothing timed) is an error} -body {
    dec_flow::sta_figures [regsub -line {^worst slack max .*$} [case sta_slow.log] {worst slack max INF}] slow
} -returnCodes error -match glob -result {slow: worst slack max: not a finite number*}
test sta-2.3 {a finding of check_setup is an error} -body {
    dec_flow::sta_figures [string map {"plarvo_sta: check_setup end" \
        "Warning: There are 2 unconstrained endpoints.\nplarvo_sta: check_setup end"} \
        [case sta_slow.log]] slow
} -returnCodes error -result {slow: check_setup found: Warning: There are 2 unconstrained endpoints.}
test sta-2.4 {a log cut before its end line is an error} -body {
    dec_flow::sta_figures [string map {"plarvo_sta: end" ""} [case sta_slow.log]] slow
} -returnCodes error -result {slow: the timing run did not reach its end}
test sta-2.5 {a driver with loads and no parasitics is an error} -body {
    dec_flow::sta_figures [string map {"plarvo_sta: unannotated drivers with loads = 0" \
        "plarvo_sta: unannotated driver with loads: _0001_/X\nplarvo_sta: unannotated drivers with loads = 1"} \
        [case sta_slow.log]] slow
} -returnCodes error -result {slow: 1 drivers with loads have no parasitics in the SPEF (the first: _0001_/X)}
test sta-2.6 {a log without the count of unannotated drivers is an error} -body {
    dec_flow::sta_figures [string map {"plarvo_sta: unannotated drivers with loads = 0" ""} \
        [case sta_slow.log]] slow
} -returnCodes error -result {slow: no count of unannotated drivers in the timing log}
test sta-2.7 {an empty log is an error} -body {
    dec_flow::sta_figures "" slow
} -returnCodes error -match glob -result {slow: *}

test cli-1.1 {an argument is a usage error: exit 1 and an error line} {
    support::failed [support::run dec_flow.tcl extra]
} 1

support::cleanup
cleanupTests
