# ==============================================================================
# manhattan.tcl  Boolean, sizing and edge operations on box sets
# ==============================================================================

package require Tcl 8.6

# Regions are lists of boxes {x0 y0 x1 y1} in integer database units. A grid
# holds the sorted cut lines of one or more regions, and a map marks each
# grid cell (one list per row, bottom row first) as inside (1) or not (0).
namespace eval manhattan {
    namespace export grid cover combine boxes label components edges wide bbox
}

# ------------------------------------------------------------------------------
# Grids and maps
# ------------------------------------------------------------------------------

proc manhattan::grid {args} {
    set xs {}
    set ys {}
    foreach region $args {
        foreach box $region {
            lassign $box x0 y0 x1 y1
            lappend xs $x0 $x1
            lappend ys $y0 $y1
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set column [dict create]
    set row [dict create]
    set index 0
    foreach x $xs { dict set column $x $index; incr index }
    set index 0
    foreach y $ys { dict set row $y $index; incr index }
    return [dict create xs $xs ys $ys column $column row $row]
}

proc manhattan::size {grid} {
    return [list [expr {max([llength [dict get $grid xs]] - 1, 0)}] \
                 [expr {max([llength [dict get $grid ys]] - 1, 0)}]]
}

# Map of a region whose corners all lie on the grid's cut lines
proc manhattan::cover {grid region} {
    lassign [size $grid] nx ny
    set column [dict get $grid column]
    set row [dict get $grid row]
    set steps [lrepeat $ny [lrepeat [expr {$nx + 1}] 0]]
    foreach box $region {
        lassign $box x0 y0 x1 y1
        set i0 [dict get $column $x0]
        set i1 [dict get $column $x1]
        for {set j [dict get $row $y0]} {$j < [dict get $row $y1]} {incr j} {
            lset steps $j $i0 [expr {[lindex $steps $j $i0] + 1}]
            lset steps $j $i1 [expr {[lindex $steps $j $i1] - 1}]
        }
    }
    set map {}
    foreach line $steps {
        set depth 0
        lappend map [lmap step [lrange $line 0 end-1] {
            incr depth $step
            expr {$depth > 0}
        }]
    }
    return $map
}

# Cell-wise boolean of maps on one grid: and, or, andnot, not
proc manhattan::combine {operation a {b {}}} {
    switch -- $operation {
        and    { return [lmap ra $a rb $b { lmap p $ra q $rb { expr {$p && $q} } }] }
        or     { return [lmap ra $a rb $b { lmap p $ra q $rb { expr {$p || $q} } }] }
        andnot { return [lmap ra $a rb $b { lmap p $ra q $rb { expr {$p && !$q} } }] }
        not    { return [lmap ra $a { lmap p $ra { expr {!$p} } }] }
        default { error "unknown map operation $operation" }
    }
}

# Disjoint boxes of a map: runs along each row, stacked while they repeat.
# A labelled map (cell values above 1) gives a dict label -> boxes.
proc manhattan::runs {grid map} {
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    set open [dict create]
    set result [dict create]
    set j 0
    foreach line [concat $map [list {}]] {
        set runs {}
        set start -1
        set value 0
        set i 0
        foreach cell [concat $line 0] {
            if {$cell != $value} {
                if {$value} {
                    lappend runs "$start,$i,$value"
                }
                set start $i
                set value $cell
            }
            incr i
        }
        set next [dict create]
        foreach run $runs {
            dict set next $run [expr {[dict exists $open $run] ? [dict get $open $run] : $j}]
        }
        dict for {run first} $open {
            if {![dict exists $next $run]} {
                lassign [split $run ,] i0 i1 value
                dict lappend result $value [list [lindex $xs $i0] [lindex $ys $first] [lindex $xs $i1] [lindex $ys $j]]
            }
        }
        set open $next
        incr j
    }
    return $result
}

proc manhattan::boxes {grid map} {
    set result [runs $grid $map]
    return [expr {[dict exists $result 1] ? [dict get $result 1] : {}}]
}

# Labels of the connected parts of a map (cells sharing a side), numbered
# from 1, as {count labels}
proc manhattan::label {grid map} {
    lassign [size $grid] nx ny
    set label [lrepeat $ny [lrepeat $nx 0]]
    set count 0
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            if {![lindex $map $j $i] || [lindex $label $j $i]} {
                continue
            }
            incr count
            lset label $j $i $count
            set stack [list $i $j]
            while {[llength $stack]} {
                set y [lindex $stack end]
                set x [lindex $stack end-1]
                set stack [lrange $stack 0 end-2]
                foreach {dx dy} {1 0 -1 0 0 1 0 -1} {
                    set u [expr {$x + $dx}]
                    set v [expr {$y + $dy}]
                    if {$u < 0 || $v < 0 || $u >= $nx || $v >= $ny} continue
                    if {[lindex $map $v $u] && ![lindex $label $v $u]} {
                        lset label $v $u $count
                        lappend stack $u $v
                    }
                }
            }
        }
    }
    return [list $count $label]
}

# Connected parts of a map, each as a list of boxes
proc manhattan::components {grid map} {
    lassign [label $grid $map] count labels
    set result [runs $grid $labels]
    set parts {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend parts [dict get $result $k]
    }
    return $parts
}

# ------------------------------------------------------------------------------
# Boundary edges
# ------------------------------------------------------------------------------

# Maximal boundary edges by outward side: a dict with keys top, bottom (each
# edge {y x0 x1}) and right, left (each edge {x y0 y1})
proc manhattan::edges {grid map} {
    lassign [size $grid] nx ny
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    set result [dict create top {} bottom {} right {} left {}]
    set empty [lrepeat $nx 0]

    # horizontal edges, one cut line at a time
    for {set j 0} {$j <= $ny} {incr j} {
        set below [expr {$j > 0 ? [lindex $map [expr {$j - 1}]] : $empty}]
        set above [expr {$j < $ny ? [lindex $map $j] : $empty}]
        set y [lindex $ys $j]
        foreach side {top bottom} {
            set start -1
            for {set i 0} {$i <= $nx} {incr i} {
                set on 0
                if {$i < $nx} {
                    set b [lindex $below $i]
                    set a [lindex $above $i]
                    set on [expr {$side eq "top" ? ($b && !$a) : ($a && !$b)}]
                }
                if {$on && $start < 0} {
                    set start $i
                } elseif {!$on && $start >= 0} {
                    dict lappend result $side [list $y [lindex $xs $start] [lindex $xs $i]]
                    set start -1
                }
            }
        }
    }

    # vertical edges, gathered per cut line and joined along it
    set pieces [dict create]
    for {set j 0} {$j < $ny} {incr j} {
        set line [lindex $map $j]
        set left 0
        for {set i 0} {$i <= $nx} {incr i} {
            set cell [expr {$i < $nx ? [lindex $line $i] : 0}]
            if {$left && !$cell} {
                dict lappend pieces "right $i" $j
            } elseif {!$left && $cell} {
                dict lappend pieces "left $i" $j
            }
            set left $cell
        }
    }
    dict for {key rows} $pieces {
        lassign $key side i
        set x [lindex $xs $i]
        set first [lindex $rows 0]
        set last $first
        foreach j [concat [lrange $rows 1 end] -1] {
            if {$j == $last + 1} {
                set last $j
                continue
            }
            dict lappend result $side [list $x [lindex $ys $first] [lindex $ys [expr {$last + 1}]]]
            set first $j
            set last $j
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

proc manhattan::bbox {region} {
    if {![llength $region]} {
        return {}
    }
    lassign [lindex $region 0] left bottom right top
    foreach box $region {
        lassign $box x0 y0 x1 y1
        set left [expr {min($left, $x0)}]
        set bottom [expr {min($bottom, $y0)}]
        set right [expr {max($right, $x1)}]
        set top [expr {max($top, $y1)}]
    }
    return [list $left $bottom $right $top]
}

proc manhattan::grow {region amount} {
    return [lmap box $region {
        lassign $box x0 y0 x1 y1
        list [expr {$x0 - $amount}] [expr {$y0 - $amount}] [expr {$x1 + $amount}] [expr {$y1 + $amount}]
    }]
}

# Parts of a region wider than twice half (KLayout's sized(-half).sized(half)
# with square corners). A line exactly twice half wide shrinks to nothing, so
# only lines wider than that survive.
proc manhattan::wide {region half} {
    if {![llength $region]} {
        return {}
    }
    lassign [bbox $region] left bottom right top
    set margin [expr {2 * $half + 2}]
    set frame [list [list [expr {$left - $margin}] [expr {$bottom - $margin}] \
                          [expr {$right + $margin}] [expr {$top + $margin}]]]

    # shrink: grow the space around the region, keep what it leaves
    set grid [grid $region $frame]
    set space [boxes $grid [combine andnot [cover $grid $frame] [cover $grid $region]]]
    set swollen [grow $space $half]
    set grid [grid $swollen $frame]
    set core [boxes $grid [combine andnot [cover $grid $frame] [cover $grid $swollen]]]
    if {![llength $core]} {
        return {}
    }

    # grow back
    set result [grow $core $half]
    set grid [grid $result]
    return [boxes $grid [cover $grid $result]]
}
