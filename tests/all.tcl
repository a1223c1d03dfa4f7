# =============================================================================
# all.tcl  --  runs every measurement test
# =============================================================================

package require tcltest 2

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir [file join $here meas] -tmpdir [file join $here .. build tests] -singleproc 1
file mkdir [file join $here .. build tests]

# The tally runs over every file, so its last reading is the whole count.
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
tcltest::runAllTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
