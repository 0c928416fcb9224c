# runs every tests/test_*.tcl in its own tclsh and adds up the results

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set files [lsort [glob -nocomplain -directory $here test_*.tcl]]

foreach path $files {
    set name [file tail $path]
    set status [catch {exec [info nameofexecutable] $path {*}$argv 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total p s f]} {
        puts "$name: no summary line, counted as one failure"
        incr failed
        continue
    }
    incr passed $p
    incr failed $f
    if {$status && $f == 0} {
        puts "$name: exited with an error, counted as one failure"
        incr failed
    }
}

if {[llength $files] == 0} {
    puts "no test files in $here"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
