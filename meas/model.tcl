# =============================================================================
# model.tcl  --  model parameters from block runs, model against transistors
# =============================================================================

source [file join [file dirname [info script]] table.tcl]
source [file join [file dirname [info script]] array.tcl]

namespace eval model {
    variable codes {127 63 64 0}
    variable loads {0.6 0.3 0.9}
    variable branches {a b c}
    variable mirror_columns {load voltage_a current_a voltage_b current_b voltage_c current_c current_sum}
    variable least_full_scale 2e-6
    variable bits 7
    variable card_name dac_fit
}

# -----------------------------------------------------------------------------
# Decks and logs
# -----------------------------------------------------------------------------

# Lines of a deck with every .include of a file beside it read in, and $ROOT
# replaced. The trim search reloads the run's deck without its control
# sections (resume_state.tcl), which works only when no included file holds
# one.
proc model::flatten {path root {depth 0}} {
    if {$depth > 8} {
        error "$path: includes nest deeper than 8"
    }
    set text [string map [list {$ROOT} $root] [table::text $path deck]]

    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.inc\w*\s+['"]?([^'"\s]+)} $line -> name]} {
            set other [file join [file dirname $path] $name]
            if {[file pathtype $name] eq "relative" && [file exists $other]} {
                lappend lines {*}[model::flatten $other $root [expr {$depth + 1}]]
                continue
            }
        }
        lappend lines $line
    }
    return $lines
}

# A deck to run from its own folder: the title line, the corner's header and
# cells, the flattened body, then extra lines ahead of its .end
proc model::deck {path root includes {extra {}}} {
    set lines [model::flatten $path $root]
    set kept {}
    foreach line [lrange $lines 1 end] {
        if {[string tolower [string trim $line]] ne ".end"} {
            lappend kept $line
        }
    }
    set head [list [lindex $lines 0]]
    foreach include $includes {
        lappend head ".include \"[file normalize $include]\""
    }
    return [join [concat $head $kept $extra [list .end]] "\n"]\n
}

# Lines of an ngspice log that void its results
proc model::log_faults {text} {
    set patterns {
        {^\s*(error|fatal)\y(?!\s*=)}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {timestep too small}
        {no such (command|vector)}
        {is not a valid .* line, ignored}
        {^\s*undefined parameter}
        {unable to open input file}
        {^\s*too (few|many) parameters for subcircuit}
        {^\s*\.?meas\w*\s+\w+\s+\S+.*failed!}
        {^\s*\w+\s*=\s*failed\s*$}
        {unable to find definition of model}
    }
    set faults {}
    foreach line [split $text "\n"] {
        foreach pattern $patterns {
            if {[regexp -nocase -- $pattern $line]} {
                lappend faults [string trim $line]
                break
            }
        }
    }
    return $faults
}

proc model::check_log {path} {
    set text [table::text $path log]
    set faults [model::log_faults $text]
    if {[llength $faults]} {
        error "$path: [lindex $faults 0]"
    }
    if {![regexp -nocase {transient analysis|doing analysis at temp} $text]} {
        error "$path: ngspice ran no analysis"
    }
}

# Temperature of the log's last analysis, which must be the corner's, since
# the trim search runs its own at 27 C
proc model::check_temperature {path temperature} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    set found [regexp -all -inline {Doing analysis at TEMP = (\S+)} $text]
    if {![llength $found]} {
        error "$path: ngspice ran no analysis"
    }
    set last [lindex $found end]
    if {abs($last - $temperature) > 0.01} {
        error [format "%s: the last analysis ran at %g C, not %g C" $path $last $temperature]
    }
}

# -----------------------------------------------------------------------------
# Readings
# -----------------------------------------------------------------------------

# The restarted deck must carry the powered-up circuit: full scale in its
# first window within 0.1 LSB of the end of the power-up
proc model::restart {rows} {
    if {[llength $rows] != 1} {
        error "[llength $rows] restart readings, not one"
    }
    lassign [lindex $rows 0] powered resumed
    if {$powered <= 0} {
        error "full scale at the end of the power-up is $powered A"
    }
    set error [expr {abs($resumed - $powered) * 127.0 / $powered}]
    if {$error > 0.1} {
        error [format "the restarted deck reads full scale %.3f LSB away from the power-up" $error]
    }
    return $error
}

# Rows of trim code, code and current into the trim code and a dict of
# current by code
proc model::circuit {rows} {
    variable codes
    variable least_full_scale
    set currents [dict create]
    set trims {}
    foreach row $rows {
        lassign $row trim code current
        if {$code ni $codes} {
            error "code $code is not one of $codes"
        }
        if {[dict exists $currents $code]} {
            error "code $code appears twice"
        }
        dict set currents $code $current
        lappend trims $trim
    }
    foreach code $codes {
        if {![dict exists $currents $code]} {
            error "code $code is missing"
        }
    }
    set trim [lindex $trims 0]
    if {[llength [lsort -unique -real $trims]] != 1 || $trim != int($trim) || $trim < 0 || $trim > 15} {
        error "trim codes [lsort -unique -real $trims] are not one code from 0 to 15"
    }
    set full [expr {[dict get $currents 127] - [dict get $currents 0]}]
    if {$full < $least_full_scale} {
        error [format "full scale %.3g A is under %.3g A, so the circuit is dead" $full $least_full_scale]
    }
    return [dict create trim [expr {int($trim)}] currents $currents]
}

# Rows of model readings, code and current, into a dict of current by code
proc model::readings {rows} {
    variable codes
    set currents [dict create]
    foreach row $rows {
        lassign $row code current
        if {$code ni $codes} {
            error "code $code is not one of $codes"
        }
        if {[dict exists $currents $code]} {
            error "code $code appears twice"
        }
        dict set currents $code $current
    }
    foreach code $codes {
        if {![dict exists $currents $code]} {
            error "code $code is missing"
        }
    }
    return $currents
}

# Bit currents, failing when they sum to a dead array
proc model::bits {rows} {
    variable least_full_scale
    set currents [array::bit_currents $rows]
    set sum [tcl::mathop::+ {*}$currents]
    if {$sum < $least_full_scale} {
        error [format "bit currents sum to %.3g A, under %.3g A, so the array is dead" $sum $least_full_scale]
    }
    return $currents
}

# Gain of each branch at 0.6 V and the relative change per volt, from rows of
# receiver level, the voltage and current of branches A, B and C in turn, and
# SUM current. Each branch's ratio to SUM is taken as a straight line in its
# own pin voltage, G (1 + g (V - 0.6)), through its 0.3 and 0.9 V readings
# and anchored at its 0.6 V reading. g is the mean over the branches.
proc model::mirror {rows} {
    variable loads
    variable branches
    variable least_full_scale
    set sum_column [expr {2 * [llength $branches]}]
    set readings [dict create]
    foreach row $rows {
        set load [lindex $row 0]
        if {[llength $row] != $sum_column + 2} {
            error "receiver level $load has [llength $row] values, not [expr {$sum_column + 2}]"
        }
        set found [lsearch -real -exact $loads $load]
        if {$found < 0} {
            error "receiver level $load is not one of $loads"
        }
        set load [lindex $loads $found]
        if {[dict exists $readings $load]} {
            error "receiver level $load appears twice"
        }
        dict set readings $load [lrange $row 1 end]
    }
    foreach load $loads {
        if {![dict exists $readings $load]} {
            error "receiver level $load is missing"
        }
    }

    set reading [dict get $readings 0.6]
    set currents [list SUM [lindex $reading $sum_column]]
    set column 1
    foreach branch $branches {
        lappend currents "branch [string toupper $branch]" [lindex $reading $column]
        incr column 2
    }
    foreach {name current} $currents {
        if {$current < $least_full_scale} {
            error [format "%s carries %.3g A at full scale, under %.3g A, so the block is dead" \
                $name $current $least_full_scale]
        }
    }

    set result [dict create]
    set slopes {}
    set offset 0
    foreach branch $branches {
        set points {}
        foreach load $loads {
            set reading [dict get $readings $load]
            set voltage [lindex $reading $offset]
            set ratio [expr {[lindex $reading $offset+1] / [lindex $reading $sum_column]}]
            lappend points $voltage $ratio
        }
        lassign $points voltage ratio low_voltage low_ratio high_voltage high_ratio
        if {$high_voltage - $low_voltage < 0.1} {
            error [format "branch %s moved only from %.3f to %.3f V" $branch $low_voltage $high_voltage]
        }
        set slope [expr {($high_ratio - $low_ratio) / ($high_voltage - $low_voltage)}]
        set gain [expr {$ratio - $slope * ($voltage - 0.6)}]
        dict set result gain_$branch $gain
        lappend slopes [expr {$slope / $gain}]
        incr offset 2
    }
    dict set result g_rel [expr {[tcl::mathop::+ {*}$slopes] / [llength $slopes]}]
    return $result
}

# -----------------------------------------------------------------------------
# Model card and figures
# -----------------------------------------------------------------------------

proc model::card {bit_currents mirror} {
    variable card_name
    variable bits
    if {[llength $bit_currents] != $bits} {
        error "[llength $bit_currents] bit currents, not $bits"
    }
    set words [list .model $card_name argbiasdac_model]
    set bit 0
    foreach current $bit_currents {
        lappend words [format "i%d=%.6e" $bit $current]
        incr bit
    }
    foreach name {gain_a gain_b gain_c g_rel} {
        lappend words [format "%s=%.7f" $name [dict get $mirror $name]]
    }
    return [join $words " "]
}

# Deck lines with the card of dac_fit replaced by the fitted one
proc model::with_card {lines card} {
    variable card_name
    set found 0
    set kept {}
    foreach line $lines {
        if {[regexp -nocase "^\\s*\\.model\\s+$card_name\\s" "$line "]} {
            lappend kept $card
            incr found
        } else {
            lappend kept $line
        }
    }
    if {$found != 1} {
        error "the deck holds $found cards of $card_name, not one"
    }
    return $kept
}

# Largest branch gain error, in percent
proc model::gain_error {gains} {
    if {![llength $gains]} {
        error "no branch gain"
    }
    set worst 0.0
    foreach gain $gains {
        set worst [expr {max($worst, abs($gain - 1.0))}]
    }
    return [expr {100.0 * $worst}]
}

# Model against transistors: full-scale error in percent, and the error at
# codes 63 and 64 in the circuit's endpoint LSB
proc model::compare {circuit model} {
    variable least_full_scale
    set full [dict get $circuit 127]
    set lsb [expr {($full - [dict get $circuit 0]) / 127.0}]
    if {[dict get $model 127] < $least_full_scale} {
        error [format "the model gives %.3g A at full scale, under %.3g A" \
            [dict get $model 127] $least_full_scale]
    }
    set result [dict create lsb $lsb \
        fs_error_pct [expr {100.0 * abs([dict get $model 127] - $full) / $full}]]
    foreach code {63 64} {
        dict set result error_$code [expr {([dict get $model $code] - [dict get $circuit $code]) / $lsb}]
    }
    return $result
}

# Figure lines of the bench
proc model::report {trim circuit bit_currents mirror comparison} {
    variable branches
    set gains [lmap branch $branches {dict get $mirror gain_$branch}]
    set lines {}
    lappend lines [format "fs_error_pct = %.4f" [dict get $comparison fs_error_pct]]
    lappend lines [format "gain_error_pct = %.4f" [model::gain_error $gains]]
    foreach branch $branches gain $gains {
        lappend lines [format "gain_%s = %.6f" $branch $gain]
    }
    lappend lines [format "g_rel_per_v = %.6f" [dict get $mirror g_rel]]
    set bit 0
    foreach current $bit_currents {
        lappend lines [format "i%d_na = %.5f" $bit [expr {$current * 1e9}]]
        incr bit
    }
    lappend lines [format "error_63_lsb = %.4f" [dict get $comparison error_63]]
    lappend lines [format "error_64_lsb = %.4f" [dict get $comparison error_64]]
    lappend lines "trim_code = $trim"
    lappend lines [format "fs_ua = %.5f" [expr {[dict get $circuit 127] * 1e6}]]
    return $lines
}
