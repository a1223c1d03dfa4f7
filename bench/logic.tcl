# =============================================================================
# logic.tcl  --  self-checking sequencer bench and reset test
# =============================================================================

namespace eval logic {
    variable root       [file normalize [file join [file dirname [info script]] ..]]
    variable vdd        1.2
    variable period     1e-6
    variable start      1e-6
    variable edge       10e-9
    variable lsb        50e-9
    variable walk_codes {0 1 2 4 8 16 32 64 127}
    variable branches   3
    variable columns    {time pad iouta ioutb ioutc sel0 sel1 done}

    # reset test: checkpoints of the testbench times the ten output bits
    variable reset_bits 60
}

# -----------------------------------------------------------------------------
# Tester program
# -----------------------------------------------------------------------------
# One step of the program is one tester cycle: the inputs change at its start,
# the outputs are read at 0.4 of the period and tclk rises at 0.5.

proc logic::program {} {
    set steps {}
    set inputs [dict create trst_n 0 test 0 walk 0 code_in 0]
    set add {{count changes} {
        upvar steps steps inputs inputs
        set inputs [dict merge $inputs $changes]
        for {set index 0} {$index < $count} {incr index} {
            lappend steps $inputs
        }
    }}

    # reset, release with test low, then code_in passed through
    apply $add 2 {}
    foreach code {0 1 2 4 8 16 32 64 127 85 42 100} {
        apply $add 1 [dict create trst_n 1 code_in $code]
    }

    # full sweep on A, B and C, done, and done held
    apply $add 388 {test 1}

    # test low clears the stepper, then the walk on A, B and C
    apply $add 1 {test 0 code_in 37}
    apply $add 30 {test 1 walk 1}

    # test low again, sweep into branch A, reset in mid-sweep
    apply $add 1 {test 0 code_in 99}
    apply $add 21 {test 1 walk 0}
    apply $add 2 {trst_n 0}

    # release with test high: two edges consumed, the third advances
    apply $add 6 {trst_n 1}

    # walk raised at position 4, lowered again at position 3 of branch B,
    # raised again at position 2 of branch C, then done
    apply $add 8 {walk 1}
    apply $add 127 {walk 0}
    apply $add 10 {walk 1}

    # walk raised past position 8, where it shows full scale
    apply $add 1 {test 0 walk 0 code_in 127}
    apply $add 31 {test 1}
    apply $add 22 {walk 1}

    # code_in back to zero with test low
    apply $add 2 {test 0 walk 0 code_in 0}
    return $steps
}

# -----------------------------------------------------------------------------
# Expected states
# -----------------------------------------------------------------------------
# The reference follows the test sequencer's rules. A low trst_n clears the
# stepper at once. After it rises, the third rising edge of tclk is the first
# that can advance. A rising edge with test low clears the stepper, and one
# with test high advances it one position unless done is set. The last
# position is 127, or 8 with walk high; past it branch A moves to position 0
# of branch B, B to position 0 of C, and C sets done and holds. With walk
# high a position shows its walk code, and positions above 8 show full scale.
# With test low the code is code_in and sel is 0.

proc logic::walk_code {position} {
    variable walk_codes
    if {$position >= [llength $walk_codes]} {
        return 127
    }
    return [lindex $walk_codes $position]
}

# State read in each step, as a dict of code, sel, done and test
proc logic::expect {steps} {
    variable branches
    set edges_since_release 0
    set position 0
    set branch 0
    set done 0
    set states {}
    foreach step $steps {
        dict with step {}
        if {$trst_n != 1} {
            set edges_since_release 0
            set position 0
            set branch 0
            set done 0
        }

        if {$test} {
            set code [expr {$walk ? [logic::walk_code $position] : $position}]
            lappend states [dict create test 1 code $code sel $branch done $done]
        } else {
            lappend states [dict create test 0 code $code_in sel 0 done 0]
        }

        if {$trst_n != 1} {
            continue
        }
        if {$edges_since_release < 2} {
            incr edges_since_release
        } elseif {!$test} {
            set position 0
            set branch 0
            set done 0
        } elseif {!$done} {
            set last [expr {$walk ? 8 : 127}]
            if {$position < $last} {
                incr position
            } elseif {$branch < $branches - 1} {
                incr branch
                set position 0
            } else {
                set done 1
            }
        }
    }
    return $states
}

# -----------------------------------------------------------------------------
# Tester deck
# -----------------------------------------------------------------------------

# Piecewise-linear source of one tester line over the steps
proc logic::pwl {name steps level} {
    variable vdd
    variable period
    variable start
    variable edge
    set points [list 0 [expr {[apply $level [lindex $steps 0]] * $vdd}]]
    set previous [lindex $points 1]
    set index 0
    foreach step $steps {
        set value [expr {[apply $level $step] * $vdd}]
        if {$value != $previous} {
            set at [expr {$start + $index * $period}]
            lappend points [format %.9g $at] $previous [format %.9g [expr {$at + $edge}]] $value
            set previous $value
        }
        incr index
    }
    set lines [list "v$name ${name}_drive 0 pwl("]
    foreach {at value} $points {
        lappend lines "+ $at $value"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

proc logic::tester_deck {steps} {
    variable vdd
    variable period
    variable start
    variable edge
    set rise [expr {$start + 0.5 * $period}]
    set high [expr {0.3 * $period - $edge}]
    set lines [list "* tester program, [llength $steps] cycles" \
        [format "vtclk tclk_drive 0 pulse(0 %g %.9g %g %g %.9g %.9g)" \
            $vdd $rise $edge $edge $high $period]]
    foreach name {trst test walk} key {trst_n test walk} {
        lappend lines [logic::pwl $name $steps [list step [format {dict get $step %s} $key]]]
    }
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        lappend lines [logic::pwl code_in$bit $steps \
            [list step [format {expr {([dict get $step code_in] >> %d) & 1}} $bit]]]
    }
    set stop [expr {$start + ([llength $steps] + 0.5) * $period}]
    lappend lines [format ".tran 10n %.9g 0 20n" $stop]
    return [join $lines \n]\n
}

# -----------------------------------------------------------------------------
# Readings
# -----------------------------------------------------------------------------

# Rows of time, pad, iouta, ioutb, ioutc, sel0, sel1 and done from wrdata
# with a header
proc logic::parse_readings {text} {
    variable columns
    set lines [split [string trim $text] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $columns} {
        error "readings have the columns \"$header\", not \"$columns\""
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != [llength $columns]} {
            error "reading \"$line\" has [llength $row] values"
        }
        foreach value $row {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "reading \"$line\" holds \"$value\""
            }
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "[llength $rows] readings"
    }
    return $rows
}

# Values at each time of an ascending list, interpolated between rows
proc logic::sample {rows times} {
    set last [lindex $rows end 0]
    set samples {}
    set index 0
    foreach at $times {
        if {$at < [lindex $rows 0 0] || $at > $last} {
            error [format "no reading at %.4g s; the transient ran from %.4g to %.4g s" \
                $at [lindex $rows 0 0] $last]
        }
        while {[lindex $rows [expr {$index + 1}] 0] < $at} {
            incr index
        }
        set before [lindex $rows $index]
        set after [lindex $rows [expr {$index + 1}]]
        set span [expr {[lindex $after 0] - [lindex $before 0]}]
        set share [expr {$span > 0 ? ($at - [lindex $before 0]) / $span : 0.0}]
        set values {}
        foreach low [lrange $before 1 end] high [lrange $after 1 end] {
            lappend values [expr {$low + $share * ($high - $low)}]
        }
        lappend samples $values
    }
    return $samples
}

# Checks that judge makes: four currents, two sel bits and done in every
# state
proc logic::planned_checks {states} {
    return [expr {7 * [llength $states]}]
}

proc logic::read_times {count} {
    variable period
    variable start
    set times {}
    for {set index 0} {$index < $count} {incr index} {
        lappend times [expr {$start + ($index + 0.4) * $period}]
    }
    return $times
}

# Every state against its reading. In test mode the selected branch must be
# at the pad and the other two at their pins. With test low every branch
# must be at its pin and the pad empty. Currents pass within half an LSB, and
# sel and done must be at their levels in every state.
proc logic::judge {states samples} {
    variable lsb
    variable vdd
    if {[llength $states] != [llength $samples]} {
        error "[llength $samples] readings for [llength $states] states"
    }
    set failures 0
    set checks 0
    set largest 0.0
    set report {}
    set index 0
    foreach state $samples expected $states {
        lassign $state pad iouta ioutb ioutc sel0 sel1 done
        set current [expr {[dict get $expected code] * $lsb}]
        set selected [expr {[dict get $expected test] ? [dict get $expected sel] : -1}]
        set wanted [list [expr {$selected >= 0 ? $current : 0.0}]]
        foreach branch {0 1 2} {
            lappend wanted [expr {$branch == $selected ? 0.0 : $current}]
        }

        set faults {}
        foreach name {pad iouta ioutb ioutc} reading [list $pad $iouta $ioutb $ioutc] target $wanted {
            incr checks
            if {abs($reading - $target) > 0.5 * $lsb} {
                lappend faults [format "%s %.4g A, not %.4g A" $name $reading $target]
            }
        }
        set sel [dict get $expected sel]
        set levels [list sel0 $sel0 [expr {$sel & 1}] sel1 $sel1 [expr {$sel >> 1}] \
            done $done [dict get $expected done]]
        foreach {name level target} $levels {
            incr checks
            if {($level > 0.5 * $vdd) != $target} {
                lappend faults [format "%s at %.3g V, not %d" $name $level $target]
            }
        }
        if {[llength $faults]} {
            incr failures [llength $faults]
            lappend report "step $index ($expected): [join $faults {; }]"
        }
        set largest [expr {max($largest, abs($pad), abs($iouta), abs($ioutb), abs($ioutc))}]
        incr index
    }
    if {$largest < 100 * $lsb} {
        error [format "no current read: the largest reading is %.3g A" $largest]
    }
    return [dict create failures $failures checks $checks report $report]
}

# reset_unknown_bits and reset_bits_checked from the reset test's output
proc logic::reset_result {text expected_bits} {
    foreach name {reset_unknown_bits reset_bits_checked} {
        if {[regexp -all -line "^$name = " $text] != 1} {
            error "the reset test printed no single $name"
        }
        if {![regexp -line "^$name = (\\d+)\\s*\$" $text -> value]} {
            error "the reset test printed a garbled $name"
        }
        dict set result $name $value
    }
    if {[dict get $result reset_bits_checked] != $expected_bits} {
        error "the reset test checked [dict get $result reset_bits_checked] bits, not $expected_bits"
    }
    return [dict get $result reset_unknown_bits]
}

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

proc logic::read {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

proc logic::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc logic::main {} {
    variable root
    variable reset_bits
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic]
    }
    file mkdir $folder
    cd $folder

    # ngspice lowers the case of sim_args, so the builds are copied here.
    file copy -force [file join $root build cosim test_sequencer.vvp] sequencer.vvp
    file copy -force [file join $root build model argbiasdac_model.osdi] argbiasdac_model.osdi
    file copy -force [file join $root bench logic.sp] logic.sp
    file delete -force readings.txt

    set steps [logic::program]
    set states [logic::expect $steps]
    logic::write tester.spice [logic::tester_deck $steps]
    # A sequencer build that Icarus cannot load leaves ngspice waiting on
    # d_cosim, so the run is stopped after 5 minutes; it takes seconds.
    exec timeout 300 ngspice -b logic.sp > ngspice.log 2>@1
    set log [logic::read ngspice.log]
    if {[regexp -nocase -line {^.*error.*$} $log line]} {
        error "ngspice: $line"
    }

    set rows [logic::parse_readings [logic::read readings.txt]]
    set samples [logic::sample $rows [logic::read_times [llength $steps]]]
    set result [logic::judge $states $samples]
    if {[dict get $result checks] != [logic::planned_checks $states]} {
        error "[dict get $result checks] checks, not [logic::planned_checks $states]"
    }
    logic::write failures.txt [join [dict get $result report] \n]\n

    exec iverilog -g2012 -Wall -o sequencer_reset.vvp \
        [file join $root bench sequencer_reset.sv] [file join $root rtl test_sequencer.sv] \
        > iverilog.log 2>@1
    exec vvp -n sequencer_reset.vvp > reset.log 2>@1
    set unknown [logic::reset_result [logic::read reset.log] $reset_bits]

    puts "logic bench: [dict get $result checks] checks over [llength $steps] states"
    foreach line [lrange [dict get $result report] 0 9] {
        puts "  $line"
    }
    puts "failures = [dict get $result failures]"
    puts "reset_unknown_bits = $unknown"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch logic::main message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
