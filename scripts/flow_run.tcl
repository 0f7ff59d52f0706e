# ==============================================================================
# flow_run.tcl  Sequencer through the stock OpenROAD flow
# ==============================================================================

set root    [file normalize [file join [file dirname [info script]] ..]]
set work    [file join $root build flow]
set results [file join $work results ihp-sg13g2 wake_seq base]

# Fresh run
file mkdir $work
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file delete -force [file join $work timing]

# Flow, logged to a file
cd $work
set status [catch {
    exec make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
        > [file join $work flow.log] 2>@1
} message]
if {$status || ![file exists [file join $results 6_final.odb]]} {
    puts stderr "flow_run: the flow stopped, see build/flow/flow.log"
    exit 1
}

# Slack at each Liberty corner, from the routed and extracted design
file mkdir [file join $work timing]
set status [catch {
    exec openroad -exit -no_init -threads 1 [file join $root scripts flow_timing.tcl] \
        > [file join $work timing openroad.log] 2>@1
} message]
if {$status} {
    puts stderr "flow_run: timing reports failed, see build/flow/timing/openroad.log"
    exit 1
}
puts "flow_run: routed, reports in build/flow/timing"
