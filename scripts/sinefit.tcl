# ==============================================================================
# sinefit.tcl  Sine fit with offset and slope at a known frequency
# ==============================================================================

package require Tcl 8.6

namespace eval sinefit {
    namespace export read_table fit window gain_db residual check_working
}

# ------------------------------------------------------------------------------
# Reading ngspice wrdata output (single scale, vector names on the first line)
# ------------------------------------------------------------------------------

proc sinefit::read_table {path} {
    if {![file readable $path]} {
        error "sinefit: no waveform file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 2} {
        error "sinefit: $path holds no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "sinefit: $path has no header of vector names"
    }
    set width [llength $names]
    for {set index 0} {$index < $width} {incr index} {
        set column($index) {}
    }

    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "sinefit: $path line $number has [llength $fields] fields, expected $width"
        }
        set index 0
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "sinefit: $path line $number: '$field' is not a number"
            }
            lappend column($index) $field
            incr index
        }
    }

    set table [dict create]
    set index 0
    foreach name $names {
        dict set table $name $column($index)
        incr index
    }
    return $table
}

# ------------------------------------------------------------------------------
# Samples inside a time window
# ------------------------------------------------------------------------------

proc sinefit::window {times values start stop} {
    set kept_times {}
    set kept_values {}
    foreach t $times v $values {
        if {$t >= $start && $t <= $stop} {
            lappend kept_times $t
            lappend kept_values $v
        }
    }
    if {[llength $kept_times] < 8} {
        error "sinefit: only [llength $kept_times] samples between $start and $stop s"
    }
    return [list $kept_times $kept_values]
}

# ------------------------------------------------------------------------------
# Least-squares fit of v = c0 + c1 t + a sin(wt) + b cos(wt)
# ------------------------------------------------------------------------------

# Returns a dict with amplitude, phase (rad), offset and slope. The samples
# may be unevenly spaced, as ngspice writes them, so each sample is weighted
# by the time it stands for; an even weighting would favour the dense steps
# around the signal edges.
proc sinefit::fit {times values frequency} {
    if {[llength $times] != [llength $values] || [llength $times] < 8} {
        error "sinefit: need at least 8 paired samples"
    }
    if {$frequency <= 0} {
        error "sinefit: frequency must be positive"
    }
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set origin [lindex $times 0]
    set count [llength $times]

    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 5} {incr column} {
            set normal($row,$column) 0.0
        }
    }

    for {set index 0} {$index < $count} {incr index} {
        set t [expr {[lindex $times $index] - $origin}]
        set previous [lindex $times [expr {max($index - 1, 0)}]]
        set next [lindex $times [expr {min($index + 1, $count - 1)}]]
        set weight [expr {($next - $previous) / 2.0}]
        set basis [list 1.0 $t [expr {sin($omega * $t)}] [expr {cos($omega * $t)}]]
        set value [lindex $values $index]
        for {set row 0} {$row < 4} {incr row} {
            set br [lindex $basis $row]
            for {set column 0} {$column < 4} {incr column} {
                set normal($row,$column) [expr {$normal($row,$column) + $weight * $br * [lindex $basis $column]}]
            }
            set normal($row,4) [expr {$normal($row,4) + $weight * $br * $value}]
        }
    }

    # Gaussian elimination with partial pivoting
    for {set pivot 0} {$pivot < 4} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < 4} {incr row} {
            if {abs($normal($row,$pivot)) > abs($normal($best,$pivot))} {
                set best $row
            }
        }
        if {abs($normal($best,$pivot)) < 1e-300} {
            error "sinefit: singular fit, the window is too short for the frequency"
        }
        if {$best != $pivot} {
            for {set column 0} {$column < 5} {incr column} {
                set swap $normal($pivot,$column)
                set normal($pivot,$column) $normal($best,$column)
                set normal($best,$column) $swap
            }
        }
        for {set row 0} {$row < 4} {incr row} {
            if {$row == $pivot} continue
            set factor [expr {$normal($row,$pivot) / $normal($pivot,$pivot)}]
            for {set column $pivot} {$column < 5} {incr column} {
                set normal($row,$column) [expr {$normal($row,$column) - $factor * $normal($pivot,$column)}]
            }
        }
    }
    for {set row 0} {$row < 4} {incr row} {
        set coefficient($row) [expr {$normal($row,4) / $normal($row,$row)}]
    }

    set amplitude [expr {hypot($coefficient(2), $coefficient(3))}]
    set phase [expr {atan2($coefficient(3), $coefficient(2))}]
    return [dict create amplitude $amplitude phase $phase \
                offset $coefficient(0) slope $coefficient(1)]
}

# ------------------------------------------------------------------------------
# Gain of a fitted output over a fitted input
# ------------------------------------------------------------------------------

proc sinefit::gain_db {input_fit output_fit} {
    set input [dict get $input_fit amplitude]
    set output [dict get $output_fit amplitude]
    if {$input <= 0 || $output <= 0} {
        error "sinefit: zero amplitude, no gain"
    }
    return [expr {20.0 * log10($output / $input)}]
}

# ------------------------------------------------------------------------------
# Time-weighted rms of what the fit leaves
# ------------------------------------------------------------------------------

proc sinefit::residual {times values result frequency} {
    set count [llength $times]
    if {$count != [llength $values] || $count < 8} {
        error "sinefit: need at least 8 paired samples"
    }
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set origin [lindex $times 0]
    set amplitude [dict get $result amplitude]
    set phase [dict get $result phase]
    set offset [dict get $result offset]
    set slope [dict get $result slope]
    set sine [expr {$amplitude * cos($phase)}]
    set cosine [expr {$amplitude * sin($phase)}]

    set sum 0.0
    set span 0.0
    for {set index 0} {$index < $count} {incr index} {
        set t [expr {[lindex $times $index] - $origin}]
        set previous [lindex $times [expr {max($index - 1, 0)}]]
        set next [lindex $times [expr {min($index + 1, $count - 1)}]]
        set weight [expr {($next - $previous) / 2.0}]
        set model [expr {$offset + $slope * $t + $sine * sin($omega * $t) + $cosine * cos($omega * $t)}]
        set error [expr {[lindex $values $index] - $model}]
        set sum [expr {$sum + $weight * $error * $error}]
        set span [expr {$span + $weight}]
    }
    if {$span <= 0} {
        error "sinefit: the window has no length"
    }
    return [expr {sqrt($sum / $span)}]
}

# ------------------------------------------------------------------------------
# A gain is only a gain of a working channel
# ------------------------------------------------------------------------------

# Raises an error that names the first failed condition: the rms residual
# over 5 % of the amplitude, the fitted offset from vcm over 50 mV, or the
# output within 100 mV of either rail anywhere in the window. levels are the
# absolute output voltages in the window and supply the analog supply.
proc sinefit::check_working {result residual levels supply} {
    set amplitude [dict get $result amplitude]
    if {$amplitude <= 0} {
        error "sinefit: zero amplitude, no working channel"
    }
    if {$residual > 0.05 * $amplitude} {
        error [format "sinefit: residual %.3g V is over 5 %% of the amplitude %.3g V" $residual $amplitude]
    }
    set offset [dict get $result offset]
    if {abs($offset) > 0.050} {
        error [format "sinefit: fitted offset %.4f V from vcm is over 50 mV" $offset]
    }
    if {[llength $levels] == 0} {
        error "sinefit: no output levels in the window"
    }
    set lowest [tcl::mathfunc::min {*}$levels]
    set highest [tcl::mathfunc::max {*}$levels]
    if {$lowest < 0.100} {
        error [format "sinefit: output reaches %.4f V, within 100 mV of vss" $lowest]
    }
    if {$highest > $supply - 0.100} {
        error [format "sinefit: output reaches %.4f V, within 100 mV of vdda" $highest]
    }
    return [list $lowest $highest]
}

package provide sinefit 1.0
