# =============================================================================
# model_records.test  --  model records: inputs, tables and summary
# =============================================================================

package require tcltest 2
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas model_records.tcl]
set cases [file join $root tests cases model records]

proc near {a b} { expr {abs($a - $b) < 1e-9} }

# Rows of code, IOUTA, IOUTB and IOUTC: 50 nA steps, with chosen codes of
# each branch moved by a share of an LSB
proc sweep_rows {moves_a moves_b {moves_c {}}} {
    set rows {}
    for {set code 0} {$code < 128} {incr code} {
        set row [list $code]
        foreach moves [list $moves_a $moves_b $moves_c] {
            set current [expr {$code * 50e-9}]
            if {[dict exists $moves $code]} {
                set current [expr {$current + [dict get $moves $code] * 50e-9}]
            }
            lappend row $current
        }
        lappend rows $row
    }
    return $rows
}

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

test point_one {the run's one point with a card is found} -body {
    file tail [records::point [file join $cases one]]
} -result tt

test point_two {two points with cards fail} -body {
    records::point [file join $cases two]
} -returnCodes error -match glob -result {*holds 2 model runs with a fitted card, not one}

test point_none {a run that left no card fails} -body {
    records::point [file join $cases none]
} -returnCodes error -match glob -result {*holds 0 model runs with a fitted card, not one}

test figures_known {printed figures are read by name} -body {
    set figures [records::figures [file join $cases one spec model tt command.log]]
    list [dict get $figures trim_code] [dict get $figures fs_ua]
} -result {9 6.29584}

test figures_garbled {a figure that is not a number fails} -body {
    records::figures [file join $cases command_garbled.log]
} -returnCodes error -match glob -result {*trim_code = 'nine' is not a number}

test figures_short {a log without the trim code fails} -body {
    records::figures [file join $cases command_short.log]
} -returnCodes error -match glob -result {*holds no trim_code}

test figures_missing {a missing log fails} -body {
    records::figures [file join $cases absent.log]
} -returnCodes error -match glob -result {no figures at*}

test supply_known {the corner's supply comes from its header} -body {
    records::supply [file join $cases one spec model tt header.spice]
} -result 1.2

test supply_missing {a header without a supply fails} -body {
    records::supply [file join $cases header_no_supply.spice]
} -returnCodes error -match glob -result {*sets no supply}

test card_other {a card of another name fails} -body {
    records::card [file join $cases card_other.spice]
} -returnCodes error -match glob -result {*holds no card of dac_fit}

# -----------------------------------------------------------------------------
# Table and summary
# -----------------------------------------------------------------------------

test table_ideal {an ideal sweep: 128 rows and a header, full scale, no error} -body {
    set table [records::table [sweep_rows {} {}]]
    set summary [dict get $table summary]
    list [llength [dict get $table lines]] [near [dict get $summary fs_a] 6.35e-6] \
        [near [dict get $summary fs_c] 6.35e-6] [near [dict get $summary dnl_a] 0] \
        [near [dict get $summary inl_b] 0] [near [dict get $summary inl_c] 0]
} -result {129 1 1 1 1 1}

test table_branch_a {a step error on branch A stays on branch A} -body {
    set summary [dict get [records::table [sweep_rows {64 0.5 65 0.3} {}]] summary]
    list [format %.4f [dict get $summary dnl_a]] [format %.4f [dict get $summary inl_a]] \
        [near [dict get $summary dnl_b] 0] [near [dict get $summary dnl_c] 0]
} -result {0.5000 0.5000 1 1}

test table_branch_b {the same error on branch B, with the opposite sign} -body {
    set summary [dict get [records::table [sweep_rows {} {64 -0.5 65 -0.3}]] summary]
    list [near [dict get $summary dnl_a] 0] [format %.4f [dict get $summary dnl_b]] \
        [format %.4f [dict get $summary inl_b]] [near [dict get $summary inl_c] 0]
} -result {1 -0.5000 -0.5000 1}

test table_branch_c {an error on branch C stays on branch C} -body {
    set summary [dict get [records::table [sweep_rows {} {} {32 0.4 33 -0.2}]] summary]
    list [near [dict get $summary dnl_a] 0] [near [dict get $summary inl_b] 0] \
        [format %.4f [dict get $summary dnl_c]] [format %.4f [dict get $summary inl_c]]
} -result {1 1 -0.6000 0.4000}

test table_row {a row holds the three currents in uA and each branch's errors} -body {
    lindex [dict get [records::table [sweep_rows {64 0.5} {64 -0.25} {64 0.125}]] lines] 65
} -result {  64    3.22500    3.18750    3.20625   0.5000   0.5000  -0.2500  -0.2500   0.1250   0.1250}

test table_header {the header names every branch's columns} -body {
    lindex [dict get [records::table [sweep_rows {} {}]] lines] 0
} -result {code   iouta_ua   ioutb_ua   ioutc_ua    dnl_a    inl_a    dnl_b    inl_b    dnl_c    inl_c}

test table_short {a sweep with a missing code fails} -body {
    records::table [lrange [sweep_rows {} {}] 0 126]
} -returnCodes error -match glob -result {codes 127 are missing}

test table_dead {a dead model fails} -body {
    records::table [lmap row [sweep_rows {} {}] {list [lindex $row 0] 0 0 0}]
} -returnCodes error -match glob -result {*so the circuit is dead}

test table_dead_c {a dead branch C fails} -body {
    records::table [lmap row [sweep_rows {} {}] {lreplace $row 3 3 0}]
} -returnCodes error -match glob -result {*so the circuit is dead}

test summary_rows {a run's row and a failed run's row and reason} -body {
    set good [dict create corner tt temp 27 run r/model-tt-27 figures {trim_code 9} \
        summary {fs_a 6.35e-6 fs_b 6.3e-6 fs_c 6.32e-6 dnl_a 0.25 dnl_b -0.125 dnl_c 0.0625
                 inl_a -0.5 inl_b 0.375 inl_c -0.25}]
    set bad [dict create corner fast temp -20 run r/model-fast--20 failure "no card"]
    set lines [records::summary [list $good $bad]]
    list [lindex $lines 6] [lindex $lines 9] [lindex $lines 10] [lindex $lines end]
} -result {{Corner Temp Trim FS A   FS B   FS C   DNL A  DNL B  DNL C  INL A  INL B  INL C} {tt       27    9  6.350  6.300  6.320  0.250 -0.125  0.062 -0.500  0.375 -0.250} {fast    -20    - failed      -      -      -      -      -      -      -      -} {- r/model-fast--20: no card}}

test summary_negative_zero {a value that rounds to zero prints without a sign} -body {
    set entry [dict create corner tt temp 27 run r/model-tt-27 figures {trim_code 9} \
        summary {fs_a 6.35e-6 fs_b 6.35e-6 fs_c 6.35e-6 dnl_a -0.0002 dnl_b 0.0004 dnl_c -0.0001
                 inl_a -0.0006 inl_b 0 inl_c -0.0004}]
    lindex [records::summary [list $entry]] 9
} -result {tt       27    9  6.350  6.350  6.350  0.000  0.000  0.000 -0.001  0.000  0.000}

cleanupTests
