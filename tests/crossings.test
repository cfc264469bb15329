# crossings.test -- known answers for scripts/crossings.tcl.

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::scripts crossings.tcl]

# A sweep folder of one signoff sim a corner and bench: DIR/CORNER.BENCH/spec/BENCH/CORNER_vdd_V/LOG.
proc sweep {runs} {
    set dir [support::tmpfile sweep]
    foreach {corner bench vdd log body} $runs {
        set rdir [file join $dir $corner.$bench spec $bench ${corner}_vdd_$vdd]
        file mkdir $rdir
        set fh [open [file join $rdir $log] w]
        puts -nonewline $fh $body
        close $fh
    }
    return $dir
}

# The cells of the table's row for key.
proc row {table key} {
    foreach line [split $table \n] {
        set cells [lmap c [split [string trim $line |] |] {string trim $c}]
        if {[lindex $cells 0] eq $key} { return [lrange $cells 1 end] }
    }
    return "no row $key"
}

set optable_a {optable low_0mV: device  V_S  V_D  |V_DS|-|V_dsat| (V)
optable   xgm.xmt1  1.8  1.0  0.30
optable   xgm.xmt2  1.8  1.0  0.25
optable   xgm.xm1  1.0  0.6  0.20
optable   xgm.xm2  1.0  0.6  0.15
optable high_+250mV: device  V_S  V_D  |V_DS|-|V_dsat| (V)
optable   xgm.xmt1  1.8  0.9  0.12
optable   xgm.xm1  0.9  0.6  0.05
optable   xmir.xmi1  0.3  0.6  -0.40
}
set full [list \
    tt fit 1.62 post.log "freq = 1\nf0 = 5e5\nk_d1 = 0.8\nk_d2 = 0.012345\nk_d3 = -0.002\nsdr_high_db = 55.55\n" \
    tt fit 1.98 post.log "k_d2 = 0.001\nk_d3 = 0.0005\nsdr_high_db = 61.04\n" \
    tt noise 1.62 run.log "f0 = 4.9876e+05\n" \
    tt noise 1.62 post.log "starving_uvrms = 0.9\nnoise_low_uvrms = 5.123\n" \
    tt gm_ratio 1.62 run.log "Doing analysis\nratio = 10.118\n" \
    tt startup 1.62 post.log "startup_us = 12.34\n" \
    tt optable 1.62 run.log $optable_a]

test figures-1.1 {the last value under a name wins; other lines are passed over} {
    set f [support::text log "x = 1\nnot a figure\n  x  =  2\ny = 3 4\n"]
    crossings::figures $f
} {x 2}
test margin-1.1 {least margin of the named devices, over every input} {
    set f [support::text log $optable_a]
    list [crossings::margin $f {xgm.xm1 xgm.xm2}] [crossings::margin $f {xgm.xmt1 xgm.xmt2}]
} {0.05 0.12}
test margin-1.2 {the least margin found in either order of the devices} {
    set f [support::text log "optable a 0 0 0.3\noptable b 0 0 0.1\noptable a 0 0 0.2\n"]
    set g [support::text log "optable b 0 0 0.1\noptable a 0 0 0.3\noptable b 0 0 0.2\n"]
    list [crossings::margin $f {a b}] [crossings::margin $g {a b}] [crossings::margin $f {a}]
} {0.1 0.1 0.2}
test margin-1.3 {no named device in the log gives no value} {
    set f [support::text log $optable_a]
    crossings::margin $f {xring.xmd1}
} {}
test margin-1.4 {a garbled margin is an error} -body {
    set f [support::text log "optable xgm.xm1 0.9 0.6 nan\n"]
    crossings::margin $f {xgm.xm1}
} -returnCodes error -match glob -result {*not a finite number*}

test table-1.1 {every figure of a complete run, in its column} {
    row [crossings::table [sweep $full]] {tt vdd=1.62}
} {55.5 0.0123 -0.0020 498.8 5.12 10.118 12.3 0.050 0.120}
test table-1.2 {a supply end with fewer benches: not run, and no value where a figure is missing} {
    row [crossings::table [sweep $full]] {tt vdd=1.98}
} {61.0 0.0010 0.0005 {not run} {not run} {not run} {not run} {not run} {not run}}
test table-1.3 {a run that printed no figure shows no value} {
    row [crossings::table [sweep {ss noise 1.62 run.log "Error: f_zero equals what?\n"}]] {ss vdd=1.62}
} {{not run} {not run} {not run} {no value} {no value} {not run} {not run} {not run} {not run}}
test table-1.4 {rows sorted by corner and supply, each corner apart} {
    set t [crossings::table [sweep {
        sf_70c gm_ratio 1.98 run.log "ratio = 9.9\n"
        sf_0c gm_ratio 1.62 run.log "ratio = 9.613\n"
        sf_70c gm_ratio 1.62 run.log "ratio = 10.2\n"}]]
    list [lindex [row $t {sf_0c vdd=1.62}] 5] [lindex [row $t {sf_70c vdd=1.62}] 5] \
        [lindex [row $t {sf_70c vdd=1.98}] 5] [llength [split $t \n]]
} {9.613 10.200 9.900 5}
test table-1.8 {mismatch samples are rows of their own, beside the nominal run} {
    set t [crossings::table [sweep {
        tt noise 1.8 run.log "f0 = 5.0e5\n"
        tt noise 1.8_sample_2 run.log "f0 = 5.2e5\n"
        tt noise 1.8_sample_10 run.log "f0 = 4.9e5\n"}]]
    list [lindex [row $t {tt vdd=1.8}] 3] [lindex [row $t {tt vdd=1.8 sample=2}] 3] \
        [lindex [row $t {tt vdd=1.8 sample=10}] 3] [llength [split $t \n]]
} {500.0 520.0 490.0 5}
test table-1.9 {one folder a bench holding every corner: each row named by its run folder's corner} {
    set dir [support::tmpfile sweep]
    foreach {corner vdd ratio} {sf_0c 1.62 9.613 fs_70c 1.98 10.2 tt_70c 1.62 9.9} {
        set rdir [file join $dir crossings.gm_ratio spec gm_ratio ${corner}_vdd_$vdd]
        file mkdir $rdir
        set fh [open [file join $rdir run.log] w]
        puts $fh "ratio = $ratio"
        close $fh
    }
    set t [crossings::table $dir]
    list [lindex [row $t {sf_0c vdd=1.62}] 5] [lindex [row $t {fs_70c vdd=1.98}] 5] \
        [lindex [row $t {tt_70c vdd=1.62}] 5] [llength [split $t \n]]
} {9.613 10.200 9.900 5}
test table-1.5 {a garbled figure is an error} -body {
    crossings::table [sweep {tt gm_ratio 1.62 run.log "ratio = ten\n"}]
} -returnCodes error -match glob -result {*ratio*not a finite number*}
test table-1.6 {a folder with no run folders is an error} -body {
    set d [support::tmpfile empty]
    file mkdir [file join $d tt.fit]
    crossings::table $d
} -returnCodes error -match glob -result {*no run folders*}
test table-1.7 {a missing folder is an error} -body {
    crossings::table [support::tmpfile nothing]
} -returnCodes error -match glob -result {*no sweep folder*}

test cli-1.1 {the command line prints the table and exits 0} {
    set r [support::run crossings.tcl [sweep $full]]
    list [dict get $r rc] [string match "*| tt vdd=1.62 | 55.5 |*" [dict get $r out]]
} {0 1}
test cli-1.2 {the command line fails on a missing folder} {
    set r [support::run crossings.tcl [support::tmpfile nothing]]
    list [dict get $r rc] [string match "error: no sweep folder*" [dict get $r out]]
} {1 1}
test cli-1.3 {the command line fails without a folder} {
    dict get [support::run crossings.tcl] rc
} 1

support::cleanup
cleanupTests
