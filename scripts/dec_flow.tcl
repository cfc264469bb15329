# dec_flow.tcl -- the dec_flow bench: the decimator (rtl/plarvo_sinc2.sv) through the kit's stock
# OpenROAD flow on sky130hd, with y constrained by the converter's delays as measured on transistors in
# the same run (Plarvo architecture, "Model and logic"; design review, case S3).
#
#   tclsh scripts/dec_flow.tcl
#
# A command bench of the sign-off (no corners: it runs once, and makes its own slow and fast runs).
# signoff runs it in the project's root with SIGNOFF_DIR (the work folder) and SIGNOFF_NETLIST (the kit
# cells listed under the bench's cell key, from the kit's netlists); `make dec-flow` runs it outside
# signoff, in build/dec_flow, with the kit's netlist of the standard cells. Steps:
#
# 1. The converter's delays. benches/dec_flow_y.sp (plarvo_f2d on its kit cells, clocked through a kit
#    clkbuf_1, y loaded by a kit dfxtp_1 and 5 fF, vco toggling at a quarter of the clock) is run by
#    ngspice at four corners: ss at 1.62 V, 0 C and 70 C (slow) and ff at 1.98 V, 0 C and 70 C (fast).
#    signoff's header holds only the corner the bench runs at (tt), so each run's header is written
#    here: the kit's ngspice model library (libs.tech/ngspice/sky130.lib.spice), section ss or ff,
#    with .temp and .param vdd. From each run's clk and y (ydelay.dat): y's delay from every falling
#    50 % crossing of clk to the 50 % crossing of y that follows it, both edges of y, from 4.5 us on
#    (the converter's pipeline filled); y's and clk's 20 to 80 % transitions. y must change after a
#    falling clock edge, within half a period, at most once an edge, and both rise and fall at least
#    three times.
#    The constraints take y_max = the largest delay at the slow corners, y_min = the least at the fast
#    ones, and the slews likewise (largest slow, least fast); passed to the SDC in PLARVO_* variables.
# 2. The flow: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk, run in SIGNOFF_DIR/flow with
#    WORK_HOME there, NUM_CORES = 1, TMPDIR = /tmp; nothing is written to FLOW_HOME or the project.
# 3. The routed block's figures:
#    - route_violations: the detailed router's DRC count at its end, from the route step's metrics
#      (detailedroute__route__drc_errors) and its DRC report (one "violation type" entry a violation);
#      the two must agree.
#    - each corner timed alone (flow/sta.tcl, one openroad session a corner: the final database, that
#      corner's Liberty as the flow used it, the committed SDC with the tree built, the flow's extracted
#      SPEF): worst setup-side slack (setup and recovery) and hold-side slack (hold and removal), 5 %
#      derate as the SDC sets it; setup_slack_ns and hold_slack_ns are the worse of the two corners.
#
# Prints (ns): route_violations, setup_slack_ns, hold_slack_ns, the per-corner slacks, y's delays and
# slews at each simulated corner and the constraints taken from them. Any failed run, missing file,
# unparsed report or check is an error (exit 1, "error: ..." on stdout), never a zero.
#
# As a library (tests/dec_flow.test): dec_flow::ydelay, dec_flow::constraints, dec_flow::makevars,
# dec_flow::drc_count, dec_flow::sta_figures.

package require Tcl 8.6
package require json
source [file join [file dirname [info script]] wave.tcl]

namespace eval dec_flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # the simulated corners: name, process, vdd (V), temperature (C), side of the constraints
    variable corners {
        ss_1v62_0c  ss 1.62  0 slow
        ss_1v62_70c ss 1.62 70 slow
        ff_1v98_0c  ff 1.98  0 fast
        ff_1v98_70c ff 1.98 70 fast
    }
    variable period 500e-9      ;# clk, 2 MHz
    variable from 4.5e-6        ;# clocks start at 2 us; five cycles fill the converter's pipeline
    variable least_edges 3      ;# y must rise and fall at least this often after `from`
}

proc dec_flow::env {name} {
    wave::env $name
}

# The crossing of `dir` through `level` nearest before (side before) or after (side after) time t,
# from a sorted list of crossings; "" when there is none.
proc dec_flow::nearest {list t side} {
    set hit ""
    foreach c $list {
        if {$side eq "before"} {
            if {$c <= $t} { set hit $c } else { break }
        } elseif {$c >= $t} {
            return $c
        }
    }
    return $hit
}

# 20 to 80 % transition times of every 50 % crossing of sig (values vs at times ts) after from, rising
# and falling; the crossing's own 20 and 80 % crossings must lie around it, else an error.
proc dec_flow::slews {ts vs vdd from what} {
    set lo [expr {0.2 * $vdd}]
    set mid [expr {0.5 * $vdd}]
    set hi [expr {0.8 * $vdd}]
    set out {}
    foreach dir {rise fall} {
        set c20 [wave::crossings $ts $vs $lo $dir]
        set c80 [wave::crossings $ts $vs $hi $dir]
        foreach t [wave::crossings $ts $vs $mid $dir] {
            if {$t < $from} continue
            if {$dir eq "rise"} {
                set a [nearest $c20 $t before]
                set b [nearest $c80 $t after]
            } else {
                set a [nearest $c80 $t before]
                set b [nearest $c20 $t after]
            }
            if {$a eq "" || $b eq ""} {
                wave::fail "$what: the $dir at [format %.4g $t] s has no 20 or 80 % crossing around it"
            }
            lappend out [expr {$b - $a}]
        }
    }
    if {[llength $out] == 0} {
        wave::fail "$what: no edge after $from s"
    }
    return $out
}

# y's delays and the slews of y and clk in one run's waveform file (columns v(clk), v(y)), supply vdd.
# Returns a dict, in seconds: rise_max rise_min fall_max fall_min (y's delays by y's edge), nrise nfall,
# y_slew_max y_slew_min clk_slew_max clk_slew_min.
proc dec_flow::ydelay {file vdd {from {}} {period {}} {least {}}} {
    if {$from eq ""} { set from $dec_flow::from }
    if {$period eq ""} { set period $dec_flow::period }
    if {$least eq ""} { set least $dec_flow::least_edges }
    set vdd [wave::number $vdd vdd]
    if {!($vdd > 0)} { wave::fail "vdd must be positive, got $vdd" }
    set d [wave::read $file {v(clk) v(y)}]
    set ts [dict get $d time]
    set clk [dict get $d columns v(clk)]
    set y [dict get $d columns v(y)]
    set level [expr {$vdd / 2.0}]
    set falls [wave::crossings $ts $clk $level fall]
    set result [dict create nrise 0 nfall 0]
    set used {}
    foreach dir {rise fall} {
        set delays {}
        foreach t [wave::crossings $ts $y $level $dir] {
            if {$t < $from} continue
            set tf [nearest $falls $t before]
            if {$tf eq ""} {
                wave::fail "$file: y's $dir at [format %.6g $t] s follows no falling clock edge"
            }
            set dt [expr {$t - $tf}]
            if {!($dt > 0 && $dt < $period / 2.0)} {
                wave::fail "$file: y's $dir at [format %.6g $t] s comes [format %.4g [expr {$dt * 1e9}]] ns\
                        after clk's falling edge, not within half a period: not launched by it"
            }
            if {[dict exists $used $tf]} {
                wave::fail "$file: y changed twice after clk's falling edge at [format %.6g $tf] s"
            }
            dict set used $tf 1
            lappend delays $dt
        }
        if {[llength $delays] < $least} {
            wave::fail "$file: y ${dir}s [llength $delays] times after $from s, need $least"
        }
        dict set result n$dir [llength $delays]
        dict set result ${dir}_max [tcl::mathfunc::max {*}$delays]
        dict set result ${dir}_min [tcl::mathfunc::min {*}$delays]
    }
    set ys [slews $ts $y $vdd $from "$file: y"]
    set cs [slews $ts $clk $vdd $from "$file: clk"]
    dict set result y_slew_max [tcl::mathfunc::max {*}$ys]
    dict set result y_slew_min [tcl::mathfunc::min {*}$ys]
    dict set result clk_slew_max [tcl::mathfunc::max {*}$cs]
    dict set result clk_slew_min [tcl::mathfunc::min {*}$cs]
    return $result
}

# The constraints from the corners' records: runs is a dict from corner name to {side record}, side
# slow or fast. Returns a dict in seconds: y_max (largest delay, slow corners), y_min (least, fast),
# y_slew_max, clk_slew_max (largest, slow), y_slew_min, clk_slew_min (least, fast). Each side must
# have a corner.
proc dec_flow::constraints {runs} {
    set slow {}
    set fast {}
    dict for {name run} $runs {
        lassign $run side rec
        if {$side ni {slow fast}} { wave::fail "corner $name: side must be slow or fast, got \"$side\"" }
        lappend $side $rec
    }
    if {[llength $slow] == 0 || [llength $fast] == 0} {
        wave::fail "the constraints need a slow and a fast corner"
    }
    set out {}
    set pick {
        y_max        slow max {rise_max fall_max}
        y_min        fast min {rise_min fall_min}
        y_slew_max   slow max {y_slew_max}
        y_slew_min   fast min {y_slew_min}
        clk_slew_max slow max {clk_slew_max}
        clk_slew_min fast min {clk_slew_min}
    }
    foreach {name side fn keys} $pick {
        set vals {}
        foreach rec [set $side] {
            foreach k $keys { lappend vals [dict get $rec $k] }
        }
        dict set out $name [tcl::mathfunc::$fn {*}$vals]
    }
    return $out
}

# The lines "NAME: value" that the flow's print-NAME targets write; each name once, not empty.
proc dec_flow::makevars {text names} {
    set out {}
    foreach name $names {
        set hits [regexp -all -inline -line "^[string map {. \\.} $name]: (.*)\$" $text]
        if {[llength $hits] != 2} {
            wave::fail "the flow printed [expr {[llength $hits] / 2}] values of $name, not one"
        }
        set v [string trim [lindex $hits 1]]
        if {$v eq ""} { wave::fail "the flow's $name is empty" }
        dict set out $name $v
    }
    return $out
}

# The detailed router's DRC count: the route step's metrics (JSON text, key
# detailedroute__route__drc_errors, a whole number) and its DRC report (text, one "violation type:"
# line a violation; empty when clean) must agree.
proc dec_flow::drc_count {metrics report} {
    if {[catch {json::json2dict $metrics} d]} {
        wave::fail "the route metrics are not JSON: [lindex [split $d \n] 0]"
    }
    if {[catch {dict size $d}]} { wave::fail "the route metrics are not a JSON object" }
    set key detailedroute__route__drc_errors
    if {![dict exists $d $key]} { wave::fail "the route metrics have no $key" }
    set n [wave::count [dict get $d $key] $key 0]
    set listed [regexp -all -line {^\s*violation type:} $report]
    if {$listed != $n} {
        wave::fail "the route metrics count $n violations, its DRC report lists $listed"
    }
    return $n
}

# The figures of one corner's timing log (flow/sta.tcl): OpenSTA's "worst slack max X" and "worst slack
# min X" (ns), each once and finite, no driver with loads left without parasitics, an empty check_setup
# between its markers and the end line. Returns {setup hold}.
proc dec_flow::sta_figures {log what} {
    set hits [regexp -all -inline -line {^plarvo_sta: unannotated drivers with loads = (\S+)$} $log]
    if {[llength $hits] != 2} {
        wave::fail "$what: no count of unannotated drivers in the timing log"
    }
    set n [wave::count [lindex $hits 1] "$what: unannotated drivers" 0]
    if {$n > 0} {
        regexp -line {^plarvo_sta: unannotated driver with loads: (\S+)$} $log -> first
        wave::fail "$what: $n drivers with loads have no parasitics in the SPEF (the first: $first)"
    }
    if {![regexp {plarvo_sta: check_setup begin\n(.*?)plarvo_sta: check_setup end\n} $log -> checks]} {
        wave::fail "$what: no check_setup section in the timing log"
    }
    if {[string trim $checks] ne ""} {
        wave::fail "$what: check_setup found: [lindex [split [string trim $checks] \n] 0]"
    }
    if {![regexp {plarvo_sta: end\n} $log]} {
        wave::fail "$what: the timing run did not reach its end"
    }
    set out {}
    foreach side {max min} {
        set hits [regexp -all -inline -line "^worst slack $side (\\S+)\$" $log]
        if {[llength $hits] != 2} {
            wave::fail "$what: [expr {[llength $hits] / 2}] lines \"worst slack $side\", not one"
        }
        lappend out [wave::number [lindex $hits 1] "$what: worst slack $side"]
    }
    return $out
}

# Run a program in dir with its output to log; a non-zero exit or a program that cannot start is an
# error naming the log.
proc dec_flow::run {dir log what args} {
    set here [pwd]
    cd $dir
    try {
        set rc [catch {exec {*}$args > $log 2>@1} msg opts]
    } finally {
        cd $here
    }
    if {$rc} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            wave::fail "$what exited [lindex $code 2] (see [file join $dir $log])"
        }
        wave::fail "$what could not run: $msg"
    }
}

# One corner's ngspice run of benches/dec_flow_y.sp; returns its record (dec_flow::ydelay).
proc dec_flow::spice {work name process vdd temp cells} {
    variable root
    set dir [file join $work y_$name]
    file delete -force $dir
    file mkdir $dir
    set lib [file join [env PDK_ROOT] sky130A libs.tech ngspice sky130.lib.spice]
    if {![file isfile $lib]} { wave::fail "no kit model library $lib" }
    set deck [wave::readtext [file join $root benches dec_flow_y.sp]]
    set out [list "* dec_flow_y at $name: benches/dec_flow_y.sp (scripts/dec_flow.tcl)" \
            "* header of this run: the kit's ngspice models, section $process (signoff's header holds tt only)" \
            ".lib $lib $process" ".temp $temp" ".param vdd=$vdd" ".include $cells"]
    foreach line [lrange [split $deck \n] 1 end] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path]} {
            set line ".include [file normalize [file join $root benches $path]]"
        }
        lappend out $line
    }
    wave::writetext [file join $dir dec_flow_y.sp] [join $out \n]\n
    wave::spiceinit $dir
    run $dir run.log "ngspice at $name" ngspice -b dec_flow_y.sp
    set text [wave::readtext [file join $dir run.log]]
    foreach pat {{^\s*Error} {timestep too small} {simulation\(s\) aborted}} {
        if {[regexp -line -nocase -- $pat $text line]} {
            wave::fail "ngspice at $name: $line ([file join $dir run.log])"
        }
    }
    return [ydelay [file join $dir ydelay.dat] $vdd]
}

proc dec_flow::ns {seconds} {
    return [format %.6g [expr {$seconds * 1e9}]]
}

proc dec_flow::main {} {
    variable root
    variable corners
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $::env(SIGNOFF_DIR)]
        set cells [env SIGNOFF_NETLIST]
    } else {
        set work [file join $root build dec_flow]
        set cells [file join [env PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    }
    file mkdir $work
    set flowhome [env FLOW_HOME]
    foreach tool {ngspice make openroad yosys klayout} {
        if {[auto_execok $tool] eq ""} { wave::fail "$tool is not on PATH" }
    }

    # 1. the converter's delays at the slow and fast corners
    set runs {}
    set lines {}
    foreach {name process vdd temp side} $corners {
        set rec [spice $work $name $process $vdd $temp $cells]
        dict set runs $name [list $side $rec]
        foreach k {rise_max rise_min fall_max fall_min y_slew_max y_slew_min} {
            lappend lines [string map {y_y_ y_} y_${k}_${name}_ns] [ns [dict get $rec $k]]
        }
    }
    set c [constraints $runs]
    foreach k {y_max y_min y_slew_max y_slew_min clk_slew_max clk_slew_min} {
        lappend lines sdc_${k}_ns [ns [dict get $c $k]]
        set ::env(PLARVO_[string toupper $k]_NS) [ns [dict get $c $k]]
    }

    # 2. the flow, in its own folder of the work folder
    set fdir [file join $work flow]
    file delete -force $fdir
    file mkdir $fdir
    # Yosys's abc hangs where TERM is unset and TMPDIR is long
    set ::env(TMPDIR) /tmp
    if {![info exists ::env(TERM)] || $::env(TERM) eq ""} { set ::env(TERM) dumb }
    set make [list make -f [file join $flowhome Makefile] \
            DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$fdir NUM_CORES=1]
    run $fdir vars.log "the flow's variables" {*}$make print-RESULTS_DIR print-REPORTS_DIR \
            print-LOG_DIR print-SLOW_LIB_FILES print-FAST_LIB_FILES
    set vars [makevars [wave::readtext [file join $fdir vars.log]] \
            {RESULTS_DIR REPORTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES}]
    run $fdir make.log "the flow (make)" {*}$make
    set results [dict get $vars RESULTS_DIR]
    set reports [dict get $vars REPORTS_DIR]
    set logs [dict get $vars LOG_DIR]

    # 3. the routed block: DRC count, then each corner timed alone
    set drc [drc_count [wave::readtext [file join $logs 5_2_route.json]] \
            [wave::readtext [file join $reports 5_route_drc.rpt]]]
    set odb [file join $results 6_final.odb]
    set spef [file join $results 6_final.spef]
    foreach f [list $odb $spef] {
        if {![file isfile $f]} { wave::fail "the flow left no [file tail $f]" }
    }
    set slack {}
    foreach corner {slow fast} {
        set libs [dict get $vars [string toupper $corner]_LIB_FILES]
        set ::env(PLARVO_STA_ODB) $odb
        set ::env(PLARVO_STA_SPEF) $spef
        set ::env(PLARVO_STA_LIBS) $libs
        set ::env(PLARVO_STA_SDC) [file join $root flow plarvo_sinc2.sdc]
        run $fdir sta_$corner.log "timing at the $corner corner" \
                openroad -exit -no_init -no_splash [file join $root flow sta.tcl]
        dict set slack $corner [sta_figures [wave::readtext [file join $fdir sta_$corner.log]] \
                "timing at the $corner corner"]
    }
    lassign [dict get $slack slow] setup_slow hold_slow
    lassign [dict get $slack fast] setup_fast hold_fast
    # every figure at the end, once all of them are there
    lappend lines route_violations $drc \
            setup_slack_slow_ns $setup_slow hold_slack_slow_ns $hold_slow \
            setup_slack_fast_ns $setup_fast hold_slack_fast_ns $hold_fast \
            setup_slack_ns [expr {min($setup_slow, $setup_fast)}] \
            hold_slack_ns [expr {min($hold_slow, $hold_fast)}]
    foreach {k v} $lines { puts "$k = $v" }
}

if {[info exists argv0]
        && [file normalize $argv0] eq [file normalize [info script]]} {
    wave::main {
        if {[llength $argv] != 0} { wave::fail "usage: dec_flow.tcl (no arguments)" }
        dec_flow::main
    }
}
