# ==============================================================================
# sbcs_core.tcl  SBCS core and start-up, drawn in Magic
# ==============================================================================
# Usage: magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc sbcs_core.tcl
# Writes sbcs.gds into the working folder.

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------
# Long units are vertical diffusion strips (W = 1 um) crossed by horizontal
# gate bars (L = 10 um). A strip carries one unit per tier, and consecutive
# units of a series association share the diffusion between tiers.

set unit_w        1.0
set unit_l        10.0
set strip_gap     0.6
set tie_gap       1.2
set tier_gap      0.9
set tier_pitch    [expr {$unit_l + $tier_gap}]
set track_pitch   0.44
set track_half    0.11
set spine_pitch   0.6
set tracks_max    20

# Strip codes: empty slot "-", unit "bottom:top". Nets that start with an
# underscore are inner nodes of a series association and get no contact.

# ------------------------------------------------------------------------------
# Unit arrays
# ------------------------------------------------------------------------------

# M1/M2 common centroid, gate vg1. The three M1 strips that hold the
# parallel columns sit at the centre, the series strips and the two M2
# strips mirror-wise about it.
set array_vg1 {
    {m1n12:_m1n11  _m1n11:_m1n10 _m1n10:m1n9}
    {m1n6:_m1n5    _m1n5:_m1n4   _m1n4:m1n3}
    {vx:_m2n0      _m2n0:_m2n1   _m2n1:m2n2}
    {vss:m1n1      m1n1:m1n2     m1n2:m1n3}
    {vss:m1n1      m1n15:_m1n16  _m1n16:m1n17}
    {vss:m1n1      m1n1:m1n2     vx:m1n17}
    {m2n2:_m2n3    _m2n3:_m2n4   _m2n4:vg1}
    {m1n6:_m1n7    _m1n7:_m1n8   _m1n8:m1n9}
    {m1n12:_m1n13  _m1n13:_m1n14 _m1n14:m1n15}
}

# M8c, gate vg1
set array_m8c {
    {y:m8cn      m8cn:y      y:m8cn}
    {y:m8cn      m8cn:y      y:m8cn}
    {y:m8cn      m8cn:y      y:m8cn}
    {m8cn:vbp    vbp:m8cn    m8cn:vbp}
    {m8cn:vbp    vbp:m8cn    m8cn:vbp}
    {m8cn:vbp    -           -}
}

# M3/M4 common centroid, then MT, gate vg3. M3 is five chains of eight
# units, each over three strips with an M4 unit at its vw end. Two chains
# are drawn upside down, and the strip order puts both centroids at the
# middle of the array.
set array_vg3 {
    {vss:m3n1    m3n1:m3n2   m3n2:m3n3}
    {vss:m3n1    m3n1:m3n2   m3n2:m3n3}
    {m3n6:m3n5   m3n5:m3n4   m3n4:m3n3}
    {vg3:vw      vw:vg3      vg3:vw}
    {m3n6:m3n7   m3n7:vw     vw:vg3}
    {m3n3:m3n4   m3n4:m3n5   m3n5:m3n6}
    {mtn:vss     vss:mtn     mtn:vss}
    {m3n6:m3n7   m3n7:vw     vw:vg3}
    {m3n3:m3n2   m3n2:m3n1   m3n1:vss}
    {vg3:vw      vw:m3n7     m3n7:m3n6}
    {m3n6:m3n7   m3n7:vw     vw:vg3}
    {m3n3:m3n2   m3n2:m3n1   m3n1:vss}
    {m3n6:m3n5   m3n5:m3n4   m3n4:m3n3}
    {m3n3:m3n4   m3n4:m3n5   m3n5:m3n6}
    {vg3:vw      vw:m3n7     m3n7:m3n6}
    {vss:m3n1    m3n1:m3n2   m3n2:m3n3}
    {vg3:vw      vw:vg3      tsen:mtn}
    {m3n6:m3n5   m3n5:m3n4   m3n4:m3n3}
}

# M8 (y, vx) and M9 (vbn, vw) in a checkerboard, gate vbn
set array_vbn {
    {vw:vbn    y:vx       vbn:vw}
    {vx:y      vw:vbn     y:vx}
    {vw:vbn    vx:y       vbn:vw}
    {y:vx      -          vx:y}
    {vbn:vw    y:vx       vw:vbn}
    {vx:y      vbn:vw     y:vx}
    {vbn:vw    vx:y       vw:vbn}
}

# pMOS mirror, gate vbp. Each device (2 1 1 1 1 units) takes two strips
# placed mirror-wise about the centre: the first holds a source unit and the
# two series units next to it, the second the other source unit and the two
# at the drain. MS follows.
set mirror_order {m5 m6 m7 m10 m11 m11 m10 m7 m6 m5}
set mirror_drain {m5 vg1 m6 vbn m7 vbp m10 vg3 m11 iref}
set array_vbp {}
set seen {}
foreach device $mirror_order {
    set n0 ${device}n0
    set n2 ${device}n2
    if {$device ni $seen} {
        lappend array_vbp [list vdda:$n0 $n0:_${device}n1 _${device}n1:$n2]
        lappend seen $device
    } else {
        lappend array_vbp [list vdda:$n0 $n2:_${device}n3 _${device}n3:[dict get $mirror_drain $device]]
    }
}
lappend array_vbp {vdda:sense - -}

# ------------------------------------------------------------------------------
# Small devices
# ------------------------------------------------------------------------------
# Rows of short devices with vertical gates: net, then {gate W L}, then net.
# "|" starts a new diffusion.

set small_n {
    vg1 {pd 0.15 0.13} _c1n {pd 0.15 0.13} vss {pd 0.15 0.13} _c2n {pd 0.15 0.13} vg3 |
    vbn {pd 0.15 0.13} _c3n {pd 0.15 0.13} vss {pd 0.15 0.13} _c4n {pd 0.15 0.13} sense
        {kick 0.15 0.13} tsen |
    vbp {kick 0.15 0.13} _kn {kick 0.15 0.13} vss {sense 0.3 0.6} kick {pd 0.3 0.6} vss
}
set small_p {
    kick {sense 0.3 0.6} _norn {pd 0.3 0.6} vdda {pdb 0.15 1.0} vbp
}

set ports {vdda vss pd pdb iref}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

# Microns on the kit's 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ------------------------------------------------------------------------------
# Tracks and spines
# ------------------------------------------------------------------------------
# A connection is an M1 line from a contact to a via1 on a horizontal M2
# track. Every net has one track in each group that it needs. The layout has
# two columns, and each column has its own vertical M3 spines over it, so
# that no track leaves its column. A net found in both columns joins its two
# spines by a Metal4 bus.

set groups  [dict create]
set tracks  [dict create]
set lines   {}
set zone    left
set zones   [dict create]

proc group {name base step} {
    dict set ::groups $name [list $base $step {} $::zone]
}

proc track_y {group net} {
    lassign [dict get $::groups $group] base step nets zone
    set index [lsearch -exact $nets $net]
    if {$index < 0} {
        set index [llength $nets]
        if {$index >= $::tracks_max} {
            error "group $group needs more than $::tracks_max tracks"
        }
        lappend nets $net
        dict set ::groups $group [list $base $step $nets $zone]
    }
    return [expr {$base + $step * $index}]
}

# An M1 line at x from y_from to the track of net in group, with its via
proc connect {group net x y_from} {
    set y [track_y $group $net]
    dict lappend ::tracks [list $group $net] $x
    lappend ::lines [list $x $y_from $y]
}

proc draw_connections {} {
    foreach line $::lines {
        lassign $line x y_from y
        set end [expr {$y > $y_from ? $y + 0.15 : $y - 0.15}]
        rect metal1 [expr {$x - 0.11}] $y_from [expr {$x + 0.11}] $end
        square via1 $x $y 0.2
    }
}

# The up and down tracks of a tier fill it from either end
proc check_tiers {} {
    dict for {name entry} $::groups {
        if {![string match *.up $name]} {
            continue
        }
        set down [string map {.up .down} $name]
        set used [expr {[llength [lindex $entry 2]] + [llength [lindex [dict get $::groups $down] 2]]}]
        if {$used > $::tracks_max} {
            error "tier [string range $name 0 end-3] needs $used tracks"
        }
    }
}

# Places the spines of each zone from its left edge and returns
# {zone net} -> x. A net gets a spine in a zone where it has two tracks,
# where it also has tracks in the other zone, or where it is a port.
proc place_spines {} {
    set count [dict create]
    dict for {key xs} $::tracks {
        lassign $key group net
        set zone [lindex [dict get $::groups $group] 3]
        dict incr count [list $zone $net]
    }
    set spines [dict create]
    foreach zone [dict keys $::zones] {
        set x [dict get $::zones $zone]
        foreach key [lsort [dict keys $count]] {
            lassign $key where net
            if {$where ne $zone} {
                continue
            }
            set other [expr {$zone eq "left" ? "right" : "left"}]
            if {[dict get $count $key] > 1 || [dict exists $count [list $other $net]] || $net in $::ports} {
                dict set spines [list $zone $net] $x
                set x [expr {$x + $::spine_pitch}]
            }
        }
    }
    return $spines
}

proc draw_tracks {spines} {
    set reach [dict create]
    dict for {key xs} $::tracks {
        lassign $key group net
        set y [track_y $group $net]
        set zone [lindex [dict get $::groups $group] 3]
        set xs [lsort -real $xs]
        set left  [lindex $xs 0]
        set right [lindex $xs end]
        if {[dict exists $spines [list $zone $net]]} {
            set x [dict get $spines [list $zone $net]]
            set left  [expr {min($left, $x)}]
            set right [expr {max($right, $x)}]
            square via2 $x $y 0.2
            dict lappend reach [list $zone $net] $y
        }
        set right [expr {max($right, $left + 0.5)}]
        rect metal2 [expr {$left - 0.15}] [expr {$y - $::track_half}] [expr {$right + 0.15}] [expr {$y + $::track_half}]
    }
    return $reach
}

# Metal4 buses between the two spines of a net, from y_bus upward
proc draw_buses {spines reach_name y_bus} {
    upvar 1 $reach_name reach
    dict for {key x} $spines {
        lassign $key zone net
        if {$zone ne "left" || ![dict exists $spines [list right $net]]} {
            continue
        }
        set x_right [dict get $spines [list right $net]]
        square via3 $x $y_bus 0.2
        square via3 $x_right $y_bus 0.2
        rect metal4 [expr {$x - 0.15}] [expr {$y_bus - 0.15}] [expr {$x_right + 0.15}] [expr {$y_bus + 0.15}]
        dict lappend reach [list left $net] $y_bus
        dict lappend reach [list right $net] $y_bus
        set y_bus [expr {$y_bus + $::spine_pitch}]
    }
}

proc draw_spines {spines reach} {
    dict for {key x} $spines {
        set ys [lsort -real [dict get $reach $key]]
        set low  [expr {[lindex $ys 0] - 0.15}]
        set high [expr {max([lindex $ys end] + 0.15, $low + 0.6)}]
        rect metal3 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    }
}

# ------------------------------------------------------------------------------
# Unit arrays
# ------------------------------------------------------------------------------

# Splits "a:b" into the nets at the bottom and top of a unit
proc ends {code} {
    return [split $code :]
}

proc inner {net} {
    return [string match _* $net]
}

# Draws one strip of units at x, tiers from y0. Contacts at the bottom of a
# tier run up into it and contacts at the top run down into it, so the two
# lines of a strip never meet.
proc strip {x y0 slots diffusion contact band} {
    set tiers [llength $slots]
    set centre [expr {$x + $::unit_w / 2.0}]
    for {set t 0} {$t < $tiers} {incr t} {
        set code [lindex $slots $t]
        if {$code eq "-"} {
            continue
        }
        lassign [ends $code] bottom top
        set gate_bottom [expr {$y0 + $t * $::tier_pitch}]
        set gate_top    [expr {$gate_bottom + $::unit_l}]
        set below [expr {$t > 0 ? [lindex $slots [expr {$t - 1}]] : "-"}]
        set above [expr {$t < $tiers - 1 ? [lindex $slots [expr {$t + 1}]] : "-"}]
        set shared_below [expr {$below ne "-" && [lindex [ends $below] 1] eq $bottom}]
        set shared_above [expr {$above ne "-" && [lindex [ends $above] 0] eq $top}]

        set low  [expr {$shared_below ? $gate_bottom - $::tier_gap : $gate_bottom - 0.34}]
        set high [expr {$shared_above ? $gate_top : $gate_top + 0.34}]
        rect $diffusion $x $low [expr {$x + $::unit_w}] $high

        # Bottom contact, shared with the unit below or its own
        if {![inner $bottom]} {
            if {$shared_below} {
                set cy [expr {$gate_bottom - $::tier_gap / 2.0}]
            } else {
                set cy [expr {$gate_bottom - 0.19}]
            }
            square $contact $centre $cy 0.16
            connect "$band.$t.up" $bottom $centre [expr {$cy - 0.13}]
        }

        # Top contact, unless the unit above shares it
        if {![inner $top] && !$shared_above} {
            set cy [expr {$gate_top + 0.19}]
            square $contact $centre $cy 0.16
            connect "$band.$t.down" $top $centre [expr {$cy + 0.13}]
        }
    }
}

# A dummy strip whose gates and diffusion all sit on one supply, tied by an
# M1 line in the wide gap on side (-1 left, +1 right).
proc dummy {x y0 tiers diffusion contact side y_low y_high} {
    set centre [expr {$x + $::unit_w / 2.0}]
    set tie [expr {$side < 0 ? $x - 0.3 : $x + $::unit_w + 0.3}]
    set top [expr {$y0 + ($tiers - 1) * $::tier_pitch + $::unit_l}]
    rect $diffusion $x [expr {$y0 - 0.34}] [expr {$x + $::unit_w}] [expr {$top + 0.34}]
    rect metal1 [expr {$tie - 0.1}] $y_low [expr {$tie + 0.1}] $y_high
    for {set b 0} {$b <= $tiers} {incr b} {
        if {$b == 0} {
            set cy [expr {$y0 - 0.19}]
        } elseif {$b == $tiers} {
            set cy [expr {$top + 0.19}]
        } else {
            set cy [expr {$y0 + $b * $::tier_pitch - $::tier_gap / 2.0}]
        }
        square $contact $centre $cy 0.16
        set inner_edge [expr {$side < 0 ? $x + 0.61 : $x + 0.39}]
        rect metal1 $tie [expr {$cy - 0.13}] $inner_edge [expr {$cy + 0.13}]
    }
    for {set t 0} {$t < $tiers} {incr t} {
        set gate_bottom [expr {$y0 + $t * $::tier_pitch}]
        if {$side < 0} {
            rect poly [expr {$tie - 0.15}] $gate_bottom [expr {$x + $::unit_w + 0.18}] [expr {$gate_bottom + $::unit_l}]
        } else {
            rect poly [expr {$x - 0.18}] $gate_bottom [expr {$tie + 0.15}] [expr {$gate_bottom + $::unit_l}]
        }
        square pc $tie [expr {$gate_bottom + $::unit_l / 2.0}] 0.16
    }
}

# Gate bars across a run of strips, one per tier, each with a poly contact in
# the first gap of the run.
proc bars {x_first x_last y0 tiers gate band} {
    for {set t 0} {$t < $tiers} {incr t} {
        set gate_bottom [expr {$y0 + $t * $::tier_pitch}]
        rect poly [expr {$x_first - 0.18}] $gate_bottom [expr {$x_last + $::unit_w + 0.18}] \
            [expr {$gate_bottom + $::unit_l}]
        set x [expr {$x_first + $::unit_w + $::strip_gap / 2.0}]
        set y [expr {$gate_bottom + 0.38}]
        square pc $x $y 0.16
        connect "$band.$t.up" $gate $x [expr {$y - 0.13}]
    }
}

# Substrate or well tie along a band edge, with its M2 rail
proc tie_strip {x1 x2 y tap contact net} {
    rect $tap $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    rect metal1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    group "rail.$::zone.$y" $y 0
    for {set x [expr {$x1 + 0.4}]} {$x < $x2 - 0.3} {set x [expr {$x + 4.0}]} {
        square via1 $x $y 0.2
        track_y "rail.$::zone.$y" $net
        dict lappend ::tracks [list "rail.$::zone.$y" $net] $x
    }
}

# A band of arrays between two tie strips. Items are {array gate} or "dummy".
proc band {name x0 y0 tiers items diffusion contact tap tap_contact supply} {
    for {set t 0} {$t < $tiers} {incr t} {
        set gate_bottom [expr {$y0 + $t * $::tier_pitch}]
        group "$name.$t.up"   [expr {$gate_bottom + 0.7}] $::track_pitch
        group "$name.$t.down" [expr {$gate_bottom + $::unit_l - 0.7}] [expr {-$::track_pitch}]
    }
    set top [expr {$y0 + ($tiers - 1) * $::tier_pitch + $::unit_l}]
    set y_low  [expr {$y0 - 0.83}]
    set y_high [expr {$top + 0.83}]

    set x $x0
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        if {$item eq "dummy"} {
            set side [expr {$i == $count - 1 ? 1 : -1}]
            if {$side < 0} {
                set x [expr {$x + $::tie_gap - $::strip_gap}]
            }
            dummy $x $y0 $tiers $diffusion $contact $side $y_low $y_high
            set x [expr {$x + $::unit_w + ($side > 0 ? $::tie_gap : $::strip_gap)}]
            continue
        }
        lassign $item strips gate
        set first $x
        foreach slots $strips {
            strip $x $y0 $slots $diffusion $contact $name
            set last $x
            set x [expr {$x + $::unit_w + $::strip_gap}]
        }
        bars $first $last $y0 $tiers $gate $name
    }
    set x_end [expr {$x - $::strip_gap}]
    tie_strip [expr {$x0 - 0.2}] $x_end $y_low  $tap $tap_contact $supply
    tie_strip [expr {$x0 - 0.2}] $x_end $y_high $tap $tap_contact $supply
    return [list $x_end [expr {$y_high + 0.18}]]
}

# ------------------------------------------------------------------------------
# Rows of short devices
# ------------------------------------------------------------------------------
# Gate contacts run up to the tracks above the row and diffusion contacts
# down to the tracks below it, since the two would crowd each other at the
# 0.57 um gate pitch.

proc small_row {name x0 yc items diffusion contact} {
    group "$name.gates" [expr {$yc + 1.1}] $::track_pitch
    group "$name.nets"  [expr {$yc - 0.6}] [expr {-$::track_pitch}]
    set x $x0
    set previous ""
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        if {$item eq "|"} {
            set x [expr {$x + 0.3}]
            set previous ""
            continue
        }
        if {[llength $item] == 3} {
            lassign $item gate w l
            set half [expr {$w / 2.0}]
            rect $diffusion [expr {$x - 0.07}] [expr {$yc - $half}] [expr {$x + $l + 0.07}] [expr {$yc + $half}]
            set head [expr {max($l, 0.3)}]
            set middle [expr {$x + $l / 2.0}]
            rect poly $x [expr {$yc - $half - 0.18}] [expr {$x + $l}] [expr {$yc + 0.33}]
            rect poly [expr {$middle - $head / 2.0}] [expr {$yc + 0.33}] \
                [expr {$middle + $head / 2.0}] [expr {$yc + 0.63}]
            square pc $middle [expr {$yc + 0.48}] 0.16
            connect "$name.gates" $gate $middle [expr {$yc + 0.35}]
            set x [expr {$x + $l}]
            set previous $item
            continue
        }

        # Diffusion column: a contact 0.14 um from each gate, widened to
        # 0.3 um where the device is narrower
        set net $item
        set next [lindex $items [expr {$i + 1}]]
        set first [expr {$previous eq ""}]
        set last  [expr {$next eq "|" || $next eq ""}]
        set width [expr {$first || $last ? 0.37 : 0.44}]
        set left  $x
        set right [expr {$x + $width}]
        if {[inner $net]} {
            set w [lindex $next 1]
            rect $diffusion $left [expr {$yc - $w / 2.0}] $right [expr {$yc + $w / 2.0}]
        } else {
            set pad_left  [expr {$first ? $left : $left + 0.07}]
            set pad_right [expr {$last ? $right : $right - 0.07}]
            rect $diffusion $pad_left [expr {$yc - 0.15}] $pad_right [expr {$yc + 0.15}]
            set cx [expr {$first ? $left + 0.15 : ($last ? $right - 0.15 : ($left + $right) / 2.0)}]
            square $contact $cx $yc 0.16
            connect "$name.nets" $net $cx [expr {$yc + 0.13}]
        }
        set x $right
        set previous $item
    }
    return $x
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

load sbcs
drc off
snap internal

# ------------------------------------------------------------------------------
# Left column: nMOS arrays
# ------------------------------------------------------------------------------

lassign [band a 0.0 0.0 3 [list dummy [list $array_vg1 vg1] dummy [list $array_vbn vbn] dummy] \
    ndiff ndc psd psc vss] a_right a_top
lassign [band b 0.0 34.2 3 [list dummy [list $array_vg3 vg3] dummy [list $array_m8c vg1] dummy] \
    ndiff ndc psd psc vss] b_right b_top
set right_x0 [expr {max($a_right, $b_right) + 2.0}]
dict set zones left  0.3
dict set zones right [expr {$right_x0 + 0.3}]
set zone right

# ------------------------------------------------------------------------------
# Right column: short devices, pMOS mirror, C1
# ------------------------------------------------------------------------------

set small_n_y 6.0
set small_p_y 11.0
set p_y0      14.8

small_row sn $right_x0 $small_n_y $small_n ndiff ndc
tie_strip $right_x0 [expr {$right_x0 + 12.0}] [expr {$small_n_y - 5.3}] psd psc vss
small_row sp $right_x0 $small_p_y $small_p pdiff pdc
lassign [band p $right_x0 $p_y0 3 [list dummy [list $array_vbp vbp] dummy] \
    pdiff pdc nsd nsc vdda] p_right p_top

# One N-well over the pMOS band and the short pMOS devices
rect nwell [expr {$right_x0 - 0.8}] [expr {$small_p_y - 0.6}] [expr {$p_right + 0.8}] [expr {$p_top + 0.3}]

# ------------------------------------------------------------------------------
# Start-up capacitor C1
# ------------------------------------------------------------------------------
# The bottom plate on Metal5 is vss and the top plate on TopMetal1 is sense,
# both brought to their spines on Metal4. Via4 must stay 0.81 um off the MIM
# area, so the plate runs out to the left for it.

set cap_size 10.0
set cap_x    [expr {$right_x0 + 4.0}]
set cap_y    [expr {$p_top + 3.0}]
rect metal5 [expr {$cap_x - 2.0}] [expr {$cap_y - 0.6}] [expr {$cap_x + $cap_size + 0.6}] [expr {$cap_y + $cap_size + 0.6}]
rect mimcap $cap_x $cap_y [expr {$cap_x + $cap_size}] [expr {$cap_y + $cap_size}]
rect mimcc [expr {$cap_x + 0.2}] [expr {$cap_y + 0.2}] [expr {$cap_x + $cap_size - 0.2}] [expr {$cap_y + $cap_size - 0.2}]
rect metal6 [expr {$cap_x + 0.2}] [expr {$cap_y + 0.2}] [expr {$cap_x + $cap_size - 0.2}] [expr {$cap_y + $cap_size - 0.2}]

set island_x [expr {$cap_x + 4.0}]
set island_y [expr {$cap_y + $cap_size + 2.0}]
rect metal6 [expr {$island_x - 0.82}] [expr {$cap_y + $cap_size - 0.5}] [expr {$island_x + 0.82}] [expr {$island_y + 0.82}]
rect metal5 [expr {$island_x - 3.0}] [expr {$island_y - 0.5}] [expr {$island_x + 0.5}] [expr {$island_y + 0.5}]
square via5 $island_x $island_y 0.62

set plate_via_x [expr {$cap_x - 1.4}]
set plate_via_y [expr {$cap_y + 1.0}]
set sense_via_x [expr {$island_x - 2.6}]

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

check_tiers
draw_connections
set spines [place_spines]
set reach [draw_tracks $spines]
draw_buses $spines reach 2.0

proc up_to_spine {net x y} {
    set spine [dict get $::spines [list right $net]]
    square via4 $x $y 0.2
    rect metal4 [expr {min($x, $spine) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $spine) + 0.15}] [expr {$y + 0.15}]
    square via3 $spine $y 0.2
    dict lappend ::reach [list right $net] $y
}
up_to_spine vss   $plate_via_x $plate_via_y
up_to_spine sense $sense_via_x $island_y

draw_spines $spines $reach

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set index 1
foreach net $ports {
    set key [expr {[dict exists $spines [list right $net]] ? [list right $net] : [list left $net]}]
    set x [dict get $spines $key]
    set ys [dict get $reach $key]
    set y [lindex [lsort -real $ys] 0]
    box values [grid [expr {$x - 0.15}]] [grid [expr {$y - 0.15}]] \
        [grid [expr {$x + 0.15}]] [grid [expr {$y + 0.15}]]
    label $net FreeSans 0.3 0 0 0 c metal3
    port make $index
    incr index
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
drc on
drc check
drc catchup
drc count total
gds write sbcs.gds
quit -noprompt
