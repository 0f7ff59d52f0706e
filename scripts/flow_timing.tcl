# ==============================================================================
# flow_timing.tcl  Worst setup and hold slack at each Liberty corner
# ==============================================================================

set root    [file normalize [file join [file dirname [info script]] ..]]
set work    [file join $root build flow]
set results [file join $work results ihp-sg13g2 wake_seq base]
set library [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib]

read_db [file join $results 6_final.odb]

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

define_corners slow fast
read_liberty -corner slow [file join $library sg13g2_stdcell_slow_1p08V_125C.lib]
read_liberty -corner fast [file join $library sg13g2_stdcell_fast_1p32V_m40C.lib]

# The SDC holds the 5 % derate and propagates the built tree
set ::clock_tree_built 1
read_sdc [file join $root flow wake_seq.sdc]
foreach corner {slow fast} {
    read_spef -corner $corner [file join $results 6_final.spef]
}

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 \
            > [file join $work timing ${corner}_$check.rpt]
        report_checks -path_delay $delay -scenes $corner -digits 4 \
            > [file join $work timing ${corner}_${check}_path.rpt]
    }
}
