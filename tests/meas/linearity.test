# =============================================================================
# linearity.test  --  endpoint DNL and INL
# =============================================================================

package require tcltest 2
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas linearity.tcl]
set cases [file join $root tests cases]

# Ideal 50 nA steps, with chosen codes moved by a share of an LSB
proc sweep {moves} {
    set currents {}
    for {set code 0} {$code < 128} {incr code} {
        lappend currents [expr {$code * 50e-9}]
    }
    dict for {code share} $moves {
        lset currents $code [expr {[lindex $currents $code] + $share * 50e-9}]
    }
    return $currents
}

proc rows_of {currents} {
    set rows {}
    set code 0
    foreach current $currents {
        lappend rows [list $code $current]
        incr code
    }
    return $rows
}

proc near {a b} { expr {abs($a - $b) < 1e-9} }

# Known answers
test ideal {an ideal sweep has no error} -body {
    set errors [linearity::errors [sweep {}]]
    list [near [linearity::worst [dict get $errors dnl]] 0] [near [linearity::worst [dict get $errors inl]] 0] \
        [near [dict get $errors lsb] 50e-9]
} -result {1 1 1}

test raised_code {code 64 raised by half an LSB} -body {
    set errors [linearity::errors [sweep {64 0.5}]]
    set dnl [dict get $errors dnl]
    list [near [lindex $dnl 63] 0.5] [near [lindex $dnl 64] -0.5] \
        [near [lindex [dict get $errors inl] 63] 0.5]
} -result {1 1 1}

test lowered_code {a lowered code gives the opposite sign} -body {
    set errors [linearity::errors [sweep {64 -0.3}]]
    list [near [lindex [dict get $errors dnl] 63] -0.3] [near [lindex [dict get $errors inl] 63] -0.3]
} -result {1 1}

test offset_zero {an offset at code 0 is taken out by the endpoint line} -body {
    set currents [lmap current [sweep {}] {expr {$current + 20e-9}}]
    set errors [linearity::errors $currents]
    list [near [linearity::worst [dict get $errors dnl]] 0] [near [dict get $errors lsb] 50e-9]
} -result {1 1}

test gain_error {a double gain keeps the LSB at twice the size} -body {
    set currents [lmap current [sweep {}] {expr {2 * $current}}]
    near [dict get [linearity::errors $currents] lsb] 100e-9
} -result 1

test bow {a bow of one LSB at mid scale} -body {
    set currents {}
    for {set code 0} {$code < 128} {incr code} {
        lappend currents [expr {50e-9 * ($code + 4.0 * $code * (127 - $code) / 127 / 127)}]
    }
    set worst [linearity::worst [dict get [linearity::errors $currents] inl]]
    expr {abs($worst - 1.0) < 0.01}
} -result 1

# Worst of unequal errors, in both orders
test worst_positive_first {larger positive error before a smaller negative one} -body {
    set inl [dict get [linearity::errors [sweep {20 0.6 90 -0.2}]] inl]
    near [linearity::worst $inl] 0.6
} -result 1

test worst_negative_first {larger negative error before a smaller positive one} -body {
    set inl [dict get [linearity::errors [sweep {20 -0.6 90 0.2}]] inl]
    near [linearity::worst $inl] -0.6
} -result 1

test worst_negative_last {larger negative error after a smaller positive one} -body {
    set inl [dict get [linearity::errors [sweep {20 0.2 90 -0.6}]] inl]
    near [linearity::worst $inl] -0.6
} -result 1

test worst_positive_last {larger positive error after a smaller negative one} -body {
    set inl [dict get [linearity::errors [sweep {20 -0.2 90 0.6}]] inl]
    near [linearity::worst $inl] 0.6
} -result 1

# Lowest codes
test low_steps_merged {codes 0 and 1 alike give a step error of one LSB} -body {
    set errors [linearity::errors [sweep {0 1.0}]]
    near [linearity::low_steps [dict get $errors dnl]] 1.0
} -result 1

test low_steps_ignore_higher {an error above code 3 is not a low step} -body {
    set errors [linearity::errors [sweep {10 0.5}]]
    near [linearity::low_steps [dict get $errors dnl]] 0.0
} -result 1

test low_steps_third {the step from code 2 to 3 counts} -body {
    set errors [linearity::errors [sweep {3 -0.4}]]
    near [linearity::low_steps [dict get $errors dnl]] 0.4
} -result 1

# Both branches
proc rows_of_two {a b} {
    set rows {}
    set code 0
    foreach current_a $a current_b $b {
        lappend rows [list $code $current_a $current_b]
        incr code
    }
    return $rows
}

test branches_split {each branch gets its own column} -body {
    set sweeps [linearity::branches [rows_of_two [sweep {}] [sweep {64 0.5}]]]
    list [near [lindex [dict get $sweeps a] 64] 3.2e-6] [near [lindex [dict get $sweeps b] 64] 3.225e-6]
} -result {1 1}

test branch_b_worse {branch B's error is the worse one} -body {
    set result [linearity::judge [linearity::branches [rows_of_two [sweep {64 0.25}] [sweep {64 0.5}]]]]
    list [near [dict get $result dnl] 0.5] [near [dict get $result inl] 0.5] \
        [near [dict get $result dnl_a] 0.25] [near [dict get $result dnl_b] 0.5]
} -result {1 1 1 1}

test branch_a_worse {branch A's error is the worse one} -body {
    set result [linearity::judge [linearity::branches [rows_of_two [sweep {20 -0.6}] [sweep {90 0.3}]]]]
    list [near [dict get $result inl] 0.6] [near [dict get $result inl_a] 0.6] [near [dict get $result inl_b] 0.3]
} -result {1 1 1}

test branch_own_lsb {a branch with 2% less gain is judged on its own LSB} -body {
    set low_gain [lmap current [sweep {}] {expr {0.98 * $current}}]
    set result [linearity::judge [linearity::branches [rows_of_two [sweep {}] $low_gain]]]
    list [near [dict get $result dnl] 0] [near [dict get $result lsb_b] 49e-9] [near [dict get $result lsb_a] 50e-9]
} -result {1 1 1}

test branch_low_steps {a merged code 0 and 1 on branch B alone counts} -body {
    set result [linearity::judge [linearity::branches [rows_of_two [sweep {}] [sweep {0 1.0}]]]]
    near [dict get $result low_steps] 1.0
} -result 1

test branch_b_dead {a dead branch B fails} -body {
    linearity::judge [linearity::branches [rows_of_two [sweep {}] [lrepeat 128 1e-9]]]
} -returnCodes error -match glob -result {*circuit is dead*}

test branch_missing {a row without branch B fails} -body {
    table::read [file join $cases branches_missing.txt] {code current_a current_b}
} -returnCodes error -match glob -result {*2 fields, not 3*}

test branch_garbled {a garbled branch B reading fails} -body {
    table::read [file join $cases branches_garbled.txt] {code current_a current_b}
} -returnCodes error -match glob -result {*not a number*}

test one_branch_file {a table of branch A alone fails} -body {
    table::read [file join $cases codes_garbled.txt] {code current_a current_b}
} -returnCodes error -match glob -result {*header*}

# Faults in the input
test dead_circuit {a sweep with no full scale fails} -body {
    linearity::errors [lrepeat 128 1e-9]
} -returnCodes error -match glob -result {*circuit is dead*}

test missing_code {a missing code fails} -body {
    linearity::currents [lrange [rows_of [sweep {}]] 0 end-1]
} -returnCodes error -match glob -result {*missing*}

test repeated_code {a repeated code fails} -body {
    set rows [rows_of [sweep {}]]
    lset rows 5 0 4
    linearity::currents $rows
} -returnCodes error -match glob -result {*twice*}

test garbled_file {a garbled table fails} -body {
    table::read [file join $cases codes_garbled.txt] {code current}
} -returnCodes error -match glob -result {*not a number*}

test empty_file {a table with no rows fails} -body {
    table::read [file join $cases codes_empty.txt] {code current}
} -returnCodes error -match glob -result {*no rows*}

test wrong_header {a table of another kind fails} -body {
    table::read [file join $cases codes_wrong_header.txt] {code current}
} -returnCodes error -match glob -result {*header*}

test missing_file {a missing table fails} -body {
    table::read [file join $cases no_such_file.txt] {code current}
} -returnCodes error -match glob -result {*no table*}

test no_run_folder {a post script outside a run fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    linearity::main
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*SIGNOFF_DIR*}

cleanupTests
