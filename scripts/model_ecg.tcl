# ==============================================================================
# model_ecg.tcl  Synthetic ECG record for the model
# ==============================================================================

# Usage: tclsh model_ecg.tcl FILE ?SECONDS? ?RATE?
# Lines are "time volts", as ngspice's filesource reads them. Nothing is
# random, so every run writes the same file.

# Beat shape, rhythm and baseline wander
namespace eval ecg {
    # amplitude (V), centre from the R peak (s), width (s)
    variable waves {
         0.15e-3  -0.200  0.025
        -0.10e-3  -0.030  0.010
         1.20e-3   0.000  0.012
        -0.25e-3   0.030  0.010
         0.30e-3   0.300  0.050
    }
    variable interval  0.833
    variable breathing 0.04
    variable wander    0.1e-3
    variable wander_hz 0.25
}

proc ecg::beat {t} {
    variable waves
    set value 0.0
    foreach {amplitude centre width} $waves {
        set x [expr {($t - $centre) / $width}]
        if {abs($x) < 8} {
            set value [expr {$value + $amplitude * exp(-0.5 * $x * $x)}]
        }
    }
    return $value
}

proc ecg::write {path seconds rate} {
    variable interval
    variable breathing
    variable wander
    variable wander_hz
    set pi [expr {acos(-1.0)}]

    # R peak times, the first one second in
    set peaks {}
    set peak 1.0
    while {$peak < $seconds + 1.0} {
        lappend peaks $peak
        set peak [expr {$peak + $interval * (1.0 + $breathing * sin(2 * $pi * 0.2 * $peak))}]
    }

    set channel [open $path w]
    set count [expr {int(round($seconds * $rate))}]
    set index 0
    set last [expr {[llength $peaks] - 1}]
    for {set n 0} {$n <= $count} {incr n} {
        set t [expr {double($n) / $rate}]
        while {$index < $last && [lindex $peaks [expr {$index + 1}]] <= $t} {
            incr index
        }

        # the beats on either side of t overlap near the midpoint
        set value [expr {$wander * sin(2 * $pi * $wander_hz * $t)}]
        foreach k [list [expr {$index - 1}] $index [expr {$index + 1}]] {
            if {$k >= 0 && $k <= $last} {
                set value [expr {$value + [ecg::beat [expr {$t - [lindex $peaks $k]}]]}]
            }
        }
        puts $channel [format "%.6f %.6e" $t $value]
    }
    close $channel
    return $peaks
}

if {[info script] eq $::argv0} {
    if {[llength $argv] < 1 || [llength $argv] > 3} {
        puts stderr "usage: tclsh model_ecg.tcl FILE ?SECONDS? ?RATE?"
        exit 1
    }
    lassign $argv path seconds rate
    if {$seconds eq ""} { set seconds 60 }
    if {$rate eq ""} { set rate 1000 }
    if {![string is double -strict $seconds] || $seconds <= 0 || ![string is double -strict $rate] || $rate <= 0} {
        puts stderr "model_ecg: SECONDS and RATE must be positive numbers"
        exit 1
    }
    ecg::write $path $seconds $rate
}
