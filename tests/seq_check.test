# ==============================================================================
# seq_check.test  Edge timing checks of the sequencer bench
# ==============================================================================

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts seq_check.tcl]
set cases [file join $root tests cases]

set period 30e-6

# Edges of an ideal sequencer: clock rises at k * period, pd falls at
# 2.5 periods, fs on clock edges rise and fall, ready on its edge
proc signals {fsRise fsFall readyRise {clocks 30}} {
    set clk {}
    for {set k 1} {$k <= $clocks} {incr k} {
        lappend clk [list [expr {$k * $::period}] rise] [list [expr {($k + 0.5) * $::period}] fall]
    }
    set delay 0.3e-9
    set fs {}
    if {$fsRise ne ""} { lappend fs [list [expr {$fsRise * $::period + $delay}] rise] }
    if {$fsFall ne ""} { lappend fs [list [expr {$fsFall * $::period + $delay}] fall] }
    set ready {}
    if {$readyRise ne ""} { lappend ready [list [expr {$readyRise * $::period + $delay}] rise] }
    set pd [list [list [expr {2.5 * $::period}] fall]]
    dict create clk $clk fs $fs ready $ready pd $pd
}

proc outcome {} {
    set found {}
    foreach check $seq_check::checks {
        lappend found [lindex $check 0] [lindex $check 1]
    }
    return $found
}

# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

test edges-known {crossings of the middle level, interpolated} -body {
    set times  {0 1 2 3 4 5 6}
    set values {0 0 1.2 1.2 0.6 0 0}
    lmap edge [seq_check::edges $times $values 0.36 0.84] {
        list [format %.3f [lindex $edge 0]] [lindex $edge 1]
    }
} -result {{1.500 rise} {4.000 fall}}

test edges-band {a dip inside the band gives no edge} -body {
    set times  {0 1 2 3 4 5}
    set values {0 1.2 0.5 1.2 0.7 1.2}
    llength [seq_check::edges $times $values 0.36 0.84]
} -result 1

test nth-after {the n-th time strictly after t} -body {
    list [seq_check::nth_after {1 2 3 4} 2 1] [seq_check::nth_after {1 2 3 4} 2 2] [seq_check::nth_after {1 2 3 4} 2 3]
} -result {3 4 {}}

# ------------------------------------------------------------------------------
# Sequences
# ------------------------------------------------------------------------------

test sequence-good {second edge, eight cycles, six more} -body {
    seq_check::reset
    seq_check::sequence wake [signals 4 12 18] [expr {2.5 * $period}] 8 6 1e-6
    outcome
} -result {wake_sync 1 wake_settle 1 wake_ready 1}

test sequence-settle-short {fs falls one cycle early} -body {
    seq_check::reset
    seq_check::sequence wake [signals 4 11 17] [expr {2.5 * $period}] 8 6 1e-6
    outcome
} -result {wake_sync 1 wake_settle 0 wake_ready 1}

test sequence-settle-long {fs falls one cycle late} -body {
    seq_check::reset
    seq_check::sequence wake [signals 4 13 19] [expr {2.5 * $period}] 8 6 1e-6
    outcome
} -result {wake_sync 1 wake_settle 0 wake_ready 1}

test sequence-one-flop {fs on the first edge after release} -body {
    seq_check::reset
    seq_check::sequence wake [signals 3 11 17] [expr {2.5 * $period}] 8 6 1e-6
    outcome
} -result {wake_sync 0 wake_settle 1 wake_ready 1}

test sequence-ready-early {ready two cycles after fs} -body {
    seq_check::reset
    seq_check::sequence wake [signals 4 12 14] [expr {2.5 * $period}] 8 6 1e-6
    outcome
} -result {wake_sync 1 wake_settle 1 wake_ready 0}

test sequence-swapped {ready before fs falls} -body {
    seq_check::reset
    seq_check::sequence wake [signals 4 12 10] [expr {2.5 * $period}] 8 6 1e-6
    outcome
} -result {wake_sync 1 wake_settle 1 wake_ready 0}

test sequence-missing {no fs at all} -body {
    seq_check::reset
    seq_check::sequence wake [signals "" "" ""] [expr {2.5 * $period}] 8 6 1e-6
    list [outcome] [seq_check::failures]
} -result {{wake_sync 0 wake_settle 0 wake_ready 0} 3}

test sequence-sync-only {a sequence cut short is judged on its sync part} -body {
    seq_check::reset
    seq_check::sequence wake [signals 4 6 ""] [expr {2.5 * $period}] 8 6 1e-6 sync
    outcome
} -result {wake_sync 1}

test sequence-sync-settle {ready is not judged where pd comes first} -body {
    seq_check::reset
    seq_check::sequence wake [signals 4 12 ""] [expr {2.5 * $period}] 8 6 1e-6 {sync settle}
    outcome
} -result {wake_sync 1 wake_settle 1}

# ------------------------------------------------------------------------------
# Clearing and holding
# ------------------------------------------------------------------------------

test clears-at-once {fs falls 5 ns after pd} -body {
    seq_check::reset
    set signals [dict create fs [list [list 100e-6 rise] [list 200.005e-6 fall]]]
    seq_check::clears clear $signals 200e-6 fs 1e-6
    outcome
} -result {clear 1}

test clears-on-clock {fs waits for the next clock edge} -body {
    seq_check::reset
    set signals [dict create fs [list [list 100e-6 rise] [list 215e-6 fall]]]
    seq_check::clears clear $signals 200e-6 fs 1e-6
    outcome
} -result {clear 0}

test clears-low {an output already low proves nothing} -body {
    seq_check::reset
    set signals [dict create fs [list [list 100e-6 rise] [list 150e-6 fall]]]
    seq_check::clears clear $signals 200e-6 fs 1e-6
    outcome
} -result {clear 0}

test holds-good {no edge in the window} -body {
    seq_check::reset
    set signals [dict create fs [list [list 100e-6 rise] [list 300e-6 fall]] ready {}]
    seq_check::holds stop $signals 150e-6 250e-6 {fs 1 ready 0}
    outcome
} -result {stop 1}

test holds-moved {fs falls while the clock is stopped} -body {
    seq_check::reset
    set signals [dict create fs [list [list 100e-6 rise] [list 200e-6 fall]] ready {}]
    seq_check::holds stop $signals 150e-6 250e-6 {fs 1 ready 0}
    outcome
} -result {stop 0}

# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

test wave-known {columns by name} -body {
    set wave [seq_check::read_wave [file join $cases seq_wave_good.txt]]
    list [dict keys $wave] [lindex [dict get $wave v(fs)] end]
} -result {{time v(pd) v(fs)} 1.2000000000e+00}

test wave-short-row {a row with a value missing fails} -body {
    seq_check::read_wave [file join $cases seq_wave_short_row.txt]
} -returnCodes error -match glob -result {*row of 2 values*}

test wave-garbled {a value that is no number fails} -body {
    seq_check::read_wave [file join $cases seq_wave_garbled.txt]
} -returnCodes error -match glob -result {*is no number}

test wave-no-names {a file without column names fails} -body {
    seq_check::read_wave [file join $cases seq_wave_no_names.txt]
} -returnCodes error -match glob -result {*no column names}

test wave-missing {a missing file fails} -body {
    seq_check::read_wave [file join $cases seq_wave_none.txt]
} -returnCodes error -match glob -result {no waveform *}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
