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

# Reading and fitting
if {[catch {
    set table [sinefit::read_table [file join $env(SIGNOFF_DIR) channel_wave.txt]]
    foreach name {time vin vout level supply} {
        if {![dict exists $table $name]} {
            error "channel_fit: vector $name missing from channel_wave.txt"
        }
    }
    set times [dict get $table time]
    lassign [sinefit::window $times [dict get $table vin] $start $stop] window_times input
    lassign [sinefit::window $times [dict get $table vout] $start $stop] window_times output
    lassign [sinefit::window $times [dict get $table level] $start $stop] window_times levels
    lassign [sinefit::window $times [dict get $table supply] $start $stop] window_times supply
    set input_fit [sinefit::fit $window_times $input $frequency]
    set output_fit [sinefit::fit $window_times $output $frequency]
    set residual [sinefit::residual $window_times $output $output_fit $frequency]
} message]} {
    puts stderr $message
    exit 1
}

puts [format "fit_offset_mv = %.4f" [expr {1e3 * [dict get $output_fit offset]}]]
puts [format "fit_residual_pct = %.4f" [expr {100 * $residual / max([dict get $output_fit amplitude], 1e-30)}]]

# No gain figure unless the channel is working in the window
if {[catch {sinefit::check_working $output_fit $residual $levels [tcl::mathfunc::min {*}$supply]} message]} {
    puts "channel_fit: no gain figure, $message"
    exit 0
}

puts [format "gain_tran_db = %.4f" [sinefit::gain_db $input_fit $output_fit]]
puts [format "vin_amplitude_uv = %.3f" [expr {1e6 * [dict get $input_fit amplitude]}]]
puts [format "vout_amplitude_mv = %.4f" [expr {1e3 * [dict get $output_fit amplitude]}]]
