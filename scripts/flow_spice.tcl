# ==============================================================================
# flow_spice.tcl  Routed Verilog netlist to a SPICE subcircuit
# ==============================================================================

namespace eval flow_spice {}

# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

# {cell {pins devices}} from the .subckt lines of the kit's SPICE
proc flow_spice::read_cells {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set cells {}
    set current ""
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            dict set cells $current [list [lrange $words 2 end] 0]
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string match {[xXmMrRcCdD]*} $first]} {
            dict set cells $current [list [lindex [dict get $cells $current] 0] \
                [expr {[lindex [dict get $cells $current] 1] + 1}]]
        }
    }
    if {![dict size $cells]} {
        error "$path holds no .subckt"
    }
    return $cells
}

# ------------------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------------------

# Escaped identifiers become plain tokens; comments and attributes go
proc flow_spice::tokens {text} {
    regsub -all {//[^\n]*} $text " " text
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\(\*.*?\*\)} $text " " text
    set found {}
    set pattern {\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]+'[bBhHdD][0-9a-fA-FxXzZ_]+|[0-9]+|\S}
    foreach token [regexp -all -inline $pattern $text] {
        lappend found $token
    }
    return $found
}

# One module: {name ports {port direction} instances {{cell name {pin net}}} aliases}
proc flow_spice::read_module {text} {
    set tokens [tokens $text]
    set count [llength $tokens]
    set at [lsearch -exact $tokens module]
    if {$at < 0} {
        error "no module"
    }
    set name [lindex $tokens [incr at]]

    # port list
    if {[lindex $tokens [incr at]] ne "("} {
        error "module $name has no port list"
    }
    set ports {}
    while {[set token [lindex $tokens [incr at]]] ne ")"} {
        if {$at >= $count} { error "module $name: port list never closes" }
        if {$token ne ","} { lappend ports $token }
    }
    incr at

    set directions {}
    set instances {}
    set aliases {}
    while {[incr at] < $count} {
        set token [lindex $tokens $at]
        switch -- $token {
            ";" {}
            endmodule { return [list $name $ports $directions $instances $aliases] }
            input - output - inout - wire {
                set range {}
                set names {}
                while {[set token [lindex $tokens [incr at]]] ne ";"} {
                    if {$at >= $count} { error "module $name: declaration never ends" }
                    if {$token eq "\["} {
                        set range [list [lindex $tokens [incr at]] [lindex $tokens [incr at 2]]]
                        incr at
                    } elseif {$token ne ","} {
                        lappend names $token
                    }
                }
                if {$token ne "wire"} {
                    foreach port $names {
                        dict set directions $port [list $token $range]
                    }
                }
                if {[lindex $tokens $at] ne ";"} { error "module $name: bad declaration" }
            }
            assign {
                set left [net_at $tokens at]
                if {[lindex $tokens [incr at]] ne "="} { error "module $name: bad assign" }
                set right [net_at $tokens at]
                lappend aliases [list $left $right]
            }
            default {
                set cell $token
                set instance [lindex $tokens [incr at]]
                if {[lindex $tokens [incr at]] ne "("} {
                    error "module $name: instance $instance of $cell is unreadable"
                }
                set pins {}
                while {[set token [lindex $tokens [incr at]]] ne ")"} {
                    if {$at >= $count} { error "module $name: instance $instance never closes" }
                    if {$token eq ","} continue
                    if {$token ne "." } { error "module $name: instance $instance connects by order" }
                    set pin [lindex $tokens [incr at]]
                    if {[lindex $tokens [incr at]] ne "("} { error "module $name: pin $pin of $instance" }
                    if {[lindex $tokens [expr {$at + 1}]] eq ")"} {
                        incr at
                        continue
                    }
                    dict set pins $pin [net_at $tokens at]
                    if {[lindex $tokens [incr at]] ne ")"} { error "module $name: pin $pin of $instance" }
                }
                if {[lindex $tokens [incr at]] ne ";"} { error "module $name: instance $instance" }
                lappend instances [list $cell $instance $pins]
            }
        }
    }
    error "module $name has no endmodule"
}

# A net name, a bit of a bus or a constant, from the token after at
proc flow_spice::net_at {tokens atName} {
    upvar 1 $atName at
    set net [lindex $tokens [incr at]]
    if {![regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*|1'[bB][01])$} $net]} {
        error "unreadable net '$net'"
    }
    if {[lindex $tokens [expr {$at + 1}]] eq "\["} {
        set bit [lindex $tokens [expr {$at + 2}]]
        if {[lindex $tokens [expr {$at + 3}]] ne "\]" || ![string is digit -strict $bit]} {
            error "unreadable bit of '$net'"
        }
        set net "$net\[$bit\]"
        incr at 3
    }
    return $net
}

# ------------------------------------------------------------------------------
# SPICE
# ------------------------------------------------------------------------------

proc flow_spice::node {net} {
    switch -- $net {
        1'b0 - 1'B0 { return vss }
        1'b1 - 1'B1 { return vddd }
    }
    set net [string trimleft $net "\\"]
    regsub -all {[^A-Za-z0-9_]} $net _ net
    return $net
}

proc flow_spice::root {aliases net} {
    while {[dict exists $aliases $net]} {
        set net [dict get $aliases $net]
    }
    return $net
}

proc flow_spice::convert {verilog cells} {
    lassign [read_module $verilog] name ports directions instances assigns

    # subcircuit ports, buses bit by bit
    set pins {}
    foreach port $ports {
        if {![dict exists $directions $port]} {
            error "port $port of $name has no direction"
        }
        lassign [dict get $directions $port] direction range
        if {$range eq ""} {
            lappend pins $port
        } else {
            lassign $range high low
            set step [expr {$high >= $low ? -1 : 1}]
            for {set bit $high} {$bit != $low + $step} {incr bit $step} {
                lappend pins "$port\[$bit\]"
            }
        }
    }

    # An assign joins two nets, and a port keeps its own name
    set aliases {}
    foreach pair $assigns {
        lassign $pair left right
        set left [root $aliases $left]
        set right [root $aliases $right]
        if {$left eq $right} continue
        if {$right in $pins} {
            if {$left in $pins} { error "ports $left and $right are joined" }
            dict set aliases $left $right
        } else {
            dict set aliases $right $left
        }
    }

    set nodes {}
    foreach pin $pins {
        set node [node $pin]
        if {$node in {vddd vss} || [dict exists $nodes $node]} {
            error "port $pin clashes with node $node"
        }
        dict set nodes $node $pin
    }

    set lines {}
    set labels {}
    set fill 0
    foreach instance $instances {
        lassign $instance cell label connections
        if {![dict exists $cells $cell]} {
            error "$label is a $cell, which the kit's SPICE does not hold"
        }
        lassign [dict get $cells $cell] order devices
        set signal [lmap pin $order { expr {$pin in {VDD VSS} ? [continue] : $pin} }]
        foreach pin [dict keys $connections] {
            if {$pin ni $signal} { error "$label has no pin $pin on $cell" }
        }

        # Fill cells hold no device
        if {!$devices} {
            incr fill
            continue
        }

        set line "X[node $label]"
        if {[dict exists $labels $line]} {
            error "instances [dict get $labels $line] and $label both map to $line"
        }
        dict set labels $line $label
        foreach pin $order {
            switch -- $pin {
                VDD { append line " vddd" }
                VSS { append line " vss" }
                default {
                    if {[dict exists $connections $pin]} {
                        set net [root $aliases [dict get $connections $pin]]
                        set node [node $net]
                        if {$node in {vddd vss} && ![string match {1'*} $net]} {
                            error "net $net clashes with a supply"
                        }
                        if {[dict exists $nodes $node] && [dict get $nodes $node] ne $net && $node ni {vddd vss}} {
                            error "nets [dict get $nodes $node] and $net both map to $node"
                        }
                        dict set nodes $node $net
                    } else {
                        set node "open_[node $label]_$pin"
                    }
                    append line " $node"
                }
            }
        }
        lappend lines "$line $cell"
    }
    if {![llength $lines]} {
        error "module $name holds no cell with devices"
    }

    set text "* $name, routed, as the kit's cells on vddd and vss\n"
    append text "* [llength $lines] cells; $fill fill cells left out\n"
    append text ".subckt $name [join [lmap pin $pins {node $pin}]] vddd vss\n"
    append text [join $lines "\n"]\n
    append text ".ends $name\n"
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh flow_spice.tcl ROUTED.v KIT_CELLS.spice"
        exit 2
    }
    lassign $argv verilog library
    if {[catch {
        set channel [open $verilog]
        set text [read $channel]
        close $channel
        puts -nonewline [flow_spice::convert $text [flow_spice::read_cells $library]]
    } message]} {
        puts stderr "flow_spice: $message"
        exit 1
    }
}
