# ==============================================================================
# flow_figures.test  Slack and route figures of the flow
# ==============================================================================

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow_figures.tcl]
set cases [file join $root tests cases]

# ------------------------------------------------------------------------------
# Slack reports
# ------------------------------------------------------------------------------

test slack-known {worst group of a report} -body {
    flow_figures::worst_slack [file join $cases flow_slack_setup.rpt]
} -result 9.3446

test slack-negative {a negative slack is kept with its sign} -body {
    flow_figures::worst_slack [file join $cases flow_slack_negative.rpt]
} -result -0.0420

test slack-worst-first {worst corner listed first} -body {
    flow_figures::worst_of [list [file join $cases flow_slack_hold.rpt] [file join $cases flow_slack_setup.rpt]]
} -result 0.1672

test slack-worst-second {worst corner listed second} -body {
    flow_figures::worst_of [list [file join $cases flow_slack_setup.rpt] [file join $cases flow_slack_hold.rpt]]
} -result 0.1672

test slack-garbled {an unreadable line fails} -body {
    flow_figures::worst_slack [file join $cases flow_slack_garbled.rpt]
} -returnCodes error -match glob -result {*unreadable line*}

test slack-empty {a report with no group fails} -body {
    flow_figures::worst_slack [file join $cases flow_slack_empty.rpt]
} -returnCodes error -match glob -result {*no path group}

test slack-missing {a missing report fails, even beside a good one} -body {
    flow_figures::worst_of [list [file join $cases flow_slack_setup.rpt] [file join $cases flow_slack_none.rpt]]
} -returnCodes error -match glob -result {no report *}

# ------------------------------------------------------------------------------
# Route metrics
# ------------------------------------------------------------------------------

test route-clean {final count, not an iteration's} -body {
    flow_figures::route_violations [file join $cases flow_route_clean.json]
} -result 0

test route-faults {DRC errors and antenna nets add up} -body {
    flow_figures::route_violations [file join $cases flow_route_faults.json]
} -result 5

test route-no-count {metrics without the final count fail} -body {
    flow_figures::route_violations [file join $cases flow_route_no_drc.json]
} -returnCodes error -match glob -result {*no count detailedroute__route__drc_errors}

test route-garbled {truncated metrics fail} -body {
    flow_figures::route_violations [file join $cases flow_route_garbled.json]
} -returnCodes error -match glob -result {*not JSON}

test route-missing {missing metrics fail} -body {
    flow_figures::route_violations [file join $cases flow_route_none.json]
} -returnCodes error -match glob -result {no metrics *}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
