# dec.tcl -- compile and run the decimator's Icarus benches (iverilog -g2012, vvp) and pass on what
# they print.
#
#   tclsh scripts/dec.tcl bench     dec_bench: benches/dec_bench.sv, the channel model driving the
#                                   decimator, every word checked (prints failures, words_checked)
#   tclsh scripts/dec.tcl reset     dec_reset: benches/dec_reset.sv, y unknown during and just after
#                                   reset (prints unknown_outputs)
#
# A bench prints its figures as "name = number" and "TOP: end" as its last line. The run is an error
# (exit 1, "error: ..." on stdout) when iverilog is missing or fails, when vvp exits non-zero (a
# $fatal, or a $stop under -N), or when the end line is missing (the simulation stopped short). Work
# files go to $SIGNOFF_DIR when signoff runs the bench, else to build/dec.
#
# As a library: dec::sim TOP DIR FILES ?DEFINES? returns what vvp printed (kept in dec::output, also
# when the run failed).

source [file join [file dirname [info script]] wave.tcl]

namespace eval dec {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable output {}            ;# what the last run of vvp printed, also when it failed
    # The benches and the sources each compiles, relative to the project's root.
    variable benches {
        bench {dec_bench {benches/dec_bench.sv model/plarvo_channel_model.sv rtl/plarvo_sinc2.sv}}
        reset {dec_reset {benches/dec_reset.sv model/plarvo_channel_model.sv rtl/plarvo_sinc2.sv}}
    }
}

# Run a command line; returns {rc output}, stdout and stderr together. A program that cannot be
# started is an error.
proc dec::run {args} {
    set exe [lindex $args 0]
    set rc 0
    if {[catch {exec {*}$args 2>@1} out opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set rc [lindex $code 2]
        } elseif {[lindex $code 0] eq "POSIX" && [lindex $code 1] eq "ENOENT"} {
            wave::fail "$exe not found on PATH"
        } else {
            wave::fail "$exe: $out"
        }
        regsub {\n?child process exited abnormally$} $out {} out
    }
    return [list $rc $out]
}

# Compile FILES (top module TOP) into DIR and simulate; returns vvp's output. DEFINES is a list of
# NAME=VALUE macros (iverilog -D).
proc dec::sim {top dir files {defines {}}} {
    file mkdir $dir
    set vvp [file join $dir $top.vvp]
    file delete $vvp
    set cmd [list iverilog -g2012 -Wall -s $top -o $vvp]
    foreach d $defines { lappend cmd -D$d }
    lassign [run {*}$cmd {*}$files] rc out
    if {$rc != 0 || ![file exists $vvp]} {
        wave::fail "iverilog failed on $top (exit $rc): [string trim $out]"
    }
    variable output {}
    lassign [run vvp -N $vvp] rc out
    set output $out
    if {$rc != 0} {
        wave::fail "vvp exited $rc on $top"
    }
    if {![regexp -line "^$top: end\$" $out]} {
        wave::fail "$top did not run to its end (no \"$top: end\" line)"
    }
    return $out
}

proc dec::cli {argv} {
    variable root
    variable benches
    set which [lindex $argv 0]
    if {[llength $argv] != 1 || ![dict exists $benches $which]} {
        wave::fail "usage: dec.tcl bench|reset"
    }
    lassign [dict get $benches $which] top files
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir [file join $root build dec]
    }
    variable output
    if {[catch {sim $top $dir [lmap f $files {file join $root $f}]} msg opts]} {
        # what the bench printed before it failed, then the error line
        if {$output ne ""} { puts $output }
        return -options $opts $msg
    }
    puts $output
}

if {[info exists argv0]
        && [file normalize $argv0] eq [file normalize [info script]]} {
    wave::main { dec::cli $argv }
}
