#!/usr/bin/env tclsh
# ==============================================================================
# channel_fit.tcl  Channel bench gain from the fitted 40 Hz sine
# ==============================================================================

source [file join [file dirname [info script]] sinefit.tcl]

set frequency 40.0
set start     15e-3
set stop      65e-3   ;# two whole periods from the start of the sine

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "channel_fit: SIGNOFF_DIR is not set"
    exit 1
}

if {[catch {
    set table [sinefit::read_table [file join $env(SIGNOFF_DIR) channel_wave.txt]]
    foreach name {time vin vout} {
        if {![dict exists $table $name]} {
            error "channel_fit: vector $name missing from channel_wave.txt"
        }
    }
    set times [dict get $table time]
    lassign [sinefit::window $times [dict get $table vin] $start $stop] window_times input
    lassign [sinefit::window $times [dict get $table vout] $start $stop] window_times output
    set input_fit [sinefit::fit $window_times $input $frequency]
    set output_fit [sinefit::fit $window_times $output $frequency]
    set gain [sinefit::gain_db $input_fit $output_fit]
} message]} {
    puts stderr $message
    exit 1
}

puts [format "gain_tran_db = %.4f" $gain]
puts [format "vin_amplitude_uv = %.3f" [expr {1e6 * [dict get $input_fit amplitude]}]]
puts [format "vout_amplitude_mv = %.4f" [expr {1e3 * [dict get $output_fit amplitude]}]]
