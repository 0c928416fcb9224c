source [file join [file dirname [file normalize [info script]]] cells.tcl]

namespace eval measure {
    # thresholds as shares of each pin's own settled swing, as the Liberty files state them
    variable middle 0.5
    variable lower 0.2
    variable upper 0.8

    # a settled swing smaller than this is no edge
    variable least_swing_v 1e-3
}

# the value of one column at a time, linear between samples
proc measure::at {rows column time} {
    # the simulator's last time is written to 4 decimals of a ps
    if {$time > [lindex $rows end 0] && $time < [lindex $rows end 0] + 1e-3} {
        set time [lindex $rows end 0]
    }
    if {$time < [lindex $rows 0 0] || $time > [lindex $rows end 0]} {
        error "[format %.3f $time] ps lies outside the waveform, [format %.3f [lindex $rows 0 0]] ps to [format %.3f [lindex $rows end 0]] ps"
    }
    return [cells::value_at $rows $column $time]
}

# the first time after from at which a column passes level, which must be going up (rise) or
# down (fall)
proc measure::crossing {rows column level direction from to} {
    set time [cells::crossing $rows $column $level $from $to]
    set below [expr {[at $rows $column $from] < $level}]
    if {$time eq "" || $below != ($direction eq "rise")} {
        error [format "never passes %.4f V going %s between %.1f ps and %.1f ps" $level [expr {$direction eq "rise" ? "up" : "down"}] $from $to]
    }
    return $time
}

# one output edge between two settled levels: the level at start before it, the level at end
# after it, and its delay from the input's 50 % point at input and its 20 % to 80 % slew
proc measure::edge {rows column start end input} {
    variable middle
    variable lower
    variable upper
    variable least_swing_v
    set from [at $rows $column $start]
    set to [at $rows $column $end]
    set swing [expr {$to - $from}]
    if {abs($swing) < $least_swing_v} {
        error [format "the output moves %.2f mV, no edge" [expr {$swing * 1000.0}]]
    }
    set direction [expr {$swing > 0 ? "rise" : "fall"}]
    set half [crossing $rows $column [expr {$from + $middle * $swing}] $direction $start $end]
    set first [crossing $rows $column [expr {$from + $lower * $swing}] $direction $start $end]
    set last [crossing $rows $column [expr {$from + $upper * $swing}] $direction $first $end]
    return [dict create direction $direction from_v $from to_v $to delay_ps [expr {$half - $input}] \
        slew_ps [expr {$last - $first}]]
}

# charge delivered by a source column over a window, less the standing current at its end, in
# coulombs when the current is in amperes and the time in ps
proc measure::charge {rows column start end} {
    set standing [at $rows $column $end]
    set total 0.0
    set previous ""
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $start} continue
        if {$time > $end} break
        if {$previous ne ""} {
            set step [expr {($time - [lindex $previous 0]) * 1e-12}]
            set total [expr {$total + $step * (([lindex $row $column] + [lindex $previous $column]) / 2.0 - $standing)}]
        }
        set previous $row
    }
    if {$previous eq ""} {
        error "no samples between $start ps and $end ps"
    }
    return $total
}

# the key and value of the entry that is greatest (max) or least (min) by value; the first wins a tie
proc measure::pick {sense entries} {
    if {[llength $entries] == 0 || [llength $entries] % 2} {
        error "nothing to pick from"
    }
    set best ""
    foreach {key value} $entries {
        if {![string is double -strict $value]} {
            error "$key is '$value', not a number"
        }
        if {$best eq "" || ($sense eq "max" ? $value > [lindex $best 1] : $value < [lindex $best 1])} {
            set best [list $key $value]
        }
    }
    return $best
}
