# =============================================================================
# top.tcl  --  pad readings of a walk against the expected codes
# =============================================================================

source [file join [file dirname [info script]] table.tcl]

namespace eval top {
    variable branches   {A B C}
    variable walk_codes {0 1 2 4 8 16 32 64 127}
    variable full_scale_range {2e-6 12e-6}
}

# Branch and code of each state of a walk, A, then B, then C
proc top::walk {} {
    variable branches
    variable walk_codes
    set states {}
    foreach branch $branches {
        foreach code $walk_codes {
            lappend states [list $branch $code]
        }
    }
    return $states
}

# One reading for each state of the walk and one after the last edge, each
# numbered in turn
proc top::check_order {rows} {
    set count [expr {[llength [top::walk]] + 1}]
    if {[llength $rows] != $count} {
        error "[llength $rows] readings, not $count"
    }
    set position 0
    foreach row $rows {
        if {[lindex $row 0] != $position} {
            error "reading [lindex $row 0] is out of order, state $position was expected"
        }
        incr position
    }
}

# Readings come as rows of state, pad current and done level (0 to 1), one
# for each state and one more after the last edge, where done must be set and
# the last state must hold. Every branch is judged against branch A's full
# scale, so a branch with the wrong gain shows up as code errors. The worst
# error of any state is returned in LSB as well.
proc top::judge {rows} {
    variable branches
    variable full_scale_range
    top::check_order $rows
    set states [top::walk]

    set current [dict create]
    set done_faults 0
    set position 0
    foreach row $rows {
        lassign $row -> reading done
        if {$position < [llength $states]} {
            dict set current [lindex $states $position] $reading
            set held $reading
            if {$done > 0.5} {
                incr done_faults
            }
        } elseif {$done < 0.5 || abs($reading - $held) > 0.01 * abs($held)} {
            incr done_faults
        }
        incr position
    }

    lassign $full_scale_range lowest highest
    foreach branch $branches {
        set full [dict get $current [list $branch 127]]
        if {$full < $lowest || $full > $highest} {
            error [format "branch %s full scale %.3g A lies outside %.3g to %.3g A" \
                $branch $full $lowest $highest]
        }
    }

    set full_scale [dict get $current {A 127}]
    set lsb [expr {$full_scale / 127.0}]
    set code_errors 0
    set worst_error 0.0
    dict for {state reading} $current {
        set code [lindex $state 1]
        set error [expr {abs($reading - $code * $lsb) / $lsb}]
        if {$error > 1.0} {
            incr code_errors
        }
        set worst_error [expr {max($worst_error, $error)}]
    }
    return [dict create full_scale $full_scale code_errors $code_errors \
        worst_error $worst_error done_faults $done_faults]
}

proc top::main {} {
    set rows [table::read [file join [table::run_folder] states.txt] {state current done}]
    set result [top::judge $rows]
    if {[dict get $result done_faults]} {
        error "done was wrong in [dict get $result done_faults] states"
    }
    puts [format "fs_ua = %.4f" [expr {[dict get $result full_scale] * 1e6}]]
    puts "code_errors = [dict get $result code_errors]"
    puts [format "state_error_lsb = %.4f" [dict get $result worst_error]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    top::main
}
