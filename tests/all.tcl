# all.tcl -- run every tests/*.test in its own tclsh, show its output,
# and print as the last line "N passed, M failed". Exits 1 when a test
# failed, when a test file did not finish with a tcltest summary (counted
# as one failure), or when no test ran.
#
#   tclsh tests/all.tcl

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $file 2>@1} out]
    regsub {\n?child process exited abnormally$} $out {} out
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $out -> total p skipped f]} {
        incr passed $p
        incr failed $f
        if {$status != 0 && $f == 0} {
            puts "[file tail $file]: exited abnormally after its summary"
            incr failed
        }
    } else {
        puts "[file tail $file]: no tcltest summary: counted as 1 failed"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
