#!/usr/bin/env tclsh
# ==============================================================================
# gen_fb_caps.tcl  Writes the fb_caps schematic
# ==============================================================================

# Usage: tclsh scripts/gen_fb_caps.tcl > xschem/fb_caps.sch

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

set cin_total  60e-12   ;# chosen with the noise bench
set gain       100
set max_device 8e-12    ;# largest cap_cmim of the kit's PCell
set area_cap   1.5e-3   ;# F/m2
set edge_cap   40e-12   ;# F/m, the model's CJSW

# Side of a square cap_cmim of value c, area and edge terms together
proc side {c} {
    global area_cap edge_cap
    set a $area_cap
    set b [expr {4 * $edge_cap}]
    return [expr {(-$b + sqrt($b * $b + 4 * $a * $c)) / (2 * $a)}]
}

proc value {side} {
    global area_cap edge_cap
    return [expr {$area_cap * $side * $side + 4 * $edge_cap * $side}]
}

# Cin is split into the fewest devices the PCell allows. Cf is one device
# sized against the rounded Cin, so the ratio holds with the edge term.
set cin_count [expr {int(ceil($cin_total / $max_device - 1e-9))}]
set cin_side  [expr {round([side [expr {$cin_total / $cin_count}]] * 1e8) / 1e8}]
set cin_real  [expr {$cin_count * [value $cin_side]}]
set cf_side   [expr {round([side [expr {$cin_real / $gain}]] * 2e8) / 2e8}]

proc um {meters} { return [format "%.3fu" [expr {$meters * 1e6}]] }

proc put {line} { puts $line }

proc cap {name x y top bottom side} {
    set size [um $side]
    put "C \{sg13g2_pr/cap_cmim.sym\} $x $y 0 0 \{name=$name model=cap_cmim w=$size l=$size m=1 spiceprefix=X\}"
    put "C \{lab_pin.sym\} $x [expr {$y - 30}] 0 0 \{name=l_${name}_t lab=$top\}"
    put "C \{lab_pin.sym\} $x [expr {$y + 30}] 0 0 \{name=l_${name}_b lab=$bottom\}"
}

# ------------------------------------------------------------------------------
# Header and ports
# ------------------------------------------------------------------------------

put "v \{xschem version=3.4.7 file_version=1.2\}"
put "G \{\}"
put "K \{\}"
put "V \{\}"
put "S \{\}"
put "E \{\}"
put "T \{==============================================================================\nfb_caps.sch  Input and feedback capacitors of both sides\n==============================================================================\} -400 -360 0 0 0.4 0.4 \{\}"
put "T \{Written by scripts/gen_fb_caps.tcl.\} -400 -220 0 0 0.3 0.3 \{\}"
put "T \{Each capacitor is one cap_cmim, or the fewest that the 8 pF PCell allows.
Arrays of small units put the femtoampere balance of the floating inputs at
the solver's limit, so units are left to the layout, where LVS merges them.
Top plate (PLUS) on the OTA input, bottom plate on the low-impedance side.\} -400 -180 0 0 0.3 0.3 \{\}"

set y 0
foreach {pin sym} {elp ipin eln ipin inp iopin inn iopin out iopin vcm iopin} {
    put "C \{$sym.sym\} -300 $y 0 0 \{name=p_$pin lab=$pin\}"
    incr y 40
}

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

set cin_pf [format "%.2f" [expr {[value $cin_side] * 1e12}]]
set cf_pf  [format "%.3f" [expr {[value $cf_side] * 1e12}]]
put "T \{Cin $cin_count x $cin_pf pF, Cf $cf_pf pF\} 0 -100 0 0 0.3 0.3 \{\}"

set side_y 0
foreach {side input node feedback} {p elp inp vcm n eln inn out} {
    for {set index 0} {$index < $cin_count} {incr index} {
        cap Cin${side}_$index [expr {$index * 120}] $side_y $node $input $cin_side
    }
    cap Cf${side} [expr {$cin_count * 120}] $side_y $node $feedback $cf_side
    incr side_y 200
}

# Estimated wire load of the input-node route over the capacitors
put "C \{sg13g2_pr/cap_cpara.sym\} -200 400 0 0 \{name=Cwp model=cparasitic C=30f spiceprefix=X\}"
put "C \{lab_pin.sym\} -200 370 0 0 \{name=l_cwp_t lab=inp\}"
put "C \{lab_pin.sym\} -200 430 0 0 \{name=l_cwp_b lab=elp\}"
put "C \{sg13g2_pr/cap_cpara.sym\} -200 600 0 0 \{name=Cwn model=cparasitic C=30f spiceprefix=X\}"
put "C \{lab_pin.sym\} -200 570 0 0 \{name=l_cwn_t lab=inn\}"
put "C \{lab_pin.sym\} -200 630 0 0 \{name=l_cwn_b lab=eln\}"
