# =============================================================================
# logic.test  --  sequencer reference, readings and reset count
# =============================================================================

package require tcltest 2
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench logic.tcl]
set cases [file join $root tests cases logic]

proc steps {args} {
    set steps {}
    foreach {count trst_n test walk code_in} $args {
        for {set index 0} {$index < $count} {incr index} {
            lappend steps [dict create trst_n $trst_n test $test walk $walk code_in $code_in]
        }
    }
    return $steps
}

proc field {states name} {
    set values {}
    foreach state $states {
        lappend values [dict get $state $name]
    }
    return $values
}

# Ideal readings of pad, iouta, ioutb, ioutc, sel0, sel1 and done for each
# state
proc ideal {states {lsb 50e-9}} {
    set samples {}
    foreach state $states {
        set current [expr {[dict get $state code] * $lsb}]
        set sel [dict get $state sel]
        set selected [expr {[dict get $state test] ? $sel : -1}]
        set sample [list [expr {$selected >= 0 ? $current : 0.0}]]
        foreach branch {0 1 2} {
            lappend sample [expr {$branch == $selected ? 0.0 : $current}]
        }
        lappend sample [expr {1.2 * ($sel & 1)}] [expr {1.2 * ($sel >> 1)}] \
            [expr {1.2 * [dict get $state done]}]
        lappend samples $sample
    }
    return $samples
}

proc swap {samples first second} {
    lmap sample $samples {
        set kept [lindex $sample $first]
        lset sample $first [lindex $sample $second]
        lset sample $second $kept
    }
}

proc move {samples index column delta} {
    lset samples $index $column [expr {[lindex $samples $index $column] + $delta}]
    return $samples
}

proc load {name} {
    logic::read [file join $::cases $name]
}

# -----------------------------------------------------------------------------
# Reference
# -----------------------------------------------------------------------------

test third_edge {the third rising edge after release is the first to advance} -body {
    field [logic::expect [steps 1 0 1 0 0 5 1 1 0 0]] code
} -result {0 0 0 0 1 2}

test reset_async {a low trst_n clears the shown state before any edge} -body {
    field [logic::expect [steps 1 0 1 0 0 8 1 1 0 0 1 0 1 0 0]] code
} -result {0 0 0 0 1 2 3 4 5 0}

test full_sweep {the full sweep shows A, B and C 0 to 127, then done} -body {
    set states [logic::expect [steps 1 0 0 0 0 3 1 0 0 0 387 1 1 0 0]]
    set sweep [lrange $states 4 end]
    set codes [field $sweep code]
    set sels [field $sweep sel]
    list [llength [lsearch -all $codes 127]] \
        [lindex $codes 127] [lindex $sels 127] [lindex $codes 128] [lindex $sels 128] \
        [lindex $codes 255] [lindex $sels 255] [lindex $codes 256] [lindex $sels 256] \
        [lrange [field $sweep done] 382 end] [lindex $codes 386] [lindex $sels 386]
} -result {6 127 0 0 1 127 1 0 2 {0 0 1 1 1} 127 2}

test walk {the walk shows the nine codes on A, then on B, then on C, then done} -body {
    set states [logic::expect [steps 1 0 0 1 0 3 1 0 1 0 29 1 1 1 0]]
    list [field [lrange $states 4 12] code] [field [lrange $states 13 21] code] \
        [field [lrange $states 22 30] code] [lsort -unique [field [lrange $states 4 12] sel]] \
        [lsort -unique [field [lrange $states 13 21] sel]] [lsort -unique [field [lrange $states 22 30] sel]] \
        [field [lrange $states 30 end] done]
} -result {{0 1 2 4 8 16 32 64 127} {0 1 2 4 8 16 32 64 127} {0 1 2 4 8 16 32 64 127} 0 1 2 {0 1 1}}

test sel_test_low {with test low sel is 0, even when the stepper is in branch C} -body {
    set states [logic::expect [steps 1 0 0 1 0 3 1 0 1 0 22 1 1 1 0 1 1 0 1 5]]
    list [dict get [lindex $states end-1] sel] [dict get [lindex $states end] sel] \
        [dict get [lindex $states end] code]
} -result {2 0 5}

test test_low_clears {an edge with test low clears the stepper} -body {
    field [logic::expect [steps 1 0 0 0 0 2 1 0 0 0 4 1 1 0 0 1 1 0 0 9 2 1 1 0 0]] code
} -result {0 0 0 0 1 2 3 9 0 1}

test test_low_code_in {with test low the code is code_in} -body {
    field [logic::expect [steps 1 0 0 0 85 1 1 0 0 42]] code
} -result {85 42}

test walk_change {walk raised past position 8 shows full scale, then branch B} -body {
    field [logic::expect [steps 1 0 0 0 0 2 1 0 0 0 11 1 1 0 0 3 1 1 1 0]] code
} -result {0 0 0 0 1 2 3 4 5 6 7 8 9 10 127 0 1}

test walk_change_c {walk raised in branch C shows its walk codes, then done} -body {
    set states [logic::expect [steps 1 0 0 0 0 2 1 0 0 0 258 1 1 0 0 9 1 1 1 0]]
    set walked [lrange $states 261 end]
    list [field $walked code] [lsort -unique [field $walked sel]] [field $walked done]
} -result {{2 4 8 16 32 64 127 127 127} 2 {0 0 0 0 0 0 0 1 1}}

test program_covers {the tester program holds every case once} -body {
    set states [logic::expect [logic::program]]
    list [llength $states] [llength [lsearch -all [field $states done] 1]] \
        [llength [lsearch -all [field $states sel] 2]] [logic::planned_checks $states]
} -result {664 13 168 4648}

# -----------------------------------------------------------------------------
# Tester deck
# -----------------------------------------------------------------------------

test pwl_edges {a line changes at the start of its step with a 10 ns edge} -body {
    logic::pwl walk [steps 2 1 1 0 0 1 1 1 1 0] {step {dict get $step walk}}
} -result "vwalk walk_drive 0 pwl(\n+ 0 0.0\n+ 3e-06 0.0\n+ 3.01e-06 1.2\n+ )"

test deck_code_bits {code_in lines carry their own bits} -body {
    set deck [logic::tester_deck [steps 1 0 0 0 0 1 0 0 0 5]]
    list [regexp {vcode_in2 \S+ 0 pwl\(\n\+ 0 0.0\n\+ 2e-06 0.0\n\+ 2.01e-06 1.2} $deck] \
        [regexp {vcode_in1 \S+ 0 pwl\(\n\+ 0 0.0\n\+ \)} $deck] \
        [regexp {\.tran 10n 3.5e-06 } $deck]
} -result {1 1 1}

test read_times {each state is read at 0.4 of its cycle} -body {
    lmap at [logic::read_times 3] {format %.3g $at}
} -result {1.4e-06 2.4e-06 3.4e-06}

# -----------------------------------------------------------------------------
# Readings
# -----------------------------------------------------------------------------

test parse_readings {wrdata rows are read in order} -body {
    set rows [logic::parse_readings [load readings.txt]]
    list [llength $rows] [lindex $rows 1 2] [lindex $rows 1 4] [lindex $rows 2 6]
} -result {3 2.0000000000e-07 3.0000000000e-07 1.2000000000e+00}

test parse_garbled {a reading that is not a number fails} -body {
    logic::parse_readings [load readings_garbled.txt]
} -returnCodes error -match glob -result {*holds "nan"}

test parse_missing_column {readings without done fail} -body {
    logic::parse_readings [load readings_missing_column.txt]
} -returnCodes error -match glob -result {readings have the columns*}

test parse_header_only {readings with no rows fail} -body {
    logic::parse_readings [load readings_header_only.txt]
} -returnCodes error -result {0 readings}

test sample_interpolates {a sample between rows is interpolated} -body {
    set rows [logic::parse_readings [load readings.txt]]
    set sample [lindex [logic::sample $rows {0.5e-6 1.5e-6}] 0]
    list [expr {abs([lindex $sample 0] - 25e-9) < 1e-15}] [expr {abs([lindex $sample 1] - 150e-9) < 1e-15}]
} -result {1 1}

test sample_late {a sample after the end of the transient fails} -body {
    logic::sample [logic::parse_readings [load readings.txt]] {1e-6 3e-6}
} -returnCodes error -match glob -result {no reading at 3e-06 s*}

# -----------------------------------------------------------------------------
# Judging
# -----------------------------------------------------------------------------

set sweep [logic::expect [steps 1 0 0 0 0 3 1 0 0 0 387 1 1 0 0 2 1 0 0 100]]

test ideal_passes {ideal readings have no failure} -body {
    set result [logic::judge $sweep [ideal $sweep]]
    list [dict get $result failures] [dict get $result checks] [logic::planned_checks $sweep]
} -result {0 2751 2751}

test pad_high {a pad reading 0.6 LSB high fails once} -body {
    dict get [logic::judge $sweep [move [ideal $sweep] 40 0 30e-9]] failures
} -result 1

test pad_low {a pad reading 0.6 LSB low fails once} -body {
    dict get [logic::judge $sweep [move [ideal $sweep] 40 0 -30e-9]] failures
} -result 1

test within_half {a reading 0.4 LSB off passes} -body {
    dict get [logic::judge $sweep [move [ideal $sweep] 40 0 -20e-9]] failures
} -result 0

test other_pin {a current on the selected branch's pin fails} -body {
    dict get [logic::judge $sweep [move [ideal $sweep] 40 1 50e-9]] failures
} -result 1

test pin_c_low {branch C's pin 0.6 LSB low while A is selected fails} -body {
    dict get [logic::judge $sweep [move [ideal $sweep] 40 3 -30e-9]] failures
} -result 1

test pin_c_selected {a current on branch C's pin while C is selected fails} -body {
    dict get [logic::judge $sweep [move [ideal $sweep] 300 3 50e-9]] failures
} -result 1

test test_low_pin {with test low a wrong iouta fails} -body {
    dict get [logic::judge $sweep [move [ideal $sweep] end 1 -50e-9]] failures
} -result 1

# 384 states in test mode above code 0 and two with test low, three
# currents each
test double_lsb {readings at twice the LSB fail from code 1 up} -body {
    dict get [logic::judge $sweep [ideal $sweep 100e-9]] failures
} -result 1158

test negative {readings of the wrong sign fail} -body {
    dict get [logic::judge $sweep [ideal $sweep -50e-9]] failures
} -result 1158

# B and C above code 0 while either is selected, two pins each
test swapped_branches {branches B and C swapped at their pins fail} -body {
    dict get [logic::judge $sweep [swap [ideal $sweep] 2 3]] failures
} -result 514

# every state of B and C, and the three held states, two bits each
test swapped_sel_bits {sel0 and sel1 swapped fail on B and C} -body {
    dict get [logic::judge $sweep [swap [ideal $sweep] 4 5]] failures
} -result 518

test skipped_code {a sweep that skips code 127 fails} -body {
    set samples [ideal $sweep]
    set skipped [concat [lrange $samples 0 130] [lrange $samples 132 end] [list [lindex $samples end]]]
    expr {[dict get [logic::judge $sweep $skipped] failures] > 100}
} -result 1

test sel_wrong {sel0 low on branch B fails} -body {
    dict get [logic::judge $sweep [move [ideal $sweep] 140 4 -1.2]] failures
} -result 1

test sel1_wrong {sel1 low on branch C fails} -body {
    dict get [logic::judge $sweep [move [ideal $sweep] 300 5 -1.2]] failures
} -result 1

test sel_test_low_high {sel1 high with test low fails} -body {
    dict get [logic::judge $sweep [move [ideal $sweep] end 5 1.2]] failures
} -result 1

test done_early {done high before the end fails} -body {
    dict get [logic::judge $sweep [move [ideal $sweep] 200 6 1.2]] failures
} -result 1

test done_missing {done low after the end fails} -body {
    dict get [logic::judge $sweep [move [ideal $sweep] 390 6 -1.2]] failures
} -result 1

test done_test_low {done high with test low fails} -body {
    dict get [logic::judge $sweep [move [ideal $sweep] end 6 1.2]] failures
} -result 1

test no_current {readings without current fail} -body {
    logic::judge $sweep [ideal $sweep 0.0]
} -returnCodes error -match glob -result {no current read*}

test short_run {fewer readings than states fail} -body {
    logic::judge $sweep [lrange [ideal $sweep] 0 end-1]
} -returnCodes error -result {392 readings for 393 states}

# -----------------------------------------------------------------------------
# Reset test
# -----------------------------------------------------------------------------

test reset_count {the unknown bit count is read} -body {
    logic::reset_result [load reset.log] $logic::reset_bits
} -result 3

test reset_bits {six checkpoints of code, both sel bits and done} -body {
    set logic::reset_bits
} -result 60

test reset_missing {a log without the count fails} -body {
    logic::reset_result [load reset_missing.log] $logic::reset_bits
} -returnCodes error -result {the reset test printed no single reset_unknown_bits}

test reset_garbled {a count that is not a number fails} -body {
    logic::reset_result [load reset_garbled.log] $logic::reset_bits
} -returnCodes error -result {the reset test printed a garbled reset_unknown_bits}

test reset_short {a test that checked fewer bits fails} -body {
    logic::reset_result [load reset_short.log] $logic::reset_bits
} -returnCodes error -result {the reset test checked 20 bits, not 60}

cleanupTests
