# =============================================================================
# crossings.test  --  table of the crossing-corner runs
# =============================================================================

package require tcltest 2
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas crossings.tcl]
set cases [file join $root tests cases crossings]

proc case {name} { file join $::cases $name }

proc field {rows key} { lmap row $rows {dict get $row $key} }

# Known answers
test values {figures, units and corners are read as signoff wrote them} -body {
    set rows [crossings::read [case two_rows.md]]
    list [field $rows value] [field $rows unit] [field $rows where]
} -result {{1.1272 7.5227} {% uA} {fast_1v08 fast_1v08}}

test verdicts {met and missed rows are told apart} -body {
    set rows [crossings::read [case two_rows.md]]
    list [field $rows verdict] [field $rows limit]
} -result {{met missed} {{at most 2} {at most 6}}}

test tally {one met and one missed row} -body {
    crossings::tally [crossings::read [case two_rows.md]]
} -result {met 1 missed 1 measured 0 {not measured} 0}

test escaped_bar {an escaped bar stays in its cell, and a stretch row is met} -body {
    set row [lindex [crossings::read [case stretch_bar.md]] 0]
    list [dict get $row about] [dict get $row value] [dict get $row verdict]
} -result {{stretch: largest |DNL| of the sweep} 0.31 met}

test order_kept {tables keep the order in which they are given} -body {
    set one [crossings::read [case two_rows.md]]
    set two [crossings::read [case stretch_bar.md]]
    list [field [concat $one $two] where] [field [concat $two $one] where]
} -result {{fast_1v08 fast_1v08 slow_bcs} {slow_bcs fast_1v08 fast_1v08}}

test printed_table {the printed table has a line for each row and the tally} -body {
    set output [exec tclsh [file join $root meas crossings.tcl] [case two_rows.md] [case stretch_bar.md]]
    set lines [split $output \n]
    list [llength $lines] [lindex $lines 3] [lindex $lines end]
} -result {7 {| fast_1v08 | supply current at code zero, less the DAC and branch currents (transistors) | 7.5227 | uA | at most 6 | missed on the schematic |} {3 rows: 2 met, 1 missed, 0 not measured}}

# Faults in the input
test not_measured {a row with no figure fails the run} -body {
    crossings::main [list [case two_rows.md] [case not_measured.md]]
} -output "*" -match glob -returnCodes error -result {*has no figure*}

test header_only {a table with no rows fails} -body {
    crossings::read [case header_only.md]
} -returnCodes error -match glob -result {*no rows*}

test garbled_value {a figure that is not a number fails} -body {
    crossings::read [case garbled_value.md]
} -returnCodes error -match glob -result {*not a number*}

test short_row {a row with a missing cell fails} -body {
    crossings::read [case short_row.md]
} -returnCodes error -match glob -result {*cells, not 8*}

test swapped_header {columns in another order fail} -body {
    crossings::read [case swapped_header.md]
} -returnCodes error -match glob -result {*header*}

test unknown_status {a status that signoff does not write fails} -body {
    crossings::read [case unknown_status.md]
} -returnCodes error -match glob -result {*not one that signoff writes*}

test missing_file {a corner whose run left no table fails} -body {
    crossings::read [case no_such_table.md]
} -returnCodes error -match glob -result {*no table*}

test no_tables {a call with no tables fails} -body {
    crossings::main {}
} -returnCodes error -match glob -result {*no tables*}

cleanupTests
