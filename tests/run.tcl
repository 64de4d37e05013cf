#!/usr/bin/env tclsh
# Runs the project's own tests and prints one closing line: N passed, N failed.

package require tcltest
set directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach file [lsort [glob -directory $directory *.test]] {
    set output [exec tclsh $file 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "$file: no tcltest summary"
        incr failed
        continue
    }
    if {$skip > 0} {
        puts "$file: $skip tests skipped"
        incr failed $skip
    }
    incr passed $pass
    incr failed $fail
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
