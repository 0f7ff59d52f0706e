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
    list [regexp {\.nodeset v\(out\)=0\.3368} $text] \
         [regexp {\.nodeset v\(xdut\.xamp\.inp\)=0\.3078} $text] \
         [regexp {branch} $text]
} -result {1 1 0}

test renamed-dump {prefix and node rules rename, and drop the rest} -body {
    set text [generate [file join $cases op_dump_small.log] xdut.xamp.= xdut.= out=out,ox]
    list [regexp {v\(inp\)=0\.3078} $text] [regexp {v\(ox\)=0\.3368} $text] \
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

test raw-last-point {a transient raw file gives its last point} -body {
    set text [generate [file join $cases settle_small.raw]]
    list [regexp {v\(out\)=0\.5277} $text] [regexp {v\(xdut\.xamp\.inp\)=0\.5271} $text] \
         [regexp {vdda|time} $text]
} -result {1 1 0}

test raw-short {a raw file cut off inside its last point fails} -body {
    generate [file join $cases settle_short.raw]
} -returnCodes error -match glob -result {*not a complete*}

set failures $tcltest::numTests(Failed)
cleanupTests
if {$failures > 0} {
    exit 1
}
