source [file join [file dirname [file normalize [info script]]] arcs.tcl]

namespace eval constraint {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # sign-off checks constraints at the lightest load of the tables, on Q and Q_N alike
    variable load_ff 2.0
    variable points 3

    # an output ends at a level within this share of its settled swing; a pair whose wires lie
    # closer than least_swing_v before the edges has not settled and fails the run
    variable share 0.3
    variable least_swing_v 0.1

    # time before the first edge (the divider leaves its .ic start state in it), after the last
    # edge, and how long CK stays high before the low pulse. At the final bracket of every
    # search at tt and ss the outputs had settled within 80 ps of the last edge
    variable lead_ps 20.0
    variable divider_lead_ps 100.0
    variable settle_ps 150.0
    variable toggle_ps 100.0

    # search brackets: margin beyond the two ramps, the shortest pulse as a share of its ramp,
    # the equal steps walked down from the passing end, and the largest final step
    variable margin_ps 30.0
    variable shortest_share 0.1
    variable walk 8
    variable resolution_ps 0.1

    # the time step's bound: against 0.104 ps it halves a search's time, and of the 84 figures 8
    # moved, by 0.097 ps at most, less than one final step (2026-12-23)
    variable step_ps 0.25
}

# one pin's share of the swing at every ramp end: the sum of its ramps' shares from its start
# level, clipped to 0..1; each ramp is {time_50 rise|fall length}
proc constraint::shares {start ramps} {
    set times [list 0.0]
    foreach ramp $ramps {
        lassign $ramp middle direction length
        if {$direction ni {rise fall} || !($length > 0)} {
            error "no ramp '$ramp'"
        }
        set begin [expr {$middle - $length / 2.0}]
        if {$begin <= 0} {
            error [format "a ramp begins at %.4f ps, not after 0 ps" $begin]
        }
        lappend times $begin [expr {$middle + $length / 2.0}]
    }
    set points {}
    foreach time [lsort -real -unique [lmap time $times {format %.4f $time}]] {
        set value $start
        foreach ramp $ramps {
            lassign $ramp middle direction length
            set part [expr {min(1.0, max(0.0, ($time - $middle) / $length + 0.5))}]
            set value [expr {$direction eq "rise" ? $value + $part : $value - $part}]
        }
        lappend points [list $time [expr {min(1.0, max(0.0, $value))}]]
    }
    return $points
}

# the sources of an input pair: the pin rises with its share and its complement falls
proc constraint::sources {pin start ramps} {
    set swing $arcs::swing
    set node [string tolower $pin]
    set wire {}
    set complement {}
    foreach point [shares $start $ramps] {
        lassign $point time value
        lappend wire [format "%.4fp {vdd-%.6f}" $time [expr {$swing * (1.0 - $value)}]]
        lappend complement [format "%.4fp {vdd-%.6f}" $time [expr {$swing * $value}]]
    }
    return [list "v$node $node 0 pwl([join $wire " "])" "v${node}_n ${node}_n 0 pwl([join $complement " "])"]
}

# one transient of a cell with its inputs driven by these sources, Q and Q_N loaded alike; the
# divider starts with Q low, as configured
proc constraint::deck {title header netlist instance cell sources end} {
    variable load_ff
    variable step_ps
    set step [expr {$step_ps + $arcs::step_ps_per_ff * $load_ff}]
    set lines [list "* $title" ".include $header" ".include $netlist" \
        "vvcc vcc 0 {vdd}" "vvee vee 0 0" "ebias vccb 0 vcc 0 1" "xbias vb vccb vee cml_bias_1" \
        $instance {*}$sources]
    foreach node {q q_n} {
        lappend lines [format "c%s %s 0 %.6gf" $node $node $load_ff]
    }
    if {$cell eq "cml_div2_1"} {
        lappend lines ".ic v(q)={vdd-0.25} v(q_n)={vdd} v(xdut.qs)={vdd-0.25} v(xdut.qs_n)={vdd}"
    }
    lappend lines ".option $arcs::options" ".control" "set wr_singlescale" "set wr_vecnames" \
        [format "tran %.4fp %.4fp 0 %.4fp" $step $end $step] "wrdata wave.txt v(q) v(q_n)" ".endc" ".end"
    return [join $lines \n]\n
}

# judging: rows are time in ps, Q and Q_N

# the pair before the edges: each wire's level and the swing between them
proc constraint::levels {rows time} {
    variable least_swing_v
    set q [measure::at $rows 1 $time]
    set q_n [measure::at $rows 2 $time]
    set swing [expr {abs($q - $q_n)}]
    if {$swing < $least_swing_v} {
        error [format "Q and Q_N lie %.1f mV apart at %.1f ps, not settled" [expr {$swing * 1000.0}] $time]
    }
    return [dict create q $q q_n $q_n swing $swing middle [expr {($q + $q_n) / 2.0}]]
}

# whether Q and Q_N end within share of the swing of their old levels, or of the new ones
# (each other's)
proc constraint::ends {rows levels time state} {
    variable share
    set q [dict get $levels q]
    set q_n [dict get $levels q_n]
    set targets [expr {$state eq "old" ? [list $q $q_n] : [list $q_n $q]}]
    set limit [expr {$share * [dict get $levels swing]}]
    foreach column {1 2} target $targets {
        if {abs([measure::at $rows $column $time] - $target) > $limit} {
            return 0
        }
    }
    return 1
}

# how often a column passes the midpoint of the pair's levels between two times
proc constraint::passes {rows levels column from to} {
    set middle [dict get $levels middle]
    set count 0
    set side ""
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $from} continue
        if {$time > $to} break
        set value [lindex $row $column]
        if {$value == $middle} continue
        set now [expr {$value > $middle}]
        if {$side ne "" && $now != $side} {
            incr count
        }
        set side $now
    }
    if {$side eq ""} {
        error [format "no samples between %.1f ps and %.1f ps" $from $to]
    }
    return $count
}

# setup: the latch took the new data
proc constraint::captures {rows before end} {
    return [ends $rows [levels $rows $before] $end new]
}

# hold: the latch kept its old data and neither wire passed the midpoint on the way
proc constraint::holds {rows before end} {
    set levels [levels $rows $before]
    foreach column {1 2} {
        if {[passes $rows $levels $column $before $end] > 0} {
            return 0
        }
    }
    return [ends $rows $levels $end old]
}

# pulse width: Q and Q_N pass the midpoint exactly once after from and end at the levels that
# they had before the edges (old) or at each other's (new). The end alone is not enough: with a
# slow clock edge a longer pulse can leave the divider toggling several times, and with a fast
# one Q can cross its midpoint three times before it settles
proc constraint::toggles {rows before from end state} {
    set levels [levels $rows $before]
    foreach column {1 2} {
        if {[passes $rows $levels $column $from $end] != 1} {
            return 0
        }
    }
    return [ends $rows $levels $end $state]
}

# a pulse high toggles Q from low; before a pulse low, which must toggle it back, Q must have
# toggled high by the time the pulse begins (from)
proc constraint::toggled {rows before from end level} {
    if {$level eq "high"} {
        return [toggles $rows $before $from $end new]
    }
    if {![ends $rows [levels $rows $before] $from new]} {
        error [format "Q has not toggled high by %.1f ps, before the low pulse" $from]
    }
    return [toggles $rows $before $from $end old]
}

# searching

# bisection steps that bring a bracket's width under the resolution
proc constraint::steps {width} {
    variable resolution_ps
    set count 0
    while {abs($width) / 2.0 ** $count > $resolution_ps} {
        incr count
    }
    return $count
}

# the least value that passes, between an end that must pass and one that must fail: a walk
# down from the passing end in walk equal steps to the first failure, then a fixed number of
# halvings of that step. The final bracket, with passing its safe end, and the runs taken
proc constraint::search {passing failing walk steps test} {
    if {![{*}$test $passing]} {
        error [format "fails at %.4f ps, the end of the bracket that must pass" $passing]
    }
    if {[{*}$test $failing]} {
        error [format "passes at %.4f ps, the end of the bracket that must fail" $failing]
    }
    set runs 2

    # a slow clock edge can let the divider toggle once at a short pulse and several times at a
    # longer one, so a plain bisection can land on such an island below the least width from
    # which every longer pulse works
    set stride [expr {($failing - $passing) / double($walk)}]
    set start $passing
    for {set index 1} {$index < $walk} {incr index} {
        set value [expr {$start + $index * $stride}]
        incr runs
        if {![{*}$test $value]} {
            set failing $value
            break
        }
        set passing $value
    }

    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($passing + $failing) / 2.0}]
        incr runs
        if {[{*}$test $middle]} {
            set passing $middle
        } else {
            set failing $middle
        }
    }
    return [dict create passing $passing failing $failing runs $runs]
}

# runs

# the slew axis of a corner: from the fastest edge to max_transition
proc constraint::slews {corner} {
    variable root
    variable points
    set limits [file join $root build char limits [dict get $corner name] fastest.txt]
    set fastest [dict get [arcs::read_result $limits] fastest_ps]
    return [lmap value [arcs::axis $fastest [arcs::max_transition $corner] $points] {format %.4f $value}]
}

# one run of the latch: D and CK 50 % points gap apart (setup: CK after D; hold: D after CK);
# whether it captured (setup) or held (hold)
proc constraint::latch {job kind edge gap} {
    variable lead_ps
    variable settle_ps
    lassign [dict get $job prepared] header netlist instance
    set data [dict get $job data_ramp]
    set clock [dict get $job clock_ramp]
    set offsets [expr {$kind eq "setup" ? [list 0.0 $gap] : [list $gap 0.0]}]
    set shift [expr {$lead_ps - min([lindex $offsets 0] - $data / 2.0, [lindex $offsets 1] - $clock / 2.0)}]
    set data_at [expr {[lindex $offsets 0] + $shift}]
    set clock_at [expr {[lindex $offsets 1] + $shift}]
    set last [expr {max($data_at + $data / 2.0, $clock_at + $clock / 2.0)}]
    set end [expr {$last + $settle_ps}]

    set sources [concat \
        [sources D [expr {$edge eq "rise" ? 0 : 1}] [list [list $data_at $edge $data]]] \
        [sources CK 1 [list [list $clock_at fall $clock]]]]
    set name [format "gap_%.4f" $gap]
    set title [format "cml_latch_1 %s, D %s, gap %.4f ps" $kind $edge $gap]
    set folder [file join [dict get $job folder] $name]
    set rows [arcs::run $folder [deck $title $header $netlist $instance cml_latch_1 $sources $end] 3]
    if {$kind eq "setup"} {
        return [captures $rows $lead_ps $end]
    }
    return [holds $rows $lead_ps $end]
}

# one run of the divider: a CK pulse high, or a pulse low after Q has toggled high; whether Q
# toggled once and stayed (high) or toggled back (low)
proc constraint::pulse {job level width} {
    variable divider_lead_ps
    variable settle_ps
    variable toggle_ps
    lassign [dict get $job prepared] header netlist instance
    set clock [dict get $job clock_ramp]
    set first [expr {$divider_lead_ps + $clock / 2.0}]
    if {$level eq "high"} {
        set ramps [list [list $first rise $clock] [list [expr {$first + $width}] fall $clock]]
        set from $divider_lead_ps
    } else {
        set fall [expr {$first + $clock + $toggle_ps}]
        set ramps [list [list $first rise $clock] [list $fall fall $clock] [list [expr {$fall + $width}] rise $clock]]
        set from [expr {$fall - $clock / 2.0}]
    }
    set end [expr {[lindex $ramps end 0] + $clock / 2.0 + $settle_ps}]

    set name [format "width_%.4f" $width]
    set title [format "cml_div2_1 pulse %s, width %.4f ps" $level $width]
    set folder [file join [dict get $job folder] $name]
    set rows [arcs::run $folder [deck $title $header $netlist $instance cml_div2_1 [sources CK 0 $ramps] $end] 3]
    return [toggled $rows $divider_lead_ps $from $end $level]
}

# setup or hold of the latch at one point of the axis
proc constraint::latch_job {folder corner kind edge slew_index data_index} {
    variable margin_ps
    variable walk
    variable load_ff
    set slews [slews $corner]
    set clock [lindex $slews $slew_index]
    set data [lindex $slews $data_index]
    if {$clock eq "" || $data eq ""} {
        error "no constraint point ${slew_index}_$data_index"
    }
    set job [dict create folder $folder prepared [arcs::prepare $folder $corner cml_latch_1] \
        clock_ramp [expr {$clock / 0.6}] data_ramp [expr {$data / 0.6}]]
    set reach [expr {($clock + $data) / 0.6 / 2.0 + $margin_ps}]
    set steps [steps [expr {2 * $reach / $walk}]]
    set found [search $reach [expr {-$reach}] $walk $steps [list constraint::latch $job $kind $edge]]
    return [dict create related_slew_ps $clock constrained_slew_ps $data load_ff $load_ff \
        value_ps [format %.4f [dict get $found passing]] failing_ps [format %.4f [dict get $found failing]] \
        start_passing_ps [format %.4f $reach] start_failing_ps [format %.4f [expr {-$reach}]] \
        walk $walk steps $steps runs [dict get $found runs]]
}

# the divider's least pulse width, high or low, at one CK slew of the axis
proc constraint::pulse_job {folder corner level slew_index} {
    variable margin_ps
    variable walk
    variable shortest_share
    variable load_ff
    set clock [lindex [slews $corner] $slew_index]
    if {$clock eq ""} {
        error "no constraint point $slew_index"
    }
    set ramp [expr {$clock / 0.6}]
    set job [dict create folder $folder prepared [arcs::prepare $folder $corner cml_div2_1] clock_ramp $ramp]
    set passing [expr {$ramp + $margin_ps}]
    set failing [expr {$shortest_share * $ramp}]
    set steps [steps [expr {($passing - $failing) / $walk}]]
    if {[catch {search $passing $failing $walk $steps [list constraint::pulse $job $level]} found]} {
        if {[string match "passes at *" $found]} {
            error [format "cml_div2_1 toggles at every width down to %.4f ps, a pulse that reaches %.0f %% of the swing" \
                $failing [expr {100.0 * $shortest_share}]]
        }
        error $found
    }
    return [dict create related_slew_ps $clock load_ff $load_ff \
        value_ps [format %.4f [dict get $found passing]] failing_ps [format %.4f [dict get $found failing]] \
        start_passing_ps [format %.4f $passing] start_failing_ps [format %.4f $failing] \
        walk $walk steps $steps runs [dict get $found runs]]
}

# tclsh char/constraint.tcl setup|hold CORNER/EDGE/I_J OUT, or pulse CORNER/LEVEL/I OUT
proc constraint::main {kind stem out} {
    variable root
    set corners [divider::corners [file join $root signoff escml.limits.toml]]
    lassign [split $stem /] name sense point
    if {![dict exists $corners $name]} {
        error "no corner '$name'"
    }
    set corner [dict get $corners $name]
    set folder [file normalize [file rootname $out]]
    file delete -force $folder
    switch -- $kind {
        setup - hold {
            if {$sense ni {rise fall}} {
                error "no edge '$sense'"
            }
            if {![regexp {^(\d+)_(\d+)$} $point -> slew_index data_index]} {
                error "no constraint point '$point'"
            }
            set figures [latch_job $folder $corner $kind $sense $slew_index $data_index]
        }
        pulse {
            if {$sense ni {high low}} {
                error "no pulse level '$sense'"
            }
            if {![regexp {^\d+$} $point]} {
                error "no constraint point '$point'"
            }
            set figures [pulse_job $folder $corner $sense $point]
        }
        default {
            error "no job $kind"
        }
    }
    arcs::write_result $out $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh char/constraint.tcl setup|hold|pulse STEM OUT"
        exit 2
    }
    if {[catch {constraint::main {*}$argv} message]} {
        puts stderr "constraint: [lindex $argv 1]: $message"
        file delete -force [lindex $argv 2]
        exit 1
    }
}
