# ==============================================================================
# flow_figures.tcl  Route violations and worst slack of the flow
# ==============================================================================

package require json

namespace eval flow_figures {}

# Worst slack of one OpenSTA slack_only report
proc flow_figures::worst_slack {path} {
    if {![file readable $path]} {
        error "no report $path"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel

    set header 0
    set slacks {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [regexp {^-+$} $line]} continue
        if {[regexp {^Group\s+Slack$} $line]} {
            incr header
            continue
        }
        if {$header != 1 || ![regexp {^(\S.*?)\s+(-?[0-9]+\.?[0-9]*(?:[eE][-+]?[0-9]+)?)$} $line -> group slack]} {
            error "$path: unreadable line '$line'"
        }
        lappend slacks $slack
    }
    if {![llength $slacks]} {
        error "$path: no path group"
    }
    return [tcl::mathfunc::min {*}$slacks]
}

# Worst of several reports
proc flow_figures::worst_of {paths} {
    set slacks {}
    foreach path $paths {
        lappend slacks [worst_slack $path]
    }
    return [tcl::mathfunc::min {*}$slacks]
}

# DRC errors and antenna nets after detailed routing, from the flow's metrics
proc flow_figures::route_violations {path} {
    if {![file readable $path]} {
        error "no metrics $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} metrics]} {
        error "$path: not JSON"
    }
    set total 0
    foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
        if {![dict exists $metrics $key] || ![string is entier -strict [dict get $metrics $key]]} {
            error "$path: no count $key"
        }
        incr total [dict get $metrics $key]
    }
    return $total
}

proc flow_figures::main {work} {
    set timing [file join $work timing]
    set route  [file join $work logs ihp-sg13g2 wake_seq base 5_2_route.json]
    set violations [route_violations $route]
    set setup [worst_of [list [file join $timing slow_setup.rpt] [file join $timing fast_setup.rpt]]]
    set hold  [worst_of [list [file join $timing slow_hold.rpt] [file join $timing fast_hold.rpt]]]
    puts "route_violations = $violations"
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set work [lindex [concat $argv [list [file join [file dirname [info script]] .. build flow]]] 0]
    if {[catch {flow_figures::main $work} message]} {
        puts stderr "flow_figures: $message"
        exit 1
    }
}
