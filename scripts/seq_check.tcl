# ==============================================================================
# seq_check.tcl  Edge timing checks of the wake-up sequencer
# ==============================================================================

namespace eval seq_check {
    variable checks {}
}

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

# {name {values}} from an ngspice wrdata file with one time column and names
proc seq_check::read_wave {path} {
    if {![file readable $path]} {
        error "no waveform $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        error "$path has no column names"
    }
    set columns [lmap name $names {list}]
    set previous -1
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path: row of [llength $values] values under [llength $names] names"
        }
        foreach value $values {
            if {![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} {
                error "$path: '$value' is no number"
            }
        }
        if {[lindex $values 0] < $previous} {
            error "$path: time runs back at [lindex $values 0]"
        }
        set previous [lindex $values 0]
        set index 0
        foreach value $values {
            lset columns $index end+1 $value
            incr index
        }
    }
    if {[llength [lindex $columns 0]] < 2} {
        error "$path holds no samples"
    }
    set wave {}
    foreach name $names column $columns {
        dict set wave [string tolower $name] $column
    }
    return $wave
}

# Crossings of the middle level as {time rise|fall}. A crossing counts only
# once the signal has left the band between low and high, so that noise
# about the middle level gives no extra edge.
proc seq_check::edges {times values low high} {
    set middle [expr {($low + $high) / 2.0}]
    set found {}
    set state [expr {[lindex $values 0] >= $middle}]
    set crossed ""
    set lastTime [lindex $times 0]
    set lastValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {($lastValue < $middle) != ($value < $middle)} {
            set crossed [expr {$lastTime + ($middle - $lastValue) * ($time - $lastTime) / ($value - $lastValue)}]
        }
        if {!$state && $value > $high} {
            lappend found [list $crossed rise]
            set state 1
        } elseif {$state && $value < $low} {
            lappend found [list $crossed fall]
            set state 0
        }
        set lastTime $time
        set lastValue $value
    }
    return $found
}

# Times of the edges of one direction
proc seq_check::times {edges direction} {
    set found {}
    foreach edge $edges {
        if {[lindex $edge 1] eq $direction} {
            lappend found [lindex $edge 0]
        }
    }
    return $found
}

# The n-th time after t, or an empty string
proc seq_check::nth_after {times t n} {
    foreach time $times {
        if {$time > $t && [incr n -1] == 0} {
            return $time
        }
    }
    return ""
}

proc seq_check::between {times from to} {
    set found {}
    foreach time $times {
        if {$time > $from && $time < $to} {
            lappend found $time
        }
    }
    return $found
}

# Level just before t, from the edges
proc seq_check::level_before {edges t initial} {
    set level $initial
    foreach edge $edges {
        if {[lindex $edge 0] >= $t} break
        set level [expr {[lindex $edge 1] eq "rise"}]
    }
    return $level
}

# ------------------------------------------------------------------------------
# Named checks
# ------------------------------------------------------------------------------

proc seq_check::reset {} {
    variable checks
    set checks {}
}

proc seq_check::record {name pass detail} {
    variable checks
    lappend checks [list $name $pass $detail]
}

proc seq_check::failures {} {
    variable checks
    set count 0
    foreach check $checks {
        if {![lindex $check 1]} { incr count }
    }
    return $count
}

proc seq_check::report {} {
    variable checks
    set lines {}
    foreach check $checks {
        lassign $check name pass detail
        lappend lines [format "check %-28s %s  %s" $name [expr {$pass ? "pass" : "FAIL"}] $detail]
    }
    return $lines
}

proc seq_check::us {t} {
    return [format %.3f [expr {$t * 1e6}]]
}

# An edge within tolerance after the clock edge that should cause it
proc seq_check::on_edge {name edge expected tolerance what} {
    if {$expected eq ""} {
        record $name 0 "no clock edge where $what was due"
    } elseif {$edge eq ""} {
        record $name 0 "no $what, due at [us $expected] us"
    } else {
        set late [expr {$edge - $expected}]
        record $name [expr {$late >= 0 && $late <= $tolerance}] \
            "$what at [us $edge] us, due at [us $expected] us"
    }
}

# One sequence from a release of pd: fs on the second clock edge, high for
# settle edges, ready on the ready-th edge after fs falls. A sequence that pd
# cuts short is checked in the parts that it reaches.
proc seq_check::sequence {prefix signals release settle ready tolerance {parts {sync settle ready}}} {
    set clocks [times [dict get $signals clk] rise]
    set fsRise [times [dict get $signals fs] rise]
    set fsFall [times [dict get $signals fs] fall]
    set readyRise [times [dict get $signals ready] rise]

    set rise [nth_after $fsRise $release 1]
    on_edge ${prefix}_sync $rise [nth_after $clocks $release 2] $tolerance "fs rise"
    if {"settle" ni $parts} {
        return
    }
    if {$rise eq ""} {
        record ${prefix}_settle 0 "no fs rise to count from"
        record ${prefix}_ready 0 "no fs rise to count from"
        return
    }

    set fall [nth_after $fsFall $rise 1]
    on_edge ${prefix}_settle $fall [nth_after $clocks $rise $settle] $tolerance "fs fall"
    if {"ready" ni $parts} {
        return
    }
    if {$fall eq ""} {
        record ${prefix}_ready 0 "no fs fall to count from"
        return
    }

    set early [between $readyRise $release $fall]
    if {[llength $early]} {
        record ${prefix}_ready 0 "ready rose at [us [lindex $early 0]] us, before fs fell"
        return
    }
    on_edge ${prefix}_ready [nth_after $readyRise $fall 1] [nth_after $clocks $fall $ready] \
        $tolerance "ready rise"
}

# pd rising clears a high output at once, not on a clock edge
proc seq_check::clears {name signals assert signal tolerance} {
    set edges [dict get $signals $signal]
    if {![level_before $edges $assert 0]} {
        record $name 0 "$signal was not high when pd rose at [us $assert] us"
        return
    }
    set fall [nth_after [times $edges fall] [expr {$assert - $tolerance}] 1]
    if {$fall eq ""} {
        record $name 0 "$signal never fell after pd rose at [us $assert] us"
        return
    }
    set delay [expr {$fall - $assert}]
    record $name [expr {abs($delay) <= $tolerance}] \
        "$signal fell [format %.1f [expr {$delay * 1e9}]] ns after pd rose"
}

# Outputs keep their levels through a window
proc seq_check::holds {name signals from to levels} {
    foreach {signal level} $levels {
        set edges [dict get $signals $signal]
        set moved [between [lmap edge $edges {lindex $edge 0}] $from $to]
        if {[llength $moved]} {
            record $name 0 "$signal moved at [us [lindex $moved 0]] us"
            return
        }
        if {[level_before $edges $from 0] != $level} {
            record $name 0 "$signal was not [expr {$level ? "high" : "low"}] at [us $from] us"
            return
        }
    }
    record $name 1 "[join [dict keys $levels] { and }] held from [us $from] to [us $to] us"
}
