# ==============================================================================
# flow_spice.test  Routed netlist to kit cells
# ==============================================================================

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow_spice.tcl]
set cases [file join $root tests cases]

proc convert {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    flow_spice::convert $text [flow_spice::read_cells [file join $::cases flow_cells.spice]]
}

test kit-pins {pins, devices and fill cells of the kit's subcircuits} -body {
    set cells [flow_spice::read_cells [file join $cases flow_cells.spice]]
    list [dict get $cells sg13g2_dfrbpq_1] [dict get $cells sg13g2_fill_1]
} -result {{{Q CLK D RESET_B VDD VSS} 1} {{VDD VSS} 0}}

test known-netlist {pins in the kit's order, buses, constants, open pins and assigns} -body {
    convert flow_netlist_good.v
} -result {* seq, routed, as the kit's cells on vddd and vss
* 3 cells; 1 fill cells left out
.subckt seq clk d_1_ d_0_ q vddd vss
X_1_ n1 d_1_ vddd vss sg13g2_inv_1
Xcount_0___DFF_ count_0_ clk n1 vddd vddd vss sg13g2_dfrbpq_1
X_2_ q open__2__Q_N clk count_0_ d_0_ vddd vss sg13g2_dfrbp_1
.ends seq
}

test unknown-cell {a cell that the kit does not hold fails} -body {
    convert flow_netlist_unknown_cell.v
} -returnCodes error -match glob -result {*sg13g2_nand9_1*}

test garbled-netlist {a cut netlist fails} -body {
    convert flow_netlist_garbled.v
} -returnCodes error -match glob -result {*never closes}

test empty-library {a file with no subcircuit fails} -body {
    flow_spice::read_cells [file join $cases flow_netlist_good.v]
} -returnCodes error -match glob -result {*no .subckt}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
