# ==============================================================================
# acm.tcl  ACM relations and self-biased current source design
# ==============================================================================
# Equation numbers refer to "Design of an Ultra-Low-Power Current Source"
# (Camacho-Galeano, Galup-Montoro, Schneider), Sections 2 to 5.

package require Tcl 8.6
package provide acm 1.0

namespace eval acm {
    namespace export phit vps inversion drain_current scm_forward ptat_wi \
        ptat x_from_k ratio_21_wi design solve verify association \
        association_ratio read_config
    variable boltzmann_over_q 8.617333262e-5
}

# ------------------------------------------------------------------------------
# Device relations
# ------------------------------------------------------------------------------

proc acm::phit {tempc} {
    variable boltzmann_over_q
    return [expr {$boltzmann_over_q * ($tempc + 273.15)}]
}

# (V_P - V_S)/phi_t for a forward (or reverse) inversion level, equation (3)
proc acm::vps {level} {
    if {$level <= 0} {
        error "inversion level must be positive, got $level"
    }
    set root [expr {sqrt(1.0 + $level)}]
    return [expr {$root - 2.0 + log($root - 1.0)}]
}

# Inverse of vps: x - 1 + ln(x) = v with x = sqrt(1 + i) - 1
proc acm::inversion {v} {
    set x [expr {$v > 1.0 ? $v : exp($v - 1.0)}]
    for {set step 0} {$step < 100} {incr step} {
        set residue [expr {$x - 1.0 + log($x) - $v}]
        set x [expr {$x - $residue / (1.0 + 1.0 / $x)}]
        if {$x <= 0} {
            set x 1e-300
        }
        if {abs($residue) < 1e-13 * (1.0 + abs($v))} {
            break
        }
    }
    return [expr {($x + 1.0) ** 2 - 1.0}]
}

# Equation (1)
proc acm::drain_current {is forward reverse} {
    return [expr {$is * ($forward - $reverse)}]
}

# Self-cascode, equation (7): forward level of the lower device from the
# reverse level (equal to the upper device's forward level), S2/S1 and I_x/I_2
proc acm::scm_forward {reverse ratio_21 ix_over_i2} {
    return [expr {$reverse * (1.0 + $ratio_21 * (1.0 + $ix_over_i2))}]
}

# Weak-inversion self-cascode PTAT voltage, equation (11)
proc acm::ptat_wi {tempc ratio_43} {
    return [expr {[phit $tempc] * log(1.0 + 2.0 * $ratio_43)}]
}

# Same voltage at any inversion level: the upper device M4 carries I_4 at
# forward level if4, the lower device M3 carries I_4 + I_9.
proc acm::ptat {tempc ratio_43 if4 {i9_over_i4 1.0}} {
    set if3 [expr {$if4 * (1.0 + (1.0 + $i9_over_i4) * $ratio_43)}]
    return [expr {[phit $tempc] * ([vps $if3] - [vps $if4])}]
}

# Equation (13): 1 + ln(K) = x + ln(x)
proc acm::x_from_k {k} {
    set level [inversion [expr {log($k)}]]
    return [expr {sqrt(1.0 + $level) - 1.0}]
}

# Equation (14): S2/S1 for i_f2 = 3
proc acm::ratio_21_wi {k n} {
    set x [x_from_k $k]
    return [expr {(($x + 1.0) ** 2 - 4.0) / (3.0 * (1.0 + 1.0 / $n))}]
}

# ------------------------------------------------------------------------------
# Symmetric topology
# ------------------------------------------------------------------------------
# Branch currents: M7, M8c and M8 carry I, M6 and M9 carry I, M10 and M4
# carry I, M5 and M2 carry N I, and M11 copies I to the output.

proc acm::Require {inputs keys} {
    foreach key $keys {
        if {![dict exists $inputs $key]} {
            error "missing input '$key'"
        }
        set value [dict get $inputs $key]
        if {![string is double -strict $value]} {
            error "input '$key' is not a number: '$value'"
        }
        if {$value <= 0 && ![string match temp* $key]} {
            error "input '$key' must be positive, got $value"
        }
    }
}

# Aspect ratios from the design inputs, Sections 4 and 5
proc acm::design {inputs} {
    Require $inputs {temp_c isq_n_na isq_p_na iref_na if2 n_ratio k_ratio
        s4_s3 if4 if9 if_p n_slope vt0_n_v vt0_n_hot_v temp_hot_c}
    dict with inputs {}

    # A self-cascode works with its upper device the wider one; a ratio below
    # one is the usual sign of S3 and S4 written the other way round.
    if {$s4_s3 <= 1.0} {
        error "s4_s3 = $s4_s3 is not above 1: M4 is the upper device of the\
            weak-inversion self-cascode and must be the wider (S3 and S4 swapped?)"
    }

    set phit  [phit $temp_c]
    set isq   [expr {$isq_n_na * 1e-9}]
    set iref  [expr {$iref_na * 1e-9}]

    # PTAT pair M3/M4, then the K pair M8/M9 that copies V_x
    set s4    [expr {$iref / ($isq * $if4)}]
    set s3    [expr {$s4 / $s4_s3}]
    set s9    [expr {$iref / ($isq * $if9)}]
    set s8    [expr {$k_ratio * $s9}]
    set vx_wi [ptat_wi $temp_c $s4_s3]
    set vw    [ptat $temp_c $s4_s3 $if4]
    set vx    [expr {$vw + $phit * ([vps $if9] - [vps [expr {$if9 / $k_ratio}]])}]

    # Moderate-inversion pair M1/M2, equations (7) to (9)
    set s2    [expr {$n_ratio * $iref / ($if2 * $isq)}]
    set vp    [expr {$vx + $phit * [vps $if2]}]
    set if1   [inversion [expr {$vp / $phit}]]
    set r21   [expr {($if1 / $if2 - 1.0) / (1.0 + 1.0 / $n_ratio)}]
    if {$r21 <= 0} {
        error "no self-cascode solution: the PTAT voltage is too small for i_f2 = $if2"
    }
    set s1    [expr {$s2 / $r21}]

    # M8c, gate on the M1/M2 gate, holds the drain of M8 at the gate of M9
    # so that M8 and M9 see one VDS. Gate voltages need the threshold, taken
    # as V_G = V_T0 + n V_P.
    set vbn   [expr {$vt0_n_v + $n_slope * ($vw + $phit * [vps $if9])}]
    set level [expr {($vp - $vbn) / $phit}]
    set ifc   [inversion $level]
    set sc    [expr {$iref / ($isq * $ifc)}]
    set vds8  [expr {$vbn - $vx}]
    if {$vds8 < 3.0 * $phit} {
        error [format "M8c leaves M8 %.0f mV of VDS, under 3 phi_t" [expr {$vds8 * 1e3}]]
    }

    # pMOS mirror
    set sp    [expr {$iref / ($isq_p_na * 1e-9 * $if_p)}]

    # The diodes M4 and M9 keep VDS = VGS. Inversion levels hold over
    # temperature, so source voltages scale with phi_t; the hot corner has
    # the lowest threshold. Below about 4 phi_t a diode leaves saturation.
    set diodes {}
    foreach {tempc vt0} [list $temp_c $vt0_n_v $temp_hot_c $vt0_n_hot_v] {
        set phit_t [phit $tempc]
        set vs     [expr {$vw * $phit_t / $phit}]
        foreach level [list $if4 $if9] {
            lappend diodes [expr {($vt0 + $n_slope * ($vs + $phit_t * [vps $level]) - $vs) / $phit_t}]
        }
    }

    return [dict create \
        phit_mv [expr {$phit * 1e3}] vx_wi_mv [expr {$vx_wi * 1e3}] \
        vx_mv [expr {$vx * 1e3}] vp_vs2_mv [expr {($vp - $vx) * 1e3}] \
        if1 $if1 if2 $if2 if3 [expr {$if4 * (1.0 + 2.0 * $s4_s3)}] \
        if_cascode $ifc ratio_21 $r21 ratio_43 $s4_s3 \
        vds8_mv [expr {$vds8 * 1e3}] diodes_phit $diodes \
        sizes [dict create M1 $s1 M2 $s2 M3 $s3 M4 $s4 M8 $s8 M9 $s9 \
            M8c $sc M5 [expr {$n_ratio * $sp}] M6 $sp M7 $sp M10 $sp M11 $sp]]
}

# Forward solution: the reference current and inversion levels that a set of
# aspect ratios gives, with I_SQ and temperature from inputs. An offset added
# to V_x stands for the mismatch of M8 and M9.
proc acm::solve {inputs sizes {offset_mv 0.0}} {
    Require $inputs {temp_c isq_n_na n_ratio}
    foreach device {M1 M2 M3 M4 M8 M9} {
        if {![dict exists $sizes $device]} {
            error "missing aspect ratio of $device"
        }
    }
    set phit [phit [dict get $inputs temp_c]]
    set isq  [expr {[dict get $inputs isq_n_na] * 1e-9}]
    set n    [dict get $inputs n_ratio]
    set offset [expr {$offset_mv * 1e-3}]
    dict with sizes {}

    # The residue is the current that M1 can sink beyond what M2 and M8
    # deliver. It is positive at low current, where the loop gain exceeds one,
    # and its first sign change is the operating point.
    set residue {current {
        upvar 1 phit phit isq isq n n offset offset M1 M1 M2 M2 M3 M3 M4 M4 M8 M8 M9 M9
        set if4 [expr {$current / ($isq * $M4)}]
        set if3 [expr {$if4 + 2.0 * $current / ($isq * $M3)}]
        set vw  [expr {$phit * ([acm::vps $if3] - [acm::vps $if4])}]
        set vp9 [expr {$vw + $phit * [acm::vps [expr {$current / ($isq * $M9)}]]}]
        set vx  [expr {$vp9 - $phit * [acm::vps [expr {$current / ($isq * $M8)}]] + $offset}]
        set if2 [expr {$n * $current / ($isq * $M2)}]
        set vp  [expr {$vx + $phit * [acm::vps $if2]}]
        set if1 [acm::inversion [expr {$vp / $phit}]]
        return [expr {$isq * $M1 * ($if1 - $if2) - ($n + 1.0) * $current}]
    }}

    set low  1e-15
    set high 0
    for {set exponent -14.0} {$exponent <= -4.0} {set exponent [expr {$exponent + 0.05}]} {
        set current [expr {10.0 ** $exponent}]
        if {[apply $residue $current] < 0} {
            set high $current
            break
        }
        set low $current
    }
    if {$high == 0} {
        error "no operating point between 10 fA and 100 uA"
    }
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[apply $residue $middle] > 0} {
            set low $middle
        } else {
            set high $middle
        }
        if {$high / $low - 1.0 < 1e-12} {
            break
        }
    }
    set current [expr {sqrt($low * $high)}]
    set if2 [expr {$n * $current / ($isq * $M2)}]
    return [dict create iref_na [expr {$current * 1e9}] if2 $if2]
}

# Holds a set of aspect ratios to the design target: the reference current
# within tolerance_pct and i_f2 within a tenth of its target.
proc acm::verify {inputs sizes {tolerance_pct 5.0}} {
    if {[catch {solve $inputs $sizes} result]} {
        error "sizes give $result"
    }
    set target [dict get $inputs iref_na]
    set error_pct [expr {100.0 * ([dict get $result iref_na] / $target - 1.0)}]
    if {abs($error_pct) > $tolerance_pct} {
        error [format "sizes give %.3g nA against %.3g nA (%+.1f %%)" \
            [dict get $result iref_na] $target $error_pct]
    }
    set if2 [dict get $result if2]
    if {abs($if2 / [dict get $inputs if2] - 1.0) > 0.1} {
        error [format "sizes give i_f2 = %.3g against %.3g" $if2 [dict get $inputs if2]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Series-parallel trapezoidal associations
# ------------------------------------------------------------------------------
# An association is a list of column widths in units, from the source end to
# the drain end, never widening toward the drain. Its aspect ratio is the
# unit's divided by the sum of 1/m over the columns.

proc acm::association_ratio {columns} {
    set sum 0.0
    foreach width $columns {
        set sum [expr {$sum + 1.0 / $width}]
    }
    return [expr {1.0 / $sum}]
}

proc acm::Partitions {remaining widest} {
    set result {{}}
    for {set width 1} {$width <= min($remaining, $widest)} {incr width} {
        foreach tail [Partitions [expr {$remaining - $width}] $width] {
            lappend result [linsert $tail 0 $width]
        }
    }
    return $result
}

# Fewest units within tolerance, then the most columns, then the least error
proc acm::association {ratio unit_ratio args} {
    set options [dict merge {tolerance_pct 2.0 max_units 24 min_units 1
        min_rows 1} $args]
    dict with options {}
    set target [expr {$ratio / $unit_ratio}]
    set best {}
    foreach columns [Partitions $max_units $max_units] {
        if {[llength $columns] < $min_rows} {
            continue
        }
        set units [tcl::mathop::+ {*}$columns]
        if {$units < $min_units} {
            continue
        }
        set error_pct [expr {100.0 * ([association_ratio $columns] / $target - 1.0)}]
        if {abs($error_pct) > $tolerance_pct} {
            continue
        }
        set key [list $units [expr {-[llength $columns]}] [expr {abs($error_pct)}]]
        if {$best eq "" || [Better $key [lindex $best 0]]} {
            set best [list $key $columns $error_pct]
        }
    }
    if {$best eq ""} {
        error [format "no association of at most %d units is within %g %% of\
            S/S_unit = %.4g" $max_units $tolerance_pct $target]
    }
    return [lrange $best 1 2]
}

proc acm::Better {key other} {
    foreach a $key b $other {
        if {$a < $b} {
            return 1
        }
        if {$a > $b} {
            return 0
        }
    }
    return 0
}

# ------------------------------------------------------------------------------
# Input file
# ------------------------------------------------------------------------------
# One "name value" pair a line, # starts a comment. Per-device options are
# written min_units.DEVICE and min_rows.DEVICE.

namespace eval acm {
    variable config_keys {
        isq_n_na isq_p_na n_slope vt0_n_v vt0_n_hot_v temp_hot_c temp_c
        iref_na if2 n_ratio k_ratio s4_s3 if4 if9 if_p
        unit_n_w_um unit_n_l_um unit_p_w_um unit_p_l_um tolerance_pct
        pair_tolerance_pct max_units
    }
    variable devices {M1 M2 M3 M4 M8 M9 M8c M5 M6 M7 M10 M11}
}

proc acm::read_config {path} {
    variable config_keys
    variable devices
    if {[catch {open $path r} channel]} {
        error "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel

    set inputs [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        set where "[file tail $path] line $number"
        if {[catch {llength $line} count] || $count != 2} {
            error "$where: expected 'name value', got '$line'"
        }
        lassign $line key value
        if {[regexp {^min_(units|rows)\.(.+)$} $key -> option device]} {
            if {$device ni $devices} {
                error "$where: unknown device '$device'"
            }
        } elseif {$key ni $config_keys} {
            error "$where: unknown name '$key'"
        }
        if {![string is double -strict $value]} {
            error "$where: '$key' needs a number, got '$value'"
        }
        if {[dict exists $inputs $key]} {
            error "$where: '$key' given twice"
        }
        dict set inputs $key $value
    }
    foreach key $config_keys {
        if {![dict exists $inputs $key]} {
            error "[file tail $path]: missing '$key'"
        }
    }
    foreach key {unit_n_w_um unit_n_l_um unit_p_w_um unit_p_l_um} {
        set value [dict get $inputs $key]
        if {$value < 0.13 || $value > 10} {
            error "[file tail $path]: $key = $value lies outside the\
                model's 0.13 to 10 um"
        }
    }
    return $inputs
}
