# ==============================================================================
# rules.test  LU.b and wide-line spacing on small written layouts
# ==============================================================================

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts rules.tcl]
set folder [file join [temporaryDirectory] rules_layouts_[pid]]
file mkdir $folder

# ------------------------------------------------------------------------------
# GDS writer
# ------------------------------------------------------------------------------

# Layouts are lists of cells {name elements}, the top cell last. Elements,
# in um on a 1 nm grid:
#   box LAYER x0 y0 x1 y1         boundary on LAYER ("8/0")
#   polygon LAYER {x y ...}       closed by the writer
#   path LAYER WIDTH TYPE {x y ...}
#   text LAYER x y STRING
#   sref CELL x y ?ANGLE? ?REFLECT?
#   aref CELL x y COLUMNS ROWS PITCHX PITCHY

proc nm {value} {
    return [expr {entier(round($value * 1000.0))}]
}

proc real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign [expr {$value < 0 ? 1 : 0}]
    set value [expr {abs($value)}]
    set exponent 0
    while {$value >= 1.0} { set value [expr {$value / 16.0}]; incr exponent }
    while {$value < 1.0 / 16} { set value [expr {$value * 16.0}]; incr exponent -1 }
    set mantissa [expr {entier(round($value * (1 << 56)))}]
    return [binary format W [expr {($sign << 63) | (($exponent + 64) << 56) | $mantissa}]]
}

proc record {type kind {data ""}} {
    if {[string length $data] % 2} {
        append data "\0"
    }
    return [binary format Sucuca* [expr {4 + [string length $data]}] $type $kind $data]
}

proc int2 {args} { binary format S* $args }
proc int4 {args} { binary format I* $args }

proc layer_records {layer} {
    lassign [split $layer /] number type
    return [record 0x0D 2 [int2 $number]][record 0x0E 2 [int2 $type]]
}

proc points {coordinates} {
    return [record 0x10 3 [int4 {*}[lmap value $coordinates { nm $value }]]]
}

proc element {item} {
    set rest [lassign $item kind]
    switch -- $kind {
        box {
            lassign $rest layer x0 y0 x1 y1
            return [record 0x08 0][layer_records $layer][points [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]][record 0x11 0]
        }
        polygon {
            lassign $rest layer coordinates
            lappend coordinates {*}[lrange $coordinates 0 1]
            return [record 0x08 0][layer_records $layer][points $coordinates][record 0x11 0]
        }
        path {
            lassign $rest layer width type coordinates
            return [record 0x09 0][layer_records $layer][record 0x21 2 [int2 $type]][record 0x0F 3 [int4 [nm $width]]][points $coordinates][record 0x11 0]
        }
        sref {
            lassign $rest cell x y angle reflect
            set text [record 0x0A 0][record 0x12 6 $cell]
            if {$reflect ne "" && $reflect} {
                append text [record 0x1A 1 [int2 0x8000]]
            } elseif {$angle ne ""} {
                append text [record 0x1A 1 [int2 0]]
            }
            if {$angle ne ""} {
                append text [record 0x1C 5 [real8 $angle]]
            }
            return $text[points [list $x $y]][record 0x11 0]
        }
        text {
            lassign $rest layer x y string
            lassign [split $layer /] number type
            return [record 0x0C 0][record 0x0D 2 [int2 $number]][record 0x16 2 [int2 $type]][points [list $x $y]][record 0x19 6 $string][record 0x11 0]
        }
        aref {
            lassign $rest cell x y columns rows dx dy
            return [record 0x0B 0][record 0x12 6 $cell][record 0x13 2 [int2 $columns $rows]][points [list $x $y [expr {$x + $columns * $dx}] $y $x [expr {$y + $rows * $dy}]]][record 0x11 0]
        }
    }
    error "unknown element $kind"
}

proc layout_bytes {cells} {
    set data [record 0x00 2 [int2 600]]
    append data [record 0x01 2 [int2 {*}[lrepeat 12 0]]]
    append data [record 0x02 6 rules_test]
    append data [record 0x03 5 [real8 1e-3][real8 1e-9]]
    foreach {name elements} $cells {
        append data [record 0x05 2 [int2 {*}[lrepeat 12 0]]][record 0x06 6 $name]
        foreach item $elements {
            append data [element $item]
        }
        append data [record 0x07 0]
    }
    append data [record 0x04 0]
    return $data
}

proc write_layout {name cells} {
    set path [file join $::folder $name.gds]
    set handle [open $path wb]
    puts -nonewline $handle [layout_bytes $cells]
    close $handle
    return $path
}

proc check {path} {
    exec [info nameofexecutable] $::script $path
}

# Both figures of a run, as a two-element list
proc figures {name cells} {
    set text [check [write_layout $name $cells]]
    set lu [regexp -inline {lu_b_violations = (\d+)} $text]
    set wide [regexp -inline {wide_space_violations = (\d+)} $text]
    return [list [lindex $lu 1] [lindex $wide 1]]
}

# ------------------------------------------------------------------------------
# Building blocks
# ------------------------------------------------------------------------------

# Substrate tie, 1 um wide and 10 um high, with its lower left corner at x y
proc tie {x y {contact 1}} {
    set shapes [list \
        [list box 1/0 $x $y [expr {$x + 1}] [expr {$y + 10}]] \
        [list box 14/0 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 1.2}] [expr {$y + 10.2}]]]
    if {$contact} {
        lappend shapes [list box 6/0 [expr {$x + 0.42}] [expr {$y + 4.92}] [expr {$x + 0.58}] [expr {$y + 5.08}]]
    }
    return $shapes
}

# N+ active 2 um wide and 10 um high
proc nplus {x y} {
    return [list [list box 1/0 $x $y [expr {$x + 2}] [expr {$y + 10}]]]
}

# A Metal1 line beside another at a given space, the second line as long as
# the run and starting level with the first
proc pair {layer width run space {length 20}} {
    return [list \
        [list box $layer 0 0 $width $length] \
        [list box $layer [expr {$width + $space}] 0 [expr {$width + $space + 0.2}] $run]]
}

# ------------------------------------------------------------------------------
# Clean layouts
# ------------------------------------------------------------------------------

test clean-layout {ties in reach and wide lines well spaced give two zeros} -body {
    figures clean [list top [concat \
        [tie 0 0] [nplus 3 0] [nplus 15 0] \
        [pair 8/0 0.5 5 0.3] [pair 10/0 0.5 5 0.3] \
        [list [list box 67/0 30 0 42 20] [list box 67/0 42.7 0 43 20]]]]
} -result {0 0}

test clean-report {the report names the top cell, counts regions and ties and gives the margin} -body {
    set text [check [write_layout clean_report [list top [concat [tie 0 0] [nplus 3 0] {{text 8/25 0.5 5 vss}}]]]]
    list [regexp {top cell top} $text] [regexp {1 N\+ regions in PWell against 1 substrate ties} $text] \
         [regexp {farthest N\+ point in reach \(5\.000, [0-9.]+\) um, 4\.000 um from} $text]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

test lu-b-inside {far edge of the N+ area 19.99 um from the tie} -body {
    figures lu_inside [list top [concat [tie 0 0] [nplus 18.99 0]]]
} -result {0 0}

test lu-b-outside {far edge of the N+ area 20.01 um from the tie} -body {
    figures lu_outside [list top [concat [tie 0 0] [nplus 19.01 0]]]
} -result {1 0}

test lu-b-place {the report gives the farthest point and its distance} -body {
    set text [check [write_layout lu_place [list top [concat [tie 0 0] [nplus 19.01 0]]]]]
    regexp -inline {point \(21\.010, [0-9.]+\) is 20\.010 um} $text
} -match regexp -result {point .*20\.010 um}

test lu-b-diagonal-inside {Euclidean reach across a corner, 19.997 um} -body {
    # tie corner at (1, 10), far N+ corner 14.14 um away on both axes
    figures lu_diagonal_inside [list top [concat [tie 0 0] \
        [list [list box 1/0 13.14 22.14 15.14 24.14]]]]
} -result {0 0}

test lu-b-diagonal-outside {Euclidean reach across a corner, 20.011 um} -body {
    figures lu_diagonal_outside [list top [concat [tie 0 0] \
        [list [list box 1/0 13.15 22.15 15.15 24.15]]]]
} -result {1 0}

test lu-b-two-ties {an area covered only by two ties together is clean} -body {
    # ties 39.98 um apart, the N+ strip between them
    figures lu_two_ties [list top [concat [tie 0 0] [tie 40.98 0] \
        [list [list box 1/0 2 0 40 10]]]]
} -result {0 0}

test lu-b-gap-between-ties {a strip too long for two ties is flagged once} -body {
    figures lu_gap [list top [concat [tie 0 0] [tie 41.04 0] \
        [list [list box 1/0 2 0 40 10]]]]
} -result {1 0}

test lu-b-no-contact {a P+ island without a contact is not a tie} -body {
    figures lu_no_contact [list top [concat [tie 0 0 0] [nplus 3 0]]]
} -result {1 0}

test lu-b-nwell {N+ inside NWell is a well tie, not checked} -body {
    figures lu_nwell [list top [concat [tie 0 0] [nplus 40 0] \
        [list [list box 31/0 39 -1 43 11]]]]
} -result {0 0}

test lu-b-pwell-block {N+ under PWell.block is not in PWell} -body {
    figures lu_block [list top [concat [tie 0 0] [nplus 40 0] \
        [list [list box 46/21 39 -1 43 11]]]]
} -result {0 0}

test lu-b-pwell-drawn {drawn PWell over NWell makes the N+ area count} -body {
    figures lu_pwell_drawn [list top [concat [tie 0 0] [nplus 40 0] \
        [list [list box 31/0 39 -1 43 11] [list box 46/0 39 -1 43 11]]]]
} -result {1 0}

test lu-b-nsd-block {Activ under nSD.block is not N+} -body {
    figures lu_nsd_block [list top [concat [tie 0 0] [nplus 40 0] \
        [list [list box 7/21 39 -1 43 11]]]]
} -result {0 0}

test lu-b-tie-in-nwell {P+ inside NWell ties nothing to the substrate} -body {
    figures lu_tie_nwell [list top [concat [tie 0 0] [nplus 3 0] \
        [list [list box 31/0 -1 -1 2 11]]]]
} -result {1 0}

test lu-b-two-regions {each N+ region out of reach counts once} -body {
    figures lu_two_regions [list top [concat [tie 0 0] [nplus 30 0] [nplus 30 20] [nplus 3 0]]]
} -result {2 0}

# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

test m1-e-space-below {0.219 um beside a 0.31 um Metal1 line} -body {
    figures m1_e_below [list top [pair 8/0 0.31 1.5 0.219]]
} -result {0 1}

test m1-e-space-above {0.221 um beside a 0.31 um Metal1 line} -body {
    figures m1_e_above [list top [pair 8/0 0.31 1.5 0.221]]
} -result {0 0}

test m1-e-narrow {a 0.30 um Metal1 line is not wide} -body {
    figures m1_e_narrow [list top [pair 8/0 0.30 1.5 0.19]]
} -result {0 0}

test m1-e-wide {a 0.31 um Metal1 line is wide} -body {
    figures m1_e_wide [list top [pair 8/0 0.31 1.5 0.19]]
} -result {0 1}

test m1-e-run-short {a 0.99 um run is not a parallel run} -body {
    figures m1_e_short [list top [pair 8/0 0.31 0.99 0.2]]
} -result {0 0}

test m1-e-run-long {a 1.01 um run is a parallel run} -body {
    figures m1_e_long [list top [pair 8/0 0.31 1.01 0.2]]
} -result {0 1}

test m1-e-report {the report names the rule, space, run and gap} -body {
    set text [check [write_layout m1_e_report [list top [pair 8/0 0.31 1.01 0.2]]]]
    regexp {M1\.e +Metal1 +space 0\.200 um, run 1\.010 um, gap \(0\.310, 0\.000\)-\(0\.510, 1\.010\) um} $text
} -result 1

test m1-e-notch {a notch inside one wide shape is a space} -body {
    figures m1_notch [list top [list \
        [list polygon 8/0 {0 0 2 0 2 3 1.1 3 1.1 1 0.9 1 0.9 3 0 3}]]]
} -result {0 1}

test m1-e-both-wide {two wide lines too close count once} -body {
    figures m1_both_wide [list top {{box 8/0 0 0 0.5 5} {box 8/0 0.7 0 1.2 5}}]
} -result {0 1}

test m1-e-two-shapes {the same gap between two shapes is a space} -body {
    figures m1_two_shapes [list top [list \
        [list polygon 8/0 {0 0 2 0 2 1 0.9 1 0.9 3 0 3}] [list box 8/0 1.1 1.01 2 3]]]
} -result {0 1}

test m1-f-space-below {0.59 um beside a 10.01 um Metal1 line over 10.01 um} -body {
    figures m1_f_below [list top [pair 8/0 10.01 10.01 0.59 12]]
} -result {0 1}

test m1-f-space-above {0.61 um beside a 10.01 um Metal1 line over 10.01 um} -body {
    figures m1_f_above [list top [pair 8/0 10.01 10.01 0.61 12]]
} -result {0 0}

test m1-f-narrow {a 10.00 um Metal1 line is not wide for M1.f} -body {
    figures m1_f_narrow [list top [pair 8/0 10.0 10.01 0.5 12]]
} -result {0 0}

test m1-f-run-short {a 9.99 um run at 0.5 um is clean} -body {
    figures m1_f_short [list top [pair 8/0 10.01 9.99 0.5 12]]
} -result {0 0}

test m1-f-with-e {0.21 um beside a 10.01 um line breaks M1.e and M1.f} -body {
    figures m1_f_both [list top [pair 8/0 10.01 10.01 0.21 12]]
} -result {0 2}

test m3-e-space-below {0.239 um beside a 0.40 um Metal3 line} -body {
    figures m3_e_below [list top [pair 30/0 0.40 1.01 0.239]]
} -result {0 1}

test m3-e-space-above {0.241 um beside a 0.40 um Metal3 line} -body {
    figures m3_e_above [list top [pair 30/0 0.40 1.01 0.241]]
} -result {0 0}

test m2-e-narrow {a 0.39 um Metal2 line is not wide} -body {
    figures m2_e_narrow [list top [pair 10/0 0.39 1.01 0.22]]
} -result {0 0}

test m4-e-run-short {a 0.99 um run on Metal4 is clean} -body {
    figures m4_e_short [list top [pair 50/0 0.40 0.99 0.22]]
} -result {0 0}

test m5-f-space-below {0.59 um beside a 10.01 um Metal5 line over 10.01 um} -body {
    figures m5_f_below [list top [pair 67/0 10.01 10.01 0.59 12]]
} -result {0 1}

test m5-f-space-above {0.61 um beside a 10.01 um Metal5 line over 10.01 um} -body {
    figures m5_f_above [list top [pair 67/0 10.01 10.01 0.61 12]]
} -result {0 0}

test tm2-space-below {4.99 um beside a 5.01 um TopMetal2 line over 50.01 um} -body {
    figures tm2_below [list top [pair 134/0 5.01 50.01 4.99 60]]
} -result {0 1}

test tm2-space-above {5.01 um beside a 5.01 um TopMetal2 line} -body {
    figures tm2_above [list top [pair 134/0 5.01 50.01 5.01 60]]
} -result {0 0}

test tm2-narrow {a 5.00 um TopMetal2 line is not wide} -body {
    figures tm2_narrow [list top [pair 134/0 5.0 50.01 4.0 60]]
} -result {0 0}

test tm2-run-short {a 49.99 um run on TopMetal2 is clean} -body {
    figures tm2_short [list top [pair 134/0 5.01 49.99 4.0 60]]
} -result {0 0}

test tm2-inductor {a wide TopMetal2 line under IND is not checked} -body {
    figures tm2_inductor [list top [concat [pair 134/0 5.01 50.01 4.0 60] \
        [list [list box 27/0 -1 -1 6 61]]]]
} -result {0 0}

test metal-between {a line in the gap does not hide the farther line} -body {
    # 12 um line, 0.18 um space, 0.16 um line, 0.18 um space, 5 um line:
    # M1.e on both sides of the thin line, M1.f across 0.18 and 0.52 um
    figures between [list top [list \
        [list box 8/0 0 0 12 12] [list box 8/0 12.18 0 12.34 12] [list box 8/0 12.52 0 17.52 12]]]
} -result {0 4}

# ------------------------------------------------------------------------------
# Hierarchy
# ------------------------------------------------------------------------------

test sref-rotated {a line pair placed at 90 degrees is still found} -body {
    figures sref_rotated [list pair [pair 8/0 0.31 1.01 0.2] top {{sref pair 5 5 90}}]
} -result {0 1}

test sref-reflected {a reflected and rotated tie still reaches its N+} -body {
    # mirrored about x, then turned by 90 degrees: x and y swap, so the tie
    # lies along y = 0 to 1 from x = 0 to 10
    figures sref_reflected [list tiecell [tie 0 0] \
        top [concat {{sref tiecell 0 0 90 1}} [list [list box 1/0 0 3 10 20.99]]]]
} -result {0 0}

test sref-reflected-far {the same N+ one step farther is out of reach} -body {
    figures sref_reflected_far [list tiecell [tie 0 0] \
        top [concat {{sref tiecell 0 0 90 1}} [list [list box 1/0 0 3 10 21.01]]]]
} -result {1 0}

test aref-ties {an array of ties covers a long N+ strip} -body {
    figures aref_ties [list tiecell [tie 0 0] \
        top [concat {{aref tiecell 0 0 3 1 40 0}} [list [list box 1/0 2 0 100 10]]]]
} -result {0 0}

test aref-ties-short {two columns of ties leave the strip's end out of reach} -body {
    figures aref_short [list tiecell [tie 0 0] \
        top [concat {{aref tiecell 0 0 2 1 40 0}} [list [list box 1/0 2 0 100 10]]]]
} -result {1 0}

test path-metal {a Manhattan path on Metal1 reads as its outline} -body {
    figures path_metal [list top [list \
        {path 8/0 0.4 2 {0 0 0 5}} {box 8/0 0.4 0 0.6 4}]]
} -result {0 1}

# ------------------------------------------------------------------------------
# Files that cannot be checked
# ------------------------------------------------------------------------------

test missing-file {a missing file fails} -body {
    check [file join $folder no_such_layout.gds]
} -returnCodes error -match glob -result {*no such file*}

test empty-file {an empty file fails} -body {
    set path [file join $folder empty.gds]
    close [open $path w]
    check $path
} -returnCodes error -match glob -result {*is empty*}

test garbled-file {text in place of a stream fails} -body {
    set path [file join $folder garbled.gds]
    set handle [open $path w]
    puts $handle "this is not a GDSII stream at all"
    close $handle
    check $path
} -returnCodes error -match glob -result {rules: *}

test truncated-file {a stream cut short fails} -body {
    set data [layout_bytes [list top [concat [tie 0 0] [nplus 3 0]]]]
    set path [file join $folder truncated.gds]
    set handle [open $path wb]
    puts -nonewline $handle [string range $data 0 end-40]
    close $handle
    check $path
} -returnCodes error -match glob -result {*ends*}

test unknown-record {an unknown record type fails} -body {
    set data [layout_bytes [list top [tie 0 0]]]
    # a record of type 0x50 placed just before ENDLIB
    set data [string range $data 0 end-4][record 0x50 0][string range $data end-3 end]
    set path [file join $folder unknown.gds]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
    check $path
} -returnCodes error -match glob -result {*unknown record type 0x50*}

test non-manhattan {a 45-degree edge on a checked layer fails} -body {
    check [write_layout slanted [list top {{polygon 8/0 {0 0 2 0 2 1 1 2 0 2}}}]]
} -returnCodes error -match glob -result {*non-Manhattan*}

test digisub {a layout with DigiSub is refused, not passed} -body {
    check [write_layout digisub [list top [concat [tie 0 0] [nplus 3 0] {{box 60/0 -5 -5 10 15}}]]]
} -returnCodes error -match glob -result {*DigiSub*}

test no-shapes {a top cell with nothing on the checked layers fails} -body {
    check [write_layout nothing [list top {{box 63/0 0 0 1 1}}]]
} -returnCodes error -match glob -result {*no shapes*}

test undefined-cell {a placed cell that is not defined fails} -body {
    check [write_layout undefined [list top {{sref ghost 0 0}}]]
} -returnCodes error -match glob -result {*not defined*}

file delete -force $folder
cleanupTests
