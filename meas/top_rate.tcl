# =============================================================================
# top_rate.tcl  --  walk readings at a fast tester clock
# =============================================================================

source [file join [file dirname [info script]] top.tcl]

namespace eval top_rate {}

# Readings come as rows of state, pad current and done level (0 to 1), one
# for each state of the walk and one more well after the last edge, where
# done must be set and branch C's full scale has settled. At a fast clock no
# state may have settled, so every state is judged against code x settled
# full scale / 127, and the settled reading is the dead-circuit guard.
proc top_rate::judge {rows} {
    top::check_order $rows
    set states [top::walk]

    lassign [lindex $rows end] -> settled done
    lassign $top::full_scale_range lowest highest
    if {$settled < $lowest || $settled > $highest} {
        error [format "settled full scale %.3g A lies outside %.3g to %.3g A" \
            $settled $lowest $highest]
    }
    set done_faults [expr {$done < 0.5}]

    set lsb [expr {$settled / 127.0}]
    set code_errors 0
    set worst_error 0.0
    set full_scale {}
    foreach state $states row [lrange $rows 0 end-1] {
        lassign $state branch code
        lassign $row -> reading done
        if {$done > 0.5} {
            incr done_faults
        }
        if {$state eq {A 127}} {
            set full_scale $reading
        }
        set error [expr {abs($reading - $code * $lsb) / $lsb}]
        if {$error > 1.0} {
            incr code_errors
        }
        set worst_error [expr {max($worst_error, $error)}]
    }
    return [dict create full_scale $full_scale settled $settled \
        code_errors $code_errors worst_error $worst_error done_faults $done_faults]
}

proc top_rate::main {} {
    set rows [table::read [file join [table::run_folder] states.txt] {state current done}]
    set result [top_rate::judge $rows]
    puts [format "fs_ua = %.4f" [expr {[dict get $result full_scale] * 1e6}]]
    puts [format "fs_settled_ua = %.4f" [expr {[dict get $result settled] * 1e6}]]
    puts "code_errors = [dict get $result code_errors]"
    puts [format "state_error_lsb = %.4f" [dict get $result worst_error]]
    puts "done_faults = [dict get $result done_faults]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    top_rate::main
}
