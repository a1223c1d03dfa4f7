# =============================================================================
# flow.test  --  route violations and slack from the flow's outputs
# =============================================================================

package require tcltest 2
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root flow flow.tcl]
set cases [file join $root tests cases flow]

proc load {name} {
    flow::read [file join $::cases $name]
}

# -----------------------------------------------------------------------------
# Route violations
# -----------------------------------------------------------------------------

test route_final {the final count is read, not an iteration's} -body {
    flow::route_violations [load route.json]
} -result 7

test route_iterations_only {metrics with iteration counts alone fail} -body {
    flow::route_violations [load route_iterations_only.json]
} -returnCodes error -result {the router's metrics hold no violation count}

test route_garbled {a count that is not a number fails} -body {
    flow::route_violations [load route_garbled.json]
} -returnCodes error -result {the router's metrics hold no violation count}

test route_negative {a negative count fails} -body {
    flow::route_violations {{"detailedroute__route__drc_errors": -1}}
} -returnCodes error -result {the router reported -1 violations}

# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------

test slack_order {setup comes from the max line and hold from the min line} -body {
    flow::slacks [load slack.log]
} -result {58.9026 0.2984}

test slack_reversed {the min line first still gives setup, then hold} -body {
    flow::slacks [load slack_reversed.log]
} -result {12.5000 -0.0312}

test slack_missing {a log without the hold line fails} -body {
    flow::slacks [load slack_missing.log]
} -returnCodes error -result {no worst min slack line}

test slack_garbled {an infinite slack fails} -body {
    flow::slacks [load slack_garbled.log]
} -returnCodes error -result {slack "INF" is not a number}

test slack_twice {two max lines fail} -body {
    flow::slacks "worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.5\n"
} -returnCodes error -result {two worst max slack lines}

cleanupTests
