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

# Rows of code, current_a and current_b split into one sweep per branch
proc linearity::branches {rows} {
    set sweeps [dict create]
    foreach {branch column} {a 1 b 2} {
        dict set sweeps $branch [linearity::currents [lmap row $rows {
            list [lindex $row 0] [lindex $row $column]
        }]]
    }
    return $sweeps
}

# Errors of both branches, each against its own endpoint LSB, and the worse
# branch's figures
proc linearity::judge {sweeps} {
    set result [dict create]
    set dnl 0.0
    set inl 0.0
    set low 0.0
    foreach branch {a b} {
        set errors [linearity::errors [dict get $sweeps $branch]]
        set branch_dnl [expr {abs([linearity::worst [dict get $errors dnl]])}]
        set branch_inl [expr {abs([linearity::worst [dict get $errors inl]])}]
        set branch_low [linearity::low_steps [dict get $errors dnl]]
        dict set result dnl_$branch $branch_dnl
        dict set result inl_$branch $branch_inl
        dict set result lsb_$branch [dict get $errors lsb]
        dict set result unit_error_$branch [lindex [dict get $errors dnl] 0]
        set dnl [expr {max($dnl, $branch_dnl)}]
        set inl [expr {max($inl, $branch_inl)}]
        set low [expr {max($low, $branch_low)}]
    }
    dict set result dnl $dnl
    dict set result inl $inl
    dict set result low_steps $low
    return $result
}

proc linearity::main {} {
    set rows [table::read [file join [table::run_folder] codes.txt] {code current_a current_b}]
    set result [linearity::judge [linearity::branches $rows]]
    puts [format "dnl_lsb = %.4f" [dict get $result dnl]]
    puts [format "inl_lsb = %.4f" [dict get $result inl]]
    puts [format "low_step_error_lsb = %.4f" [dict get $result low_steps]]
    foreach branch {a b} {
        puts [format "dnl_%s_lsb = %.4f" $branch [dict get $result dnl_$branch]]
        puts [format "inl_%s_lsb = %.4f" $branch [dict get $result inl_$branch]]
        puts [format "lsb_%s_na = %.3f" $branch [expr {[dict get $result lsb_$branch] * 1e9}]]
        puts [format "unit_error_%s_pct = %.3f" $branch [expr {[dict get $result unit_error_$branch] * 100}]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    linearity::main
}
