# =============================================================================
# model.test  --  model parameters, figures, decks and logs of the model bench
# =============================================================================

package require tcltest 2
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas model.tcl]
set cases [file join $root tests cases model]

proc near {a b {tolerance 1e-9}} { expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-30)} }

# Mirror rows for a branch ratio of G (1 + g (V - 0.6)) on branches A, B and
# C, with pins 6 mV under the receiver as on a 1 kohm load
proc mirror_rows {gains slopes {sum 6.3e-6}} {
    set rows {}
    foreach load {0.6 0.3 0.9} {
        set voltage [expr {$load - 0.006}]
        set row [list $load]
        foreach gain $gains slope $slopes {
            lappend row $voltage [expr {$sum * $gain * (1 + $slope * ($voltage - 0.6))}]
        }
        lappend rows [concat $row $sum]
    }
    return $rows
}

proc circuit_rows {full half_low half_high zero {trims {9 9 9 9}}} {
    set rows {}
    foreach code {127 63 64 0} current [list $full $half_low $half_high $zero] trim $trims {
        lappend rows [list $trim $code $current]
    }
    return $rows
}

proc binary_bits {} {
    set rows {}
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend rows [list $bit [expr {(1 << $bit) * 50e-9}]]
    }
    return $rows
}

proc lines_of {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

# -----------------------------------------------------------------------------
# Output mirror
# -----------------------------------------------------------------------------

test mirror_known {gains at 0.6 V and the mean slope of the three branches} -body {
    set mirror [model::mirror [mirror_rows {1.01 0.99 1.02} {0.02 0.04 0.03}]]
    list [near [dict get $mirror gain_a] 1.01] [near [dict get $mirror gain_b] 0.99] \
        [near [dict get $mirror gain_c] 1.02] [near [dict get $mirror g_rel] 0.03]
} -result {1 1 1 1}

test mirror_half {an input stack at twice the width gives half} -body {
    set mirror [model::mirror [mirror_rows {0.5 0.5 0.5} {0.02 0.02 0.02}]]
    list [near [dict get $mirror gain_a] 0.5] [near [dict get $mirror gain_c] 0.5] \
        [near [dict get $mirror g_rel] 0.02]
} -result {1 1 1}

test mirror_falling {a current that falls with the pin voltage gives a negative slope} -body {
    set mirror [model::mirror [mirror_rows {1.0 1.0 1.0} {-0.05 -0.03 -0.04}]]
    near [dict get $mirror g_rel] -0.04
} -result 1

test mirror_branch_c {branch C's gain comes from its own columns} -body {
    set mirror [model::mirror [mirror_rows {1.0 1.0 0.97} {0.0 0.0 0.06}]]
    list [near [dict get $mirror gain_a] 1.0] [near [dict get $mirror gain_c] 0.97] \
        [near [dict get $mirror g_rel] 0.02]
} -result {1 1 1}

test mirror_order {the rows may come in any order} -body {
    set rows [mirror_rows {1.01 0.99 1.02} {0.02 0.04 0.03}]
    set mirror [model::mirror [lreverse $rows]]
    list [near [dict get $mirror gain_a] 1.01] [near [dict get $mirror gain_b] 0.99] \
        [near [dict get $mirror gain_c] 1.02]
} -result {1 1 1}

test mirror_missing_level {a missing receiver level fails} -body {
    model::mirror [lrange [mirror_rows {1 1 1} {0 0 0}] 0 1]
} -returnCodes error -result {receiver level 0.9 is missing}

test mirror_repeated_level {a level given twice fails} -body {
    set rows [mirror_rows {1 1 1} {0 0 0}]
    model::mirror [lreplace $rows 2 2 [lindex $rows 1]]
} -returnCodes error -result {receiver level 0.3 appears twice}

test mirror_unknown_level {an unknown level fails} -body {
    set rows [mirror_rows {1 1 1} {0 0 0}]
    model::mirror [lreplace $rows 2 2 [lreplace [lindex $rows 2] 0 0 0.8]]
} -returnCodes error -result {receiver level 0.8 is not one of 0.6 0.3 0.9}

test mirror_two_branches {rows of two branches fail} -body {
    model::mirror [mirror_rows {1 1} {0 0}]
} -returnCodes error -result {receiver level 0.6 has 6 values, not 8}

test mirror_dead_sum {a dead array fails} -body {
    model::mirror [mirror_rows {1 1 1} {0 0 0} 1e-6]
} -returnCodes error -match glob -result {SUM carries 1e-06 A*so the block is dead}

test mirror_dead_branch {a dead branch fails} -body {
    model::mirror [mirror_rows {1 0.2 1} {0 0 0}]
} -returnCodes error -match glob -result {branch B carries*so the block is dead}

test mirror_dead_branch_c {a dead branch C fails} -body {
    model::mirror [mirror_rows {1 1 0.2} {0 0 0}]
} -returnCodes error -match glob -result {branch C carries*so the block is dead}

test mirror_stuck_pin {a pin that does not follow its receiver fails} -body {
    set rows {}
    foreach load {0.6 0.3 0.9} {
        set voltage [expr {$load - 0.006}]
        lappend rows [list $load $voltage 6.3e-6 $voltage 6.3e-6 0.59 6.3e-6 6.3e-6]
    }
    model::mirror $rows
} -returnCodes error -match glob -result {branch c moved only from 0.590 to 0.590 V}

test mirror_short_table {a table with a missing column fails} -body {
    table::read [file join $cases mirror_short.txt] $model::mirror_columns
} -returnCodes error -match glob -result {*has 7 fields, not 8}

# -----------------------------------------------------------------------------
# Whole circuit and model readings
# -----------------------------------------------------------------------------

test circuit_known {trim code and currents by code} -body {
    set circuit [model::circuit [circuit_rows 6.35e-6 3.15e-6 3.2e-6 1e-9]]
    list [dict get $circuit trim] [dict get $circuit currents 64]
} -result {9 3.2e-6}

test circuit_missing_code {a missing code fails} -body {
    model::circuit [lrange [circuit_rows 6.35e-6 3.15e-6 3.2e-6 0] 0 2]
} -returnCodes error -result {code 0 is missing}

test circuit_repeated_code {a code given twice fails} -body {
    set rows [circuit_rows 6.35e-6 3.15e-6 3.2e-6 0]
    model::circuit [lreplace $rows 2 2 [lindex $rows 1]]
} -returnCodes error -result {code 63 appears twice}

test circuit_two_trims {rows with different trim codes fail} -body {
    model::circuit [circuit_rows 6.35e-6 3.15e-6 3.2e-6 0 {9 9 10 9}]
} -returnCodes error -match glob -result {trim codes 9 10 are not one code*}

test circuit_trim_range {a trim code out of range fails} -body {
    model::circuit [circuit_rows 6.35e-6 3.15e-6 3.2e-6 0 {16 16 16 16}]
} -returnCodes error -match glob -result {trim codes 16 are not one code*}

test circuit_dead {full scale under 2 uA fails} -body {
    model::circuit [circuit_rows 1.9e-6 0.9e-6 1e-6 0]
} -returnCodes error -match glob -result {*so the circuit is dead}

test circuit_garbled {a garbled reading fails} -body {
    table::read [file join $cases circuit_garbled.txt] {trim_code code current}
} -returnCodes error -match glob -result {*'abc' is not a number}

test readings_missing {a model run without code 127 fails} -body {
    model::readings {{63 3.15e-6} {64 3.2e-6} {0 0}}
} -returnCodes error -result {code 127 is missing}

test bits_dead {bit currents that sum under 2 uA fail} -body {
    model::bits [lmap row [binary_bits] {list [lindex $row 0] [expr {[lindex $row 1] / 10}]}]
} -returnCodes error -match glob -result {*so the array is dead}

test bits_missing {a missing bit fails} -body {
    model::bits [lrange [binary_bits] 0 5]
} -returnCodes error -result {bits 6 are missing}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

test compare_known {one percent high at full scale, half an LSB at 63 and 64} -body {
    set circuit {127 6.35e-6 63 3.15e-6 64 3.2e-6 0 0}
    set model {127 6.4135e-6 63 3.175e-6 64 3.175e-6 0 0}
    set comparison [model::compare $circuit $model]
    list [near [dict get $comparison fs_error_pct] 1.0] [near [dict get $comparison error_63] 0.5] \
        [near [dict get $comparison error_64] -0.5]
} -result {1 1 1}

test compare_low_model {a model under the circuit gives the same full-scale error} -body {
    set comparison [model::compare {127 6.35e-6 63 3.15e-6 64 3.2e-6 0 0} {127 6.2865e-6 63 3.15e-6 64 3.2e-6 0 0}]
    near [dict get $comparison fs_error_pct] 1.0
} -result 1

test compare_endpoint_lsb {the LSB runs from code 0, not from zero current} -body {
    set comparison [model::compare {127 6.36e-6 63 3.15e-6 64 3.2e-6 0 0.01e-6} {127 6.36e-6 63 3.2e-6 64 3.2e-6 0 0}]
    near [dict get $comparison error_63] 1.0
} -result 1

test compare_dead_model {a model that gives under 2 uA fails} -body {
    model::compare {127 6.35e-6 63 3.15e-6 64 3.2e-6 0 0} {127 1e-6 63 0.5e-6 64 0.5e-6 0 0}
} -returnCodes error -match glob -result {the model gives*}

test gain_error_any_branch {the worst branch wins in any place and either sign} -body {
    list [near [model::gain_error {0.97 1.01 1.0}] 3.0] [near [model::gain_error {1.01 0.97 1.0}] 3.0] \
        [near [model::gain_error {1.0 1.01 0.97}] 3.0] [near [model::gain_error {1.02 0.99 1.0}] 2.0] \
        [near [model::gain_error {0.99 1.0 1.02}] 2.0] [near [model::gain_error {0.5 0.5 0.5}] 50.0]
} -result {1 1 1 1 1 1}

test gain_error_none {no gain fails} -body {
    model::gain_error {}
} -returnCodes error -result {no branch gain}

test card_known {the card holds every parameter} -body {
    model::card {5e-8 1e-7 2e-7 4e-7 8e-7 1.6e-6 3.2e-6} {gain_a 1.01 gain_b 0.99 gain_c 1.02 g_rel 0.03}
} -result {.model dac_fit argbiasdac_model i0=5.000000e-08 i1=1.000000e-07 i2=2.000000e-07 i3=4.000000e-07 i4=8.000000e-07 i5=1.600000e-06 i6=3.200000e-06 gain_a=1.0100000 gain_b=0.9900000 gain_c=1.0200000 g_rel=0.0300000}

test card_short {six bit currents fail} -body {
    model::card {5e-8 1e-7 2e-7 4e-7 8e-7 1.6e-6} {gain_a 1 gain_b 1 gain_c 1 g_rel 0}
} -returnCodes error -result {6 bit currents, not 7}

test card_no_gain_c {a mirror without branch C fails} -body {
    model::card {5e-8 1e-7 2e-7 4e-7 8e-7 1.6e-6 3.2e-6} {gain_a 1 gain_b 1 g_rel 0}
} -returnCodes error -match glob -result {*gain_c*}

test with_card {the deck's empty card is replaced} -body {
    model::with_card {{* title} {ndut a b dac_fit} {.model dac_fit argbiasdac_model} .end} {.model dac_fit argbiasdac_model i0=1}
} -result {{* title} {ndut a b dac_fit} {.model dac_fit argbiasdac_model i0=1} .end}

test with_card_missing {a deck without the card fails} -body {
    model::with_card {{* title} .end} {.model dac_fit argbiasdac_model}
} -returnCodes error -result {the deck holds 0 cards of dac_fit, not one}

test report_names {every figure is printed under its name} -body {
    set lines [model::report 9 {127 6.35e-6 63 3.15e-6 64 3.2e-6 0 0} {5e-8 1e-7 2e-7 4e-7 8e-7 1.6e-6 3.2e-6} \
        {gain_a 1.01 gain_b 0.98 gain_c 0.96 g_rel 0.03} {fs_error_pct 0.5 error_63 0.25 error_64 -0.25}]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 4] [lindex $lines 6] [lindex $lines 14] \
        [lindex $lines end-1] [lindex $lines end]
} -result {{fs_error_pct = 0.5000} {gain_error_pct = 4.0000} {gain_c = 0.960000} {i0_na = 50.00000} {error_64_lsb = -0.2500} {trim_code = 9} {fs_ua = 6.35000}}

# -----------------------------------------------------------------------------
# Decks and logs
# -----------------------------------------------------------------------------

test flatten_nested {includes beside the deck are read in, others kept} -body {
    set lines [lsearch -all -inline -not -exact [model::flatten [file join $cases decks top.sp] /project] {}]
    list [lindex $lines 1] [lindex $lines 2] [lindex $lines 3] [lindex $lines 4] [lindex $lines 5] [lindex $lines 8]
} -result {{* part} {* inner} {.model dac_fit argbiasdac_model} {v1 a 0 {vdd}} {.include "/abs/elsewhere/cells.spice"} {shell tclsh /project/bench/resume_state.tcl run.sp}}

test flatten_loop {a deck that includes itself fails} -body {
    model::flatten [file join $cases decks loop.sp] /project
} -returnCodes error -match glob -result {*includes nest deeper than 8}

test flatten_missing {a missing deck fails} -body {
    model::flatten [file join $cases decks absent.sp] /project
} -returnCodes error -match glob -result {no deck at*}

test deck_frame {title first, header and cells next, extra lines before one .end} -body {
    set lines [split [string trim [model::deck [file join $cases decks top.sp] /project {/h/header.spice /h/cells.spice} {{.param trim_code=9}}]] "\n"]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [lindex $lines end-1] [lindex $lines end] [llength [lsearch -all $lines .end]]
} -result {{* model test deck} {.include "/h/header.spice"} {.include "/h/cells.spice"} {.param trim_code=9} .end 1}

test log_clean {a clean log passes} -body {
    model::check_log [file join $cases clean.log]
} -result {}

test log_timestep {a stopped transient fails} -body {
    model::check_log [file join $cases timestep.log]
} -returnCodes error -match glob -result {*Timestep too small*}

test log_failed_measure {a failed measure fails} -body {
    model::check_log [file join $cases failed_measure.log]
} -returnCodes error -match glob -result {*failed!}

test log_no_model {a deck whose model was not loaded fails} -body {
    model::check_log [file join $cases no_model.log]
} -returnCodes error -match glob -result {*Error on line 29*}

test log_no_analysis {a log with no analysis fails} -body {
    model::check_log [file join $cases no_analysis.log]
} -returnCodes error -match glob -result {*ran no analysis}

test temperature_known {the last analysis at the corner's temperature passes} -body {
    model::check_temperature [file join $cases clean.log] 27
} -result {}

test temperature_trim_only {a run whose last analysis is the trim search's fails} -body {
    model::check_temperature [file join $cases clean.log] 85
} -returnCodes error -match glob -result {*ran at 27 C, not 85 C}

test temperature_last {the last of several analyses counts} -body {
    model::check_temperature [file join $cases two_temperatures.log] -20
} -result {}

test restart_near {a restart within 0.1 LSB passes} -body {
    format %.3f [model::restart {{6.35e-6 6.352e-6}}]
} -result 0.040

test restart_far {a restart 0.2 LSB away fails, either way} -body {
    list [catch {model::restart {{6.35e-6 6.36e-6}}}] [catch {model::restart {{6.36e-6 6.35e-6}}}]
} -result {1 1}

test restart_rows {two restart readings fail} -body {
    model::restart {{6.35e-6 6.35e-6} {6.35e-6 6.35e-6}}
} -returnCodes error -result {2 restart readings, not one}

test log_missing {a missing log fails} -body {
    model::check_log [file join $cases absent.log]
} -returnCodes error -match glob -result {no log at*}

test bench_without_folder {the bench fails outside a sign-off run} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set code [catch {exec tclsh [file join $root bench model.tcl] 2>@1} message]
    array set ::env $saved
    list $code [string match {*SIGNOFF_DIR is not set*} $message]
} -result {1 1}

cleanupTests
