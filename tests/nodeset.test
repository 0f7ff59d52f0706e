# ==============================================================================
# nodeset.test  Operating-point dump to .nodeset lines
# ==============================================================================

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts gen_nodeset.tcl]
set cases [file join $root tests cases]

proc generate {args} {
    exec [info nameofexecutable] $::script {*}$args
}

test plain-dump {every node voltage becomes a nodeset value} -body {
    set text [generate [file join $cases op_dump_small.log]]
    list [regexp {\.nodeset v\(out\)=0\.3367721} $text] \
         [regexp {\.nodeset v\(xdut\.xamp\.inp\)=0\.3078000} $text] \
         [regexp {branch} $text]
} -result {1 1 0}

test renamed-dump {prefix and node rules rename, and drop the rest} -body {
    set text [generate [file join $cases op_dump_small.log] xdut.xamp.= xdut.= out=out,ox]
    list [regexp {v\(inp\)=0\.3078000} $text] [regexp {v\(ox\)=0\.3367721} $text] \
         [regexp {v\(vcm\)} $text] [regexp {xdut} $text]
} -result {1 1 0 0}

test missing-log {a missing dump fails} -body {
    generate [file join $cases no_such_dump.log]
} -returnCodes error -match glob -result {*cannot read*}

test garbled-log {a garbled value fails} -body {
    generate [file join $cases op_dump_garbled.log]
} -returnCodes error -match glob -result {*bad value*}

test empty-log {a log with no node voltages fails} -body {
    generate [file join $cases op_dump_empty.log]
} -returnCodes error -match glob -result {*no node voltages*}

test bad-rule {a rule without a target fails} -body {
    generate [file join $cases op_dump_small.log] out=
} -returnCodes error -match glob -result {*bad rule*}

# Small ASCII raw files, written here at run time: a whole two-point record
# and the same cut off inside its first point
set raw_header "Title: * settle case\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 4\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\n\t2\tv(xdut.xamp.inp)\tvoltage\n\t3\ti(vdda)\tcurrent\nValues:\n"
set raw_small [makeFile "${raw_header} 0\t1.0e-03\n\t5.000e-01\n\t4.000e-01\n\t-1.0e-06\n\n 1\t2.0e-03\n\t5.277e-01\n\t5.271e-01\n\t-2.0e-06\n" settle_small.raw]
set raw_short [makeFile "${raw_header} 0\t1.0e-03\n\t5.000e-01\n" settle_short.raw]

test raw-last-point {a transient raw file gives its last point} -body {
    set text [generate $raw_small]
    list [regexp {v\(out\)=0\.5277} $text] [regexp {v\(xdut\.xamp\.inp\)=0\.5271} $text] \
         [regexp {vdda|time} $text]
} -result {1 1 0}

test raw-short {a raw file cut off inside its last point fails} -body {
    generate $raw_short
} -returnCodes error -match glob -result {*not a complete*}

set failures $tcltest::numTests(Failed)
cleanupTests
if {$failures > 0} {
    exit 1
}
