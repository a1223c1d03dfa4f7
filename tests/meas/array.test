# =============================================================================
# array.test  --  binary-code DNL from bit currents
# =============================================================================

package require tcltest 2
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests scratch.tcl]
scratch::open
source [file join $root meas array.tcl]
set cases [file join $root tests cases]

# Binary bit currents of 50 nA units, with chosen bits moved by units
proc bits {moves} {
    set currents {}
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend currents [expr {(1 << $bit) * 50e-9}]
    }
    dict for {bit units} $moves {
        lset currents $bit [expr {[lindex $currents $bit] + $units * 50e-9}]
    }
    return $currents
}

proc near {a b} { expr {abs($a - $b) < 1e-6} }

proc run_folder_with {body} {
    set folder [makeDirectory array_run]
    set ::env(SIGNOFF_DIR) $folder
    set stream [open [file join $folder bits.txt] w]
    puts -nonewline $stream $body
    close $stream
    set output [exec tclsh [file join $::root meas array.tcl] 2>@1]
    removeDirectory array_run
    return $output
}

# Known answers
test ideal {binary bits have no DNL} -body {
    near [array::worst [array::dnl [bits {}]]] 0
} -result 1

test major_carry_high {bit 6 half a unit high: the 63 to 64 step is 1.5 units} -body {
    set dnl [array::dnl [bits {6 0.5}]]
    set lsb [expr {127.5 / 127}]
    list [near [lindex $dnl 63] [expr {1.5 / $lsb - 1}]] \
        [near [array::worst $dnl] [expr {1.5 / $lsb - 1}]]
} -result {1 1}

test major_carry_low {bit 6 half a unit low gives the opposite sign} -body {
    set dnl [array::dnl [bits {6 -0.5}]]
    set lsb [expr {126.5 / 127}]
    near [array::worst $dnl] [expr {0.5 / $lsb - 1}]
} -result 1

test bit_zero_double {bit 0 at twice its weight} -body {
    set dnl [array::dnl [bits {0 1}]]
    set lsb [expr {128.0 / 127}]
    list [near [lindex $dnl 0] [expr {2 / $lsb - 1}]] [near [lindex $dnl 1] -1]
} -result {1 1}

# The worst is the largest magnitude, whichever sign and order it comes in
test worst_either_order {the larger magnitude wins in both orders} -body {
    list [array::worst {0.2 -0.6 0.4}] [array::worst {-0.2 0.6 -0.4}] [array::worst {0.6 -0.2}]
} -result {-0.6 0.6 0.6}

test code_sum {code 5 is bits 0 and 2} -body {
    near [lindex [array::code_currents {1 2 4 8 16 32 64}] 5] 5
} -result 1

# Faults in the input
test dead_array {bit currents under 2 uA in all fail} -body {
    array::dnl [lmap current [bits {}] {expr {$current / 10}}]
} -returnCodes error -match glob -result {*so the array is dead}

test missing_bit {a missing bit fails} -body {
    array::bit_currents {{0 5e-8} {1 1e-7} {2 2e-7} {3 4e-7} {4 8e-7} {5 1.6e-6}}
} -returnCodes error -match glob -result {bits 6 are missing}

test repeated_bit {a bit given twice fails} -body {
    array::bit_currents {{0 5e-8} {0 5e-8} {1 1e-7} {2 2e-7} {3 4e-7} {4 8e-7} {5 1.6e-6} {6 3.2e-6}}
} -returnCodes error -match glob -result {bit 0 appears twice}

test bit_out_of_range {bit 7 fails} -body {
    array::bit_currents {{7 5e-8}}
} -returnCodes error -match glob -result {bit 7 is out of range}

test whole_script {the script prints the figure from a run folder} -body {
    run_folder_with "bit current\n0 5e-8\n1 1e-7\n2 2e-7\n3 4e-7\n4 8e-7\n5 1.6e-6\n6 3.225e-6\n"
} -match glob -result {dnl_lsb = 0.4941*full_scale_ua = 6.3750}

test garbled_table {a garbled table fails} -body {
    run_folder_with "bit current\n0 5e-8\n1 abc\n"
} -returnCodes error -match glob -result {*is not a number*}

test missing_table {no table fails} -body {
    set ::env(SIGNOFF_DIR) [makeDirectory empty_run]
    exec tclsh [file join $::root meas array.tcl]
} -returnCodes error -match glob -result {*no table at*}

cleanupTests
scratch::close
