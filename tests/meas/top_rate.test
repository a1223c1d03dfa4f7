# =============================================================================
# top_rate.test  --  walk readings at a fast tester clock
# =============================================================================

package require tcltest 2
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas top_rate.tcl]
set cases [file join $root tests cases]

# Readings of a walk with steps of lsb, each state scaled by share (unsettled
# states read low), and a settled last reading of full scale
proc readings {{moves {}} {lsb 50e-9} {settled_done 1.0}} {
    set rows {}
    set index 0
    foreach state [top::walk] {
        set current [expr {[lindex $state 1] * $lsb}]
        if {[dict exists $moves $index]} {
            set current [expr {$current + [dict get $moves $index]}]
        }
        lappend rows [list $index $current 0.0]
        incr index
    }
    lappend rows [list $index [expr {127 * $lsb}] $settled_done]
    return $rows
}

proc near {a b} { expr {abs($a - $b) < 1e-9} }

# Known answers
test ideal {a settled walk has no error} -body {
    set result [top_rate::judge [readings]]
    list [near [dict get $result full_scale] 6.35e-6] [near [dict get $result settled] 6.35e-6] \
        [dict get $result code_errors] [near [dict get $result worst_error] 0] [dict get $result done_faults]
} -result {1 1 0 1 0}

test slow_full_scale {A full scale read at half its value is 63.5 LSB off} -body {
    set result [top_rate::judge [readings {8 -3.175e-6}]]
    list [near [dict get $result full_scale] 3.175e-6] [dict get $result code_errors] \
        [near [dict get $result worst_error] 63.5]
} -result {1 1 1}

test high_state {a state 1.5 LSB high is one code error} -body {
    set result [top_rate::judge [readings {4 75e-9}]]
    list [dict get $result code_errors] [near [dict get $result worst_error] 1.5]
} -result {1 1}

test low_state {a state 0.9 LSB low is no code error, and reads 0.9} -body {
    set result [top_rate::judge [readings {13 -45e-9}]]
    list [dict get $result code_errors] [near [dict get $result worst_error] 0.9]
} -result {0 1}

test settled_scale {states are judged against the settled reading, not A's full scale} -body {
    set rows [readings {} 40e-9]
    lset rows 27 1 [expr {127 * 50e-9}]
    set result [top_rate::judge $rows]
    list [dict get $result code_errors] [near [dict get $result worst_error] [expr {127 * 0.2}]]
} -result {15 1}

# Worst of two, in both orders
test worst_first {the larger error wins when it comes first} -body {
    near [dict get [top_rate::judge [readings {2 -40e-9 15 25e-9}]] worst_error] 0.8
} -result 1

test worst_last {the larger error wins when it comes last} -body {
    near [dict get [top_rate::judge [readings {2 25e-9 15 -40e-9}]] worst_error] 0.8
} -result 1

# Done
test done_missing {done not set after the last edge is a fault} -body {
    dict get [top_rate::judge [readings {} 50e-9 0.0]] done_faults
} -result 1

test done_early {done set in mid-walk is a fault} -body {
    set rows [readings]
    lset rows 6 2 1.0
    dict get [top_rate::judge $rows] done_faults
} -result 1

# Faulty input
test dead {a settled full scale under 2 uA is no pass} -body {
    top_rate::judge [readings {} 10e-9]
} -returnCodes error -match glob -result {*settled full scale*}

test short {a walk with a missing reading fails} -body {
    top_rate::judge [lrange [readings] 0 end-1]
} -returnCodes error -match glob -result {*27 readings, not 28*}

test swapped {readings out of order fail} -body {
    set rows [readings]
    lset rows 3 0 4
    lset rows 4 0 3
    top_rate::judge $rows
} -returnCodes error -match glob -result {*out of order*}

test missed_edge {a table with a missed edge is refused} -body {
    table::read [file join $cases states_missed_edge.txt] {state current done}
} -returnCodes error -match glob -result {*is not a number*}

test no_table {a missing table is refused} -body {
    table::read [file join $cases states_absent.txt] {state current done}
} -returnCodes error -match glob -result {*no table*}

cleanupTests
