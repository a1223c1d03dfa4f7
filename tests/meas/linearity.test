# =============================================================================
# linearity.test  --  endpoint DNL and INL
# =============================================================================

package require tcltest 2
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests scratch.tcl]
scratch::open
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

# Three branches
proc rows_of_three {a b c} {
    set rows {}
    set code 0
    foreach current_a $a current_b $b current_c $c {
        lappend rows [list $code $current_a $current_b $current_c]
        incr code
    }
    return $rows
}

proc judge_three {a b c} {
    linearity::judge [linearity::branches [rows_of_three $a $b $c] {a b c}]
}

# Every order of three unequal values over branches A, B and C
proc orders {values} {
    lassign $values x y z
    list [list $x $y $z] [list $x $z $y] [list $y $x $z] [list $y $z $x] [list $z $x $y] [list $z $y $x]
}

# Branch that holds the largest magnitude of three values
proc largest {values} {
    set magnitudes [lmap value $values {expr {abs($value)}}]
    set index [lsearch -exact $magnitudes [tcl::mathfunc::max {*}$magnitudes]]
    return [lindex {A B C} $index]
}

test branches_split {each branch gets its own column} -body {
    set sweeps [linearity::branches [rows_of_three [sweep {}] [sweep {64 0.5}] [sweep {64 -0.25}]] {a b c}]
    list [dict keys $sweeps] [near [lindex [dict get $sweeps a] 64] 3.2e-6] \
        [near [lindex [dict get $sweeps b] 64] 3.225e-6] [near [lindex [dict get $sweeps c] 64] 3.1875e-6]
} -result {{a b c} 1 1 1}

test branch_figures {each branch's own figures, known answers} -body {
    set result [judge_three [sweep {64 0.2}] [sweep {30 -0.4}] [sweep {2 0.25}]]
    list [near [dict get $result dnl_a] 0.2] [near [dict get $result inl_a] 0.2] \
        [near [dict get $result dnl_b] 0.4] [near [dict get $result inl_b] 0.4] \
        [near [dict get $result dnl_c] 0.25] [near [dict get $result low_steps_c] 0.25] \
        [near [dict get $result low_steps_a] 0] [near [dict get $result low_steps_b] 0]
} -result {1 1 1 1 1 1 1 1}

test branch_unit_error_sign {a low code 1 gives a negative unit error on its branch alone} -body {
    set result [judge_three [sweep {}] [sweep {}] [sweep {1 -0.3}]]
    list [near [dict get $result unit_error_c] -0.3] [near [dict get $result unit_error_a] 0]
} -result {1 1}

test worst_dnl_every_order {the largest DNL and its branch, in every order} -body {
    set answers {}
    foreach order [orders {0.15 -0.45 0.3}] {
        lassign $order a b c
        set result [judge_three [sweep [list 64 $a]] [sweep [list 64 $b]] [sweep [list 64 $c]]]
        lappend answers [near [dict get $result dnl] 0.45] [expr {[dict get $result dnl_branch] eq [largest $order]}]
    }
    set answers
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test worst_inl_every_order {the largest INL and its branch, in every order} -body {
    set answers {}
    foreach order [orders {-0.6 0.2 0.4}] {
        lassign $order a b c
        set result [judge_three [sweep [list 40 $a]] [sweep [list 40 $b]] [sweep [list 40 $c]]]
        lappend answers [near [dict get $result inl] 0.6] [expr {[dict get $result inl_branch] eq [largest $order]}]
    }
    set answers
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test worst_low_steps_every_order {the largest low step and its branch, in every order} -body {
    set answers {}
    foreach order [orders {0.1 0.28 -0.2}] {
        lassign $order a b c
        set result [judge_three [sweep [list 2 $a]] [sweep [list 2 $b]] [sweep [list 2 $c]]]
        lappend answers [near [dict get $result low_steps] 0.28] \
            [expr {[dict get $result low_steps_branch] eq [largest $order]}]
    }
    set answers
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test worst_figures_apart {DNL, INL and low steps may each come from another branch} -body {
    set bow {50 0.25 51 0.5 52 0.75 53 0.5 54 0.25}
    set result [judge_three [sweep $bow] [sweep {50 0.45}] [sweep {1 0.3}]]
    list [dict get $result dnl_branch] [dict get $result inl_branch] [dict get $result low_steps_branch] \
        [near [dict get $result dnl] 0.45] [near [dict get $result inl] 0.75] [near [dict get $result low_steps] 0.3]
} -result {B A C 1 1 1}

test branch_own_lsb {a branch with 2% less gain is judged on its own LSB} -body {
    set low_gain [lmap current [sweep {}] {expr {0.98 * $current}}]
    set result [judge_three [sweep {}] [sweep {}] $low_gain]
    list [near [dict get $result dnl] 0] [near [dict get $result lsb_c] 49e-9] [near [dict get $result lsb_a] 50e-9]
} -result {1 1 1}

test branch_c_dead {a dead branch C fails} -body {
    judge_three [sweep {}] [sweep {}] [lrepeat 128 1e-9]
} -returnCodes error -match glob -result {*circuit is dead*}

test branch_no_sweep {no branch at all fails} -body {
    linearity::judge [dict create]
} -returnCodes error -match glob -result {no branch*}

test branch_c_short {rows without branch C's current fail} -body {
    set rows [lmap row [rows_of_three [sweep {}] [sweep {}] [sweep {}]] {lrange $row 0 2}]
    linearity::branches $rows {a b c}
} -returnCodes error -match glob -result {*does not hold a code and 3 currents}

test branch_missing {a row without branch C fails} -body {
    table::read [file join $cases branches_missing.txt] {code current_a current_b current_c}
} -returnCodes error -match glob -result {*3 fields, not 4*}

test branch_garbled {a garbled branch C reading fails} -body {
    table::read [file join $cases branches_garbled.txt] {code current_a current_b current_c}
} -returnCodes error -match glob -result {*'l.0e-7' is not a number*}

test two_branch_file {a table of branches A and B alone fails} -body {
    table::read [file join $cases branches_two.txt] {code current_a current_b current_c}
} -returnCodes error -match glob -result {*header*}

test one_branch_file {a table of branch A alone fails} -body {
    table::read [file join $cases codes_garbled.txt] {code current_a current_b current_c}
} -returnCodes error -match glob -result {*header*}

# Offset, gain error and branch match

# Line from code 0 to 127 with the offset at code 0 and the full scale at
# code 127, in amperes
proc line {offset full} {
    set currents {}
    for {set code 0} {$code < 128} {incr code} {
        lappend currents [expr {$offset + ($full - $offset) * $code / 127.0}]
    }
    return $currents
}

proc accuracy_three {a b c} {
    linearity::accuracy [linearity::branches [rows_of_three $a $b $c] {a b c}]
}

proc near_share {a b} { expr {abs($a - $b) < 1e-9} }

test offset_known {the current at code 0 of each branch, with its sign} -body {
    set result [accuracy_three [line 20e-9 6.35e-6] [line -8e-9 6.35e-6] [line 0 6.35e-6]]
    list [near [dict get $result offset_a] 20e-9] [near [dict get $result offset_b] -8e-9] \
        [near [dict get $result offset_c] 0]
} -result {1 1 1}

test gain_error_known {span against 6.35 uA, offset taken out, with its sign} -body {
    set result [accuracy_three [line 20e-9 6.37e-6] [line 0 6.223e-6] [line 0 6.35e-6]]
    list [near_share [dict get $result gain_error_a] 0.0] [near_share [dict get $result gain_error_b] -0.02] \
        [near_share [dict get $result gain_error_c] 0.0]
} -result {1 1 1}

test gain_error_double {a branch at twice the full scale reads +100%} -body {
    set result [accuracy_three [line 0 12.7e-6] [line 0 6.35e-6] [line 0 6.35e-6]]
    near_share [dict get $result gain_error_a] 1.0
} -result 1

test branch_match_known {3% apart against the mean of the two} -body {
    set result [accuracy_three [line 0 6.5e-6] [line 0 6.5e-6] [line 0 6.305e-6]]
    list [near_share [dict get $result branch_match] [expr {0.195 / 6.4025}]] [dict get $result branch_match_pair]
} -result {1 A-C}

test branch_match_full_scale {branch match reads full scale, offsets included} -body {
    set result [accuracy_three [line 50e-9 5e-6] [line 0 5e-6] [line 0 5e-6]]
    list [near_share [dict get $result branch_match] 0] [near [dict get $result offset_a] 50e-9]
} -result {1 1}

test branch_match_equal {three equal branches match exactly} -body {
    set result [accuracy_three [line 0 6e-6] [line 0 6e-6] [line 0 6e-6]]
    near_share [dict get $result branch_match] 0
} -result 1

# Every order of three unequal full scales; the worst pair is the highest
# against the lowest
test branch_match_every_order {the worst pair and its mismatch, in every order} -body {
    set answers {}
    foreach order [orders {6.1e-6 6.4e-6 6.2e-6}] {
        lassign $order a b c
        set result [accuracy_three [line 0 $a] [line 0 $b] [line 0 $c]]
        set names {}
        foreach branch {A B C} full $order {
            if {$full == 6.1e-6 || $full == 6.4e-6} {
                lappend names $branch
            }
        }
        lappend answers [near_share [dict get $result branch_match] [expr {0.3 / 6.25}]] \
            [expr {[dict get $result branch_match_pair] eq [join $names -]}]
    }
    set answers
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test branch_match_one_branch {branch match with one branch fails} -body {
    linearity::accuracy [dict create a [line 0 6.35e-6]]
} -returnCodes error -match glob -result {*two branches or more*}

test accuracy_dead_branch {a dead branch fails the accuracy figures} -body {
    accuracy_three [line 0 6.35e-6] [lrepeat 128 3e-9] [line 0 6.35e-6]
} -returnCodes error -match glob -result {branch B: *circuit is dead*}

# The whole script on a run folder of its own
proc run_with {text} {
    set folder [makeDirectory linearity_run]
    set stream [open [file join $folder codes.txt] w]
    puts -nonewline $stream $text
    close $stream
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    try {
        exec tclsh [file join $::root meas linearity.tcl] 2>@1
    } finally {
        unset -nocomplain ::env(SIGNOFF_DIR)
        array set ::env $saved
        removeDirectory linearity_run
    }
}

proc table_text {a b c} {
    set text "code current_a current_b current_c\n"
    foreach row [rows_of_three $a $b $c] {
        append text [join $row " "] "\n"
    }
    return $text
}

test whole_script {the script prints the worst branch's figures and names it} -body {
    set output [run_with [table_text [sweep {40 -0.3}] [sweep {90 0.6}] [sweep {3 0.2}]]]
    list [regexp -line {^dnl_lsb = 0\.6000$} $output] [regexp -line {^inl_lsb = 0\.6000$} $output] \
        [regexp -line {^low_step_error_lsb = 0\.2000$} $output] \
        [regexp -line {^worst branch: dnl B, inl B, low steps C$} $output] \
        [regexp -line {^inl_a_lsb = 0\.3000$} $output] [regexp -line {^lsb_c_na = 50\.000$} $output]
} -result {1 1 1 1 1 1}

test whole_script_accuracy {the script prints offsets, gain errors and branch match} -body {
    set output [run_with [table_text [line 20e-9 6.35e-6] [line -5e-9 6.477e-6] [line 0 6.2e-6]]]
    list [regexp -line {^offset_a_na = 20\.000$} $output] [regexp -line {^offset_b_na = -5\.000$} $output] \
        [regexp -line {^gain_error_a_pct = -0\.315$} $output] [regexp -line {^gain_error_b_pct = 2\.079$} $output] \
        [regexp -line {^gain_error_c_pct = -2\.362$} $output] \
        [regexp -line {^branch_match_pct = 4\.3701$} $output] [regexp -line {^branch match: worst pair B-C$} $output]
} -result {1 1 1 1 1 1 1}

test whole_script_two_columns {a run folder with branches A and B alone fails} -body {
    set text "code current_a current_b\n"
    foreach row [rows_of_three [sweep {}] [sweep {}] [sweep {}]] {
        append text [join [lrange $row 0 2] " "] "\n"
    }
    run_with $text
} -returnCodes error -match glob -result {*header is 'code current_a current_b'*}

test whole_script_garbled {a run folder with a garbled branch C reading fails} -body {
    set currents [sweep {}]
    lset currents 90 4.5e-6x
    run_with [table_text [sweep {}] [sweep {}] $currents]
} -returnCodes error -match glob -result {*line 92: '4.5e-6x' is not a number*}

test whole_script_nan {a run folder with a NaN reading on branch C fails} -body {
    set currents [sweep {}]
    lset currents 90 nan
    run_with [table_text [sweep {}] [sweep {}] $currents]
} -returnCodes error -match glob -result {*code 90 reads 'nan', not a current*}

test infinite_reading {an infinite reading fails} -body {
    set rows [rows_of [sweep {}]]
    lset rows 12 1 -inf
    linearity::currents $rows
} -returnCodes error -match glob -result {code 12 reads '-inf', not a current}

test whole_script_no_table {a run folder without its table fails} -body {
    set folder [makeDirectory linearity_empty]
    set ::env(SIGNOFF_DIR) $folder
    try {
        exec tclsh [file join $::root meas linearity.tcl] 2>@1
    } finally {
        unset -nocomplain ::env(SIGNOFF_DIR)
        removeDirectory linearity_empty
    }
} -returnCodes error -match glob -result {*no table at*}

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
scratch::close
