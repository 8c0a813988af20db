# Runs every tcltest file in tests/ and closes with one line 'tcltest: N passed, N failed';
# exits non-zero when any test failed or a file could not be run.
package require tcltest 2
set here [file normalize [file dirname [info script]]]
set passed 0; set failed 0; set broken 0
foreach f [lsort [concat [glob -nocomplain -directory $here *.test] [glob -nocomplain -directory $here */*.test]]] {
    if {[catch {exec [info nameofexecutable] $f 2>@1} out]} {
        # tcltest itself exits 0; a non-zero exit is a file that could not be run
        puts $out; incr broken; continue
    }
    puts $out
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> tot p s fl]} {
        puts "[file tail $f]: no tcltest summary line"; incr broken; continue
    }
    if {$tot == 0} { puts "[file tail $f]: ran no test"; incr broken }
    if {$s > 0} { puts "[file tail $f]: $s skipped, which counts as failed"; incr broken }
    incr passed $p; incr failed $fl
}
puts "tcltest: $passed passed, [expr {$failed + $broken}] failed"
exit [expr {$failed + $broken > 0}]
