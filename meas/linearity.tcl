# =============================================================================
# linearity.tcl  --  endpoint DNL and INL of a code sweep
# =============================================================================

source [file join [file dirname [info script]] table.tcl]

namespace eval linearity {
    variable codes 128
    variable least_full_scale 2e-6
}

# Currents indexed by code, from rows of code and current
proc linearity::currents {rows} {
    variable codes
    set currents [lrepeat $codes {}]
    foreach row $rows {
        lassign $row code current
        if {$code != int($code) || $code < 0 || $code >= $codes} {
            error "code $code is out of range"
        }
        set code [expr {int($code)}]
        if {[lindex $currents $code] ne {}} {
            error "code $code appears twice"
        }
        lset currents $code $current
    }
    set missing [lsearch -all -exact $currents {}]
    if {[llength $missing]} {
        error "codes [lrange $missing 0 4] are missing"
    }
    return $currents
}

# Per-code DNL and INL against the line through codes 0 and 127
proc linearity::errors {currents} {
    variable least_full_scale
    set last [expr {[llength $currents] - 1}]
    set zero [lindex $currents 0]
    set full [lindex $currents end]
    if {$full - $zero < $least_full_scale} {
        error [format "full scale %.3g A is under %.3g A, so the circuit is dead" \
            [expr {$full - $zero}] $least_full_scale]
    }
    set lsb [expr {($full - $zero) / $last}]

    set dnl {}
    set inl {}
    for {set code 1} {$code <= $last} {incr code} {
        set step [expr {[lindex $currents $code] - [lindex $currents $code-1]}]
        lappend dnl [expr {$step / $lsb - 1.0}]
        lappend inl [expr {([lindex $currents $code] - $zero) / $lsb - $code}]
    }
    return [dict create lsb $lsb dnl $dnl inl $inl]
}

proc linearity::worst {values} {
    set worst 0.0
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Worst step among the lowest codes, where mirror leakage would show first
proc linearity::low_steps {dnl {count 3}} {
    return [expr {abs([linearity::worst [lrange $dnl 0 $count-1]])}]
}

proc linearity::main {} {
    set rows [table::read [file join [table::run_folder] codes.txt] {code current}]
    set errors [linearity::errors [linearity::currents $rows]]
    puts [format "dnl_lsb = %.4f" [expr {abs([linearity::worst [dict get $errors dnl]])}]]
    puts [format "inl_lsb = %.4f" [expr {abs([linearity::worst [dict get $errors inl]])}]]
    puts [format "lsb_na = %.3f" [expr {[dict get $errors lsb] * 1e9}]]
    puts [format "unit_error_pct = %.3f" [expr {[lindex [dict get $errors dnl] 0] * 100}]]
    puts [format "low_step_error_lsb = %.4f" [linearity::low_steps [dict get $errors dnl]]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    linearity::main
}
