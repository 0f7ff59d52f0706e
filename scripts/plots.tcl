#!/usr/bin/env tclsh
# ==============================================================================
# plots.tcl  Datasheet curves from the benches' own runs
# ==============================================================================

# tclsh scripts/plots.tcl RUN_DIR OUT_DIR LABEL
#
# RUN_DIR holds the signoff sim runs of make plots, one folder a bench and
# corner (ac_typ, noise_typ, wake_typ, iref_typ at three temperatures), and
# core_layout.png, KLayout's picture of the drawn core. Each deck wrote its
# curve beside its log with wrdata; a missing or short file stops the script.

if {[llength $argv] != 3} {
    puts stderr "usage: plots.tcl RUN_DIR OUT_DIR LABEL"
    exit 2
}
lassign $argv run_dir out_dir label

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

# the file that a bench's deck wrote with wrdata at one corner
proc bench_file {run bench corner name} {
    set path [file join $run spec $bench $corner $name]
    if {![file isfile $path]} {
        fail "missing $path"
    }
    return $path
}

# rows of numbers; every row must have the same count of columns
proc read_columns {path columns} {
    set rows {}
    set channel [open $path]
    while {[gets $channel line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $columns} {
            close $channel
            fail "$path: row with [llength $fields] columns, expected $columns"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                close $channel
                fail "$path: not a number: $field"
            }
        }
        lappend rows $fields
    }
    close $channel
    if {[llength $rows] < 10} {
        fail "$path: only [llength $rows] rows"
    }
    return $rows
}

# a figure that a bench's deck printed as "name = value" at one corner
proc printed_figure {run bench corner figure} {
    set path [file join $run spec $bench $corner run.log]
    if {![file isfile $path]} {
        fail "missing $path"
    }
    set channel [open $path]
    set found {}
    while {[gets $channel line] >= 0} {
        if {[regexp "^$figure = (\\S+)\$" $line -> value]} {
            set found $value
        }
    }
    close $channel
    if {![string is double -strict $found]} {
        fail "$path: no figure $figure"
    }
    return $found
}

proc write_data {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# the run behind a picture, printed in its corner
proc source_label {label source} {
    return "set label 99 \"$label: $source\" at screen 0.01, screen 0.02 font ',7' tc rgb 'gray40' noenhanced"
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        fail "gnuplot: $message"
    }
}

file mkdir $out_dir
set work [file join $run_dir data]
file mkdir $work
set corners {typ slow_cold fast_hot}
set common "set terminal pngcairo size 640,400 font ',10'\nset grid\nset key top right\n"
append common "set bmargin 5\n"

# ------------------------------------------------------------------------------
# Gain against frequency at the three corners
# ------------------------------------------------------------------------------

set lines {}
foreach corner $corners {
    set path [bench_file [file join $run_dir ac_$corner] ac $corner ac_response.txt]
    set rows {}
    foreach row [read_columns $path 4] {
        lappend rows [lrange $row 0 1]
    }
    write_data [file join $work gain_$corner.dat] $rows
    lappend lines "'[file join $work gain_$corner.dat]' using 1:2 with lines lw 2 title '$corner' noenhanced"
}
gnuplot "$common
set output '[file join $out_dir gain.png]'
[source_label $label {signoff sim ac at typ, slow_cold and fast_hot, drawn core extracted}]
set logscale x
set format x '10^{%T}'
set xlabel 'Frequency (Hz)'
set ylabel 'Closed-loop gain (dB)'
set title 'Gain against frequency, electrode model at the inputs (ac bench)'
set yrange \[0:45\]
plot [join $lines ", "]
"

# ------------------------------------------------------------------------------
# Input-referred noise density at typ
# ------------------------------------------------------------------------------

set path [bench_file [file join $run_dir noise_typ] noise typ noise_density.txt]
set rows {}
foreach row [read_columns $path 4] {
    lappend rows [list [lindex $row 0] [expr {1e9 * [lindex $row 1]}]]
}
write_data [file join $work noise_typ.dat] $rows
set total [printed_figure [file join $run_dir noise_typ] noise typ vin_uvrms]
gnuplot "$common
set output '[file join $out_dir noise.png]'
[source_label $label {signoff sim noise at typ, drawn core extracted}]
set logscale xy
set xlabel 'Frequency (Hz)'
set xrange \[0.5:100\]
set ylabel 'Input-referred noise (nV/sqrt(Hz))'
set title 'Input-referred noise density at typ, [format %.2f $total] uVrms over 0.5 to 100 Hz (noise bench)'
plot '[file join $work noise_typ.dat]' using 1:2 with lines lw 2 notitle
"

# ------------------------------------------------------------------------------
# Wake-up at typ
# ------------------------------------------------------------------------------

# wrdata gives time and value for each of out - vcm, fs, ready and iref
set release 0.5e-3
set path [bench_file [file join $run_dir wake_typ] wake typ wake_wave.txt]
set rows {}
foreach row [read_columns $path 8] {
    lassign $row time out - fs - ready - iref
    lappend rows [list [expr {1e3 * ($time - $release)}] [expr {1e3 * $out}] \
        [expr {$fs / 1.2}] [expr {$ready / 1.2}] [expr {1e9 * $iref}]]
}
write_data [file join $work wake_typ.dat] $rows
set data [file join $work wake_typ.dat]
gnuplot "$common
set output '[file join $out_dir wake.png]'
[source_label $label {signoff sim wake at typ, first offset polarity, drawn core extracted}]
set size 1, 1
set multiplot layout 2, 1 title 'Wake-up from power-down at typ, pd released at 0 (wake bench)'
set bmargin 1
set xrange \[-0.2:3\]
set format x ''
set ylabel 'out - vcm (mV)'
set yrange \[-100:100\]
plot '$data' using 1:2 with lines lw 2 title 'out - vcm'
set bmargin 5
set format x '%g'
set xlabel 'Time after pd release (ms)'
set ylabel 'Level'
set yrange \[-0.1:1.3\]
set y2range \[-2:14\]
set y2tics
set y2label 'Iref (nA)'
set key right center opaque
plot '$data' using 1:3 with lines lw 2 title 'fs', '$data' using 1:(\$4 * 0.9) with lines lw 2 title 'ready', \
     '$data' using 1:5 axes x1y2 with lines lw 2 title 'Iref'
unset multiplot
"

# ------------------------------------------------------------------------------
# Reference current against supply and temperature
# ------------------------------------------------------------------------------

set rows {}
foreach temp {0 27 70} {
    set row [list $temp]
    foreach figure {i_low_na iref_na i_high_na} {
        lappend row [printed_figure [file join $run_dir iref_typ] iref typ_temp_$temp.0 $figure]
    }
    lappend rows $row
}
set supply_rows {}
foreach supply {1.08 1.20 1.32} column {1 2 3} {
    set row [list $supply]
    foreach temp_row $rows {
        lappend row [lindex $temp_row $column]
    }
    lappend supply_rows $row
}
write_data [file join $work iref_supply.dat] $supply_rows
set data [file join $work iref_supply.dat]
gnuplot "$common
set output '[file join $out_dir iref.png]'
[source_label $label {signoff sim iref at typ with temp 0, 27 and 70 C, drawn core extracted}]
set xlabel 'Supply vdda (V)'
set ylabel 'Reference current (nA)'
set title 'Reference current at tt against supply and temperature (iref bench)'
set xrange \[1.06:1.34\]
set yrange \[7:14\]
set key bottom right
plot '$data' using 1:2 with linespoints lw 2 pt 7 title '0 C', \
     '$data' using 1:3 with linespoints lw 2 pt 7 title '27 C', \
     '$data' using 1:4 with linespoints lw 2 pt 7 title '70 C'
"

# ------------------------------------------------------------------------------
# Drawn core, framed with its label
# ------------------------------------------------------------------------------

set picture [file join $run_dir core_layout.png]
set outline [file join $run_dir core_layout.txt]
foreach path [list $picture $outline] {
    if {![file isfile $path]} {
        fail "missing $path"
    }
}
set channel [open $outline]
lassign [gets $channel] cell width height
close $channel
if {![string is double -strict $width] || ![string is double -strict $height]} {
    fail "$outline: no outline"
}
gnuplot "$common
set terminal pngcairo size 600,640 font ',10'
set output '[file join $out_dir core_layout.png]'
[source_label $label {KLayout picture of build/gds/sbcs.gds}]
unset grid
unset border
unset tics
unset key
set size ratio -1
set title 'Drawn SBCS core, [format {%.1f x %.1f} $width $height] um (layout/sbcs_core.tcl)' noenhanced
plot '$picture' binary filetype=png with rgbimage
"

puts "plots: gain.png noise.png wake.png iref.png core_layout.png in $out_dir"
