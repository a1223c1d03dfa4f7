# =============================================================================
# top.test  --  walk readings against the expected codes
# =============================================================================

package require tcltest 2
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas top.tcl]

# Readings of a walk with steps of lsb, each branch scaled by its gain in
# gains (1 if not given)
proc readings {{gains {}} {moves {}} {lsb 50e-9}} {
    set rows {}
    set index 0
    foreach state [top::walk] {
        lassign $state branch code
        set gain [expr {[dict exists $gains $branch] ? [dict get $gains $branch] : 1.0}]
        set current [expr {$code * $lsb * $gain}]
        if {[dict exists $moves $index]} {
            set current [expr {$current + [dict get $moves $index]}]
        }
        lappend rows [list $index $current 0.0]
        incr index
    }
    lappend rows [list $index [lindex $rows end 1] 1.0]
    return $rows
}

proc near {a b} { expr {abs($a - $b) < 1e-12} }

test walk_order {the walk visits A, B, then C with the nine codes} -body {
    set states [top::walk]
    list [llength $states] [lindex $states 0] [lindex $states 8] [lindex $states 9] \
        [lindex $states 17] [lindex $states 18] [lindex $states 22] [lindex $states end]
} -result {27 {A 0} {A 127} {B 0} {B 127} {C 0} {C 8} {C 127}}

test ideal {an ideal walk has no code error} -body {
    set result [top::judge [readings]]
    list [near [dict get $result full_scale] 6.35e-6] [dict get $result code_errors] [dict get $result done_faults]
} -result {1 0 0}

test one_error {a reading 1.5 LSB high is one code error} -body {
    dict get [top::judge [readings {} {4 75e-9}]] code_errors
} -result 1

test one_error_c {a reading 1.5 LSB high on branch C is one code error} -body {
    dict get [top::judge [readings {} {22 75e-9}]] code_errors
} -result 1

test within_lsb {a reading 0.9 LSB low is no code error} -body {
    dict get [top::judge [readings {} {4 -45e-9}]] code_errors
} -result 0

test branch_gain {branch B with twice the gain fails on its codes from 2 up} -body {
    dict get [top::judge [readings {B 2.0} {} 40e-9]] code_errors
} -result 7

test branch_gain_low {branch B with half the gain fails on its codes from 4 up} -body {
    dict get [top::judge [readings {B 0.5}]] code_errors
} -result 6

test branch_gain_c {branch C with twice the gain fails on its codes from 2 up} -body {
    dict get [top::judge [readings {C 2.0} {} 40e-9]] code_errors
} -result 7

test branch_gain_c_low {branch C with half the gain fails on its codes from 4 up} -body {
    dict get [top::judge [readings {C 0.5}]] code_errors
} -result 6

# Worst state error in LSB
test state_error_ideal {an ideal walk has no state error} -body {
    near [dict get [top::judge [readings]] worst_error] 0.0
} -result 1

test state_error_high {a reading 0.3 LSB high gives 0.3} -body {
    expr {abs([dict get [top::judge [readings {} {3 15e-9}]] worst_error] - 0.3) < 1e-9}
} -result 1

test state_error_low {a reading 0.6 LSB low gives 0.6} -body {
    expr {abs([dict get [top::judge [readings {} {11 -30e-9}]] worst_error] - 0.6) < 1e-9}
} -result 1

test state_error_first_worse {the larger of two errors wins when it comes first} -body {
    expr {abs([dict get [top::judge [readings {} {2 -32.5e-9 14 20e-9}]] worst_error] - 0.65) < 1e-9}
} -result 1

test state_error_last_worse {the larger of two errors wins when it comes last} -body {
    expr {abs([dict get [top::judge [readings {} {2 20e-9 14 -32.5e-9}]] worst_error] - 0.65) < 1e-9}
} -result 1

test state_error_gain {branch B at twice the gain is far off at its full scale} -body {
    set result [top::judge [readings {B 2.0} {} 40e-9]]
    expr {abs([dict get $result worst_error] - 127.0) < 1e-9}
} -result 1

test state_error_c {a reading 0.7 LSB low on branch C gives 0.7} -body {
    expr {abs([dict get [top::judge [readings {} {24 -35e-9}]] worst_error] - 0.7) < 1e-9}
} -result 1

test dead_branch_a {a dead branch A is no pass} -body {
    top::judge [readings {} {8 -6.3e-6}]
} -returnCodes error -match glob -result {*branch A full scale*}

test dead_branch_b {a dead branch B is no pass} -body {
    top::judge [readings {B 0.0}]
} -returnCodes error -match glob -result {*branch B full scale*}

test dead_branch_c {a dead branch C is no pass} -body {
    top::judge [readings {C 0.0}]
} -returnCodes error -match glob -result {*branch C full scale*}

test wild_full_scale {a full scale above 12 uA is no pass} -body {
    top::judge [readings {C 3.0}]
} -returnCodes error -match glob -result {*branch C full scale*}

test done_early {done asserted before the last state is counted} -body {
    set rows [readings]
    lset rows 5 2 1.0
    dict get [top::judge $rows] done_faults
} -result 1

test done_missing {done never asserted is counted} -body {
    set rows [readings]
    lset rows 27 2 0.0
    dict get [top::judge $rows] done_faults
} -result 1

test state_moved {a state that moves after done is counted} -body {
    set rows [readings]
    lset rows 27 1 0.0
    dict get [top::judge $rows] done_faults
} -result 1

test short_walk {a walk with a missing state fails} -body {
    top::judge [lrange [readings] 0 end-1]
} -returnCodes error -match glob -result {*27 readings, not 28*}

test swapped_states {readings out of order fail} -body {
    set rows [readings]
    lset rows 3 0 4
    lset rows 4 0 3
    top::judge $rows
} -returnCodes error -match glob -result {*out of order*}

cleanupTests
