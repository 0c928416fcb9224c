source [file join [file dirname [file normalize [info script]]] divider.tcl]
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval arcs {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # the cells with arcs: their inputs, their outputs and the drives of their tables, each an
    # input pair (the pin and its complement) and how it is worked. Every drive's first measured
    # edge raises the first output, and its second lowers it again
    variable timed {
        cml_buf_1 {inputs {A A_N} outputs {Y Y_N} drives {A pair}}
        cml_buf_2 {inputs {A A_N} outputs {Y Y_N} drives {A pair}}
        cml_buf_4 {inputs {A A_N} outputs {Y Y_N} drives {A pair}}
        cml_ef_1 {inputs {A A_N} outputs {Y Y_N} drives {A pair}}
        cml_latch_1 {inputs {D D_N CK CK_N} outputs {Q Q_N} drives {D transparent CK latch}}
        cml_div2_1 {inputs {CK CK_N} outputs {Q Q_N} drives {CK toggled}}
    }

    # input levels (the library's level 0) and the table size by input transition and by load
    variable swing 0.25
    variable points 5
    variable load_points 6

    # index ends: the lightest load, the input edge with which the fastest output edge is
    # measured, and the load range over which max_capacitance is bisected (log2 of fF)
    variable light_ff 2.0
    variable fastest_from_ps 10.0
    variable heavy_from 1.0
    variable heavy_to 11.0
    variable heavy_steps 8

    # the edges that only lead up to a capacitance or energy figure: sign-off's own
    variable quick_ps 50.0

    # simulation: time before the first edge, least settling time after each edge and its
    # growth with the load, and the time step
    variable lead_ps 100.0
    variable settle_ps 1000.0
    variable quiet_ps 300.0

    # sign-off's least time between the input vectors that lead up to an edge
    variable gap_ps 2000.0
    variable settle_ps_per_ff 2.0
    variable step_ps 0.1
    # the runs with sign-off's gaps between vectors are ten nanoseconds long; a step of 0.5 ps
    # moved delays and slews by 0.04 ps at most against 0.1 ps, at one point of the latch and one of
    # the divider (2026-12-23)
    variable long_step_ps 0.5
    variable step_ps_per_ff 0.002
    variable options "method=gear reltol=1e-4"
}

proc arcs::cell {name} {
    variable timed
    if {![dict exists $timed $name]} {
        error "no arcs are characterised for $name"
    }
    return [dict get $timed $name]
}

# the ports of a subcircuit, in order, from an extracted netlist
proc arcs::ports {path name} {
    set text [divider::slurp $path]
    if {![regexp -nocase -line "^\\.subckt\\s+$name\\s+(.*)$" $text -> ports]} {
        error "$path has no .subckt $name"
    }
    return [regexp -all -inline {\S+} $ports]
}

# a run's folder: the corner's header, the extracted cell and bias cell in one file, and the
# instance line of the cell
proc arcs::prepare {folder corner cell} {
    variable root
    set folder [file normalize $folder]
    set header [divider::header_file $folder $corner]
    set path [divider::netlist [file join $folder cells.spice] [lsort -unique [list cml_bias_1 $cell]]]
    set nodes [lmap port [ports [file join $root build extracted $cell.spice] $cell] {string tolower $port}]
    return [list $header $path "xdut [join $nodes] $cell"]
}

# an input pin and its complement
proc arcs::pair {pin} {
    return [list $pin ${pin}_N]
}

# straight ramps of an input pair, 20 % to 80 % in slew ps (one slew, or one for each edge),
# whose 50 % points are at the given times; the pin starts low (high with start 1) and turns over
# at each, its complement opposite. A suffix names the nodes of a second copy of the cell
proc arcs::ramps {pin slew times {start 0} {suffix ""}} {
    variable swing
    if {[llength $slew] == 1} {
        set slew [lrepeat [llength $times] $slew]
    }
    if {[llength $slew] != [llength $times]} {
        error "[llength $times] edges of $pin with [llength $slew] slews"
    }
    set levels [list "{vdd-$swing}" "{vdd}"]
    set sources {}
    foreach name [pair $pin] first [list $start [expr {!$start}]] {
        set level $first
        set points [list "0 [lindex $levels $level]"]
        set previous ""
        foreach time $times pace $slew {
            set ramp [expr {$pace / 0.6}]
            set begin [expr {$time - $ramp / 2.0}]
            if {$previous ne "" && $begin < $previous} {
                error [format "edges of %s overlap at %.1f ps" $pin $time]
            }
            set end [expr {$time + $ramp / 2.0}]
            lappend points [format "%.4fp %s %.4fp %s" $begin [lindex $levels $level] $end [lindex $levels [expr {!$level}]]]
            set level [expr {!$level}]
            set previous $end
        }
        set node [string tolower $name]$suffix
        lappend sources "v$node $node 0 pwl([join $points " "])"
    }
    return $sources
}

# the pair A, A_N
proc arcs::sources {slew times} {
    return [ramps A $slew $times]
}

# an input pair held at a level
proc arcs::held {pin level} {
    variable swing
    set levels [list "{vdd-$swing}" "{vdd}"]
    return [lmap name [pair $pin] value [list $level [expr {!$level}]] {
        set node [string tolower $name]
        format "v%s %s 0 %s" $node $node [lindex $levels $value]
    }]
}

# edge times for a slew and load: the two 50 % points and the end
proc arcs::timeline {slew load} {
    variable lead_ps
    variable settle_ps
    variable settle_ps_per_ff
    set ramp [expr {$slew / 0.6}]
    set settle [expr {$settle_ps + $settle_ps_per_ff * $load + 2 * $ramp}]
    set first [expr {$lead_ps + $ramp}]
    set second [expr {$first + $settle}]
    return [list $first $second [expr {$second + $settle}] $ramp]
}

# one run of a drive at a slew and load: its sources and start state, every edge of an input
# pair, the 50 % points of the two measured input edges, the window of the output edges that each
# makes, and the run's end.
#   pair: the pair rises, then falls
#   transparent: the same with CK held high (the latch open)
#   holding: CK falls, then the pair rises and falls (the latch closed, its outputs still)
#   latch: D is set while CK is low, then CK rises (twice, for each level of D)
#   clocked: CK falls and rises with D held low, so the outputs stay
#   divider: from the configured start (Q low, CK low) CK rises, falls and rises
#   toggled: from Q high, CK rises and falls, then rises, falls and rises, so that CK was high
#            and low for a vector each before both measured edges
# kind works the drive in another of these ways than its own
proc arcs::stimulus {cell drive slew load {kind ""}} {
    variable quiet_ps
    variable lead_ps
    variable quick_ps
    variable gap_ps
    if {$kind eq ""} {
        set kind [dict get [cell $cell] drives $drive]
    }
    lassign [timeline $slew $load] first second end ramp
    set settle [expr {$second - $first}]
    set quiet [expr {$quiet_ps + $ramp}]
    set ic {}
    set still {}
    # the copy of the cell on which each measured edge is seen
    set copy _b
    set copies {"" ""}
    # each moving pair: its pin, its level at the start, its slew and its edges' 50 % points
    switch -- $kind {
        pair - transparent {
            set moves [list [list $drive 0 $slew [list $first $second]]]
            if {$kind eq "transparent"} {
                set still [held CK 1]
            }
        }
        holding {
            set close [expr {$lead_ps + $ramp}]
            set first [expr {$close + $quiet}]
            set second [expr {$first + $settle}]
            set end [expr {$second + $settle}]
            set moves [list [list $drive 0 $slew [list $first $second]] [list CK 1 $slew [list $close]]]
        }
        latch {
            # as sign-off walks there from its start state: CK falls, D moves a vector later
            # and CK rises a vector after that, for the data pair's emitter node drifts while
            # CK is low. Each level of D has its own copy of the cell, started at its own
            # operating point, and both copies are clocked at once
            set close [expr {$lead_ps + $quick_ps / 0.6}]
            set set [expr {$close + $gap_ps}]
            set first [expr {$set + $gap_ps + $ramp}]
            set second $first
            set end [expr {$first + $settle}]
            set moves [list [list CK 1 [list $quick_ps $slew] [list $close $first]] [list D 0 $quick_ps [list $set]] \
                [list CK 1 [list $quick_ps $slew] [list $close $first] $copy] [list D 1 $quick_ps [list $set] $copy]]
            set copies [list "" $copy]
            set windows [lrepeat 2 [list [expr {$first - $ramp}] $end]]
        }
        clocked {
            set moves [list [list CK 1 $slew [list $first $second]]]
            set still [held D 0]
        }
        divider {
            # CK high and low for a vector each before the second measured edge, as in sign-off
            set fall [expr {$first + $gap_ps}]
            set second [expr {$fall + $gap_ps + $ramp}]
            set end [expr {$second + $settle}]
            set moves [list [list CK 0 [list $slew $quick_ps $slew] [list $first $fall $second]]]
            set ic [list ".ic v(q)={vdd-0.25} v(q_n)={vdd} v(xdut.qs)={vdd-0.25} v(xdut.qs_n)={vdd}"]
        }
        toggled {
            # sign-off walks to each measured edge a vector every 2 ns from its start state. A rise
            # straight from the .ic state, even 2 ns after it, came out 0.6 ps slower at ss
            # (39.2 ps, 10.3 fF)
            set up [expr {$lead_ps + $quick_ps / 0.6}]
            set down [expr {$up + $gap_ps}]
            set first [expr {$down + $gap_ps + $ramp}]
            set fall [expr {$first + $gap_ps}]
            set second [expr {$fall + $gap_ps + $ramp}]
            set end [expr {$second + $settle}]
            set moves [list [list CK 0 [list $quick_ps $quick_ps $slew $quick_ps $slew] [list $up $down $first $fall $second]]]
            set ic [list ".ic v(q)={vdd} v(q_n)={vdd-0.25} v(xdut.qs)={vdd} v(xdut.qs_n)={vdd-0.25}"]
        }
        default {
            error "no drive kind $kind"
        }
    }
    set sources {}
    set edges {}
    foreach move $moves {
        lassign $move pin start pace times suffix
        lappend sources {*}[ramps $pin $pace $times $start $suffix]
        if {$suffix ne ""} continue
        set level $start
        if {[llength $pace] == 1} {
            set pace [lrepeat [llength $times] $pace]
        }
        foreach time $times each $pace {
            set level [expr {!$level}]
            lappend edges [list $pin [expr {$level ? "rise" : "fall"}] $time $each]
        }
    }
    lappend sources {*}$still
    if {![info exists windows]} {
        set windows [list [list [expr {$first - $ramp}] [expr {$second - $ramp}]] [list [expr {$second - $ramp}] $end]]
    }
    return [dict create kind $kind sources $sources ic $ic edges [lsort -real -index 2 $edges] \
        events [list $first $second] windows $windows end $end copies $copies]
}

# a cell's drive: the first unless named
proc arcs::drive {cell drive} {
    set drives [dict get [cell $cell] drives]
    if {$drive eq ""} {
        return [lindex $drives 0]
    }
    if {![dict exists $drives $drive]} {
        error "$cell has no drive $drive"
    }
    return $drive
}

# the columns of a run: time, the driven pair, each output, the supply current, the current of
# each input's source and, with a second copy of the cell, each of its outputs
proc arcs::columns {cell {copies {"" ""}}} {
    set description [cell $cell]
    set outputs [llength [dict get $description outputs]]
    set second [expr {[llength [lsearch -all -inline -not -exact $copies ""]] > 0}]
    return [expr {1 + 2 + $outputs + 1 + [llength [dict get $description inputs]] + $second * $outputs}]
}

# the instance line of a second copy of the cell: its signals carry the suffix, and it has a
# supply and bias cell of its own
proc arcs::copy {instance suffix} {
    set words [lassign $instance name]
    set nodes [lrange $words 0 end-1]
    set renamed [lmap node $nodes {expr {$node eq "vee" ? $node : "$node$suffix"}}]
    return [list "vvcc$suffix vcc$suffix 0 {vdd}" "ebias$suffix vccb$suffix 0 vcc$suffix 0 1" \
        "xbias$suffix vb$suffix vccb$suffix vee cml_bias_1" "$name$suffix [join $renamed] [lindex $words end]"]
}

# one transient of a cell with two measured edges of a drive (worked as kind, if given), both
# outputs loaded alike
proc arcs::deck {header netlist instance cell slew load {drive ""} {kind ""}} {
    variable long_step_ps
    variable step_ps
    variable step_ps_per_ff
    variable options
    set drive [drive $cell $drive]
    set description [cell $cell]
    set stimulus [stimulus $cell $drive $slew $load $kind]
    set outputs [dict get $description outputs]
    set end [dict get $stimulus end]
    set lines [list "* $cell at [format %g $slew] ps and [format %g $load] fF" \
        ".include $header" ".include $netlist" \
        "vvcc vcc 0 {vdd}" "vvee vee 0 0" "ebias vccb 0 vcc 0 1" "xbias vb vccb vee cml_bias_1" \
        $instance {*}[dict get $stimulus sources] {*}[dict get $stimulus ic]]
    set suffix [lindex [lsearch -all -inline -not -exact [dict get $stimulus copies] ""] 0]
    if {$suffix ne ""} {
        lappend lines {*}[copy $instance $suffix]
    }
    foreach copy [lsort -unique [list "" $suffix]] {
        foreach output $outputs {
            set node [string tolower $output]$copy
            lappend lines [format "c%s %s 0 %.6gf" $node $node $load]
        }
    }
    set probes [lmap pin [pair $drive] {format "v(%s)" [string tolower $pin]}]
    lappend probes {*}[lmap output $outputs {format "v(%s)" [string tolower $output]}] "i(vvcc)"
    lappend probes {*}[lmap pin [dict get $description inputs] {format "i(v%s)" [string tolower $pin]}]
    if {$suffix ne ""} {
        lappend probes {*}[lmap output $outputs {format "v(%s%s)" [string tolower $output] $suffix}]
    }
    set least [expr {[dict get $stimulus kind] in {latch divider toggled} ? $long_step_ps : $step_ps}]
    set step [expr {$least + $step_ps_per_ff * $load}]
    lappend lines ".option $options" ".control" "set wr_singlescale" "set wr_vecnames" \
        [format "tran %.4fp %.4fp 0 %.4fp" $step $end $step] "wrdata wave.txt [join $probes]" ".endc" ".end"
    return [join $lines \n]\n
}

# one ngspice run in its folder, and its waveform; any error fails
proc arcs::run {folder deck columns} {
    set wave [file join $folder wave.txt]
    file delete -force $wave
    divider::ngspice $folder $deck
    return [divider::read_wave $wave $columns]
}

# the four edges of a run: each output's rise and fall, checked against the drive (the first
# output rises at the first measured edge)
proc arcs::edges {rows cell slew load {drive ""}} {
    set drive [drive $cell $drive]
    set stimulus [stimulus $cell $drive $slew $load]
    set outputs [dict get [cell $cell] outputs]
    set result [dict create]
    set column 3
    foreach output $outputs expected {{rise fall} {fall rise}} {
        foreach event [dict get $stimulus events] window [dict get $stimulus windows] direction $expected \
                which {first second} copy [dict get $stimulus copies] {
            # a second copy's outputs follow every column of the first
            set index [expr {$copy eq "" ? $column : [columns $cell {"" ""}] + $column - 3}]
            set edge [measure::edge $rows $index {*}$window $event]
            if {[dict get $edge direction] ne $direction} {
                error "$cell $output [dict get $edge direction]s at the $which edge of $drive, where it should $direction"
            }
            dict set result $output $direction $edge
        }
        incr column
    }
    return $result
}

# the constraint table axes: count points from low to high, evenly on a log scale
proc arcs::axis {low high count} {
    if {!($low > 0) || !($high > $low) || $count < 2} {
        error "no axis from $low to $high"
    }
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$low * ($high / $low) ** (double($index) / ($count - 1))}]
    }
    return $values
}

# the delay table axes: count points from low to high, evenly on a square-root scale. Where an
# output edge turns from following its input to being set by its load, its transition bends in
# both, and a straight line between two points h apart overstates it by about h^2 / x times a
# slope (x the load or input transition there), so steps in the square root keep that error
# alike along the axis; log steps left most of it in the top interval
proc arcs::root_axis {low high count} {
    if {!($low > 0) || !($high > $low) || $count < 2} {
        error "no axis from $low to $high"
    }
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set root [expr {sqrt($low) + (sqrt($high) - sqrt($low)) * double($index) / ($count - 1)}]
        lappend values [expr {$root * $root}]
    }
    return $values
}

# one characterisation run of a cell at a slew and a load, in its own folder
proc arcs::simulate {folder corner cell slew load {drive ""} {kind ""}} {
    set folder [file normalize $folder]
    lassign [prepare $folder $corner $cell] header path instance
    set copies [dict get [stimulus $cell [drive $cell $drive] $slew $load $kind] copies]
    return [run $folder [deck $header $path $instance $cell $slew $load $drive $kind] [columns $cell $copies]]
}

# the slowest output slew of a cell at a slew and load
proc arcs::slowest {folder corner cell slew load} {
    set rows [simulate $folder $corner $cell $slew $load]
    set edges [edges $rows $cell $slew $load]
    set entries {}
    dict for {output both} $edges {
        dict for {direction edge} $both {
            lappend entries "$output $direction" [dict get $edge slew_ps]
        }
    }
    return [lindex [measure::pick max $entries] 1]
}

# whether the slowest output slew at this log2 load stays within the limit
proc arcs::within {folder corner cell slew limit exponent} {
    set load [expr {2.0 ** $exponent}]
    set name [format "load_%.4f" $load]
    return [expr {[slowest [file join $folder $name] $corner $cell $slew $load] <= $limit}]
}

# supply current of a cell and VB in each state of its input pair, from DC operating points
proc arcs::states {folder corner cell} {
    variable swing
    set folder [file normalize $folder]
    lassign [prepare $folder $corner $cell] header path instance
    set high [dict get $corner vdd]
    set low [expr {$high - $swing}]
    set lines [list "* $cell in each state" ".include $header" ".include $path" \
        "vvcc vcc 0 {vdd}" "vvee vee 0 0" "ebias vccb 0 vcc 0 1" "xbias vb vccb vee cml_bias_1" \
        $instance "va a 0 dc $high" "va_n a_n 0 dc $low" ".control"]
    foreach {state a a_n} [list A $high $low A_N $low $high] {
        lappend lines "alter @va\[dc\] = $a" "alter @va_n\[dc\] = $a_n" "op" \
            "let supply = -i(vvcc) * 1000" "let bias = v(vb)" "let feed = -i(ebias) * 1000" \
            "echo \"supply_ma_$state = \$&supply\"" "echo \"vb_v_$state = \$&bias\"" \
            "echo \"bias_ma_$state = \$&feed\"" "destroy all"
    }
    lappend lines ".endc" ".end"
    set state_folder [file join $folder states]
    divider::ngspice $state_folder [join $lines \n]\n
    return [values [file join $state_folder run.log] {supply_ma_A supply_ma_A_N vb_v_A vb_v_A_N bias_ma_A bias_ma_A_N}]
}

# the named figures of a log, each a number on a line "name = value" of its own
proc arcs::values {path names} {
    set text [divider::slurp $path]
    if {[catch {cells::log_figures $text $names} message]} {
        error "$path: $message"
    }
    return $message
}

# a result file: every line "name = number"; anything else fails
proc arcs::read_result {path} {
    set text [divider::slurp $path]
    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value] || $value != $value} {
            error "$path line $number: cannot read '$line'"
        }
        if {[dict exists $found $name]} {
            error "$path line $number: $name again"
        }
        dict set found $name $value
    }
    if {[dict size $found] == 0} {
        error "$path holds no figure"
    }
    return $found
}

proc arcs::write_result {path figures} {
    file mkdir [file dirname $path]
    set handle [open $path.part w]
    dict for {name value} $figures {
        puts $handle "$name = $value"
    }
    close $handle
    file rename -force $path.part $path
}

# the corner's max_transition on level-0 inputs: the divider's, two thirds of its slowest
# dividing clock edge, from the committed datasheet
proc arcs::max_transition {corner} {
    variable root
    set row [divider::committed [file join $root doc datasheet.csv] [dict get $corner name]]
    return [dict get $row max_transition_ps]
}

# the fastest edge of a level-0 output: cml_buf_1 into the lightest load, driven by the
# library's clock edge
proc arcs::fastest {folder corner} {
    variable light_ff
    variable fastest_from_ps
    set rows [simulate $folder $corner cml_buf_1 $fastest_from_ps $light_ff]
    set entries {}
    dict for {output both} [edges $rows cml_buf_1 $fastest_from_ps $light_ff] {
        dict for {direction edge} $both {
            lappend entries "$output $direction" [dict get $edge slew_ps]
        }
    }
    set states [states $folder $corner cml_buf_1]
    return [dict create fastest_ps [format %.4f [lindex [measure::pick min $entries] 1]] \
        vb_v [format %.5f [dict get $states vb_v_A]] bias_ma [format %.5f [dict get $states bias_ma_A]]]
}

# the heaviest load at which the slowest output edge, driven by the library's clock edge, stays
# within max_transition; a follower's output edge is as slow as its input's, so the drive is not
# max_transition itself. The divider's is its stated load, on which its rate was found
proc arcs::heavy {folder corner cell} {
    variable root
    variable heavy_from
    variable heavy_to
    variable heavy_steps
    variable fastest_from_ps
    set limit [max_transition $corner]
    if {$cell eq "cml_div2_1"} {
        set row [divider::committed [file join $root doc datasheet.csv] [dict get $corner name]]
        return [dict create max_transition_ps $limit max_capacitance_ff [format %.3f [dict get $row load_ff]]]
    }
    set exponent [divider::bisect $heavy_from $heavy_to $heavy_steps [list arcs::within $folder $corner $cell $fastest_from_ps $limit]]
    return [dict create max_transition_ps $limit max_capacitance_ff [format %.3f [expr {2.0 ** $exponent}]]]
}

# the axes of a cell's tables at a corner, from its limits files
proc arcs::axes {limits cell} {
    variable light_ff
    variable points
    variable load_points
    set fastest [dict get [read_result [file join $limits fastest.txt]] fastest_ps]
    set own [read_result [file join $limits $cell.txt]]
    set slews [lmap value [root_axis $fastest [dict get $own max_transition_ps] $points] {format %.4f $value}]
    set loads [lmap value [root_axis $light_ff [dict get $own max_capacitance_ff] $load_points] {format %.4f $value}]
    return [list $slews $loads]
}

# delays and slews of every output edge of a drive at one point of the tables
proc arcs::point {folder corner cell limits slew_index load_index {drive ""}} {
    lassign [axes $limits $cell] slews loads
    set slew [lindex $slews $slew_index]
    set load [lindex $loads $load_index]
    if {$slew eq "" || $load eq ""} {
        error "no table point $slew_index $load_index"
    }
    set rows [simulate $folder $corner $cell $slew $load $drive]
    set figures [dict create slew_ps $slew load_ff $load]
    dict for {output both} [edges $rows $cell $slew $load $drive] {
        dict for {direction edge} $both {
            dict set figures ${output}_${direction}_delay_ps [format %.4f [dict get $edge delay_ps]]
            dict set figures ${output}_${direction}_slew_ps [format %.4f [dict get $edge slew_ps]]
        }
    }
    return $figures
}

# for each edge of a pair in a run, from the start of its ramp to the start of the next edge
# of any input (or the run's end): the charge that the pin's source gives, over the swing, in fF,
# and the energy from the supply, in fJ; a list of {pin direction fF fJ}
proc arcs::charges {rows cell stimulus vdd drive} {
    variable swing
    set description [cell $cell]
    set supply [expr {3 + [llength [dict get $description outputs]]}]
    set edges [dict get $stimulus edges]
    set found {}
    foreach edge $edges next [lrange $edges 1 end] {
        lassign $edge pin direction time pace
        if {$pin ne $drive} continue
        set start [expr {$time - $pace / 0.6 / 2.0}]
        set stop [expr {$next eq "" ? [dict get $stimulus end] : [lindex $next 2] - [lindex $next 3] / 0.6 / 2.0}]
        # the supply's current is negative as it delivers
        set joules [expr {-[measure::charge $rows $supply $start $stop] * $vdd * 1e15}]
        foreach name [pair $pin] sense [list $direction [expr {$direction eq "rise" ? "fall" : "rise"}]] {
            set index [lsearch -exact [dict get $description inputs] $name]
            if {$index < 0} {
                error "$cell has no input $name"
            }
            set coulombs [measure::charge $rows [expr {$supply + 1 + $index}] $start $stop]
            lappend found [list $name $sense [expr {abs($coulombs) / $swing * 1e15}] $joules]
        }
    }
    return $found
}

# input capacitance (charge over swing) and the energy of each edge of the input pair, with
# sign-off's quick edge and the lightest load, and the supply current in each state
proc arcs::pins {folder corner cell} {
    variable quick_ps
    variable light_ff
    variable swing
    if {[dict get [cell $cell] inputs] ne {A A_N}} {
        return [clocked_pins $folder $corner $cell]
    }
    set rows [simulate $folder $corner $cell $quick_ps $light_ff]
    set vdd [dict get $corner vdd]
    set figures [dict create]
    set supply [expr {3 + [llength [dict get [cell $cell] outputs]]}]
    foreach name {rise fall} window [dict get [stimulus $cell A $quick_ps $light_ff] windows] {
        lassign $window start stop
        foreach pin {A A_N} column [list [expr {$supply + 1}] [expr {$supply + 2}]] {
            set coulombs [measure::charge $rows $column $start $stop]
            dict set figures cap_${pin}_${name}_ff [format %.4f [expr {abs($coulombs) / $swing * 1e15}]]
        }
        # the supply's current is negative as it delivers
        set coulombs [measure::charge $rows $supply $start $stop]
        dict set figures energy_${name}_fj [format %.5f [expr {-$coulombs * $vdd * 1e15}]]
    }
    set states [states $folder $corner $cell]
    foreach state {A A_N} {
        dict set figures supply_ma_$state [format %.5f [dict get $states supply_ma_$state]]
    }
    return $figures
}

# the pins of the latch and the divider, from runs at sign-off's quick edge and the lightest
# load. Each input's capacitance at each edge is the mean over every such edge of the runs, with
# the outputs switching and still. Sign-off compares an input's energy where the outputs stay, so
# each pair's energy is the mean of such edges (the latch closed for D, D equal to Q for CK);
# where the outputs never stay at one of its edges (the divider's CK rises), it is that of all
# its edges. The supply current is taken, settled, before the first measured edge
proc arcs::clocked_pins {folder corner cell} {
    variable quick_ps
    variable light_ff
    set vdd [dict get $corner vdd]
    if {$cell eq "cml_latch_1"} {
        set runs {D transparent D holding CK latch CK clocked}
        set quiet {D holding CK clocked}
    } elseif {$cell eq "cml_div2_1"} {
        set runs {CK divider}
        set quiet {CK divider}
    } else {
        error "no pin runs for $cell"
    }
    set caps [dict create]
    set energies [dict create]
    set supply ""
    foreach {drive kind} $runs {
        set rows [simulate [file join $folder $kind] $corner $cell $quick_ps $light_ff $drive $kind]
        set stimulus [stimulus $cell $drive $quick_ps $light_ff $kind]
        foreach entry [charges $rows $cell $stimulus $vdd $drive] {
            lassign $entry pin sense farads joules
            dict lappend caps $pin $sense $farads
            if {$pin eq $drive && [dict get $quiet $drive] eq $kind} {
                dict lappend energies $drive $sense $joules
            }
        }
        if {$supply eq ""} {
            set column [expr {3 + [llength [dict get [cell $cell] outputs]]}]
            set supply [expr {-[measure::at $rows $column [lindex [dict get $stimulus windows] 0 0]] * 1000.0}]
        }
    }
    set figures [dict create]
    dict for {pin both} $caps {
        foreach sense {rise fall} {
            set values [dict get $both $sense]
            dict set figures cap_${pin}_${sense}_ff [format %.4f [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]]
        }
    }
    # each pin of a pair carries half of each edge's energy; the complement falls as the pin rises
    dict for {drive both} $energies {
        foreach sense {rise fall} other {fall rise} {
            set values [dict get $both $sense]
            set half [expr {[tcl::mathop::+ {*}$values] / [llength $values] / 2.0}]
            dict set figures energy_${drive}_${sense}_fj [format %.5f $half]
            dict set figures energy_${drive}_N_${other}_fj [format %.5f $half]
        }
    }
    dict set figures supply_ma [format %.5f $supply]
    return $figures
}

# tclsh char/arcs.tcl limits CORNER/NAME OUT: NAME fastest, or the max_capacitance of a cell
# tclsh char/arcs.tcl point CELL/CORNER/DRIVE/I_J OUT, or pins CELL/CORNER OUT
proc arcs::main {kind stem out} {
    variable root
    set corners [divider::corners [file join $root signoff escml.limits.toml]]
    set parts [split $stem /]
    set folder [file rootname $out]
    file delete -force $folder
    switch -- $kind {
        limits {
            lassign $parts corner name
            set corner [dict get $corners $corner]
            if {$name eq "fastest"} {
                set figures [fastest $folder $corner]
            } else {
                cell $name
                set figures [heavy $folder $corner $name]
            }
        }
        point {
            lassign $parts cell corner drive point
            if {[llength $parts] != 4 || ![regexp {^(\d+)_(\d+)$} $point -> slew_index load_index]} {
                error "no table point '$stem'"
            }
            drive $cell $drive
            set limits [file join $root build char limits $corner]
            set figures [point $folder [dict get $corners $corner] $cell $limits $slew_index $load_index $drive]
        }
        pins {
            lassign $parts cell corner
            set figures [pins $folder [dict get $corners $corner] $cell]
        }
        default {
            error "no job $kind"
        }
    }
    write_result $out $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh char/arcs.tcl limits|point|pins STEM OUT"
        exit 2
    }
    if {[catch {arcs::main {*}$argv} message]} {
        puts stderr "arcs: [lindex $argv 1]: $message"
        file delete -force [lindex $argv 2]
        exit 1
    }
}
