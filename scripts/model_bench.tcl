# ==============================================================================
# model_bench.tcl  Model against transistors on the wake stimulus
# ==============================================================================

source [file join [file dirname [info script]] model_lib.tcl]
model::setup

# ------------------------------------------------------------------------------
# Parameters from the blocks at this corner
# ------------------------------------------------------------------------------

lassign [model::parameters] card settle response
set channel [open [file join $model::dir model_card.spice] w]
puts $channel [model::card $card]
close $channel

# ------------------------------------------------------------------------------
# Model on the wake stimulus
# ------------------------------------------------------------------------------

# With the blocks out of regulation only the reference part of the card is
# known; the model still runs on it, so that its reference current shows the
# blocks' state, and nothing else is compared.
set model [model::wake_model $card]
if {[model::value $model finished] > 0.5 && [model::value $model iref_settled] > 0} {
    puts "iref_na = [format %.6g [expr {1e9 * [model::value $model iref_settled]}]]"
}
if {![dict get $card complete]} {
    puts "model: no wake figure, the blocks are not all in regulation after release"
    exit 0
}

# ------------------------------------------------------------------------------
# Transistors on the same stimulus
# ------------------------------------------------------------------------------

set transistor [model::wake_transistor]
if {![model::working $transistor]} {
    puts "model: no wake figure, the transistor channel is not working 15 ms after release"
    foreach key {out_settled vcm_settled iref_settled} {
        puts "model: transistor $key [model::value $transistor $key]"
    }
    exit 0
}
if {![model::working $model]} {
    puts "model: no wake figure, the model is not settled 15 ms after release"
    foreach key {out_settled vcm_settled iref_settled} {
        puts "model: model $key [model::value $model $key]"
    }
    exit 0
}

set t_transistor [model::value $transistor t_wake]
set t_model      [model::value $model t_wake]
if {$t_transistor <= 0} {
    puts "model: no wake figure, the transistor output never leaves the 20 mV band"
    exit 0
}
puts "t_wake_us = [format %.6g [expr {1e6 * $t_model}]]"
puts "t_wake_transistor_us = [format %.6g [expr {1e6 * $t_transistor}]]"
puts "wake_error_pct = [format %.6g [expr {100.0 * abs($t_model - $t_transistor) / $t_transistor}]]"
