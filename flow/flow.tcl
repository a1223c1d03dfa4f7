# =============================================================================
# flow.tcl  --  stock OpenROAD flow on the test sequencer
# =============================================================================

namespace eval flow {
    variable root     [file normalize [file join [file dirname [info script]] ..]]
    variable platform ihp-sg13g2
    variable design   test_sequencer
    variable corners  {slow fast}
    variable liberty  {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
}

# Violation count from the detailed router's metrics
proc flow::route_violations {text} {
    if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(-?\d+)\s*[,\}]} $text -> count]} {
        error "the router's metrics hold no violation count"
    }
    if {$count < 0} {
        error "the router reported $count violations"
    }
    return $count
}

# Setup and hold slack, from report_worst_slack -max and -min
proc flow::slacks {text} {
    set slacks [dict create]
    foreach {line kind value} [regexp -all -inline -line {^worst slack (max|min)\s+(\S+)\s*$} $text] {
        if {[dict exists $slacks $kind]} {
            error "two worst $kind slack lines"
        }
        if {![string is double -strict $value] || [string match -nocase *inf* $value]} {
            error "slack \"$value\" is not a number"
        }
        dict set slacks $kind $value
    }
    foreach kind {max min} {
        if {![dict exists $slacks $kind]} {
            error "no worst $kind slack line"
        }
    }
    return [list [dict get $slacks max] [dict get $slacks min]]
}

proc flow::read {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

proc flow::main {} {
    variable root
    variable platform
    variable design
    variable corners
    variable liberty

    set work [file join $root build flow]
    file delete -force $work
    file mkdir $work
    set flow_home $::env(FLOW_HOME)
    set started [clock seconds]

    # The flow runs in its own folder but writes only under WORK_HOME.
    exec make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work SEQUENCER_HOME=$root NUM_CORES=2 \
        > [file join $work flow.log] 2>@1
    puts "flow wall time [expr {[clock seconds] - $started}] s"

    set results [file join $work results $platform $design base]
    set metrics [file join $work logs $platform $design base 5_2_route.json]
    puts "route_violations = [flow::route_violations [flow::read $metrics]]"

    # Each corner is timed alone, with its own library loaded.
    foreach corner $corners {
        set log [file join $work slack_$corner.log]
        exec env FLOW_RESULTS=$results \
            FLOW_LIBERTY=[file join $flow_home platforms $platform lib [dict get $liberty $corner]] \
            FLOW_SDC=[file join $root flow constraint.sdc] \
            openroad -exit -no_init [file join $root flow slack.tcl] > $log 2>@1
        lassign [flow::slacks [flow::read $log]] setup hold
        puts "setup_slack_${corner}_ns = $setup"
        puts "hold_slack_${corner}_ns = $hold"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch flow::main message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
