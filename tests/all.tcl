# =============================================================================
# all.tcl  --  runs every measurement test
# =============================================================================

package require tcltest 2

set here [file dirname [file normalize [info script]]]
source [file join $here scratch.tcl]
tcltest::configure -testdir [file join $here meas] -singleproc 1
scratch::open

# The tally runs over every file, so its last reading is the whole count.
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
tcltest::runAllTests
scratch::close
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
