# ==============================================================================
# sbcs_sizes.tcl  Aspect ratios and unit counts of the SBCS
# ==============================================================================
# Usage: tclsh sizing/sbcs_sizes.tcl sizing/sbcs.cfg

lappend auto_path [file dirname [file normalize [info script]]]
package require acm

proc option {inputs name device default} {
    if {[dict exists $inputs $name.$device]} {
        return [dict get $inputs $name.$device]
    }
    return $default
}

# Picks a device's association for aspect ratio S and returns
# {columns S_drawn error_pct}.
proc choose {inputs device ratio type {tolerance_key tolerance_pct}} {
    set unit [expr {double([dict get $inputs unit_${type}_w_um]) / [dict get $inputs unit_${type}_l_um]}]
    lassign [acm::association $ratio $unit \
        tolerance_pct [dict get $inputs $tolerance_key] \
        max_units [expr {int([dict get $inputs max_units])}] \
        min_units [option $inputs min_units $device 1] \
        min_rows [option $inputs min_rows $device 1]] columns error_pct
    return [list $columns [expr {$unit * [acm::association_ratio $columns]}] $error_pct]
}

proc main {path} {
    set inputs [acm::read_config $path]
    set result [acm::design $inputs]
    set wanted [dict get $result sizes]

    # --------------------------------------------------------------------------
    # Associations
    # --------------------------------------------------------------------------
    # The second device of each pair is sized from the first one as drawn, so
    # the ratio that sets V_x is kept even where the unit rounds S.
    set drawn [dict create]
    foreach {first second ratio type} [list \
            M2  M1  [dict get $result ratio_21]       n \
            M4  M3  [dict get $result ratio_43]       n \
            M9  M8  [expr {1.0 / [dict get $inputs k_ratio]}] n \
            M7  M5  [expr {1.0 / [dict get $inputs n_ratio]}] p] {
        dict set drawn $first [choose $inputs $first [dict get $wanted $first] $type]
        set target [expr {[lindex [dict get $drawn $first] 1] / $ratio}]
        if {$ratio == 1.0} {
            dict set drawn $second [dict get $drawn $first]
        } else {
            dict set drawn $second [choose $inputs $second $target $type pair_tolerance_pct]
        }
    }
    dict set drawn M8c [choose $inputs M8c [dict get $wanted M8c] n]
    foreach device {M6 M10 M11} {
        dict set drawn $device [dict get $drawn M7]
    }

    set sizes [dict create]
    dict for {device entry} $drawn {
        dict set sizes $device [lindex $entry 1]
    }
    set check [acm::verify $inputs $sizes]
    set shifted [acm::solve $inputs $sizes 1.0]
    set per_mv [expr {100.0 * ([dict get $shifted iref_na] / [dict get $check iref_na] - 1.0)}]

    # --------------------------------------------------------------------------
    # Report
    # --------------------------------------------------------------------------
    puts "# sbcs sizes from [file tail $path]"
    puts ""
    puts [format "%-28s %10.3f mV" "phi_t" [dict get $result phit_mv]]
    puts [format "%-28s %10.3f mV" "V_x, weak-inversion (11)" [dict get $result vx_wi_mv]]
    puts [format "%-28s %10.3f mV" "V_x, ACM at i_f4" [dict get $result vx_mv]]
    puts [format "%-28s %10.4f mV" "V_P - V_S of M2" [dict get $result vp_vs2_mv]]
    puts [format "%-28s %10.3f" "i_f1" [dict get $result if1]]
    puts [format "%-28s %10.3f" "i_f3" [dict get $result if3]]
    puts [format "%-28s %10.4f" "S2/S1" [dict get $result ratio_21]]
    puts [format "%-28s %10.4f" "S4/S3" [dict get $result ratio_43]]
    puts [format "%-28s %10.3f" "i_f of M8c" [dict get $result if_cascode]]
    puts [format "%-28s %10.1f mV" "VDS of M8 and M9" [dict get $result vds8_mv]]
    lassign [dict get $result diodes_phit] m4 m9 m4_hot m9_hot
    puts [format "%-28s %10.2f phi_t, %.2f hot" "VDS of diode M4" $m4 $m4_hot]
    puts [format "%-28s %10.2f phi_t, %.2f hot" "VDS of diode M9" $m9 $m9_hot]
    puts ""
    puts [format "%-5s %-4s %10s %10s %7s %6s  %s" \
        device type S_wanted S_drawn err_pct units "columns, source to drain"]
    foreach device {M1 M2 M3 M4 M8 M9 M8c M5 M6 M7 M10 M11} {
        lassign [dict get $drawn $device] columns ratio error_pct
        set type [expr {$device in {M5 M6 M7 M10 M11} ? "p" : "n"}]
        set error_pct [expr {100.0 * ($ratio / [dict get $wanted $device] - 1.0)}]
        puts [format "%-5s %-4s %10.5f %10.5f %+7.2f %6d  %s" $device $type \
            [dict get $wanted $device] $ratio $error_pct \
            [tcl::mathop::+ {*}$columns] $columns]
    }
    puts ""
    puts [format "unit nMOS W = %g um, L = %g um; unit pMOS W = %g um, L = %g um" \
        [dict get $inputs unit_n_w_um] [dict get $inputs unit_n_l_um] \
        [dict get $inputs unit_p_w_um] [dict get $inputs unit_p_l_um]]
    puts [format "drawn sizes give %.3f nA at i_f2 = %.3f, %+.2f %% per mV added to V_x" \
        [dict get $check iref_na] [dict get $check if2] $per_mv]
}

if {$argc != 1} {
    puts stderr "usage: tclsh sbcs_sizes.tcl FILE.cfg"
    exit 2
}
if {[catch {main [lindex $argv 0]} message]} {
    puts stderr "sbcs_sizes: $message"
    exit 1
}
