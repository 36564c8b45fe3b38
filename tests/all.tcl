#-----------------------------------------------------------------------
# all.tcl   KADET unit test runner
#-----------------------------------------------------------------------

package require tcltest 2.5

# the folder of test files: tests/ itself, or one named on the command line
set here [file dirname [file normalize [info script]]]
if {[llength $argv]} {
    set here [file normalize [lindex $argv 0]]
}
set passed 0
set failed 0

# one child interpreter per file, so that a file's exit cannot end the run
foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    if {$skip > 0} {
        puts "[file tail $file]: $skip skipped tests count as failures"
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
