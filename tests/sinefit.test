# ==============================================================================
# sinefit.test  Sine fit and waveform reader
# ==============================================================================

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sinefit.tcl]
set cases [file join $root tests cases]

proc samples {count stop body} {
    set times {}
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        # uneven steps, as a transient writes them
        set t [expr {$stop * pow(double($index) / ($count - 1), 1.1)}]
        lappend times $t
        lappend values [apply [list t $body] $t]
    }
    return [list $times $values]
}

set pi [expr {acos(-1)}]

# ------------------------------------------------------------------------------
# Known signals
# ------------------------------------------------------------------------------

test known-sine {amplitude, offset and slope of a clean sine} -body {
    lassign [samples 2001 50e-3 {expr {0.2 + 3.0 * $t + 1.5e-3 * sin(2 * acos(-1) * 40 * $t + 0.7)}}] times values
    set result [sinefit::fit $times $values 40.0]
    list [format %.6f [expr {1e3 * [dict get $result amplitude]}]] \
         [format %.4f [dict get $result offset]] \
         [format %.3f [dict get $result slope]]
} -result {1.500000 0.2000 3.000}

test known-sine-phase {phase sign follows the signal} -body {
    lassign [samples 2001 50e-3 {expr {sin(2 * acos(-1) * 40 * $t + 0.7)}}] times values
    format %.4f [dict get [sinefit::fit $times $values 40.0] phase]
} -result 0.7000

test sine-with-tail {decaying exponential of the electrode time constant} -body {
    # 20 mV tail with a 2.4 ms time constant starting 15 ms before the window
    lassign [samples 4001 50e-3 {expr {20e-3 * exp(-($t + 15e-3) / 2.4e-3) + 50e-3 * sin(2 * acos(-1) * 40 * $t)}}] times values
    set amplitude [dict get [sinefit::fit $times $values 40.0] amplitude]
    expr {abs($amplitude / 50e-3 - 1) < 1e-3}
} -result 1

test sine-with-early-tail {a tail still large in the window moves the fit by under 2 %} -body {
    lassign [samples 4001 50e-3 {expr {5e-3 * exp(-$t / 2.4e-3) + 50e-3 * sin(2 * acos(-1) * 40 * $t)}}] times values
    set amplitude [dict get [sinefit::fit $times $values 40.0] amplitude]
    expr {abs($amplitude / 50e-3 - 1) < 0.02}
} -result 1

test gain-factor-of-two {a halved output reads 6.02 dB lower} -body {
    lassign [samples 2001 50e-3 {expr {1e-3 * sin(2 * acos(-1) * 40 * $t)}}] times input
    lassign [samples 2001 50e-3 {expr {50e-3 * sin(2 * acos(-1) * 40 * $t)}}] times output
    lassign [samples 2001 50e-3 {expr {25e-3 * sin(2 * acos(-1) * 40 * $t)}}] times half
    set input_fit [sinefit::fit $times $input 40.0]
    list [format %.3f [sinefit::gain_db $input_fit [sinefit::fit $times $output 40.0]]] \
         [format %.3f [sinefit::gain_db $input_fit [sinefit::fit $times $half 40.0]]]
} -result {33.979 27.959}

test gain-order {input and output swapped give the negative gain} -body {
    lassign [samples 2001 50e-3 {expr {1e-3 * sin(2 * acos(-1) * 40 * $t)}}] times input
    lassign [samples 2001 50e-3 {expr {100e-3 * sin(2 * acos(-1) * 40 * $t)}}] times output
    set input_fit [sinefit::fit $times $input 40.0]
    set output_fit [sinefit::fit $times $output 40.0]
    list [format %.3f [sinefit::gain_db $input_fit $output_fit]] \
         [format %.3f [sinefit::gain_db $output_fit $input_fit]]
} -result {40.000 -40.000}

test wrong-frequency {fitting at twice the frequency finds almost nothing} -body {
    lassign [samples 2001 50e-3 {expr {1e-3 * sin(2 * acos(-1) * 40 * $t)}}] times values
    expr {[dict get [sinefit::fit $times $values 80.0] amplitude] < 0.1e-3}
} -result 1

# ------------------------------------------------------------------------------
# Working-channel conditions
# ------------------------------------------------------------------------------

proc fitted {body} {
    lassign [samples 2001 50e-3 $body] times values
    set result [sinefit::fit $times $values 40.0]
    return [list $result [sinefit::residual $times $values $result 40.0]]
}

test residual-clean {a clean sine with offset and slope leaves no residual} -body {
    lassign [fitted {expr {0.01 + 0.2 * $t + 50e-3 * sin(2 * acos(-1) * 40 * $t)}}] result residual
    expr {$residual < 1e-6}
} -result 1

test residual-harmonic {a 10 % third harmonic leaves 7.07 % rms of the amplitude} -body {
    lassign [fitted {expr {50e-3 * sin(2 * acos(-1) * 40 * $t) + 5e-3 * sin(2 * acos(-1) * 120 * $t)}}] result residual
    expr {abs($residual / [dict get $result amplitude] / 0.0707 - 1) < 0.01}
} -result 1

test working-channel {a clean output off the rails passes} -body {
    lassign [fitted {expr {50e-3 * sin(2 * acos(-1) * 40 * $t)}}] result residual
    sinefit::check_working $result $residual {0.45 0.55 0.5} 1.2
} -result {0.45 0.55}

test residual-under-limit {4 % of third harmonic passes} -body {
    lassign [fitted {expr {50e-3 * sin(2 * acos(-1) * 40 * $t) + 2.8e-3 * sin(2 * acos(-1) * 120 * $t)}}] result residual
    sinefit::check_working $result $residual {0.45 0.55} 1.2
} -result {0.45 0.55}

test residual-over-limit {6 % rms of third harmonic gives no figure} -body {
    lassign [fitted {expr {50e-3 * sin(2 * acos(-1) * 40 * $t) + 4.25e-3 * sin(2 * acos(-1) * 120 * $t)}}] result residual
    sinefit::check_working $result $residual {0.45 0.55} 1.2
} -returnCodes error -match glob -result {*residual*over 5 %*}

test offset-positive {an output 60 mV above vcm gives no figure} -body {
    lassign [fitted {expr {0.060 + 50e-3 * sin(2 * acos(-1) * 40 * $t)}}] result residual
    sinefit::check_working $result $residual {0.45 0.55} 1.2
} -returnCodes error -match glob -result {*offset 0.0600 V*}

test offset-negative {an output 60 mV below vcm gives no figure} -body {
    lassign [fitted {expr {-0.060 + 50e-3 * sin(2 * acos(-1) * 40 * $t)}}] result residual
    sinefit::check_working $result $residual {0.45 0.55} 1.2
} -returnCodes error -match glob -result {*offset -0.0600 V*}

test offset-inside {an output 40 mV from vcm passes} -body {
    lassign [fitted {expr {-0.040 + 50e-3 * sin(2 * acos(-1) * 40 * $t)}}] result residual
    sinefit::check_working $result $residual {0.45 0.55} 1.2
} -result {0.45 0.55}

test rail-low {an output reaching 90 mV is railed at vss} -body {
    lassign [fitted {expr {50e-3 * sin(2 * acos(-1) * 40 * $t)}}] result residual
    sinefit::check_working $result $residual {0.5 0.09 1.0} 1.2
} -returnCodes error -match glob -result {*within 100 mV of vss*}

test rail-high {an output reaching 1.11 V of 1.2 V is railed at vdda} -body {
    lassign [fitted {expr {50e-3 * sin(2 * acos(-1) * 40 * $t)}}] result residual
    sinefit::check_working $result $residual {0.5 1.11 0.2} 1.2
} -returnCodes error -match glob -result {*within 100 mV of vdda*}

test rail-order {the low rail is judged whichever level comes first} -body {
    lassign [fitted {expr {50e-3 * sin(2 * acos(-1) * 40 * $t)}}] result residual
    list [catch {sinefit::check_working $result $residual {0.09 0.6} 1.2}] \
         [catch {sinefit::check_working $result $residual {0.6 0.09} 1.2}] \
         [catch {sinefit::check_working $result $residual {0.6 1.11} 1.2}] \
         [catch {sinefit::check_working $result $residual {1.11 0.6} 1.2}]
} -result {1 1 1 1}

test rail-supply {the high rail follows the supply given} -body {
    lassign [fitted {expr {50e-3 * sin(2 * acos(-1) * 40 * $t)}}] result residual
    list [catch {sinefit::check_working $result $residual {0.5 1.0} 1.08}] \
         [catch {sinefit::check_working $result $residual {0.5 1.0} 1.2}]
} -result {1 0}

test no-levels {a window with no output levels is an error} -body {
    lassign [fitted {expr {50e-3 * sin(2 * acos(-1) * 40 * $t)}}] result residual
    sinefit::check_working $result $residual {} 1.2
} -returnCodes error -match glob -result {*no output levels*}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test missing-file {a missing waveform file is an error} -body {
    sinefit::read_table [file join $cases no_such_wave.txt]
} -returnCodes error -match glob -result {*no waveform file*}

test garbled-file {a garbled line is an error} -body {
    sinefit::read_table [file join $cases channel_wave_garbled.txt]
} -returnCodes error -match glob -result {*is not a number*}

test short-row {a row with a missing field is an error} -body {
    sinefit::read_table [file join $cases channel_wave_short_row.txt]
} -returnCodes error -match glob -result {*fields, expected 3*}

test empty-window {a window with no samples is an error} -body {
    sinefit::window {0 1e-3 2e-3} {0 1 2} 15e-3 65e-3
} -returnCodes error -match glob -result {*only 0 samples*}

test good-file {a well-formed file is read by vector name} -body {
    set table [sinefit::read_table [file join $cases channel_wave_good.txt]]
    list [dict keys $table] [lindex [dict get $table vout] 2]
} -result {{time vin vout} 0.45}

test zero-amplitude {a flat output gives no gain} -body {
    sinefit::gain_db {amplitude 1e-3} {amplitude 0.0}
} -returnCodes error -match glob -result {*zero amplitude*}

set failures $tcltest::numTests(Failed)
cleanupTests
if {$failures > 0} {
    exit 1
}
