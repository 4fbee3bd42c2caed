package require Tcl 8.6

# run each test file in its own tclsh and add up the counts

set here [file dirname [file normalize [info script]]]
set failed 0
set total 0
foreach path [lsort [glob -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> count passed skipped failures]} {
        puts "[file tail $path]: no summary line, so the file did not run to its end"
        incr failed
        continue
    }
    incr total $count
    incr failed $failures
    if {$skipped > 0} {
        puts "[file tail $path]: $skipped skipped"
        incr failed
    }
}
puts "tests: $total run, $failed failed"
exit [expr {$failed > 0}]
