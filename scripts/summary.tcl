# Closing line of make test, from the results file that its steps appended to.
set path [lindex $argv 0]
if {![file readable $path]} {
    puts "no test results in $path"
    puts "0 passed, 1 failed"
    exit 1
}
set handle [open $path]
set passed 0
set failed 0
foreach line [split [string trim [read $handle]] "\n"] {
    lassign $line name verdict
    switch -- $verdict {
        PASS    { incr passed }
        default { incr failed; puts "failed: $name" }
    }
}
close $handle
if {$passed + $failed == 0} {
    incr failed
    puts "no test ran"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
