# crossings.tcl -- the figures of a crossing sweep (`make crossings`) as one
# Markdown table: a row for each crossing corner at each supply end.
#
#   tclsh scripts/crossings.tcl DIR [-pair "DEV ..."] [-tails "DEV ..."]
#
# DIR holds a folder for each bench, GROUP.BENCH (one signoff sim, any
# number of corners), and under it one run folder for each corner and supply
# end, GROUP.BENCH/spec/BENCH/CORNER_vdd_V/ (and CORNER_vdd_V_sample_N/ for
# each mismatch sample, a row of its own); the corner is the run folder's,
# with the deck's run.log and, for a bench with a post script, post.log.
# The figures are the benches' own printed lines "name = value":
#   fit      sdr_high_db, k_d2, k_d3 (post.log)
#   noise    f0 (low range, zero input; run.log), noise_low_uvrms (post.log)
#   gm_ratio ratio (run.log)
#   startup  startup_us (post.log)
#   optable  the least |V_DS| - |V_dsat| of the pair's and of the tails'
#            devices over the table's three inputs (run.log lines
#            "optable DEVICE V_S V_D MARGIN"); -pair and -tails name them.
# A run that printed no such figure shows "no value"; a bench that was not
# run at that corner shows "not run". A figure that is not a finite number,
# a DIR with no run folders, or a log that can't be read is an error
# (exit 1): a broken sweep never yields a table.
#
# As a library: crossings::figures, crossings::margin, crossings::table.

source [file join [file dirname [info script]] wave.tcl]

namespace eval crossings {
    # bench, log file, figure, column heading, format
    variable columns {
        fit      post.log sdr_high_db     "SDR high (dB)"   %.1f
        fit      post.log k_d2            "k_d2 (1/V^2)"    %.4f
        fit      post.log k_d3            "k_d3 (1/V^3)"    %.4f
        noise    run.log  f0              "f0 (kHz)"        kHz
        noise    post.log noise_low_uvrms "noise (uVrms)"   %.2f
        gm_ratio run.log  ratio           "ratio"           %.3f
        startup  post.log startup_us      "startup (us)"    %.1f
    }
}

# The last value printed under each name in a log: a dict name -> text.
# Lines that are not "name = value" are passed over.
proc crossings::figures {file} {
    if {[catch {open $file r} fh]} {
        wave::fail "can't read $file"
    }
    set out [dict create]
    foreach line [split [read $fh] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$} $line -> n v]} {
            dict set out $n $v
        }
    }
    close $fh
    return $out
}

# The least saturation margin of the named devices over all of a log's
# optable lines; "" when none of them is in the log.
proc crossings::margin {file devices} {
    if {[catch {open $file r} fh]} {
        wave::fail "can't read $file"
    }
    set least {}
    foreach line [split [read $fh] \n] {
        if {[regexp {^optable\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> dev vs vd m]
                && $dev in $devices} {
            set m [wave::number $m "optable margin of $dev in $file"]
            if {$least eq "" || $m < $least} { set least $m }
        }
    }
    close $fh
    return $least
}

# One table cell from a figure's text.
proc crossings::cell {text fmt what} {
    if {$text eq ""} { return "no value" }
    set v [wave::number $text $what]
    if {$fmt eq "kHz"} { return [format %.1f [expr {$v / 1e3}]] }
    return [format $fmt $v]
}

# The Markdown table of the sweep in dir.
proc crossings::table {dir {pair {xgm.xm1 xgm.xm2}} {tails {xgm.xmt1 xgm.xmt2}}} {
    variable columns
    if {![file isdirectory $dir]} {
        wave::fail "no sweep folder $dir"
    }
    # runs: key "CORNER vdd=V" -> dict bench -> run folder
    set runs [dict create]
    foreach bdir [glob -nocomplain -type d -directory $dir *.*] {
        regexp {^(.+)\.([^.]+)$} [file tail $bdir] -> group bench
        foreach rdir [glob -nocomplain -type d -directory [file join $bdir spec $bench] *_vdd_*] {
            if {[regexp {^(.+)_vdd_([0-9.]+)$} [file tail $rdir] -> corner vdd]} {
                dict set runs "$corner vdd=$vdd" $bench $rdir
            } elseif {[regexp {^(.+)_vdd_([0-9.]+)_sample_([0-9]+)$} [file tail $rdir] -> corner vdd n]} {
                dict set runs "$corner vdd=$vdd sample=$n" $bench $rdir
            }
        }
    }
    if {[dict size $runs] == 0} {
        wave::fail "no run folders (GROUP.BENCH/spec/BENCH/CORNER_vdd_V) under $dir"
    }
    set head "| crossing |"
    set rule "|---|"
    foreach {bench log name title fmt} $columns {
        append head " $title |"
        append rule "---|"
    }
    append head " pair margin (V) | tail margin (V) |"
    append rule "---|---|"
    set lines [list $head $rule]
    foreach key [lsort -dictionary [dict keys $runs]] {
        set benches [dict get $runs $key]
        set row "| $key |"
        foreach {bench log name title fmt} $columns {
            if {![dict exists $benches $bench]} {
                append row " not run |"
                continue
            }
            set file [file join [dict get $benches $bench] $log]
            set text ""
            if {[file exists $file]} {
                set figs [figures $file]
                if {[dict exists $figs $name]} { set text [dict get $figs $name] }
            }
            append row " [cell $text $fmt "$name in $file"] |"
        }
        foreach devs [list $pair $tails] {
            if {![dict exists $benches optable]} {
                append row " not run |"
                continue
            }
            set file [file join [dict get $benches optable] run.log]
            set m [expr {[file exists $file] ? [margin $file $devs] : ""}]
            append row " [cell $m %.3f "optable margin in $file"] |"
        }
        lappend lines $row
    }
    return [join $lines \n]
}

proc crossings::cli {argv} {
    set o [wave::options $argv {-pair {xgm.xm1 xgm.xm2} -tails {xgm.xmt1 xgm.xmt2}}]
    if {[llength [dict get $o args]] != 1} {
        wave::fail "usage: crossings.tcl DIR \[-pair \"DEV ...\"\] \[-tails \"DEV ...\"\]"
    }
    puts [table [lindex [dict get $o args] 0] [dict get $o -pair] [dict get $o -tails]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    wave::main {crossings::cli $argv}
}
