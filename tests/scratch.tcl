# =============================================================================
# scratch.tcl  --  temporary folder of a test run
# =============================================================================

package require tcltest 2

# Every test file sources this again under all.tcl, so the open folders are
# kept.
namespace eval scratch {
    variable folders
    if {![info exists folders]} {
        set folders {}
    }
}

# A new folder under the system's temporary folder becomes tcltest's
# temporary directory, so makeFile and makeDirectory write only there.
proc scratch::open {} {
    variable folders
    set folder [exec mktemp -d -t argbiasdac_test.XXXXXX]
    lappend folders [list $folder [tcltest::temporaryDirectory]]
    tcltest::configure -tmpdir $folder
    return $folder
}

# Call after cleanupTests, which lists what the tests left behind; the folder
# then goes with everything in it.
proc scratch::close {} {
    variable folders
    if {![llength $folders]} {
        error "no scratch folder is open"
    }
    lassign [lindex $folders end] folder previous
    set folders [lrange $folders 0 end-1]
    tcltest::configure -tmpdir $previous
    file delete -force -- $folder
}
