# ==============================================================================
# model.test  Parameter arithmetic of the model bench and the ECG record
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

set here    [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
source [file join $scripts model_lib.tcl]
source [file join $scripts model_ecg.tcl]

# A failure stops the bench with exit 1, so those cases run in a child tclsh
proc child {script} {
    set status [catch {exec [info nameofexecutable] << $script 2>@1} output]
    return [list $status [lindex [split [string trim $output] \n] 0]]
}

# ------------------------------------------------------------------------------
# Numbers with SPICE suffixes
# ------------------------------------------------------------------------------

test number-suffixes {each suffix the decks use scales its mantissa} -body {
    set values {}
    foreach text {1.5n 2 -3e-3 60p 0.5m 4u 7f} {
        lappend values [format %.4g [model::number $text]]
    }
    set values
} -result {1.5e-09 2 -0.003 6e-11 0.0005 4e-06 7e-15}

test number-garbled {text that is not a number stops the bench} -body {
    child "source [list [file join $scripts model_lib.tcl]]; model::number 1.5x"
} -result {1 {model: not a number: 1.5x}}

test value-missing {a value that the deck did not print stops the bench} -body {
    child "source [list [file join $scripts model_lib.tcl]]; model::value {t_wake 1e-3} iref_final"
} -result {1 {model: no value iref_final}}

test value-present {a printed value is returned as it is} -body {
    model::value {t_wake 1.75e-3 iref_final 9.76e-9} iref_final
} -result 9.76e-9

# ------------------------------------------------------------------------------
# Chain knees
# ------------------------------------------------------------------------------

# currents of a chain with knee vk on each side, g0 = 1 nS, at 0.3 V
proc knee_current {vk swing} {
    expr {1e-9 * $vk * tanh($swing / $vk)}
}

test chain-linear {a side that grows linearly gets the 10 V knee} -body {
    model::chain_shape 1e-9 3e-10 -3e-10 0.3
} -result {10.0 10.0}

test chain-known-knees {knees of 0.5 V and 0.2 V are found from their currents} -body {
    lassign [model::chain_shape 1e-9 [knee_current 0.5 0.3] [expr {-[knee_current 0.2 0.3]}] 0.3] forward reverse
    list [format %.4f $forward] [format %.4f $reverse]
} -result {0.5000 0.2000}

test chain-sides-apart {the forward and reverse sides keep their own knees} -body {
    lassign [model::chain_shape 1e-9 [knee_current 0.2 0.3] [expr {-[knee_current 0.5 0.3]}] 0.3] forward reverse
    expr {$forward < $reverse}
} -result 1

test chain-faster-than-linear {a side growing faster than linearly is held linear} -body {
    model::chain_shape 1e-9 4e-10 -5e-10 0.3
} -result {10.0 10.0}

# ------------------------------------------------------------------------------
# Model card
# ------------------------------------------------------------------------------

test card-line {the card lists every parameter but the completion flag} -body {
    model::card [dict create iref0 9.7633e-9 c_in 6e-11 complete 1]
} -result {.model ecg_model ecg_channel_model iref0=9.7633e-09 c_in=6e-11}

# ------------------------------------------------------------------------------
# Synthetic ECG
# ------------------------------------------------------------------------------

test ecg-r-peak {the R wave dominates at the peak} -body {
    format %.4e [ecg::beat 0.0]
} -result 1.1961e-03

test ecg-far-from-beat {the beat vanishes far from its peak} -body {
    ecg::beat 1.0
} -result 0.0

test ecg-file {the record has one line a sample, its first R peak one second in} -setup {
    set path [makeFile {} ecg_record.txt]
} -body {
    set peaks [ecg::write $path 3 1000]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set peak [lindex $lines 1000]
    list [llength $lines] [lindex $peaks 0] [llength $peaks] [lindex $peak 0] \
        [expr {[lindex $peak 1] > 1.1e-3}]
} -cleanup {
    removeFile ecg_record.txt
} -result {3001 1.0 4 1.000000 1}

test ecg-repeatable {two runs write the same file} -setup {
    set first  [makeFile {} ecg_first.txt]
    set second [makeFile {} ecg_second.txt]
} -body {
    ecg::write $first 2 500
    ecg::write $second 2 500
    set a [open $first]
    set b [open $second]
    set same [expr {[read $a] eq [read $b]}]
    close $a
    close $b
    set same
} -cleanup {
    removeFile ecg_first.txt
    removeFile ecg_second.txt
} -result 1

test ecg-bad-arguments {a negative length or a word for the rate is refused} -body {
    set script [file join $scripts model_ecg.tcl]
    list [catch {exec [info nameofexecutable] $script out.txt -5 2>@1}] \
         [catch {exec [info nameofexecutable] $script out.txt 10 fast 2>@1}] \
         [file exists out.txt]
} -result {1 1 0}

cleanupTests
