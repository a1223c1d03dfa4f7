# =============================================================================
# resume_state.tcl  --  deck that restarts from a saved circuit state
# =============================================================================
# usage: tclsh resume_state.tcl DECK STATE OUTPUT NAME=VALUE ...
#
# DECK is the run's own deck, STATE the file that ngspice's wrnodev wrote.
# OUTPUT gets the deck without its control sections, with every saved node
# voltage as a nodeset and the given parameters set last. A STATE of "-"
# gives the same deck with the parameters and no nodesets, for a clean
# restart from a dead circuit.

proc resume_state {deck state output parameters} {
    set paths [list $deck]
    if {$state ne "-"} {
        lappend paths $state
    }
    foreach path $paths {
        if {![file readable $path]} {
            error "no file $path"
        }
    }

    set stream [open $deck r]
    set lines [split [read $stream] "\n"]
    close $stream
    set kept {}
    set inside 0
    foreach line $lines {
        set word [string tolower [lindex [split [string trim $line]] 0]]
        if {$word eq ".control"} {
            set inside 1
        } elseif {$word eq ".endc"} {
            set inside 0
        } elseif {!$inside && $word ne ".end"} {
            lappend kept $line
        }
    }

    set nodesets 0
    if {$state ne "-"} {
        set stream [open $state r]
        foreach line [split [read $stream] "\n"] {
            if {[regexp {^\.ic\s+(v\([^)]+\)\s*=\s*\S+)\s*$} $line -> setting]} {
                lappend kept ".nodeset $setting"
                incr nodesets
            }
        }
        close $stream
        if {!$nodesets} {
            error "$state holds no node voltages"
        }
    }

    foreach parameter $parameters {
        if {![regexp {^\w+=\S+$} $parameter]} {
            error "'$parameter' is not NAME=VALUE"
        }
        lappend kept ".param $parameter"
    }
    lappend kept ".end"

    set stream [open $output w]
    puts $stream [join $kept "\n"]
    close $stream
    return $nodesets
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 3} {
        puts stderr "usage: tclsh resume_state.tcl DECK STATE OUTPUT NAME=VALUE ..."
        exit 1
    }
    resume_state {*}[lrange $::argv 0 2] [lrange $::argv 3 end]
}
