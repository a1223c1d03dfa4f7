# =============================================================================
# resume_state.test  --  deck restarted from a saved state
# =============================================================================

package require tcltest 2
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests scratch.tcl]
scratch::open
source [file join $root bench resume_state.tcl]
set cases [file join $root tests cases resume]
set output [file join [temporaryDirectory] resumed.sp]

proc lines_of {path} {
    set stream [open $path r]
    set lines [split [string trim [read $stream]] "\n"]
    close $stream
    return $lines
}

test nodesets {every saved node becomes a nodeset, parameters come last} -body {
    set count [resume_state [file join $cases deck.sp] [file join $cases state.txt] $output {code=1 supply_dc=1.2}]
    set lines [lines_of $output]
    list $count [lsearch -inline -all $lines .nodeset*] [lrange $lines end-2 end]
} -result {2 {{.nodeset v(a) = 1} {.nodeset v(b) = 0.5}} {{.param code=1} {.param supply_dc=1.2} .end}}

test no_control {the control section and the old end are dropped} -body {
    resume_state [file join $cases deck.sp] [file join $cases state.txt] $output {}
    set lines [lines_of $output]
    list [lsearch -all $lines .control] [lsearch -all $lines tran*] [llength [lsearch -all $lines .end]]
} -result {{} {} 1}

test no_state {a state of - gives the parameters and no nodesets} -body {
    set count [resume_state [file join $cases deck.sp] - $output {trim_code=5}]
    set lines [lines_of $output]
    list $count [lsearch -all $lines .nodeset*] [lsearch -all $lines .control] [lrange $lines end-1 end]
} -result {0 {} {} {{.param trim_code=5} .end}}

test missing_state {a missing state file fails} -body {
    resume_state [file join $cases deck.sp] [file join $cases none.txt] $output {}
} -returnCodes error -match glob -result {no file*}

test empty_state {a state with no node voltages fails} -body {
    resume_state [file join $cases deck.sp] [file join $cases deck.sp] $output {}
} -returnCodes error -match glob -result {*holds no node voltages}

test garbled_parameter {a parameter without a value fails} -body {
    resume_state [file join $cases deck.sp] [file join $cases state.txt] $output {code}
} -returnCodes error -match glob -result {*not NAME=VALUE}

file delete -- $output
cleanupTests
scratch::close
