# =============================================================================
# noise.test  --  block and rhigh shares of the output noise
# =============================================================================

package require tcltest 2
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas noise.tcl]
set cases [file join $root tests cases noise]

proc judged {name} {
    noise::judge [noise::read [file join $::cases $name.txt]]
}

proc near {a b} { expr {abs($a - $b) < 1e-9 * max(1.0, abs($b))} }

# Known answers: sources of 3 and 4 nA add in squares to the 5 nA total
test rhigh_share {a 4 nA rhigh source of a 5 nA total is 64% of the power} -body {
    set result [judged reference_rhigh]
    list [near [dict get $result rhigh] 4e-9] [near [dict get $result rhigh_share] 0.64] \
        [dict get $result rhigh_devices] [dict get $result rhigh_thermal] \
        [near [dict get $result share_reference] 1.0] [near [dict get $result share_output_mirror] 0.0]
} -result {1 1 1 1 1 1}

test mirror_high {the mirror's 4 nA and the reference's 3 nA give 64% and 36%} -body {
    set result [judged mirror_high]
    list [near [dict get $result share_output_mirror] 0.64] [near [dict get $result share_reference] 0.36] \
        [near [dict get $result rhigh_share] 0.36]
} -result {1 1 1}

test mirror_low {the same values the other way round give 36% and 64%} -body {
    set result [judged mirror_low]
    list [near [dict get $result share_output_mirror] 0.36] [near [dict get $result share_reference] 0.64] \
        [near [dict get $result rhigh_share] 0.64]
} -result {1 1 1}

test silent_rhigh {an rhigh resistor with no thermal noise is counted as silent} -body {
    set result [judged silent_rhigh]
    list [dict get $result rhigh_devices] [dict get $result rhigh_thermal] [near [dict get $result rhigh_share] 0.0] \
        [near [dict get $result share_dac_array] 1.0]
} -result {1 0 1 1}

test device_lines_left_out {the device lines above the sources are not counted} -body {
    set sources [noise::sources [noise::read [file join $cases reference_rhigh.txt]]]
    lsort [dict keys $sources]
} -result {onoise_total_n.xdut.xcore.xreference.xmn1.nsg13_lv_nmos_flicker onoise_total_n.xdut.xcore.xreference.xmn1.nsg13_lv_nmos_idid {onoise_total_n.xdut.xcore.xreference.xr1.nr1_body 1/f noise} {onoise_total_n.xdut.xcore.xreference.xr1.nr1_body thermal noise} {onoise_total_n.xdut.xcore.xreference.xr1.nr1_end 1 parasitic shot noise}}

# Faulty input
test no_rhigh {a listing without rhigh cannot show that rhigh makes noise} -body {
    judged no_rhigh
} -returnCodes error -match glob -result {*no rhigh resistor*}

test incomplete {sources that do not add up to the total fail} -body {
    judged incomplete
} -returnCodes error -match glob -result {*incomplete*}

test garbled {a value that is not a level fails} -body {
    judged garbled
} -returnCodes error -match glob -result {*not a noise level*}

test no_total {a listing without onoise_total fails} -body {
    judged no_total
} -returnCodes error -match glob -result {*no onoise_total*}

test zero_total {an analysis that gave no noise at all fails} -body {
    judged zero_total
} -returnCodes error -match glob -result {*gave nothing*}

test missing {a missing listing fails} -body {
    judged absent
} -returnCodes error -match glob -result {*no noise listing*}

cleanupTests
