# =============================================================================
# model_records.tcl  --  every code of the fitted model, tables and summary
# =============================================================================
# usage: tclsh meas/model_records.tcl FOLDER
#
# FOLDER holds one model bench run for each corner and temperature, as
# model-CORNER-TEMP. A run that left no fitted card is kept in the summary as
# a failure, and the script then exits non-zero.

source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] linearity.tcl]

namespace eval records {
    variable corners      {tt slow fast}
    variable temperatures {-20 27 85}
}

# -----------------------------------------------------------------------------
# Inputs from a model bench run
# -----------------------------------------------------------------------------

# The run's one point folder, which holds the fitted card
proc records::point {run} {
    set found [glob -nocomplain -type d [file join $run spec model *]]
    set points [lmap folder $found {
        if {![file exists [file join $folder model_card.spice]]} continue
        set folder
    }]
    if {[llength $points] != 1} {
        error "$run holds [llength $points] model runs with a fitted card, not one"
    }
    return [lindex $points 0]
}

# Figures printed by the bench, as a dict
proc records::figures {path} {
    set text [table::text $path figures]
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$path: $name = '$value' is not a number"
            }
            dict set figures $name $value
        }
    }
    foreach name {trim_code fs_ua fs_error_pct} {
        if {![dict exists $figures $name]} {
            error "$path holds no $name"
        }
    }
    return $figures
}

# Supply of the run's corner, from its header
proc records::supply {header} {
    set text [table::text $header header]
    if {![regexp -line {^\.param vdd\s*=\s*(\S+)\s*$} $text -> vdd] || ![string is double -strict $vdd]} {
        error "$header sets no supply"
    }
    return $vdd
}

proc records::card {path} {
    set stream [open $path r]
    set card [string trim [read $stream]]
    close $stream
    if {![string match ".model dac_fit argbiasdac_model *" $card]} {
        error "$path holds no card of dac_fit"
    }
    return $card
}

# -----------------------------------------------------------------------------
# Sweep and table
# -----------------------------------------------------------------------------

# Model currents of both branches at every code, as rows of code, IOUTA and
# IOUTB, run in the point folder
proc records::sweep {point root} {
    set point [file normalize $point]
    set card [records::card [file join $point model_card.spice]]
    set vdd [records::supply [file join $point header.spice]]
    set lines [split [model::deck [file join $root bench model_sweep.sp] $root {} [list ".param vdd=$vdd"]] "\n"]
    set stream [open [file join $point sweep.sp] w]
    puts $stream [join [model::with_card $lines $card] "\n"]
    close $stream

    set here [pwd]
    cd $point
    file delete codes.txt
    set failed [catch {exec ngspice -b sweep.sp >& sweep.log} message]
    cd $here
    model::check_log [file join $point sweep.log]
    if {$failed} {
        error "ngspice stopped on [file join $point sweep.sp]: $message"
    }
    return [table::read [file join $point codes.txt] {code current_a current_b}]
}

# Table lines of code, both currents in uA, and DNL and INL of each branch
# against its own endpoint LSB, with the summary of the worst values
proc records::table {rows} {
    set sweeps [linearity::branches $rows {a b}]
    set lines [list [format "%4s %10s %10s %8s %8s %8s %8s" \
        code iouta_ua ioutb_ua dnl_a inl_a dnl_b inl_b]]
    set summary [dict create]
    foreach branch {a b} {
        set errors($branch) [linearity::errors [dict get $sweeps $branch]]
        set currents($branch) [dict get $sweeps $branch]
        dict set summary fs_$branch [lindex $currents($branch) end]
        dict set summary dnl_$branch [linearity::worst [dict get $errors($branch) dnl]]
        dict set summary inl_$branch [linearity::worst [dict get $errors($branch) inl]]
    }
    for {set code 0} {$code < 128} {incr code} {
        set values [list [expr {[lindex $currents(a) $code] * 1e6}] [expr {[lindex $currents(b) $code] * 1e6}]]
        if {$code == 0} {
            lappend lines [format "%4d %10.5f %10.5f %8s %8.4f %8s %8.4f" $code {*}$values - 0.0 - 0.0]
            continue
        }
        set step [expr {$code - 1}]
        lappend lines [format "%4d %10.5f %10.5f %8.4f %8.4f %8.4f %8.4f" $code {*}$values \
            [lindex [dict get $errors(a) dnl] $step] [lindex [dict get $errors(a) inl] $step] \
            [lindex [dict get $errors(b) dnl] $step] [lindex [dict get $errors(b) inl] $step]]
    }
    return [dict create lines $lines summary $summary]
}

# -----------------------------------------------------------------------------
# Summary
# -----------------------------------------------------------------------------

# A datasheet table of every run; entries are dicts with corner, temp, run
# and either summary and figures, or failure
proc records::summary {entries} {
    set shown [list apply {{value} {expr {abs($value) < 0.0005 ? 0.0 : $value}}}]
    set rule "====== ==== ==== ====== ====== ====== ====== ====== ======"
    set lines [list \
        "The model's transfer at each process corner and temperature is listed in the" \
        "table below, both branches on 0.6 V receivers, with the trim code chosen at" \
        "27 C. DNL and INL are the largest magnitudes over the 128 codes, each branch" \
        "against its own endpoint LSB." \
        "" $rule \
        "Corner Temp Trim FS A   FS B   DNL A  DNL B  INL A  INL B" \
        "       (C)       (uA)   (uA)   (LSB)  (LSB)  (LSB)  (LSB)" \
        $rule]
    set failures {}
    foreach entry $entries {
        set where [format "%-6s %4s" [dict get $entry corner] [dict get $entry temp]]
        if {[dict exists $entry failure]} {
            lappend lines [format "%s %4s %6s %6s %6s %6s %6s %6s" $where - failed - - - - -]
            lappend failures "[dict get $entry run]: [dict get $entry failure]"
            continue
        }
        set summary [dict get $entry summary]
        lappend lines [format "%s %4d %6.3f %6.3f %6.3f %6.3f %6.3f %6.3f" $where \
            [expr {int([dict get $entry figures trim_code])}] \
            [expr {[dict get $summary fs_a] * 1e6}] [expr {[dict get $summary fs_b] * 1e6}] \
            [{*}$shown [dict get $summary dnl_a]] [{*}$shown [dict get $summary dnl_b]] \
            [{*}$shown [dict get $summary inl_a]] [{*}$shown [dict get $summary inl_b]]]
    }
    lappend lines $rule
    if {[llength $failures]} {
        lappend lines "" "These runs failed:" ""
        foreach failure $failures {
            lappend lines "- $failure"
        }
    }
    return $lines
}

proc records::write {path lines} {
    set stream [open $path w]
    puts $stream [join $lines "\n"]
    close $stream
}

proc records::main {folder} {
    variable corners
    variable temperatures
    set root [file normalize [file join [file dirname [info script]] ..]]
    set entries {}
    set failed 0
    foreach corner $corners {
        foreach temp $temperatures {
            set run [file join $folder model-$corner-$temp]
            set entry [dict create corner $corner temp $temp run $run]
            if {[catch {
                set point [records::point $run]
                dict set entry figures [records::figures [file join $point command.log]]
                set table [records::table [records::sweep $point $root]]
                records::write $run.txt [dict get $table lines]
                dict set entry summary [dict get $table summary]
            } message]} {
                dict set entry failure $message
                incr failed
            }
            lappend entries $entry
        }
    }
    set lines [records::summary $entries]
    records::write [file join $folder model_summary.rst] $lines
    puts [join $lines "\n"]
    return $failed
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh meas/model_records.tcl FOLDER"
        exit 1
    }
    exit [expr {[records::main [lindex $::argv 0]] > 0}]
}
