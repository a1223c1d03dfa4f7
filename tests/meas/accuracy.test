# =============================================================================
# accuracy.test  --  accuracy table from a linearity run
# =============================================================================

package require tcltest 2
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests scratch.tcl]
scratch::open
source [file join $root meas accuracy.tcl]

proc near {a b} { expr {abs($a - $b) < 1e-6} }

# Line from code 0 to 127 with the offset at code 0 and the full scale at
# code 127, in amperes
proc line {offset full} {
    set currents {}
    for {set code 0} {$code < 128} {incr code} {
        lappend currents [expr {$offset + ($full - $offset) * $code / 127.0}]
    }
    return $currents
}

proc table_text {a b c} {
    set text "code current_a current_b current_c\n"
    set code 0
    foreach current_a $a current_b $b current_c $c {
        append text "$code $current_a $current_b $current_c\n"
        incr code
    }
    return $text
}

# Run folder with one table of codes for each sample, as a dict of folder
# name (CORNER_sample_N) to the table's text
proc make_run {name samples} {
    set run [makeDirectory $name]
    dict for {sample text} $samples {
        set folder [file join $run spec linearity $sample]
        file mkdir $folder
        if {$text ne {}} {
            set stream [open [file join $folder codes.txt] w]
            puts -nonewline $stream $text
            close $stream
        }
    }
    return $run
}

proc row_of {table corner figure} {
    foreach row $table {
        if {[lindex $row 0] eq $corner && [lindex $row 1] eq $figure} {
            return $row
        }
    }
    error "no row $corner $figure"
}

# Statistics
test statistics_known {mean, sigma over n - 1 and worst of four values} -body {
    set result [accuracy::statistics {1.0 2.0 3.0 4.0}]
    list [near [dict get $result mean] 2.5] [near [dict get $result sigma] [expr {sqrt(5.0 / 3.0)}]] \
        [near [dict get $result worst] 4.0] [dict get $result count]
} -result {1 1 1 4}

test statistics_worst_negative_first {a larger negative value before a smaller positive one} -body {
    dict get [accuracy::statistics {-3.0 2.0}] worst
} -result -3.0

test statistics_worst_negative_last {a larger negative value after a smaller positive one} -body {
    dict get [accuracy::statistics {2.0 -3.0}] worst
} -result -3.0

test statistics_worst_positive_first {a larger positive value before a smaller negative one} -body {
    dict get [accuracy::statistics {3.0 -2.0}] worst
} -result 3.0

test statistics_worst_positive_last {a larger positive value after a smaller negative one} -body {
    dict get [accuracy::statistics {-2.0 3.0}] worst
} -result 3.0

test statistics_one_value {a sigma of one value fails} -body {
    accuracy::statistics {1.0}
} -returnCodes error -match glob -result {*two values or more*}

# Tables from run folders
test table_known {offsets, gain errors and branch match at two corners} -body {
    set run [make_run run_known [dict create \
        slow_sample_1 [table_text [line 10e-9 6.35e-6] [line 20e-9 6.35e-6] [line 30e-9 6.35e-6]] \
        slow_sample_2 [table_text [line -10e-9 6.35e-6] [line 0 6.35e-6] [line 0 6.096e-6]] \
        tt_sample_1 [table_text [line 0 6.35e-6] [line 0 6.35e-6] [line 0 6.35e-6]] \
        tt_sample_2 [table_text [line 0 6.35e-6] [line 0 6.35e-6] [line 0 6.35e-6]]]]
    set table [accuracy::table $run]
    removeDirectory run_known
    set offset [lindex [row_of $table slow offset_na] 3]
    set gain [lindex [row_of $table slow gain_error_pct] 3]
    set match [lindex [row_of $table slow branch_match_pct] 3]
    list [lmap row $table {lrange $row 0 2}] \
        [near [dict get $offset mean] [expr {50.0 / 6}]] [near [dict get $offset worst] 30.0] \
        [near [dict get $gain worst] -4.0] \
        [near [dict get $match worst] [expr {100 * 0.254 / 6.223}]] [near [dict get $match mean] [expr {50 * 0.254 / 6.223}]]
} -result {{{tt offset_na 2} {tt gain_error_pct 2} {tt branch_match_pct 2} {slow offset_na 2} {slow gain_error_pct 2} {slow branch_match_pct 2}} 1 1 1 1 1}

test table_gain_sign {a low full scale gives a negative gain error, a high one a positive} -body {
    set run [make_run run_sign [dict create \
        fast_sample_1 [table_text [line 0 6.223e-6] [line 0 6.223e-6] [line 0 6.223e-6]] \
        fast_sample_2 [table_text [line 0 6.477e-6] [line 0 6.477e-6] [line 0 6.477e-6]]]]
    set table [accuracy::table $run]
    removeDirectory run_sign
    set gain [lindex [row_of $table fast gain_error_pct] 3]
    list [near [dict get $gain mean] 0.0] [near [dict get $gain sigma] [expr {2.0 * sqrt(6.0 / 5.0)}]]
} -result {1 1}

test format_known {the printed table holds each figure in its column} -body {
    set run [make_run run_format [dict create \
        tt_sample_1 [table_text [line 10e-9 6.35e-6] [line 10e-9 6.35e-6] [line 10e-9 6.35e-6]] \
        tt_sample_2 [table_text [line 10e-9 6.35e-6] [line 10e-9 6.35e-6] [line 10e-9 6.35e-6]]]]
    set text [accuracy::format_table [accuracy::table $run]]
    removeDirectory run_format
    regexp -line {^tt\s+Offset at code 0 \(nA\)\s+2\s+10\.000\s+0\.000\s+10\.000$} $text
} -result 1

# Faults in the input
test no_samples {a run folder with no sample fails} -body {
    set run [makeDirectory run_empty]
    try {
        accuracy::table $run
    } finally {
        removeDirectory run_empty
    }
} -returnCodes error -match glob -result {*holds no linearity sample}

test missing_table {a sample whose run left no table fails} -body {
    set run [make_run run_missing [dict create \
        slow_sample_1 [table_text [line 0 6.35e-6] [line 0 6.35e-6] [line 0 6.35e-6]] \
        slow_sample_2 {}]]
    try {
        accuracy::table $run
    } finally {
        removeDirectory run_missing
    }
} -returnCodes error -match glob -result {no table at *slow_sample_2*codes.txt}

test garbled_table {a garbled reading fails} -body {
    set currents [line 0 6.35e-6]
    lset currents 127 6.35e-6x
    set run [make_run run_garbled [dict create \
        slow_sample_1 [table_text [line 0 6.35e-6] [line 0 6.35e-6] [line 0 6.35e-6]] \
        slow_sample_2 [table_text [line 0 6.35e-6] $currents [line 0 6.35e-6]]]]
    try {
        accuracy::table $run
    } finally {
        removeDirectory run_garbled
    }
} -returnCodes error -match glob -result {*'6.35e-6x' is not a number*}

test one_sample {a corner with one sample has no sigma and fails} -body {
    set run [make_run run_single [dict create \
        tt_sample_1 [table_text [line 0 6.35e-6] [line 0 6.35e-6] [line 0 6.35e-6]]]]
    try {
        accuracy::table $run
    } finally {
        removeDirectory run_single
    }
} -returnCodes error -match glob -result {*two values or more*}

test whole_script_no_argument {the script without a run folder fails} -body {
    exec tclsh [file join $root meas accuracy.tcl] 2>@1
} -returnCodes error -match glob -result {*usage*}

test whole_script {the script prints the table of a run folder} -body {
    set run [make_run run_script [dict create \
        fast_sample_1 [table_text [line 0 6.35e-6] [line 0 6.35e-6] [line 0 6.35e-6]] \
        fast_sample_2 [table_text [line 0 6.35e-6] [line 0 6.35e-6] [line 0 6.35e-6]]]]
    try {
        exec tclsh [file join $root meas accuracy.tcl] $run
    } finally {
        removeDirectory run_script
    }
} -match regexp -result {(?n)^fast\s+Branch match \(%\)\s+2\s+0\.000\s+0\.000\s+0\.000$}

cleanupTests
scratch::close
