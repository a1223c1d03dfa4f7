# =============================================================================
# crossings.tcl  --  one table of the crossing-corner runs
# =============================================================================

namespace eval crossings {
    variable header {Row Limit Worst Unit Where Least Greatest Status}
    variable statuses {met missed measured {not measured}}
}

# Cells of one line of a Markdown table; an escaped bar stays in its cell
proc crossings::cells {line} {
    set line [string trim $line]
    if {[string index $line 0] ne "|" || [string index $line end] ne "|"} {
        return {}
    }
    set inner [string map [list "\\|" \x01] [string range $line 1 end-1]]
    return [lmap cell [split $inner |] {string map [list \x01 |] [string trim $cell]}]
}

# Status word of a row, without the netlist and stretch notes
proc crossings::verdict {status} {
    variable statuses
    regsub { \(stretch\)$} $status {} status
    regsub { on the schematic$} $status {} status
    if {$status ni $statuses} {
        error "status '$status' is not one that signoff writes"
    }
    return $status
}

# Rows of one table.md that signoff sim leaves in its spec folder
proc crossings::read {path} {
    variable header
    if {![file readable $path]} {
        error "no table at $path"
    }
    set stream [open $path r]
    set lines [split [string trim [::read $stream]] "\n"]
    close $stream

    if {[crossings::cells [lindex $lines 0]] ne $header} {
        error "$path: header is '[lindex $lines 0]'"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set cells [crossings::cells $line]
        if {[llength $cells] != [llength $header]} {
            error "$path line $number: '$line' has [llength $cells] cells, not [llength $header]"
        }
        lassign $cells about limit value unit where
        set status [lindex $cells end]
        set verdict [crossings::verdict $status]
        if {$verdict ne "not measured" && ![string is double -strict $value]} {
            error "$path line $number: value '$value' is not a number"
        }
        lappend rows [dict create about $about limit $limit value $value unit $unit \
            where $where status $status table $path verdict $verdict]
    }
    if {![llength $rows]} {
        error "$path holds no rows"
    }
    return $rows
}

proc crossings::tally {rows} {
    set counts [dict create met 0 missed 0 measured 0 {not measured} 0]
    foreach row $rows {
        dict incr counts [dict get $row verdict]
    }
    return $counts
}

proc crossings::format_table {rows} {
    set lines [list "| Where | Row | Value | Unit | Limit | Status |" "|---|---|---|---|---|---|"]
    foreach row $rows {
        set cells {}
        foreach key {where about value unit limit status} {
            lappend cells [string map {| \\|} [dict get $row $key]]
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

# The table is printed even when a row has no figure, and the run then fails.
proc crossings::main {paths} {
    if {![llength $paths]} {
        error "no tables given"
    }
    set rows {}
    foreach path $paths {
        lappend rows {*}[crossings::read $path]
    }
    puts [crossings::format_table $rows]

    set counts [crossings::tally $rows]
    puts ""
    puts "[llength $rows] rows: [dict get $counts met] met,\
        [dict get $counts missed] missed, [dict get $counts {not measured}] not measured"
    foreach row $rows {
        if {[dict get $row verdict] eq "not measured"} {
            error "row '[dict get $row about]' in [dict get $row table] has no figure"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    crossings::main $::argv
}
