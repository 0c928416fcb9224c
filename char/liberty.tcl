source [file join [file dirname [file normalize [info script]]] arcs.tcl]
source [file join [file dirname [file normalize [info script]]] cells.tcl]

namespace eval liberty {
    variable root $arcs::root

    # cells with no arc, in library order among the timed ones
    variable cells {cml_buf_1 cml_buf_2 cml_buf_4 cml_ef_1 cml_latch_1 cml_div2_1 cml_bias_1 cml_fill_1 cml_fill_2 cml_fill_4}

    # the central and sequential cells, alone in the stage Liberty that the sequential stage's
    # configuration reads
    variable stage_cells {cml_buf_1 cml_ef_1 cml_latch_1 cml_div2_1}

    # the constraint tables: points of each axis, from the fastest edge to max_transition
    variable constraint_points 3
}

proc liberty::numbers {values} {
    return [join [lmap value $values {format %.4f $value}] ", "]
}

# one table: rows by input transition, columns by load
proc liberty::table {kind template slews loads grid indent} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$kind ($template) \{" \
        "$pad  index_1 (\"[numbers $slews]\");" "$pad  index_2 (\"[numbers $loads]\");"]
    set rows [lmap row $grid {format {"%s"} [numbers $row]}]
    lappend lines "$pad  values ( \\"
    foreach row [lrange $rows 0 end-1] {
        lappend lines "$pad    $row, \\"
    }
    lappend lines "$pad    [lindex $rows end] );" "$pad\}"
    return $lines
}

# every table point of a cell's drive at a corner: a grid of result dicts, rows by slew
proc liberty::points {folder cell corner drive} {
    set grid {}
    for {set slew 0} {$slew < $arcs::points} {incr slew} {
        set row {}
        for {set load 0} {$load < $arcs::load_points} {incr load} {
            lappend row [arcs::read_result [file join $folder $cell $corner $drive ${slew}_$load.txt]]
        }
        lappend grid $row
    }
    return $grid
}

# the values of one figure over the grid
proc liberty::figure {grid name} {
    return [lmap row $grid {lmap point $row {
        if {![dict exists $point $name]} { error "a table point has no $name" }
        dict get $point $name
    }}]
}

proc liberty::pg_pins {} {
    return [list \
        "    pg_pin (VCC) \{" "      pg_type : primary_power;" "      voltage_name : VCC;" "    \}" \
        "    pg_pin (VEE) \{" "      pg_type : primary_ground;" "      voltage_name : VEE;" "    \}" \
        "    pg_pin (VB) \{" "      pg_type : internal_power;" "      voltage_name : VB;" "    \}"]
}

# the timing groups of an output from one drive: positive_unate from the pin that it follows and
# negative_unate from its complement, or, from a clock, rising_edge from CK and falling_edge from
# CK_N; the tables are the same for each pin of the pair
proc liberty::arcs {pin follows drive kind template slews loads grid} {
    if {$kind in {pair transparent}} {
        set other [expr {$follows eq $drive ? "${drive}_N" : $drive}]
        set groups [list $follows {timing_sense : positive_unate;} {timing_type : combinational;} \
            $other {timing_sense : negative_unate;} {timing_type : combinational;}]
    } else {
        set groups [list $drive {timing_type : rising_edge;} {} ${drive}_N {timing_type : falling_edge;} {}]
    }
    set lines {}
    foreach {related first second} $groups {
        lappend lines "      timing () \{" "        related_pin : \"$related\";"
        foreach line [list $first $second] {
            if {$line ne ""} {
                lappend lines "        $line"
            }
        }
        foreach kind {cell_rise rise_transition cell_fall fall_transition} \
                name [list ${pin}_rise_delay_ps ${pin}_rise_slew_ps ${pin}_fall_delay_ps ${pin}_fall_slew_ps] {
            lappend lines {*}[table $kind $template $slews $loads [figure $grid $name] 8]
        }
        lappend lines "      \}"
    }
    return $lines
}

# a one-dimensional or two-dimensional constraint table
proc liberty::constraint {kind template axes grid indent} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$kind ($template) \{"]
    set index 0
    foreach axis $axes {
        lappend lines "$pad  index_[incr index] (\"[numbers $axis]\");"
    }
    if {[llength $axes] == 1} {
        lappend lines "$pad  values (\"[numbers $grid]\");" "$pad\}"
        return $lines
    }
    set rows [lmap row $grid {format {"%s"} [numbers $row]}]
    lappend lines "$pad  values ( \\"
    foreach row [lrange $rows 0 end-1] {
        lappend lines "$pad    $row, \\"
    }
    lappend lines "$pad    [lindex $rows end] );" "$pad\}"
    return $lines
}

# the constraint axis of a corner: the slews from the fastest edge to max_transition
proc liberty::constraint_axis {limits cell} {
    variable constraint_points
    set fastest [dict get [arcs::read_result [file join $limits fastest.txt]] fastest_ps]
    set own [arcs::read_result [file join $limits $cell.txt]]
    return [lmap value [arcs::axis $fastest [dict get $own max_transition_ps] $constraint_points] {format %.4f $value}]
}

# one figure of a search's result file, whose slews must be the axes' at that point
proc liberty::searched {path slews} {
    set found [arcs::read_result $path]
    foreach key {related_slew_ps constrained_slew_ps} slew $slews {
        if {$slew eq ""} continue
        if {![dict exists $found $key] || abs([dict get $found $key] - $slew) > 1e-3} {
            error "$path is not at the axis slew $slew ps ($key)"
        }
    }
    if {![dict exists $found value_ps]} {
        error "$path has no value_ps"
    }
    return [dict get $found value_ps]
}

# setup and hold of D against the falling CK: rows by CK slew, columns by D slew
proc liberty::latch_checks {folder corner axis} {
    set template constraint_cml_latch_1
    set lines {}
    foreach kind {setup hold} {
        lappend lines "      timing () \{" "        related_pin : \"CK\";" "        timing_type : ${kind}_falling;"
        foreach edge {rise fall} {
            set grid {}
            for {set i 0} {$i < [llength $axis]} {incr i} {
                set row {}
                for {set j 0} {$j < [llength $axis]} {incr j} {
                    lappend row [searched [file join $folder constraint $kind $corner $edge ${i}_$j.txt] [list [lindex $axis $i] [lindex $axis $j]]]
                }
                lappend grid $row
            }
            lappend lines {*}[constraint ${edge}_constraint $template [list $axis $axis] $grid 8]
        }
        lappend lines "      \}"
    }
    return $lines
}

# the divider's least pulse widths of CK, high (rise_constraint) and low, by the CK slew
proc liberty::pulse_checks {folder corner axis} {
    set lines [list "      timing () \{" "        related_pin : \"CK\";" "        timing_type : min_pulse_width;"]
    foreach edge {rise fall} level {high low} {
        set values {}
        for {set i 0} {$i < [llength $axis]} {incr i} {
            lappend values [searched [file join $folder constraint pulse $corner $level $i.txt] [list [lindex $axis $i]]]
        }
        lappend lines {*}[constraint ${edge}_constraint pulse_cml_div2_1 [list $axis] $values 8]
    }
    lappend lines "      \}"
    return $lines
}

# a cell with arcs
proc liberty::timed {cell corner area limits points pins} {
    set description [arcs::cell $cell]
    lassign [arcs::axes $limits $cell] slews loads
    set own [arcs::read_result [file join $limits $cell.txt]]
    set figures [arcs::read_result $pins]
    set vdd [dict get $corner vdd]
    set name [dict get $corner name]
    set template delay_$cell
    set folder [file dirname $points]

    # the slews and loads of each point must be the axes
    set grids [dict create]
    dict for {drive kind} [dict get $description drives] {
        set grid [points $points $cell $name $drive]
        foreach row $grid slew $slews {
            foreach point $row load $loads {
                if {abs([dict get $point slew_ps] - $slew) > 1e-3 || abs([dict get $point load_ff] - $load) > 1e-3} {
                    error "$cell: a table point of $drive at [dict get $point slew_ps] ps and [dict get $point load_ff] fF lies off the axes"
                }
            }
        }
        dict set grids $drive $grid
    }

    set lines [list "  cell ($cell) \{" "    area : [format %.4f $area];"]
    set pair [expr {[dict get $description inputs] eq {A A_N}}]
    if {$pair} {
        set states {}
        foreach state {A A_N} {
            lappend states $state [expr {$vdd * [dict get $figures supply_ma_$state]}]
        }
        set mean [expr {([lindex $states 1] + [lindex $states 3]) / 2.0}]
        lappend lines "    cell_leakage_power : [format %.5f $mean];"
        foreach {state watts} $states when {"A & !A_N" "!A & A_N"} {
            lappend lines "    leakage_power () \{" "      when : \"$when\";" "      value : [format %.5f $watts];" "    \}"
        }
    } else {
        # the supply current of CML does not depend on the state
        lappend lines "    cell_leakage_power : [format %.5f [expr {$vdd * [dict get $figures supply_ma]}]];"
    }
    lappend lines {*}[pg_pins]
    switch -- $cell {
        cml_latch_1 {
            lappend lines "    latch (IQ, IQN) \{" "      enable : \"CK\";" "      data_in : \"D\";" "    \}"
        }
        cml_div2_1 {
            lappend lines "    ff (IQ, IQN) \{" "      clocked_on : \"CK\";" "      next_state : \"IQN\";" "    \}"
        }
    }

    # inputs: both of a pair move together, so each carries half of an edge's energy
    if {$pair} {
        set energy [dict create A [list [dict get $figures energy_rise_fj] [dict get $figures energy_fall_fj]] \
            A_N [list [dict get $figures energy_fall_fj] [dict get $figures energy_rise_fj]]]
        dict for {pin both} $energy {
            dict set energy $pin [lmap value $both {expr {$value / 2.0}}]
        }
    } else {
        set energy [dict create]
        foreach pin [dict get $description inputs] {
            dict set energy $pin [list [dict get $figures energy_${pin}_rise_fj] [dict get $figures energy_${pin}_fall_fj]]
        }
    }
    set axis [constraint_axis $limits $cell]
    foreach pin [dict get $description inputs] {
        set rise [dict get $figures cap_${pin}_rise_ff]
        set fall [dict get $figures cap_${pin}_fall_ff]
        lassign [dict get $energy $pin] rising falling
        lappend lines "    pin ($pin) \{" "      direction : input;"
        if {$pin in {CK CK_N}} {
            lappend lines "      clock : true;"
        }
        lappend lines "      capacitance : [format %.4f [expr {($rise + $fall) / 2.0}]];" \
            "      rise_capacitance : [format %.4f $rise];" "      fall_capacitance : [format %.4f $fall];" \
            "      max_transition : [format %.4f [dict get $own max_transition_ps]];" \
            "      related_power_pin : VCC;" "      related_ground_pin : VEE;" \
            "      internal_power () \{" \
            "        rise_power (scalar) \{" "          values (\"[format %.5f $rising]\");" "        \}" \
            "        fall_power (scalar) \{" "          values (\"[format %.5f $falling]\");" "        \}" \
            "      \}"
        if {$cell eq "cml_latch_1" && $pin eq "D"} {
            lappend lines {*}[latch_checks $folder $name $axis]
        }
        if {$cell eq "cml_div2_1" && $pin eq "CK"} {
            lappend lines {*}[pulse_checks $folder $name $axis]
        }
        lappend lines "    \}"
    }

    # outputs: the first follows the first pin of each drive, the second its complement
    foreach pin [dict get $description outputs] function [storage_functions $cell] {
        lappend lines "    pin ($pin) \{" "      direction : output;" "      function : \"$function\";" \
            "      max_capacitance : [format %.4f [dict get $own max_capacitance_ff]];" \
            "      related_power_pin : VCC;" "      related_ground_pin : VEE;"
        set index [lsearch -exact [dict get $description outputs] $pin]
        dict for {drive kind} [dict get $description drives] {
            set follows [expr {$index == 0 ? $drive : "${drive}_N"}]
            lappend lines {*}[arcs $pin $follows $drive $kind $template $slews $loads [dict get $grids $drive]]
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    set templates [template $template $slews $loads]
    switch -- $cell {
        cml_latch_1 {
            lappend templates "  lu_table_template (constraint_cml_latch_1) \{" "    variable_1 : related_pin_transition;" \
                "    variable_2 : constrained_pin_transition;" "    index_1 (\"[numbers $axis]\");" \
                "    index_2 (\"[numbers $axis]\");" "  \}"
        }
        cml_div2_1 {
            lappend templates "  lu_table_template (pulse_cml_div2_1) \{" "    variable_1 : related_pin_transition;" \
                "    index_1 (\"[numbers $axis]\");" "  \}"
        }
    }
    return [list $templates $lines]
}

# the functions of a cell's two outputs
proc liberty::storage_functions {cell} {
    if {$cell in {cml_latch_1 cml_div2_1}} {
        return {IQ IQN}
    }
    return [dict get [arcs::cell $cell] inputs]
}

proc liberty::template {name slews loads} {
    return [list "  lu_table_template ($name) \{" "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" "    index_1 (\"[numbers $slews]\");" \
        "    index_2 (\"[numbers $loads]\");" "  \}"]
}

# a cell with no arc: its supplies and bias rail alone
proc liberty::plain {cell area leakage} {
    set lines [list "  cell ($cell) \{" "    area : [format %.4f $area];"]
    if {$leakage ne ""} {
        lappend lines "    cell_leakage_power : [format %.5f $leakage];"
    }
    lappend lines {*}[pg_pins] "  \}"
    return $lines
}

# the templates and the cell group of every cell at one corner, by cell
proc liberty::groups {corner build} {
    variable cells
    set name [dict get $corner name]
    set limits [file join $build char limits $name]
    set fastest [arcs::read_result [file join $limits fastest.txt]]
    set vdd [dict get $corner vdd]
    set groups [dict create]
    foreach cell $cells {
        set area [cells::area_um2 [file join $build lef $cell.lef]]
        if {[dict exists $arcs::timed $cell]} {
            dict set groups $cell [timed $cell $corner $area $limits [file join $build char arcs] \
                [file join $build char pins $cell $name.txt]]
        } elseif {$cell eq "cml_bias_1"} {
            dict set groups $cell [list {} [plain $cell $area [expr {$vdd * [dict get $fastest bias_ma]}]]]
        } else {
            dict set groups $cell [list {} [plain $cell $area ""]]
        }
    }
    return $groups
}

# the library of one corner with some of its cells, in library order, under a leading comment
proc liberty::library {corner vb_v groups wanted comment} {
    variable cells
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    foreach cell $wanted {
        if {$cell ni $cells} {
            error "$cell is not a cell of the library"
        }
    }
    set templates {}
    set bodies {}
    foreach cell $cells {
        if {$cell ni $wanted} continue
        lassign [dict get $groups $cell] template lines
        lappend templates {*}$template
        lappend bodies {*}$lines
    }

    set process 1
    set lines [list {*}$comment \
        "library (escml_$name) \{" \
        "  delay_model : table_lookup;" \
        "  time_unit : \"1ps\";" "  voltage_unit : \"1V\";" "  current_unit : \"1mA\";" \
        "  pulling_resistance_unit : \"1kohm\";" "  leakage_power_unit : \"1mW\";" \
        "  capacitive_load_unit (1, ff);" \
        "  nom_process : $process;" "  nom_temperature : [dict get $corner temp];" "  nom_voltage : $vdd;" \
        "  voltage_map (VCC, $vdd);" "  voltage_map (VEE, 0);" \
        "  voltage_map (VB, [format %.4f $vb_v]);" \
        "  input_threshold_pct_rise : 50;" "  input_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" "  output_threshold_pct_fall : 50;" \
        "  slew_lower_threshold_pct_rise : 20;" "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_upper_threshold_pct_rise : 80;" "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_derate_from_library : 1;" \
        "  operating_conditions ($name) \{" "    process : $process;" \
        "    temperature : [dict get $corner temp];" "    voltage : $vdd;" "  \}" \
        "  default_operating_conditions : $name;"]
    lappend lines {*}$templates {*}$bodies "\}"
    return [join $lines \n]\n
}

# the whole library of one corner and its stage library
proc liberty::libraries {corner build} {
    variable cells
    variable stage_cells
    set name [dict get $corner name]
    set groups [groups $corner $build]
    set vb_v [dict get [arcs::read_result [file join $build char limits $name fastest.txt]] vb_v]
    set whole [library $corner $vb_v $groups $cells [list \
        "/* escml at corner $name, generated by char/liberty.tcl (make char) from ngspice runs on the" \
        "   extracted layouts; make update copies it to lib/ */"]]
    set stage [library $corner $vb_v $groups $stage_cells [list \
        "/* the central and sequential cells of escml at corner $name, for the verdict of the sequential" \
        "   stage, generated by char/liberty.tcl (make char) with the same cell groups as the whole library */"]]
    return [list $whole $stage]
}

# tclsh char/liberty.tcl CORNER OUT.lib STAGE.lib
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh char/liberty.tcl CORNER OUT.lib STAGE.lib"
        exit 2
    }
    lassign $argv name out stage
    if {[catch {
        set corners [divider::corners [file join $liberty::root signoff escml.limits.toml]]
        if {![dict exists $corners $name]} {
            error "no corner $name in the specification"
        }
        set texts [liberty::libraries [dict get $corners $name] [file join $liberty::root build]]
        foreach path [list $out $stage] text $texts {
            file mkdir [file dirname $path]
            set handle [open $path.part w]
            puts -nonewline $handle $text
            close $handle
        }
        foreach path [list $out $stage] {
            file rename -force $path.part $path
        }
    } message]} {
        puts stderr "liberty: $name: $message"
        file delete -force $out $out.part $stage $stage.part
        exit 1
    }
}
