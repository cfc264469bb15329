# datasheet.test -- known answers for scripts/datasheet.tcl, the datasheet's table from a sign-off
# run's reports. tests/cases/datasheet holds a small pair of reports in signoff's form (report.json and
# spec/values.csv of signoff/plarvo.toml and of signoff/plarvo_crossings.toml, with figures of the
# README's run typed in and a few changed so that every case below shows) and a datasheet with its two
# markers; the garbled variants are made from them in a temporary folder.

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::scripts datasheet.tcl]

set cases [file join $support::cases datasheet]
set mainrep [file join $cases plarvo report.json]
set crossrep [file join $cases plarvo_crossings report.json]

proc slurp {file} { set fh [open $file]; set t [read $fh]; close $fh; return $t }

# A copy of a case report folder (report.json and spec/values.csv) in the temporary folder, with the
# values.csv lines passed through a lambda and report.json's text through a string map.
proc variant {name {lines {{ls} {return $ls}}} {map {}}} {
    global cases
    set dir [support::tmpfile $name]
    file mkdir [file join $dir spec]
    set fh [open [file join $dir report.json] w]
    puts -nonewline $fh [string map $map [slurp [file join $cases plarvo report.json]]]
    close $fh
    set ls [split [string trim [slurp [file join $cases plarvo spec values.csv]]] \n]
    set fh [open [file join $dir spec values.csv] w]
    puts $fh [join [apply $lines $ls] \n]
    close $fh
    return [file join $dir report.json]
}

proc tableof {main {cross {}}} {
    global crossrep
    if {$cross eq ""} { set cross $crossrep }
    datasheet::table "RUN" [datasheet::load $main] [datasheet::load $cross]
}

proc line {table param} {
    foreach l [split $table \n] {
        if {[string match "| $param |*" $l]} { return $l }
    }
    return ""
}

set good [tableof $mainrep]

test datasheet-1.1 {min, typ at tt over both supply ends, max, limit, status, source} {
    line $good "Start-up: supply at 90 % to the VCO period within 1 %"
} {| Start-up: supply at 90 % to the VCO period within 1 % | supply ramp of 5 us, en with it; 1.62 V and 1.98 V | 25.5 | 25.5 to 27.2 | 28.5 | us | at most 32 | met | extracted core, kit cells from their netlists |}

test datasheet-1.2 {the range ratio: typ from its typical row, min and max over the mismatch samples} {
    line $good "Range gain ratio, low to high, untrimmed"
} {| Range gain ratio, low to high, untrimmed | from the transconductor's output current; min and max with 20 mismatch samples a corner | 9.794 | 9.968 | 10.067 | - | typ at least 9.5, at most 10.5; min at least 9.5, max at most 10.5 | met (stretch) | extracted core, kit cells from their netlists |}

test datasheet-1.3 {a failed row is not met; signs kept; the gain bench is the model against transistors} {
    line $good "Conversion gain, model against transistors"
} {| Conversion gain, model against transistors | two DC inputs at -0.4 and +0.4 of full scale, each range | -3.40 | -0.60 to +0.40 | +1.10 | % | at least -3, at most 3 | not met | model against transistors |}

test datasheet-1.4 {a stretch row that missed, from its note; a model figure} {
    line $good "SNDR, high range, 1 Hz to 250 Hz (stretch row)"
} {| SNDR, high range, 1 Hz to 250 Hz (stretch row) | 10 Hz tone at 250 mV peak - 1 dB, through the sinc2 decimator | 58.1 | 61.5 | 61.5 | dB | at least 60 | not met (stretch) | model |}

test datasheet-1.5 {a crossings row: no typ at tt} {
    line $good "SDR, high range, 250 mV peak, at crossings"
} {| SDR, high range, 250 mV peak, at crossings | ss, tt, ff, ff with passives high at 70 C, 1.62 V; sf, 0 C, 1.62 V | 59.2 |  | 70.1 | dB | at least 50 | met | extracted core, kit cells from their netlists |}

test datasheet-1.6 {the table names the run and both reports with their verdicts} {
    list [string match "Figures of the sign-off run RUN: $mainrep (verdict OPEN) and $crossrep (verdict PASS).*" $good] \
        [llength [lsearch -all [split $good \n] "| *"]]
} {1 15}

test datasheet-1.7 {with the macro's extraction among the inputs, the channel's rows are the macro's, the core's stay the core's} {
    set r [variant macro {{ls} {return $ls}} [list {"build/merged/plarvo_ring.spice"} {"build/merged/plarvo_channel.spice": "0", "build/merged/plarvo_ring.spice"}]]
    set t [tableof $r]
    list [lindex [split [line $t "Start-up: supply at 90 % to the VCO period within 1 %"] |] end-1] \
        [lindex [split [line $t "Input-referred noise, low range, 1 Hz to 250 Hz (ESTIMATE)"] |] end-1]
} {{ extracted macro, fixture's kit cells from their netlists } { extracted core, kit cells from their netlists }}

test datasheet-2.1 {the values in the other order give the same table} {
    set rev [variant reversed {{ls} {concat [lrange $ls 0 0] [lreverse [lrange $ls 1 end]]}}]
    expr {[string map [list $rev $mainrep] [tableof $rev]] eq $good}
} 1

test datasheet-2.2 {a core cell simulated from its netlist makes the rows schematic} {
    set r [variant schematic_core {{ls} {return $ls}} [list {"sky130_fd_sc_hd__buf_1: simulated} {"plarvo_gm: simulated}]]
    line [tableof $r] "Start-up: supply at 90 % to the VCO period within 1 %"
} {| Start-up: supply at 90 % to the VCO period within 1 % | supply ramp of 5 us, en with it; 1.62 V and 1.98 V | 25.5 | 25.5 to 27.2 | 28.5 | us | at most 32 | met | schematic |}

test datasheet-2.3 {no merged extraction among the inputs makes the rows schematic} {
    set r [variant no_merged {{ls} {return $ls}} [list build/merged/plarvo_ring.spice build/xschem/plarvo_ring.spice]]
    lindex [split [line [tableof $r] "SDR, high range, 250 mV peak"] |] end-1
} { schematic }

test datasheet-2.4 {values.csv saying layout is extracted} {
    set r [variant layout {{ls} {lmap l $ls {regsub {,schematic$} $l ,layout}}}]
    lindex [split [line [tableof $r] "SDR, high range, 250 mV peak"] |] end-1
} { extracted }

test datasheet-3.1 {splice: the block replaced, the markers renamed, the rest kept} {
    datasheet::splice [slurp [file join $cases datasheet.md]] "new\ntable" "R and C"
} {# A datasheet

Text before.

<!-- generated by scripts/datasheet.tcl from R and C begin -->
new
table
<!-- generated by scripts/datasheet.tcl from R and C end -->

Text after.
}

test datasheet-3.2 {the command line rewrites the file} {
    set f [support::text ds.md [slurp [file join $cases datasheet.md]]]
    set r [support::run datasheet.tcl -run "make test at commit 0000000 on 2026-12-22" -report $mainrep \
        -crossings $crossrep $f]
    set t [slurp $f]
    list [dict get $r rc] [string match "*Figures of the sign-off run make test at commit 0000000 on 2026-12-22: *" $t] \
        [string match "*\nText after.\n" $t] [expr {[string first "old table" $t] < 0}]
} {0 1 1 1}

proc fails_on {name args} {
    set f [support::text $name [slurp [file join $::cases datasheet.md]]]
    set before [slurp $f]
    set r [support::run datasheet.tcl {*}[string map [list FILE $f] $args]]
    list [support::failed $r] [expr {[slurp $f] eq $before}]
}

test datasheet-4.1 {no -run is an error} {
    fails_on norun -report $mainrep -crossings $crossrep FILE
} {1 1}

test datasheet-4.2 {a missing report is an error} {
    fails_on noreport -run R -report [file join $cases nosuch report.json] -crossings $crossrep FILE
} {1 1}

test datasheet-4.3 {a row missing from values.csv is an error} {
    set r [variant missing_row {{ls} {lsearch -all -inline -not $ls sdr_high,*}}]
    fails_on missing -run R -report $r -crossings $crossrep FILE
} {1 1}

test datasheet-4.4 {a value that is not a number is an error} {
    set r [variant nan {{ls} {lmap l $ls {string map {,88.3, ,nan,} $l}}}]
    fails_on nan -run R -report $r -crossings $crossrep FILE
} {1 1}

test datasheet-4.5 {a row of the table that the report neither judged nor noted is an error} {
    set r [variant unjudged {{ls} {return $ls}} [list {"name": "sdr_high",} {"name": "sdr_other",}]]
    catch {tableof $r} msg
    string match "*row sdr_high is neither an item nor a stretch row's note*" $msg
} 1

test datasheet-4.6 {a report that is not JSON is an error} {
    set r [variant garbled {{ls} {return $ls}} [list "\"checks\": \{" "\"checks\": \[\{"]]
    catch {datasheet::load $r} msg
    string match "*not a JSON report*" $msg
} 1

test datasheet-4.7 {one marker only, two begins, or end before begin are errors} {
    set t [slurp [file join $cases datasheet.md]]
    set one [regsub -line {^<!-- .* end -->$} $t {}]
    set twob [string map {"somewhere end" "somewhere begin"} $t]
    set swap [string map {"somewhere begin" "X" "somewhere end" "somewhere begin"} $t]
    set swap [string map {"X" "somewhere end"} $swap]
    lmap x [list $one $twob $swap] { expr {[catch {datasheet::splice $x T W}]} }
} {1 1 1}

support::cleanup
cleanupTests
