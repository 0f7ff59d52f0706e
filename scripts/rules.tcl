#!/usr/bin/env tclsh
# ==============================================================================
# rules.tcl  Latch-up and wide-line spacing rules on a GDS
# ==============================================================================

# Layers, derived layers and rule values follow the SG13G2 Layout Rules
# (Sections 4.2, 5.16, 5.17, 5.25 and 7.2) and the kit's KLayout deck.

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] gdsread.tcl]
source [file join [file dirname [file normalize [info script]]] manhattan.tcl]

namespace eval rules {
    variable layers {
        Activ         1/0
        nSD           7/0
        nSD.block     7/21
        pSD          14/0
        NWell        31/0
        PWell        46/0
        PWell.block  46/21
        DigiSub      60/0
        Cont          6/0
        Metal1        8/0
        Metal2       10/0
        Metal3       30/0
        Metal4       50/0
        Metal5       67/0
        TopMetal2   134/0
        IND          27/0
    }

    # LU.b, um
    variable tie_reach 20.0

    # rule, layer, line wider than (um), run longer than (um), least space (um)
    variable wide_rules {
        M1.e    Metal1      0.30   1.0  0.22
        M1.f    Metal1     10.0   10.0  0.60
        M2.e    Metal2      0.39   1.0  0.24
        M2.f    Metal2     10.0   10.0  0.60
        M3.e    Metal3      0.39   1.0  0.24
        M3.f    Metal3     10.0   10.0  0.60
        M4.e    Metal4      0.39   1.0  0.24
        M4.f    Metal4     10.0   10.0  0.60
        M5.e    Metal5      0.39   1.0  0.24
        M5.f    Metal5     10.0   10.0  0.60
        TM2.bR  TopMetal2   5.0   50.0  5.00
    }
}

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

# Micrometres to database units; a rule value off the database grid is an
# error rather than a silently rounded limit.
proc rules::units {micrometres metres_per_unit} {
    set value [expr {$micrometres * 1e-6 / $metres_per_unit}]
    set rounded [expr {entier(round($value))}]
    if {abs($value - $rounded) > 1e-6 * max(1.0, abs($value))} {
        error "$micrometres um is not a whole number of database units ($metres_per_unit m)"
    }
    return $rounded
}

proc rules::um {value metres_per_unit} {
    return [format %.3f [expr {$value * $metres_per_unit * 1e6}]]
}

proc rules::layer {flat name} {
    variable layers
    return [dict get $flat [dict get $layers $name]]
}

# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

# Squared distance from a point to a box, zero inside it
proc rules::distance2 {x y box} {
    lassign $box x0 y0 x1 y1
    set dx [expr {max($x0 - $x, 0, $x - $x1)}]
    set dy [expr {max($y0 - $y, 0, $y - $y1)}]
    return [expr {double($dx) * $dx + double($dy) * $dy}]
}

# Farthest point of a region from its nearest tie, by branch and bound on
# boxes. Distance to a box is convex, so no point of a box lies farther from
# a tie than its worst corner, and a box is dropped once that bound, for the
# best single tie, does not pass the farthest point found so far. Boxes stop
# splitting at one database unit, so the distance is low by at most about
# one unit.
proc rules::farthest {region ties} {
    set best -1.0
    set where {}
    set stack [concat {*}$region]
    while {[llength $stack]} {
        lassign [lrange $stack end-3 end] x0 y0 x1 y1
        set stack [lreplace $stack[set stack {}] end-3 end]
        set corners [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1]

        # bound and corner distances
        set upper 1e300
        set nearest {1e300 1e300 1e300 1e300}
        foreach tie $ties {
            set worst 0.0
            set k 0
            foreach {x y} $corners {
                set d [distance2 $x $y $tie]
                set worst [expr {max($worst, $d)}]
                lset nearest $k [expr {min([lindex $nearest $k], $d)}]
                incr k
            }
            set upper [expr {min($upper, $worst)}]
        }
        set k 0
        foreach {x y} $corners {
            if {[lindex $nearest $k] > $best} {
                set best [lindex $nearest $k]
                set where [list $x $y]
            }
            incr k
        }

        # split the longer side
        if {$upper <= $best * (1 + 1e-12)} {
            continue
        }
        set width [expr {$x1 - $x0}]
        set height [expr {$y1 - $y0}]
        if {max($width, $height) <= 1} {
            continue
        }
        if {$width >= $height} {
            set middle [expr {$x0 + $width / 2.0}]
            lappend stack $x0 $y0 $middle $y1 $middle $y0 $x1 $y1
        } else {
            set middle [expr {$y0 + $height / 2.0}]
            lappend stack $x0 $y0 $x1 $middle $x0 $middle $x1 $y1
        }
    }
    return [list [expr {$best < 1e299 ? sqrt($best) : -1}] {*}$where]
}

# Derived layers as written in the layout rules:
#   PWell          = NOT (NWell OR PWell.block) OR PWell
#   nSD            = NOT (pSD OR nSD.block) OR nSD
#   N+Activ        = Activ AND nSD, checked where it lies in PWell
#   substrate tie  = (Activ AND pSD) in PWell
# A tie counts only if it carries a contact, since an unconnected P+ island
# ties nothing. Distance is Euclidean, from every point of the N+ area to the
# nearest point of a tie. The kit's deck instead grows the ties in 0.5 um
# octagonal steps and flags only N+ shapes that the grown ties miss
# entirely, so this check is the stricter of the two.
proc rules::latchup {flat metres_per_unit} {
    variable tie_reach
    set limit [units $tie_reach $metres_per_unit]

    set names {Activ nSD nSD.block pSD NWell PWell PWell.block}
    foreach name $names {
        set region($name) [layer $flat $name]
    }
    set grid [manhattan::grid {*}[lmap name $names { set region($name) }]]
    foreach name $names {
        set map($name) [manhattan::cover $grid $region($name)]
    }

    set pwell [manhattan::combine or \
        [manhattan::combine not [manhattan::combine or $map(NWell) $map(PWell.block)]] $map(PWell)]
    set nsd [manhattan::combine or \
        [manhattan::combine not [manhattan::combine or $map(pSD) $map(nSD.block)]] $map(nSD)]
    set nplus [manhattan::combine and [manhattan::combine and $map(Activ) $nsd] $pwell]
    set ptap [manhattan::combine and [manhattan::combine and $map(Activ) $map(pSD)] $pwell]

    # ties with a contact
    set contacts [layer $flat Cont]
    set ties {}
    foreach part [manhattan::components $grid $ptap] {
        set connected 0
        foreach box $part {
            lassign $box x0 y0 x1 y1
            foreach contact $contacts {
                lassign $contact u0 v0 u1 v1
                if {$u0 < $x1 && $u1 > $x0 && $v0 < $y1 && $v1 > $y0} {
                    set connected 1
                    break
                }
            }
            if {$connected} break
        }
        if {$connected} {
            lappend ties {*}$part
        }
    }

    # farthest point of each N+ region; ties beyond the limit from a
    # region's bounding box cannot cover any of it
    set parts [manhattan::components $grid $nplus]
    set limit2 [expr {double($limit) * $limit}]
    set found {}
    set farthest {-1 {} {}}
    foreach part $parts {
        lassign [manhattan::bbox $part] left bottom right top
        set near [lmap tie $ties {
            lassign $tie x0 y0 x1 y1
            set dx [expr {max($x0 - $right, 0, $left - $x1)}]
            set dy [expr {max($y0 - $top, 0, $bottom - $y1)}]
            if {double($dx) * $dx + double($dy) * $dy > $limit2} continue
            set tie
        }]
        lassign [farthest $part $near] distance x y
        if {$distance >= 0 && $distance <= $limit} {
            if {$distance > [lindex $farthest 0]} {
                set farthest [list $distance $x $y]
            }
            continue
        }

        # out of reach: distance to the nearest of all ties
        set nearest 1e300
        foreach tie $ties {
            set nearest [expr {min($nearest, [distance2 $x $y $tie])}]
        }
        lappend found [list $x $y [expr {$nearest < 1e299 ? sqrt($nearest) : -1}] $part]
    }
    return [dict create regions [llength $parts] ties [llength $ties] found $found farthest $farthest]
}

# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

# Facing edge pairs between the wide part of a layer (KLayout's
# sized(-w/2).sized(w/2)) and the whole layer, as in the kit's deck
# (metal.sep(wide, space, projection_limits(run + 1 nm, nil))). In a
# Manhattan layout only parallel edges that face each other can pass the
# projection limit, so a pair is flagged when its space (the distance
# between the two edges) is below the rule and the overlap of the two whole
# edges, the parallel run, exceeds the run of the rule. Each gap is counted
# once, however many pairs share it.
#
# The deck runs sep with KLayout's default shielding, which drops the pair
# whenever both lines are wide and also drops notches, so two 0.5 um Metal1
# lines 0.2 um apart pass it. Pairs are taken here without shielding, as
# sep(..., transparent) would: a notch counts, and a line lying in the gap
# does not hide the farther line.
proc rules::facing {wide_edges edges space run} {
    set found [dict create]
    foreach {from to sense axis} {
        top bottom 1 y   bottom top -1 y   right left 1 x   left right -1 x
    } {
        set targets [lsort -integer -index 0 [dict get $edges $to]]
        set levels [lmap edge $targets { lindex $edge 0 }]
        foreach edge [dict get $wide_edges $from] {
            lassign $edge level a b
            if {$sense > 0} {
                set first [expr {[lsearch -bisect -integer $levels $level] + 1}]
            } else {
                set first [expr {[lsearch -bisect -integer $levels [expr {$level - $space}]] + 1}]
            }
            for {set k $first} {$k < [llength $levels]} {incr k} {
                lassign [lindex $targets $k] other c d
                set gap [expr {$sense * ($other - $level)}]
                if {$sense > 0 && $gap >= $space} break
                if {$sense < 0 && $other >= $level} break
                if {$gap <= 0 || $gap >= $space} continue
                set start [expr {max($a, $c)}]
                set stop [expr {min($b, $d)}]
                if {$stop - $start <= $run} continue
                set near [expr {min($level, $other)}]
                set far [expr {max($level, $other)}]
                if {$axis eq "y"} {
                    set box [list $start $near $stop $far]
                } else {
                    set box [list $near $start $far $stop]
                }
                dict set found $box [list $gap [expr {$stop - $start}]]
            }
        }
    }
    return $found
}

proc rules::wide_space {flat metres_per_unit} {
    variable wide_rules
    set found {}
    set cache [dict create]
    foreach {rule name width run space} $wide_rules {
        set metal [layer $flat $name]
        if {![llength $metal]} continue
        set half [units [expr {$width / 2.0}] $metres_per_unit]
        set run [units $run $metres_per_unit]
        set space [units $space $metres_per_unit]

        # TopMetal2 lines over an inductor are not wide lines for TM2.bR
        set source $metal
        if {$name eq "TopMetal2" && [llength [layer $flat IND]]} {
            set grid [manhattan::grid $metal [layer $flat IND]]
            set source [manhattan::boxes $grid [manhattan::combine andnot \
                [manhattan::cover $grid $metal] [manhattan::cover $grid [layer $flat IND]]]]
        }
        set wide [manhattan::wide $source $half]
        if {![llength $wide]} continue

        if {![dict exists $cache $name]} {
            set grid [manhattan::grid $metal]
            set map [manhattan::cover $grid $metal]
            dict set cache $name [manhattan::edges $grid $map]
        }
        set edges [dict get $cache $name]
        set wide_grid [manhattan::grid $wide]
        set wide_edges [manhattan::edges $wide_grid [manhattan::cover $wide_grid $wide]]
        dict for {box figures} [facing $wide_edges $edges $space $run] {
            lappend found [list $rule $name $box {*}$figures]
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc rules::main {arguments} {
    variable layers
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: rules.tcl FILE.gds ?TOPCELL?"
    }
    lassign $arguments path top
    set library [gdsread::load $path]
    set unit [dict get $library units]
    if {$top eq ""} {
        set top [gdsread::top $library]
    } elseif {![dict exists $library cells $top]} {
        error "no structure $top in $path"
    }
    set flat [gdsread::flatten $library $top [dict values $layers]]

    set shapes 0
    dict for {key boxes} $flat {
        incr shapes [llength $boxes]
    }
    if {$shapes == 0} {
        error "$top holds no shapes on the checked layers"
    }
    # refused rather than passed, since DigiSub splits the substrate into
    # islands that the tie search does not model
    if {[llength [layer $flat DigiSub]]} {
        error "$top uses DigiSub, whose substrate islands LU.b does not handle here"
    }

    set latchup [latchup $flat $unit]
    set spacing [wide_space $flat $unit]

    puts "rules: $path, top cell $top"
    puts [format "LU.b checked %d N+ regions in PWell against %d substrate ties" \
        [dict get $latchup regions] [dict get $latchup ties]]
    lassign [dict get $latchup farthest] distance x y
    if {$distance >= 0} {
        puts [format "LU.b    farthest N+ point in reach (%s, %s) um, %s um from a substrate tie" \
            [um $x $unit] [um $y $unit] [um $distance $unit]]
    }
    foreach item [dict get $latchup found] {
        lassign $item x y distance part
        lassign [manhattan::bbox $part] x0 y0 x1 y1
        set reach [expr {$distance < 0 ? "no substrate tie at all" : "[um $distance $unit] um from the nearest substrate tie"}]
        puts [format "LU.b    N+ (%s, %s)-(%s, %s) um, point (%s, %s) is %s" \
            [um $x0 $unit] [um $y0 $unit] [um $x1 $unit] [um $y1 $unit] \
            [um $x $unit] [um $y $unit] $reach]
    }
    foreach item $spacing {
        lassign $item rule name box gap run
        lassign $box x0 y0 x1 y1
        puts [format "%-7s %-10s space %s um, run %s um, gap (%s, %s)-(%s, %s) um" \
            $rule $name [um $gap $unit] [um $run $unit] \
            [um $x0 $unit] [um $y0 $unit] [um $x1 $unit] [um $y1 $unit]]
    }
    puts "lu_b_violations = [llength [dict get $latchup found]]"
    puts "wide_space_violations = [llength $spacing]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rules::main $argv} message]} {
        puts stderr "rules: $message"
        exit 1
    }
}
