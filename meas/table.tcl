# =============================================================================
# table.tcl  --  reader for the tables that benches write
# =============================================================================

namespace eval table {}

# Whole text of a file; what names the file in the error
proc table::text {path what} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set stream [open $path r]
    set text [::read $stream]
    close $stream
    return $text
}

# Rows of numbers under a header line. Every fault in the file is an error,
# because a short or garbled table must never yield a figure.
proc table::read {path header} {
    if {![file readable $path]} {
        error "no table at $path"
    }
    set stream [open $path r]
    set lines [split [string trim [::read $stream]] "\n"]
    close $stream

    if {[lindex $lines 0] ne $header} {
        error "$path: header is '[lindex $lines 0]', not '$header'"
    }
    set width [llength $header]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $width} {
            error "$path line $number: '$line' has [llength $row] fields, not $width"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "$path line $number: '$value' is not a number"
            }
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$path holds no rows"
    }
    return $rows
}

# Directory of the run, as signoff gives it to a post script
proc table::run_folder {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return $::env(SIGNOFF_DIR)
}
