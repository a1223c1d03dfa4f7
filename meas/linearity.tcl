# =============================================================================
# linearity.tcl  --  endpoint DNL and INL of a code sweep
# =============================================================================

source [file join [file dirname [info script]] table.tcl]

namespace eval linearity {
    variable codes 128
    variable least_full_scale 2e-6
    variable nominal_full_scale 6.35e-6
    variable branches {a b c}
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
        if {[catch {expr {abs($current) < 1.0}} finite] || !$finite} {
            error "code $code reads '$current', not a current"
        }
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

# Rows of code and one current for each named branch, split into one sweep
# per branch
proc linearity::branches {rows names} {
    set sweeps [dict create]
    set column 1
    foreach branch $names {
        dict set sweeps $branch [linearity::currents [lmap row $rows {
            if {[llength $row] != [llength $names] + 1} {
                error "row '$row' does not hold a code and [llength $names] currents"
            }
            list [lindex $row 0] [lindex $row $column]
        }]]
        incr column
    }
    return $sweeps
}

# Errors of every branch, each against its own endpoint LSB, and the worst
# branch's figures with the name of that branch
proc linearity::judge {sweeps} {
    if {![dict size $sweeps]} {
        error "no branch to judge"
    }
    set result [dict create]
    foreach figure {dnl inl low_steps} {
        dict set result $figure -1.0
        dict set result ${figure}_branch {}
    }
    dict for {branch currents} $sweeps {
        set errors [linearity::errors $currents]
        set figures [dict create \
            dnl [expr {abs([linearity::worst [dict get $errors dnl]])}] \
            inl [expr {abs([linearity::worst [dict get $errors inl]])}] \
            low_steps [linearity::low_steps [dict get $errors dnl]]]
        dict for {figure value} $figures {
            dict set result ${figure}_$branch $value
            if {$value > [dict get $result $figure]} {
                dict set result $figure $value
                dict set result ${figure}_branch [string toupper $branch]
            }
        }
        dict set result lsb_$branch [dict get $errors lsb]
        dict set result unit_error_$branch [lindex [dict get $errors dnl] 0]
    }
    return $result
}

# Offset at code 0 and gain error of every branch, and the largest
# full-scale mismatch between two branches. The gain error takes the offset
# out: (I(127) - I(0)) against the nominal full scale. The branch match is
# |I_x(127) - I_y(127)| over the mean of the two.
proc linearity::accuracy {sweeps} {
    variable nominal_full_scale
    variable least_full_scale
    if {[dict size $sweeps] < 2} {
        error "branch match needs two branches or more, not [dict size $sweeps]"
    }
    set result [dict create]
    dict for {branch currents} $sweeps {
        set zero [lindex $currents 0]
        set full [lindex $currents end]
        if {$full - $zero < $least_full_scale} {
            error [format "branch %s: full scale %.3g A is under %.3g A, so the circuit is dead" \
                [string toupper $branch] [expr {$full - $zero}] $least_full_scale]
        }
        dict set result offset_$branch $zero
        dict set result gain_error_$branch [expr {($full - $zero) / $nominal_full_scale - 1.0}]
    }

    dict set result branch_match -1.0
    dict set result branch_match_pair {}
    set names [dict keys $sweeps]
    set count [llength $names]
    for {set i 0} {$i < $count - 1} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set first [lindex $names $i]
            set second [lindex $names $j]
            set full_first [lindex [dict get $sweeps $first] end]
            set full_second [lindex [dict get $sweeps $second] end]
            set match [expr {abs($full_first - $full_second) / (($full_first + $full_second) / 2.0)}]
            if {$match > [dict get $result branch_match]} {
                dict set result branch_match $match
                dict set result branch_match_pair [string toupper "$first-$second"]
            }
        }
    }
    return $result
}

proc linearity::main {} {
    variable branches
    set header [list code {*}[lmap branch $branches {string cat current_ $branch}]]
    set rows [table::read [file join [table::run_folder] codes.txt] $header]
    set sweeps [linearity::branches $rows $branches]
    set result [linearity::judge $sweeps]
    set accuracy [linearity::accuracy $sweeps]
    puts [format "dnl_lsb = %.4f" [dict get $result dnl]]
    puts [format "inl_lsb = %.4f" [dict get $result inl]]
    puts [format "low_step_error_lsb = %.4f" [dict get $result low_steps]]
    puts [format "worst branch: dnl %s, inl %s, low steps %s" [dict get $result dnl_branch] \
        [dict get $result inl_branch] [dict get $result low_steps_branch]]
    foreach branch $branches {
        puts [format "dnl_%s_lsb = %.4f" $branch [dict get $result dnl_$branch]]
        puts [format "inl_%s_lsb = %.4f" $branch [dict get $result inl_$branch]]
        puts [format "low_step_error_%s_lsb = %.4f" $branch [dict get $result low_steps_$branch]]
        puts [format "lsb_%s_na = %.3f" $branch [expr {[dict get $result lsb_$branch] * 1e9}]]
        puts [format "unit_error_%s_pct = %.3f" $branch [expr {[dict get $result unit_error_$branch] * 100}]]
    }

    foreach branch $branches {
        puts [format "offset_%s_na = %.3f" $branch [expr {[dict get $accuracy offset_$branch] * 1e9}]]
        puts [format "gain_error_%s_pct = %.3f" $branch [expr {[dict get $accuracy gain_error_$branch] * 100}]]
    }
    puts [format "branch_match_pct = %.4f" [expr {[dict get $accuracy branch_match] * 100}]]
    puts "branch match: worst pair [dict get $accuracy branch_match_pair]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    linearity::main
}
