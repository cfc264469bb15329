# dec.test -- known answers for scripts/dec.tcl, the runner of the decimator's Icarus benches: what a
# bench prints passes through, and a bench that does not run to its end fails the command.

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

# A bench file TOP.sv with BODY in an initial block.
proc bench {top body} {
    support::text $top.sv "module $top;\n    initial begin\n$body\n    end\nendmodule\n"
}

proc dec {args} {
    support::run dec.tcl {*}$args
}

source [file join $support::scripts dec.tcl]

test sim-1.1 {a bench that ends: its figures pass through} {
    set out [dec::sim tb [support::tmpfile sim] [list [bench tb {
        $display("failures = 0");
        $display("words_checked = 3");
        $display("tb: end");
        $finish;}]]]
    list [regexp -line {^failures = 0$} $out] [regexp -line {^words_checked = 3$} $out]
} {1 1}
test sim-1.2 {a compile error is an error} -body {
    dec::sim tb [support::tmpfile sim] [list [bench tb {
        $display("failures = 0") oops;}]]
} -returnCodes error -match glob -result {iverilog failed on tb*}
test sim-1.3 {a $fatal is an error, though the figures were printed} -body {
    dec::sim tb [support::tmpfile sim] [list [bench tb {
        $display("failures = 0");
        $fatal(1, "no word was checked");}]]
} -returnCodes error -match glob -result {vvp exited 1 on tb*}
test sim-1.4 {a bench that stops before its end line is an error} -body {
    dec::sim tb [support::tmpfile sim] [list [bench tb {
        $display("failures = 0");
        $finish;
        $display("tb: end");}]]
} -returnCodes error -match glob -result {tb did not run to its end*}
test sim-1.5 {a $stop is an error} -body {
    dec::sim tb [support::tmpfile sim] [list [bench tb {
        $stop;
        $display("tb: end");}]]
} -returnCodes error -match glob -result {vvp exited 1 on tb*}
test sim-1.6 {another bench's end line does not count} -body {
    dec::sim tb [support::tmpfile sim] [list [bench tb {
        $display("other: end");
        $finish;}]]
} -returnCodes error -match glob -result {tb did not run to its end*}

test cli-1.1 {an unknown bench is a usage error: exit 1 and an error line} {
    support::failed [dec nobench]
} 1
test cli-1.2 {no argument is a usage error} {
    support::failed [dec]
} 1

support::cleanup
cleanupTests
