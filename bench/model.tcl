# =============================================================================
# model.tcl  --  model bench: block runs, fitted model against transistors
# =============================================================================
# usage: tclsh bench/model.tcl, from the project's root, with the SIGNOFF_*
# variables of a command bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas model.tcl]

proc setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set"
    }
    return $::env(SIGNOFF_$name)
}

proc write_file {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# ngspice in batch mode; its exit status is not trusted alone, so the log is
# read too
proc simulate {deck log} {
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        if {[file readable $log]} {
            model::check_log $log
        }
        error "ngspice stopped on $deck: $message"
    }
    model::check_log $log
}

set folder      [file normalize [setting DIR]]
set header      [file normalize [setting HEADER]]
set netlist     [file normalize [setting NETLIST]]
set vdd         [setting VDD]
set temperature [setting TEMP]
cd $folder

# Tables of an earlier run in this folder must not pass for this one's.
file delete -force circuit.txt restart.txt bits.txt mirror.txt model.txt model_card.spice

# -----------------------------------------------------------------------------
# Whole circuit, extracted array
# -----------------------------------------------------------------------------
# The trim search reloads the run's deck by the name run.sp.

write_file run.sp [model::deck [file join $root bench model_top.sp] $root [list $header $netlist]]
simulate run.sp top.log
model::check_temperature top.log $temperature
model::restart [table::read restart.txt {powered resumed}]
set circuit [model::circuit [table::read circuit.txt {trim_code code current}]]
set trim [dict get $circuit trim]

# -----------------------------------------------------------------------------
# Array and output mirror at that trim code
# -----------------------------------------------------------------------------

write_file blocks.sp [model::deck [file join $root bench model_blocks.sp] $root \
    [list $header $netlist] [list ".param trim_code=$trim"]]
simulate blocks.sp blocks.log
model::check_temperature blocks.log $temperature
set bit_currents [model::bits [table::read bits.txt {bit current}]]
set mirror [model::mirror [table::read mirror.txt $model::mirror_columns]]

# -----------------------------------------------------------------------------
# Fitted model on the same loads
# -----------------------------------------------------------------------------

set card [model::card $bit_currents $mirror]
write_file model_card.spice $card\n
set lines [split [model::deck [file join $root bench model_run.sp] $root {} [list ".param vdd=$vdd"]] "\n"]
write_file model.sp [join [model::with_card $lines $card] "\n"]
simulate model.sp model.log
set model [model::readings [table::read model.txt {code current}]]

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

set comparison [model::compare [dict get $circuit currents] $model]
puts [join [model::report $trim [dict get $circuit currents] $bit_currents $mirror $comparison] "\n"]
