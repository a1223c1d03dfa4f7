# =============================================================================
# array.tcl  --  binary-code DNL from the seven bit currents
# =============================================================================

source [file join [file dirname [info script]] table.tcl]

namespace eval array {
    variable bits 7
    variable least_full_scale 2e-6
}

# Bit currents indexed by bit, from rows of bit and current
proc array::bit_currents {rows} {
    variable bits
    set currents [lrepeat $bits {}]
    foreach row $rows {
        lassign $row bit current
        if {$bit != int($bit) || $bit < 0 || $bit >= $bits} {
            error "bit $bit is out of range"
        }
        set bit [expr {int($bit)}]
        if {[lindex $currents $bit] ne {}} {
            error "bit $bit appears twice"
        }
        lset currents $bit $current
    }
    set missing [lsearch -all -exact $currents {}]
    if {[llength $missing]} {
        error "bits $missing are missing"
    }
    return $currents
}

# Current of every code as the sum of its set bits
proc array::code_currents {bit_currents} {
    set last [expr {(1 << [llength $bit_currents]) - 1}]
    set currents {}
    for {set code 0} {$code <= $last} {incr code} {
        set sum 0.0
        set bit 0
        foreach current $bit_currents {
            if {($code >> $bit) & 1} {
                set sum [expr {$sum + $current}]
            }
            incr bit
        }
        lappend currents $sum
    }
    return $currents
}

# DNL of each code step against the mean LSB, as signed values
proc array::dnl {bit_currents} {
    variable least_full_scale
    set currents [array::code_currents $bit_currents]
    set full [lindex $currents end]
    if {$full < $least_full_scale} {
        error [format "bit currents sum to %.3g A, under %.3g A, so the array is dead" \
            $full $least_full_scale]
    }
    set lsb [expr {$full / ([llength $currents] - 1)}]
    set dnl {}
    for {set code 1} {$code < [llength $currents]} {incr code} {
        set step [expr {[lindex $currents $code] - [lindex $currents $code-1]}]
        lappend dnl [expr {$step / $lsb - 1.0}]
    }
    return $dnl
}

proc array::worst {values} {
    set worst 0.0
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

proc array::main {} {
    set rows [table::read [file join [table::run_folder] bits.txt] {bit current}]
    set currents [array::bit_currents $rows]
    puts [format "dnl_lsb = %.4f" [expr {abs([array::worst [array::dnl $currents]])}]]
    puts [format "full_scale_ua = %.4f" [expr {[lindex [array::code_currents $currents] end] * 1e6}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    array::main
}
