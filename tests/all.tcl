# runs every tests/test_*.tcl in its own interpreter and ends with the totals
set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach path [lsort [glob -directory $folder test_*.tcl]] {
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $path]: no totals, counted as one failure"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
