# ==============================================================================
# gdsread.tcl  GDSII stream reader, flattened to Manhattan boxes
# ==============================================================================

package require Tcl 8.6

namespace eval gdsread {
    namespace export load top flatten

    # record type: name, data type (0 none, 1 bits, 2 int2, 3 int4, 5 real8, 6 text)
    variable records {
        0x00 {HEADER 2}       0x01 {BGNLIB 2}       0x02 {LIBNAME 6}
        0x03 {UNITS 5}        0x04 {ENDLIB 0}       0x05 {BGNSTR 2}
        0x06 {STRNAME 6}      0x07 {ENDSTR 0}       0x08 {BOUNDARY 0}
        0x09 {PATH 0}         0x0A {SREF 0}         0x0B {AREF 0}
        0x0C {TEXT 0}         0x0D {LAYER 2}        0x0E {DATATYPE 2}
        0x0F {WIDTH 3}        0x10 {XY 3}           0x11 {ENDEL 0}
        0x12 {SNAME 6}        0x13 {COLROW 2}       0x15 {NODE 0}
        0x16 {TEXTTYPE 2}     0x17 {PRESENTATION 1} 0x19 {STRING 6}
        0x1A {STRANS 1}       0x1B {MAG 5}          0x1C {ANGLE 5}
        0x1F {REFLIBS 6}      0x20 {FONTS 6}        0x21 {PATHTYPE 2}
        0x22 {GENERATIONS 2}  0x23 {ATTRTABLE 6}    0x26 {ELFLAGS 1}
        0x2A {NODETYPE 2}     0x2B {PROPATTR 2}     0x2C {PROPVALUE 6}
        0x2D {BOX 0}          0x2E {BOXTYPE 2}      0x2F {PLEX 3}
        0x30 {BGNEXTN 3}      0x31 {ENDEXTN 3}      0x34 {STRCLASS 1}
        0x36 {FORMAT 2}       0x37 {MASK 6}         0x38 {ENDMASKS 0}
        0x39 {LIBDIRSIZE 2}   0x3A {SRFNAME 6}      0x3B {LIBSECUR 2}
    }

    variable elements {BOUNDARY PATH SREF AREF TEXT NODE BOX}
}

# ------------------------------------------------------------------------------
# Record level
# ------------------------------------------------------------------------------

proc gdsread::real8 {bytes} {
    binary scan $bytes Wu word
    set sign [expr {($word >> 63) & 1}]
    set exponent [expr {(($word >> 56) & 0x7f) - 64}]
    set mantissa [expr {$word & 0xffffffffffffff}]
    set value [expr {$mantissa / double(1 << 56) * pow(16, $exponent)}]
    return [expr {$sign ? -$value : $value}]
}

proc gdsread::decode {name kind body} {
    set size [string length $body]
    switch -- $kind {
        0 {
            if {$size != 0} { error "$name record carries $size data bytes" }
            return {}
        }
        1 {
            if {$size != 2} { error "$name record is not one bit array" }
            binary scan $body Su bits
            return $bits
        }
        2 {
            if {$size % 2} { error "$name record has an odd length" }
            binary scan $body S* values
            return $values
        }
        3 {
            if {$size % 4} { error "$name record is not a whole number of 4-byte integers" }
            binary scan $body I* values
            return $values
        }
        5 {
            if {$size % 8} { error "$name record is not a whole number of 8-byte reals" }
            set values {}
            for {set at 0} {$at < $size} {incr at 8} {
                lappend values [real8 [string range $body $at [expr {$at + 7}]]]
            }
            return $values
        }
        6 {
            return [string trimright $body "\0"]
        }
    }
}

# Splits the stream into {name values} pairs and stops at ENDLIB. Anything
# short, unknown or of the wrong data type is an error, so that a damaged
# file never reads as an empty layout.
proc gdsread::records {path} {
    variable records
    if {![file exists $path]} {
        error "no such file $path"
    }
    if {[catch {open $path rb} handle]} {
        error "cannot open $path: $handle"
    }
    set data [read $handle]
    close $handle
    set total [string length $data]
    if {$total == 0} {
        error "$path is empty"
    }

    set list {}
    set at 0
    while 1 {
        if {$at + 4 > $total} {
            error "$path ends inside a record header at byte $at (no ENDLIB)"
        }
        binary scan $data @${at}Sucucu length type kind
        if {$length < 4 || $length % 2} {
            error [format "%s: bad record length %d at byte %d" $path $length $at]
        }
        if {$at + $length > $total} {
            error "$path ends inside a record at byte $at"
        }
        set key [format 0x%02X $type]
        if {![dict exists $records $key]} {
            error [format "%s: unknown record type 0x%02X at byte %d" $path $type $at]
        }
        lassign [dict get $records $key] name expected
        if {$kind != $expected} {
            error "$path: $name record at byte $at has data type $kind, not $expected"
        }
        set body [string range $data [expr {$at + 4}] [expr {$at + $length - 1}]]
        if {[catch {decode $name $kind $body} values]} {
            error "$path: $values at byte $at"
        }
        lappend list [list $name $values $at]
        incr at $length
        if {$name eq "ENDLIB"} {
            break
        }
    }

    # tape-style padding after ENDLIB is allowed, nothing else
    if {$at < $total && [string trim [string range $data $at end] "\0"] ne ""} {
        error "$path has data after ENDLIB at byte $at"
    }
    return $list
}

# ------------------------------------------------------------------------------
# Library structure
# ------------------------------------------------------------------------------

# Returns a dict: units (metres per database unit), cells (name -> list of
# element dicts). Each element dict holds its record values by record name.
proc gdsread::load {path} {
    variable elements
    set stream [records $path]
    set count [llength $stream]
    set index 0

    set expect {{name} {
        upvar 1 stream stream index index count count path path
        if {$index >= $count} {
            error "$path ends before $name"
        }
        lassign [lindex $stream $index] found values at
        if {$found ne $name} {
            error "$path: $found at byte $at where $name was expected"
        }
        incr index
        return $values
    }}

    apply $expect HEADER
    apply $expect BGNLIB
    apply $expect LIBNAME
    set units {}
    while {$index < $count} {
        lassign [lindex $stream $index] name values at
        incr index
        switch -- $name {
            REFLIBS - FONTS - ATTRTABLE - GENERATIONS - FORMAT - MASK - ENDMASKS -
            LIBDIRSIZE - SRFNAME - LIBSECUR {}
            UNITS {
                set units $values
                break
            }
            default {
                error "$path: $name at byte $at in the library header"
            }
        }
    }
    if {[llength $units] != 2 || [lindex $units 1] <= 0} {
        error "$path has no valid UNITS record"
    }

    set cells [dict create]
    while 1 {
        if {$index >= $count} {
            error "$path ends without ENDLIB"
        }
        lassign [lindex $stream $index] name values at
        incr index
        if {$name eq "ENDLIB"} {
            break
        }
        if {$name ne "BGNSTR"} {
            error "$path: $name at byte $at outside a structure"
        }
        set cell [apply $expect STRNAME]
        if {$cell eq ""} {
            error "$path: structure without a name at byte $at"
        }
        if {[dict exists $cells $cell]} {
            error "$path: structure $cell is defined twice"
        }
        if {$index < $count && [lindex $stream $index 0] eq "STRCLASS"} {
            incr index
        }

        set list {}
        while 1 {
            if {$index >= $count} {
                error "$path ends inside structure $cell"
            }
            lassign [lindex $stream $index] name values at
            incr index
            if {$name eq "ENDSTR"} {
                break
            }
            if {$name ni $elements} {
                error "$path: $name at byte $at in structure $cell where an element was expected"
            }
            set element [dict create type $name at $at]
            while 1 {
                if {$index >= $count} {
                    error "$path ends inside a $name element of $cell"
                }
                lassign [lindex $stream $index] field values at
                incr index
                if {$field eq "ENDEL"} {
                    break
                }
                if {$field in $elements || $field in {ENDSTR BGNSTR ENDLIB}} {
                    error "$path: $field at byte $at inside a $name element of $cell (no ENDEL)"
                }
                if {$field in {PROPATTR PROPVALUE}} {
                    continue
                }
                dict set element $field $values
            }
            lappend list $element
        }
        dict set cells $cell $list
    }
    if {[dict size $cells] == 0} {
        error "$path holds no structures"
    }
    return [dict create units [lindex $units 1] cells $cells]
}

# ------------------------------------------------------------------------------
# Element geometry
# ------------------------------------------------------------------------------

# Manhattan polygon to disjoint boxes {x0 y0 x1 y1}, even-odd fill
proc gdsread::polygon_boxes {points where} {
    set n [expr {[llength $points] / 2}]
    if {$n < 4} {
        error "$where: polygon with fewer than three corners"
    }
    if {[lindex $points 0] != [lindex $points end-1] || [lindex $points 1] != [lindex $points end]} {
        error "$where: polygon is not closed"
    }
    set verticals {}
    set levels {}
    for {set k 0} {$k < $n - 1} {incr k} {
        lassign [lrange $points [expr {2 * $k}] [expr {2 * $k + 3}]] xa ya xb yb
        if {$xa != $xb && $ya != $yb} {
            error "$where: non-Manhattan edge ($xa,$ya)-($xb,$yb)"
        }
        if {$xa == $xb && $ya != $yb} {
            lappend verticals [list $xa [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]]
        }
        lappend levels $ya
    }
    set levels [lsort -integer -unique $levels]
    set boxes {}
    foreach y0 [lrange $levels 0 end-1] y1 [lrange $levels 1 end] {
        set crossings {}
        foreach edge $verticals {
            lassign $edge x ya yb
            if {$ya <= $y0 && $yb >= $y1} {
                lappend crossings $x
            }
        }
        set crossings [lsort -integer $crossings]
        foreach {xa xb} $crossings {
            if {$xb > $xa} {
                lappend boxes [list $xa $y0 $xb $y1]
            }
        }
    }
    return $boxes
}

# Manhattan path to boxes: each segment widened, and extended by half the
# width at every inner joint (the square join of a right-angle bend)
proc gdsread::path_boxes {element where} {
    set points [dict get $element XY]
    set width [expr {abs([lindex [dict get $element WIDTH] 0])}]
    set type [expr {[dict exists $element PATHTYPE] ? [lindex [dict get $element PATHTYPE] 0] : 0}]
    if {$width == 0} {
        return {}
    }
    if {$width % 2} {
        error "$where: path width $width puts its edges off the database grid"
    }
    set half [expr {$width / 2}]
    switch -- $type {
        0 { set begin 0; set end 0 }
        2 { set begin $half; set end $half }
        4 {
            set begin [expr {[dict exists $element BGNEXTN] ? [lindex [dict get $element BGNEXTN] 0] : 0}]
            set end [expr {[dict exists $element ENDEXTN] ? [lindex [dict get $element ENDEXTN] 0] : 0}]
        }
        default {
            error "$where: path type $type (round ends) is not Manhattan"
        }
    }
    set n [expr {[llength $points] / 2}]
    if {$n < 2} {
        error "$where: path with a single point"
    }
    set boxes {}
    for {set k 0} {$k < $n - 1} {incr k} {
        lassign [lrange $points [expr {2 * $k}] [expr {2 * $k + 3}]] xa ya xb yb
        if {$xa != $xb && $ya != $yb} {
            error "$where: non-Manhattan path segment ($xa,$ya)-($xb,$yb)"
        }
        if {$xa == $xb && $ya == $yb} {
            continue
        }
        set head [expr {$k == 0 ? $begin : $half}]
        set tail [expr {$k == $n - 2 ? $end : $half}]
        if {$xa == $xb} {
            set sense [expr {$yb > $ya ? 1 : -1}]
            set ya [expr {$ya - $sense * $head}]
            set yb [expr {$yb + $sense * $tail}]
            lappend boxes [list [expr {$xa - $half}] [expr {min($ya, $yb)}] [expr {$xa + $half}] [expr {max($ya, $yb)}]]
        } else {
            set sense [expr {$xb > $xa ? 1 : -1}]
            set xa [expr {$xa - $sense * $head}]
            set xb [expr {$xb + $sense * $tail}]
            lappend boxes [list [expr {min($xa, $xb)}] [expr {$ya - $half}] [expr {max($xa, $xb)}] [expr {$ya + $half}]]
        }
    }
    return [lmap box $boxes {
        lassign $box x0 y0 x1 y1
        if {$x1 <= $x0 || $y1 <= $y0} continue
        set box
    }]
}

# ------------------------------------------------------------------------------
# Transforms
# ------------------------------------------------------------------------------

# Placement {a b c d tx ty}: x' = a x + b y + tx, y' = c x + d y + ty. The
# GDS order is reflection about x first, then magnification and rotation.
proc gdsread::placement {element where} {
    set bits [expr {[dict exists $element STRANS] ? [dict get $element STRANS] : 0}]
    if {$bits & 0x0006} {
        error "$where: absolute magnification or angle is not handled"
    }
    set reflect [expr {($bits & 0x8000) ? -1 : 1}]
    set magnification [expr {[dict exists $element MAG] ? [lindex [dict get $element MAG] 0] : 1.0}]
    set angle [expr {[dict exists $element ANGLE] ? [lindex [dict get $element ANGLE] 0] : 0.0}]
    set quarter [expr {$angle / 90.0}]
    if {abs($quarter - round($quarter)) > 1e-9} {
        error "$where: reference at $angle degrees is not Manhattan"
    }
    set quarter [expr {entier(round($quarter)) % 4}]
    set cosine [lindex {1 0 -1 0} $quarter]
    set sine [lindex {0 1 0 -1} $quarter]
    if {$magnification <= 0} {
        error "$where: magnification $magnification"
    }
    set m $magnification
    return [list [expr {$m * $cosine}] [expr {-$m * $sine * $reflect}] \
                 [expr {$m * $sine}] [expr {$m * $cosine * $reflect}] 0 0]
}

proc gdsread::whole {value where} {
    set rounded [expr {round($value)}]
    if {abs($value - $rounded) > 1e-6} {
        error "$where: a magnified reference puts a corner off the database grid"
    }
    return $rounded
}

proc gdsread::move_boxes {boxes transform where} {
    lassign $transform a b c d tx ty
    set moved {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        set xa [whole [expr {$a * $x0 + $b * $y0 + $tx}] $where]
        set ya [whole [expr {$c * $x0 + $d * $y0 + $ty}] $where]
        set xb [whole [expr {$a * $x1 + $b * $y1 + $tx}] $where]
        set yb [whole [expr {$c * $x1 + $d * $y1 + $ty}] $where]
        lappend moved [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] \
                            [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
    }
    return $moved
}

# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------

# Returns the top cell: the one structure that no other one places
proc gdsread::top {library} {
    set cells [dict get $library cells]
    set placed {}
    dict for {name list} $cells {
        foreach element $list {
            if {[dict get $element type] in {SREF AREF}} {
                lappend placed [dict get $element SNAME]
            }
        }
    }
    set tops [lmap name [dict keys $cells] {
        if {$name in $placed} continue
        set name
    }]
    if {[llength $tops] != 1} {
        error "expected one top structure, found [llength $tops]: [join $tops {, }]"
    }
    return [lindex $tops 0]
}

# Boxes of the wanted layers ("layer/datatype"), in the top cell's
# coordinates, as a dict layer -> list of boxes
proc gdsread::flatten {library cell wanted} {
    variable done
    set done [dict create]
    return [flatten_cell $library $cell $wanted {}]
}

proc gdsread::flatten_cell {library cell wanted trail} {
    variable done
    if {[dict exists $done $cell]} {
        return [dict get $done $cell]
    }
    set cells [dict get $library cells]
    if {![dict exists $cells $cell]} {
        error "structure $cell is placed but not defined"
    }
    if {$cell in $trail} {
        error "structure $cell places itself ([join [concat $trail $cell] { > }])"
    }
    lappend trail $cell
    set result [dict create]
    foreach layer $wanted {
        dict set result $layer {}
    }

    foreach element [dict get $cells $cell] {
        set type [dict get $element type]
        set where "$cell, $type at byte [dict get $element at]"
        switch -- $type {
            BOUNDARY - BOX - PATH {
                if {![dict exists $element LAYER] || ![dict exists $element XY]} {
                    error "$where: no LAYER or XY"
                }
                set kind [expr {$type eq "BOX" ? "BOXTYPE" : "DATATYPE"}]
                if {![dict exists $element $kind]} {
                    error "$where: no $kind"
                }
                set layer "[lindex [dict get $element LAYER] 0]/[lindex [dict get $element $kind] 0]"
                if {$layer ni $wanted} {
                    continue
                }
                if {$type eq "PATH"} {
                    if {![dict exists $element WIDTH]} {
                        error "$where: path without WIDTH"
                    }
                    set boxes [path_boxes $element $where]
                } else {
                    set boxes [polygon_boxes [dict get $element XY] $where]
                }
                dict lappend result $layer {*}$boxes
            }
            SREF - AREF {
                if {![dict exists $element SNAME] || ![dict exists $element XY]} {
                    error "$where: no SNAME or XY"
                }
                set child [dict get $element SNAME]
                set inner [flatten_cell $library $child $wanted $trail]
                set base [placement $element $where]
                set points [dict get $element XY]
                if {$type eq "SREF"} {
                    if {[llength $points] != 2} {
                        error "$where: SREF needs one point"
                    }
                    set offsets [list $points]
                } else {
                    if {[llength $points] != 6 || ![dict exists $element COLROW]} {
                        error "$where: AREF needs COLROW and three points"
                    }
                    lassign [dict get $element COLROW] columns rows
                    if {$columns < 1 || $rows < 1} {
                        error "$where: AREF with $columns columns and $rows rows"
                    }
                    lassign $points x0 y0 xc yc xr yr
                    set offsets {}
                    for {set row 0} {$row < $rows} {incr row} {
                        for {set column 0} {$column < $columns} {incr column} {
                            set x [expr {$x0 + double($xc - $x0) * $column / $columns + double($xr - $x0) * $row / $rows}]
                            set y [expr {$y0 + double($yc - $y0) * $column / $columns + double($yr - $y0) * $row / $rows}]
                            lappend offsets [list [whole $x $where] [whole $y $where]]
                        }
                    }
                }
                foreach offset $offsets {
                    lassign $offset x y
                    set transform [lreplace $base 4 5 $x $y]
                    dict for {layer boxes} $inner {
                        if {[llength $boxes]} {
                            dict lappend result $layer {*}[move_boxes $boxes $transform $where]
                        }
                    }
                }
            }
            TEXT - NODE {}
        }
    }
    dict set done $cell $result
    return $result
}
