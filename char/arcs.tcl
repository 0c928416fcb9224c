source [file join [file dirname [file normalize [info script]]] divider.tcl]
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval arcs {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # the cells with arcs: the input pair and each output with the input that it follows
    variable timed {
        cml_buf_1 {inputs {A A_N} outputs {Y A Y_N A_N}}
        cml_ef_1 {inputs {A A_N} outputs {Y A Y_N A_N}}
    }

    # input levels (the library's level 0) and the table size
    variable swing 0.25
    variable points 5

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
    variable settle_ps_per_ff 2.0
    variable step_ps 0.1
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

# a straight ramp of the input pair, 20 % to 80 % in slew ps, whose 50 % points are at the
# given times; A starts low and turns over at each
proc arcs::sources {slew times} {
    variable swing
    set ramp [expr {$slew / 0.6}]
    set low "{vdd-$swing}"
    set high "{vdd}"
    set points {}
    set complement {}
    set level 0
    lappend points "0 $low"
    lappend complement "0 $high"
    foreach time $times {
        set begin [expr {$time - $ramp / 2.0}]
        set end [expr {$time + $ramp / 2.0}]
        set from [expr {$level ? $high : $low}]
        set to [expr {$level ? $low : $high}]
        lappend points [format "%.4fp %s %.4fp %s" $begin $from $end $to]
        lappend complement [format "%.4fp %s %.4fp %s" $begin $to $end $from]
        set level [expr {!$level}]
    }
    return [list "va a 0 pwl([join $points " "])" "va_n a_n 0 pwl([join $complement " "])"]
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

# one transient of a cell with a rise and a fall of its input pair, both outputs loaded alike
proc arcs::deck {header netlist instance cell slew load} {
    variable step_ps
    variable step_ps_per_ff
    variable options
    set outputs [dict keys [dict get [cell $cell] outputs]]
    lassign [timeline $slew $load] first second end
    set lines [list "* $cell at [format %g $slew] ps and [format %g $load] fF" \
        ".include $header" ".include $netlist" \
        "vvcc vcc 0 {vdd}" "vvee vee 0 0" "ebias vccb 0 vcc 0 1" "xbias vb vccb vee cml_bias_1" \
        $instance {*}[sources $slew [list $first $second]]]
    foreach output $outputs {
        set node [string tolower $output]
        lappend lines [format "c%s %s 0 %.6gf" $node $node $load]
    }
    set probes [concat {v(a) v(a_n)} [lmap output $outputs {format "v(%s)" [string tolower $output]}] {i(vvcc) i(va) i(va_n)}]
    set step [expr {$step_ps + $step_ps_per_ff * $load}]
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

# the four edges of a run: for each output, its rise and fall, checked against the sense of
# its function (it follows A up at the first edge)
proc arcs::edges {rows cell slew load} {
    set outputs [dict get [cell $cell] outputs]
    lassign [timeline $slew $load] first second end ramp
    set result [dict create]
    set column 3
    foreach {output follows} $outputs {
        set up [measure::edge $rows $column [expr {$first - $ramp}] [expr {$second - $ramp}] $first]
        set down [measure::edge $rows $column [expr {$second - $ramp}] $end $second]
        set expected [expr {$follows eq "A" ? "rise" : "fall"}]
        if {[dict get $up direction] ne $expected} {
            error "$cell $output [dict get $up direction]s as A rises, and its function is $follows"
        }
        dict set result $output [dict get $up direction] $up
        dict set result $output [dict get $down direction] $down
        incr column
    }
    return $result
}

# the table axes: count points from low to high, evenly on a log scale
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

# one characterisation run of a cell at a slew and a load, in its own folder
proc arcs::simulate {folder corner cell slew load} {
    set folder [file normalize $folder]
    lassign [prepare $folder $corner $cell] header path instance
    set columns [expr {3 + [llength [dict keys [dict get [cell $cell] outputs]]] + 3}]
    return [run $folder [deck $header $path $instance $cell $slew $load] $columns]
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
# max_transition itself
proc arcs::heavy {folder corner cell} {
    variable heavy_from
    variable heavy_to
    variable heavy_steps
    variable fastest_from_ps
    set limit [max_transition $corner]
    set exponent [divider::bisect $heavy_from $heavy_to $heavy_steps [list arcs::within $folder $corner $cell $fastest_from_ps $limit]]
    return [dict create max_transition_ps $limit max_capacitance_ff [format %.3f [expr {2.0 ** $exponent}]]]
}

# the axes of a cell's tables at a corner, from its limits files
proc arcs::axes {limits cell} {
    variable light_ff
    variable points
    set fastest [dict get [read_result [file join $limits fastest.txt]] fastest_ps]
    set own [read_result [file join $limits $cell.txt]]
    set slews [lmap value [axis $fastest [dict get $own max_transition_ps] $points] {format %.4f $value}]
    set loads [lmap value [axis $light_ff [dict get $own max_capacitance_ff] $points] {format %.4f $value}]
    return [list $slews $loads]
}

# delays and slews of every output edge at one point of the tables
proc arcs::point {folder corner cell limits slew_index load_index} {
    lassign [axes $limits $cell] slews loads
    set slew [lindex $slews $slew_index]
    set load [lindex $loads $load_index]
    if {$slew eq "" || $load eq ""} {
        error "no table point $slew_index $load_index"
    }
    set rows [simulate $folder $corner $cell $slew $load]
    set figures [dict create slew_ps $slew load_ff $load]
    dict for {output both} [edges $rows $cell $slew $load] {
        dict for {direction edge} $both {
            dict set figures ${output}_${direction}_delay_ps [format %.4f [dict get $edge delay_ps]]
            dict set figures ${output}_${direction}_slew_ps [format %.4f [dict get $edge slew_ps]]
        }
    }
    return $figures
}

# input capacitance (charge over swing) and the energy of each edge of the input pair, with
# sign-off's quick edge and the lightest load, and the supply current in each state
proc arcs::pins {folder corner cell} {
    variable quick_ps
    variable light_ff
    variable swing
    set rows [simulate $folder $corner $cell $quick_ps $light_ff]
    lassign [timeline $quick_ps $light_ff] first second end ramp
    set vdd [dict get $corner vdd]
    set figures [dict create]
    set supply [expr {3 + [llength [dict keys [dict get [cell $cell] outputs]]]}]
    foreach {name start stop} [list rise [expr {$first - $ramp}] [expr {$second - $ramp}] fall [expr {$second - $ramp}] $end] {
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

# tclsh char/arcs.tcl limits CORNER/NAME OUT: NAME fastest, or the max_capacitance of a cell
# tclsh char/arcs.tcl point CELL/CORNER/I_J OUT, or pins CELL/CORNER OUT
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
            lassign $parts cell corner point
            if {![regexp {^(\d+)_(\d+)$} $point -> slew_index load_index]} {
                error "no table point '$point'"
            }
            set limits [file join $root build char limits $corner]
            set figures [point $folder [dict get $corners $corner] $cell $limits $slew_index $load_index]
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
