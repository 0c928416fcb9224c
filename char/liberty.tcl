source [file join [file dirname [file normalize [info script]]] arcs.tcl]
source [file join [file dirname [file normalize [info script]]] cells.tcl]

namespace eval liberty {
    variable root $arcs::root

    # cells with no arc, in library order among the timed ones
    variable cells {cml_buf_1 cml_ef_1 cml_bias_1 cml_fill_1 cml_fill_2 cml_fill_4}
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

# every table point of a cell at a corner: a grid of result dicts, rows by slew
proc liberty::points {folder cell corner} {
    set grid {}
    for {set slew 0} {$slew < $arcs::points} {incr slew} {
        set row {}
        for {set load 0} {$load < $arcs::points} {incr load} {
            lappend row [arcs::read_result [file join $folder $cell $corner ${slew}_$load.txt]]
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

# a cell with arcs
proc liberty::timed {cell corner area limits points pins} {
    set description [arcs::cell $cell]
    lassign [arcs::axes $limits $cell] slews loads
    set own [arcs::read_result [file join $limits $cell.txt]]
    set figures [arcs::read_result $pins]
    set grid [points $points $cell [dict get $corner name]]
    set vdd [dict get $corner vdd]
    set template delay_$cell

    # the slews and loads of each point must be the axes
    foreach row $grid slew $slews {
        foreach point $row load $loads {
            if {abs([dict get $point slew_ps] - $slew) > 1e-3 || abs([dict get $point load_ff] - $load) > 1e-3} {
                error "$cell: a table point at [dict get $point slew_ps] ps and [dict get $point load_ff] fF lies off the axes"
            }
        }
    }

    set states {}
    foreach state {A A_N} {
        lappend states $state [expr {$vdd * [dict get $figures supply_ma_$state]}]
    }
    set mean [expr {([lindex $states 1] + [lindex $states 3]) / 2.0}]
    set lines [list "  cell ($cell) \{" "    area : [format %.4f $area];" \
        "    cell_leakage_power : [format %.5f $mean];"]
    foreach {state watts} $states when {"A & !A_N" "!A & A_N"} {
        lappend lines "    leakage_power () \{" "      when : \"$when\";" "      value : [format %.5f $watts];" "    \}"
    }
    lappend lines {*}[pg_pins]

    # inputs: both move together, so each carries half of an edge's energy
    set energy [dict create A [list [dict get $figures energy_rise_fj] [dict get $figures energy_fall_fj]] \
        A_N [list [dict get $figures energy_fall_fj] [dict get $figures energy_rise_fj]]]
    foreach pin [dict get $description inputs] {
        set rise [dict get $figures cap_${pin}_rise_ff]
        set fall [dict get $figures cap_${pin}_fall_ff]
        lassign [dict get $energy $pin] rising falling
        lappend lines "    pin ($pin) \{" "      direction : input;" \
            "      capacitance : [format %.4f [expr {($rise + $fall) / 2.0}]];" \
            "      rise_capacitance : [format %.4f $rise];" "      fall_capacitance : [format %.4f $fall];" \
            "      max_transition : [format %.4f [dict get $own max_transition_ps]];" \
            "      related_power_pin : VCC;" "      related_ground_pin : VEE;" \
            "      internal_power () \{" \
            "        rise_power (scalar) \{" "          values (\"[format %.5f [expr {$rising / 2.0}]]\");" "        \}" \
            "        fall_power (scalar) \{" "          values (\"[format %.5f [expr {$falling / 2.0}]]\");" "        \}" \
            "      \}" "    \}"
    }

    # outputs: positive_unate from the input they follow, negative_unate from its complement
    foreach {pin follows} [dict get $description outputs] {
        set other [expr {$follows eq "A" ? "A_N" : "A"}]
        lappend lines "    pin ($pin) \{" "      direction : output;" "      function : \"$follows\";" \
            "      max_capacitance : [format %.4f [dict get $own max_capacitance_ff]];" \
            "      related_power_pin : VCC;" "      related_ground_pin : VEE;"
        foreach related [list $follows $other] sense {positive_unate negative_unate} {
            lappend lines "      timing () \{" "        related_pin : \"$related\";" \
                "        timing_sense : $sense;" "        timing_type : combinational;"
            foreach kind {cell_rise rise_transition cell_fall fall_transition} \
                    name [list ${pin}_rise_delay_ps ${pin}_rise_slew_ps ${pin}_fall_delay_ps ${pin}_fall_slew_ps] {
                lappend lines {*}[table $kind $template $slews $loads [figure $grid $name] 8]
            }
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return [list [template $template $slews $loads] $lines]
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

# the library of one corner
proc liberty::library {corner build} {
    variable cells
    set name [dict get $corner name]
    set limits [file join $build char limits $name]
    set fastest [arcs::read_result [file join $limits fastest.txt]]
    set vdd [dict get $corner vdd]
    set templates {}
    set groups {}
    foreach cell $cells {
        set area [cells::area_um2 [file join $build lef $cell.lef]]
        if {[dict exists $arcs::timed $cell]} {
            lassign [timed $cell $corner $area $limits [file join $build char arcs] \
                [file join $build char pins $cell $name.txt]] template lines
            lappend templates {*}$template
            lappend groups {*}$lines
        } elseif {$cell eq "cml_bias_1"} {
            lappend groups {*}[plain $cell $area [expr {$vdd * [dict get $fastest bias_ma]}]]
        } else {
            lappend groups {*}[plain $cell $area ""]
        }
    }

    set process 1
    set lines [list \
        "/* escml at corner $name, generated by char/liberty.tcl (make char) from ngspice runs on the" \
        "   extracted layouts; make update copies it to lib/ */" \
        "library (escml_$name) \{" \
        "  delay_model : table_lookup;" \
        "  time_unit : \"1ps\";" "  voltage_unit : \"1V\";" "  current_unit : \"1mA\";" \
        "  pulling_resistance_unit : \"1kohm\";" "  leakage_power_unit : \"1mW\";" \
        "  capacitive_load_unit (1, ff);" \
        "  nom_process : $process;" "  nom_temperature : [dict get $corner temp];" "  nom_voltage : $vdd;" \
        "  voltage_map (VCC, $vdd);" "  voltage_map (VEE, 0);" \
        "  voltage_map (VB, [format %.4f [dict get $fastest vb_v]]);" \
        "  input_threshold_pct_rise : 50;" "  input_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" "  output_threshold_pct_fall : 50;" \
        "  slew_lower_threshold_pct_rise : 20;" "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_upper_threshold_pct_rise : 80;" "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_derate_from_library : 1;" \
        "  operating_conditions ($name) \{" "    process : $process;" \
        "    temperature : [dict get $corner temp];" "    voltage : $vdd;" "  \}" \
        "  default_operating_conditions : $name;"]
    lappend lines {*}$templates {*}$groups "\}"
    return [join $lines \n]\n
}

# tclsh char/liberty.tcl CORNER OUT.lib
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/liberty.tcl CORNER OUT.lib"
        exit 2
    }
    lassign $argv name out
    if {[catch {
        set corners [divider::corners [file join $liberty::root signoff escml.limits.toml]]
        if {![dict exists $corners $name]} {
            error "no corner $name in the specification"
        }
        set text [liberty::library [dict get $corners $name] [file join $liberty::root build]]
        file mkdir [file dirname $out]
        set handle [open $out.part w]
        puts -nonewline $handle $text
        close $handle
        file rename -force $out.part $out
    } message]} {
        puts stderr "liberty: $name: $message"
        file delete -force $out $out.part
        exit 1
    }
}
