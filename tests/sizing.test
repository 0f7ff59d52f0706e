# ==============================================================================
# sizing.test  ACM relations and the SBCS sizing script
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass fail error} {*}$argv

set here    [file dirname [file normalize [info script]]]
set root    [file dirname $here]
set script  [file join $root sizing sbcs_sizes.tcl]
set config  [file join $root sizing sbcs.cfg]
lappend auto_path [file join $root sizing]
package require acm

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Runs the sizing script and returns {exit_code output}
proc size {path} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::script $path 2>@1} output options]} {
        set status 1
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        }
    }
    return [list $status $output]
}

# ------------------------------------------------------------------------------
# ACM relations
# ------------------------------------------------------------------------------

test vp-equals-vs-at-if3 {i_f = 3 puts V_P at V_S within 0.1 mV} -body {
    set volts [expr {[acm::phit 27] * [acm::vps 3]}]
    expr {abs($volts) < 1e-4}
} -result 1

test vp-equals-vs-in-design {the design holds M2 at V_P = V_S} -body {
    set result [acm::design [acm::read_config $config]]
    expr {abs([dict get $result vp_vs2_mv]) < 0.1}
} -result 1

test vps-levels {V_P - V_S grows with i_f, negative below 3} -body {
    list [expr {[acm::vps 0.1] < 0}] [expr {[acm::vps 30] > 0}] \
        [expr {[acm::vps 1] < [acm::vps 2]}]
} -result {1 1 1}

test inversion-inverse {inversion undoes vps over five decades} -body {
    set worst 0.0
    foreach level {0.001 0.05 1 3 10 100} {
        set back [acm::inversion [acm::vps $level]]
        set worst [expr {max($worst, abs($back / $level - 1.0))}]
    }
    expr {$worst < 1e-9}
} -result 1

test paper-example-x {K = 9 gives x = 2.345 (paper, Section 6)} -body {
    near [acm::x_from_k 9] 2.345 0.002
} -result 1

test paper-example-ratio {K = 9, N = 1 gives S2/S1 = 1.2 (paper, Section 6)} -body {
    near [acm::ratio_21_wi 9 1] 1.2 0.01
} -result 1

test ptat-weak-inversion {S4/S3 = 4 gives phi_t ln 9} -body {
    near [acm::ptat_wi 27 4] [expr {[acm::phit 27] * log(9.0)}] 1e-12
} -result 1

test ptat-limit {the ACM PTAT voltage tends to the weak-inversion one} -body {
    near [acm::ptat 27 4 1e-5] [acm::ptat_wi 27 4] 1e-5
} -result 1

test ptat-moderate {at i_f4 = 1 the PTAT voltage exceeds the weak-inversion one} -body {
    expr {[acm::ptat 27 4 1] > 1.3 * [acm::ptat_wi 27 4]}
} -result 1

test phit-room {phi_t is 25.86 mV at 27 C} -body {
    near [acm::phit 27] 0.025865 2e-6
} -result 1

test drain-current {equation (1) with i_f = 3 and i_r = 1} -body {
    near [acm::drain_current 1e-7 3 1] 2e-7 1e-20
} -result 1

test cold-design {the design holds at 0 C} -body {
    set inputs [acm::read_config $config]
    dict set inputs temp_c 0
    expr {abs([dict get [acm::design $inputs] vp_vs2_mv]) < 0.1}
} -result 1

test scm-forward {equation (7) with S2/S1 = 1.2 and equal currents} -body {
    near [acm::scm_forward 3 1.2 1] 10.2 1e-12
} -result 1

# ------------------------------------------------------------------------------
# Forward solution and its check
# ------------------------------------------------------------------------------

test solve-design-point {the design's own aspect ratios give the target} -body {
    set inputs [acm::read_config $config]
    set result [acm::solve $inputs [dict get [acm::design $inputs] sizes]]
    list [near [dict get $result iref_na] 10.0 1e-6] [near [dict get $result if2] 3.0 1e-6]
} -result {1 1}

test solve-scales-with-s2 {doubling every nMOS ratio doubles the current} -body {
    set inputs [acm::read_config $config]
    set sizes [dict get [acm::design $inputs] sizes]
    dict for {device ratio} $sizes {
        dict set sizes $device [expr {2.0 * $ratio}]
    }
    near [dict get [acm::solve $inputs $sizes] iref_na] 20.0 1e-5
} -result 1

test swapped-s1-s2 {M1 and M2 exchanged are caught} -body {
    set inputs [acm::read_config $config]
    set sizes [dict get [acm::design $inputs] sizes]
    set s1 [dict get $sizes M1]
    dict set sizes M1 [dict get $sizes M2]
    dict set sizes M2 $s1
    acm::verify $inputs $sizes
} -returnCodes error -match glob -result {sizes give *}

test swapped-s3-s4 {M3 and M4 exchanged are caught} -body {
    set inputs [acm::read_config $config]
    set sizes [dict get [acm::design $inputs] sizes]
    set s3 [dict get $sizes M3]
    dict set sizes M3 [dict get $sizes M4]
    dict set sizes M4 $s3
    acm::verify $inputs $sizes
} -returnCodes error -match glob -result {sizes give *}

test swapped-ratio-input {S4/S3 given inverted is caught} -body {
    set inputs [acm::read_config $config]
    dict set inputs s4_s3 0.25
    acm::design $inputs
} -returnCodes error -match glob -result {*swapped*}

# ------------------------------------------------------------------------------
# Series-parallel associations
# ------------------------------------------------------------------------------

test association-series {S = S_unit/4 is four units in series} -body {
    lindex [acm::association 0.025 0.1] 0
} -result {1 1 1 1}

test association-parallel {S = 3 S_unit is three units in one column} -body {
    lindex [acm::association 0.3 0.1] 0
} -result {3}

test association-trapezoid {columns never widen toward the drain} -body {
    set columns [lindex [acm::association 0.013 0.1 tolerance_pct 0.5] 0]
    set ordered 1
    foreach wider [lrange $columns 0 end-1] narrower [lrange $columns 1 end] {
        if {$narrower > $wider} {
            set ordered 0
        }
    }
    list $ordered [near [expr {0.1 * [acm::association_ratio $columns]}] 0.013 [expr {0.013 * 0.005}]]
} -result {1 1}

test association-rows {min_rows lengthens a device without changing S} -body {
    lindex [acm::association 0.2 0.1 min_rows 2] 0
} -result {4 4}

test association-none {an unreachable ratio fails} -body {
    acm::association 1e-4 0.1
} -returnCodes error -match glob -result {no association*}

# ------------------------------------------------------------------------------
# Sizing script and its inputs
# ------------------------------------------------------------------------------

test script-project {the project's inputs size and verify} -body {
    lassign [size $config] status output
    list $status [regexp {drawn sizes give ([0-9.]+) nA} $output -> current] \
        [expr {$current > 9.5 && $current < 10.5}] \
        [regexp {\nM1 +n .* 3 2 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1\n} $output]
} -result {0 1 1 1}

test script-swapped {an inverted S4/S3 in the input file stops the script} -body {
    lassign [size [file join $here cases sizing_swapped.cfg]] status output
    list $status [string match {*swapped*} $output]
} -result {1 1}

test script-garbled {a garbled input file stops the script and names the line} -body {
    lassign [size [file join $here cases sizing_garbled.cfg]] status output
    list $status [string match {*sizing_garbled.cfg line 7:*} $output]
} -result {1 1}

test script-missing-key {an input file without iref_na fails} -setup {
    set lines {}
    foreach line [split [string trimright [tcltest::viewFile $config]] \n] {
        if {![string match iref_na* $line]} {
            lappend lines $line
        }
    }
    set path [makeFile [join $lines \n] sizing_missing.cfg]
} -body {
    lassign [size $path] status output
    list $status [string match {*missing 'iref_na'*} $output]
} -cleanup {
    removeFile sizing_missing.cfg
} -result {1 1}

test script-no-file {a missing input file fails} -body {
    lassign [size [file join $here cases no_such_file.cfg]] status output
    list $status [string match {*cannot read*} $output]
} -result {1 1}

test script-unit-range {a unit outside the model's range fails} -body {
    set inputs [tcltest::viewFile $config]
    regsub -line {^unit_n_l_um .*$} $inputs {unit_n_l_um 20} inputs
    set path [makeFile $inputs sizing_long_unit.cfg]
    lassign [size $path] status output
    removeFile sizing_long_unit.cfg
    list $status [string match {*outside the model's 0.13 to 10 um*} $output]
} -result {1 1}

# ------------------------------------------------------------------------------
# Result
# ------------------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
