# =============================================================================
# accuracy.tcl  --  accuracy table from a linearity run
# =============================================================================
# usage: tclsh meas/accuracy.tcl RUN
#
# RUN is the folder that signoff sim wrote for the linearity bench (its
# --out). Each sample's codes.txt is read again, so a sample whose run left
# no table fails the whole table.

source [file join [file dirname [info script]] linearity.tcl]

namespace eval accuracy {
    variable corner_order {tt slow fast}
}

# Sample folders of the run, as a dict of corner to folders
proc accuracy::samples {run} {
    set folders [glob -nocomplain -type d [file join $run spec linearity *_sample_*]]
    if {![llength $folders]} {
        error "$run holds no linearity sample"
    }
    set samples [dict create]
    foreach folder [lsort -dictionary $folders] {
        if {![regexp {^(\w+)_sample_(\d+)$} [file tail $folder] -> corner number]} {
            error "$folder is not a sample folder"
        }
        dict lappend samples $corner $folder
    }
    return $samples
}

# Corners in the order of the datasheet, then any others by name
proc accuracy::corners {samples} {
    variable corner_order
    set found [dict keys $samples]
    set ordered [lmap corner $corner_order {
        if {$corner ni $found} continue
        set corner
    }]
    foreach corner [lsort $found] {
        if {$corner ni $ordered} {
            lappend ordered $corner
        }
    }
    return $ordered
}

# Figures of one sample folder, from its table of codes
proc accuracy::figures {folder} {
    set names $linearity::branches
    set header [list code {*}[lmap branch $names {string cat current_ $branch}]]
    set rows [table::read [file join $folder codes.txt] $header]
    return [linearity::accuracy [linearity::branches $rows $names]]
}

# Mean, sigma (n - 1) and worst (the value of largest magnitude, with its
# sign) of a list
proc accuracy::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sigma needs two values or more, not $count"
    }
    set sum 0.0
    set worst 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [dict create mean $mean sigma $sigma worst $worst count $count]
}

# Offset and gain error over every branch and sample, branch match over
# every sample, at each corner
proc accuracy::table {run} {
    set samples [accuracy::samples $run]
    set table {}
    foreach corner [accuracy::corners $samples] {
        set offsets {}
        set gain_errors {}
        set matches {}
        foreach folder [dict get $samples $corner] {
            set figures [accuracy::figures $folder]
            foreach branch $linearity::branches {
                lappend offsets [expr {[dict get $figures offset_$branch] * 1e9}]
                lappend gain_errors [expr {[dict get $figures gain_error_$branch] * 100}]
            }
            lappend matches [expr {[dict get $figures branch_match] * 100}]
        }
        lappend table [list $corner offset_na [llength [dict get $samples $corner]] \
            [accuracy::statistics $offsets]]
        lappend table [list $corner gain_error_pct [llength [dict get $samples $corner]] \
            [accuracy::statistics $gain_errors]]
        lappend table [list $corner branch_match_pct [llength [dict get $samples $corner]] \
            [accuracy::statistics $matches]]
    }
    return $table
}

proc accuracy::format_table {table} {
    set labels [dict create \
        offset_na        "Offset at code 0 (nA)" \
        gain_error_pct   "Gain error (%)" \
        branch_match_pct "Branch match (%)"]
    set rule "====== ===================== ======= ======== ======== ========"
    set lines [list $rule \
        [format "%-6s %-21s %7s %8s %8s %8s" Corner Figure Samples Mean Sigma Worst] $rule]
    foreach row $table {
        lassign $row corner figure count statistics
        lappend lines [format "%-6s %-21s %7d %8.3f %8.3f %8.3f" $corner [dict get $labels $figure] \
            $count [dict get $statistics mean] [dict get $statistics sigma] [dict get $statistics worst]]
    }
    lappend lines $rule
    return [join $lines "\n"]
}

proc accuracy::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh meas/accuracy.tcl RUN"
    }
    puts [accuracy::format_table [accuracy::table [lindex $arguments 0]]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    accuracy::main $::argv
}
