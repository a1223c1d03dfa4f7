# =============================================================================
# noise.tcl  --  share of each block and of rhigh in the output noise
# =============================================================================

namespace eval noise {
    variable blocks {reference cascode_bias dac_array dac_switch output_mirror test_mux}
}

# Lines of "name = value" that ngspice's print all writes for the noise2
# plot. Names of the r3_cmc noise sources hold spaces.
proc noise::read {path} {
    if {![file readable $path]} {
        error "no noise listing at $path"
    }
    set stream [open $path r]
    set text [::read $stream]
    close $stream

    set values [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(onoise_total\S*(?: [^=]*[^ =])?)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[string match onoise* [string trim $line]]} {
                error "$path line $number: '$line' is not NAME = VALUE"
            }
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value] || $value < 0} {
            error "$path line $number: '$value' is not a noise level"
        }
        dict lappend values $name $value
    }
    if {![dict exists $values onoise_total]} {
        error "$path holds no onoise_total"
    }
    return $values
}

# A source is a name that no other name extends with an underscore. The
# device lines above the sources are left out, since the OSDI devices give
# them in other units. Values are rms, so sources add in squares.
proc noise::sources {values} {
    set parents [dict create]
    foreach name [dict keys $values] {
        foreach position [lsearch -all [split $name ""] _] {
            dict set parents [string range $name 0 $position-1] 1
        }
    }
    set sources {}
    dict for {name levels} $values {
        if {$name eq "onoise_total" || [dict exists $parents $name]} {
            continue
        }
        foreach value $levels {
            lappend sources $name $value
        }
    }
    return $sources
}

# The kit names the device inside its poly resistors NR1, and rhigh is the
# only poly resistor in the design.
proc noise::judge {values} {
    variable blocks
    set total [lindex [dict get $values onoise_total] 0]
    if {$total <= 0} {
        error "onoise_total is $total, so the analysis gave nothing"
    }
    set sources [noise::sources $values]

    set power 0.0
    set rhigh_power 0.0
    set rhigh_devices [dict create]
    set block_power [dict create]
    foreach block $blocks {
        dict set block_power $block 0.0
    }
    foreach {name value} $sources {
        set share [expr {$value * $value}]
        set power [expr {$power + $share}]
        if {[regexp {^onoise_total_(\S+\.nr1)_(.*)$} $name -> device source]} {
            set rhigh_power [expr {$rhigh_power + $share}]
            if {![dict exists $rhigh_devices $device]} {
                dict set rhigh_devices $device 0
            }
            if {[string match *thermal* $source] && $value > 0} {
                dict set rhigh_devices $device 1
            }
        }
        if {[regexp {^onoise_total_\w\.xdut\.xcore\.x(\w+)\.} $name -> block]
                && [dict exists $block_power $block]} {
            dict set block_power $block [expr {[dict get $block_power $block] + $share}]
        }
    }

    if {![dict size $rhigh_devices]} {
        error "no rhigh resistor in the noise listing"
    }
    set sum [expr {sqrt($power)}]
    if {abs($sum - $total) > 0.01 * $total} {
        error [format "sources add to %.4g, not the total %.4g, so the listing is incomplete" $sum $total]
    }

    set total_power [expr {$total * $total}]
    set result [dict create total $total rhigh [expr {sqrt($rhigh_power)}] \
        rhigh_share [expr {$rhigh_power / $total_power}] \
        rhigh_devices [dict size $rhigh_devices] \
        rhigh_thermal [tcl::mathop::+ {*}[dict values $rhigh_devices]]]
    foreach block $blocks {
        dict set result share_$block [expr {[dict get $block_power $block] / $total_power}]
    }
    return $result
}

proc noise::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set result [noise::judge [noise::read [file join $::env(SIGNOFF_DIR) noise_totals.txt]]]
    puts [format "rhigh_noise_na = %.4f" [expr {[dict get $result rhigh] * 1e9}]]
    puts [format "rhigh_share_pct = %.2f" [expr {[dict get $result rhigh_share] * 100}]]
    puts "rhigh_resistors = [dict get $result rhigh_devices]"
    puts "rhigh_thermal_resistors = [dict get $result rhigh_thermal]"
    variable blocks
    foreach block $blocks {
        puts [format "share_%s_pct = %.2f" $block [expr {[dict get $result share_$block] * 100}]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    noise::main
}
