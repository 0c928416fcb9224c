source [file join [file dirname [file normalize [info script]]] rate.tcl]
source [file join [file dirname [file normalize [info script]]] reference.tcl]
source [file join [file dirname [file normalize [info script]]] sens.tcl]
source [file join [file dirname [file normalize [info script]]] cells.tcl]
source [file join [file dirname [file normalize [info script]]] constraint.tcl]

namespace eval datasheet {
    variable header cell,corner,figure,value
    variable number {^[+-]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$}

    # the kit's cells, as char/kit.tcl writes them, at its one corner
    variable kit {
        sg13g2_buf_1 {vdd_v temp_c delay_ps delay4_ps slew_ps area_um2 leakage_mw energy_fj power_mw_1ghz}
        sg13g2_buf_2 {vdd_v temp_c delay_ps delay4_ps slew_ps area_um2 leakage_mw energy_fj power_mw_1ghz}
        sg13g2_buf_4 {vdd_v temp_c delay_ps delay4_ps slew_ps area_um2 leakage_mw energy_fj power_mw_1ghz}
        sg13g2_dfrbp_1 {vdd_v temp_c toggle_ghz delay_ps setup_ps area_um2 leakage_mw power_mw}
    }
    variable kit_corner tt

    # each drive beside the kit's buffer of the same drive, and the divider beside its flip-flop
    variable drives {cml_buf_1 sg13g2_buf_1 cml_buf_2 sg13g2_buf_2 cml_buf_4 sg13g2_buf_4}
    variable flop sg13g2_dfrbp_1

    variable labels {
        vdd_v "VCC (V)"
        temp_c "Temperature (C)"
        load "Stated load"
        load_ff "Stated load as a capacitance (fF)"
        input_ff "Input capacitance of each wire (fF)"
        swing_mv "Output swing, smaller wire (mV)"
        supply_ma "Supply current (mA)"
        delay_ps "Delay at the stated load (ps)"
        delay_rise_ps "Delay, rising output (ps)"
        delay_fall_ps "Delay, falling output (ps)"
        load4_ff "Four-input load, four inputs of its own kind + the wire, as a capacitance (fF)"
        delay4_ps "Delay at the four-input load (ps)"
        delay4_rise_ps "Delay at the four-input load, rising output (ps)"
        delay4_fall_ps "Delay at the four-input load, falling output (ps)"
        input_slew_ps "Input transition, 20 % to 80 % (ps)"
        slew_ps "Output transition, 20 % to 80 % (ps)"
        ck_q_ps "CK to Q delay (ps)"
        ck_q_rise_ps "CK to Q delay, rising output (ps)"
        ck_q_fall_ps "CK to Q delay, falling output (ps)"
        rate_gbps "Maximum rate (Gb/s)"
        rate_ghz "Maximum clock (GHz)"
        vb_v "VB (V)"
        area_um2 "Area (um2)"
        fmax_ghz "Highest dividing clock, fmax (GHz)"
        power_mw_latch "Power per latch at fmax (mW)"
        pdp_fj "Power-delay product per latch at fmax (fJ)"
        lowest_ghz "Lowest dividing clock (GHz)"
        edge_ps "Slowest dividing clock edge, 20 % to 80 % (ps)"
        max_transition_ps "max_transition on CK and CK_N (ps)"
        leakage_mw "Leakage power (mW)"
        energy_fj "Energy of one rising and one falling output (fJ)"
        power_mw_1ghz "Power with a 1010 pattern at 1 Gb/s (mW)"
        toggle_ghz "Highest toggle clock (GHz)"
        setup_ps "Setup time (ps)"
        power_mw "Power at the highest toggle clock (mW)"
        ref_fmax_ghz "fmax of the reference schematic (GHz)"
        ref_supply_ma "Supply current of the reference schematic at the reported rate (mA)"
        sens_worst_mv "Largest least sine amplitude from 4 GHz to the reported rate, peak to peak on each wire (mV)"
        sens_worst_ghz "Clock of the largest least sine amplitude (GHz)"
        fosc_ghz "Self-oscillation frequency of Q with CK and CK_N held (GHz)"
    }

    # labels that differ by cell
    variable cell_labels {
        cml_latch_1 {delay_ps "D to Q delay at the stated load, CK high (ps)"
            delay_rise_ps "D to Q delay, rising output (ps)" delay_fall_ps "D to Q delay, falling output (ps)"
            input_ff "Input capacitance of D and D_N, CK high (fF)"}
        cml_div2_1 {delay_ps "CK to Q delay at the stated load (ps)"
            delay_rise_ps "CK to Q delay, rising output (ps)" delay_fall_ps "CK to Q delay, falling output (ps)"
            input_ff "Input capacitance of CK and CK_N (fF)" input_slew_ps "Clock transition, 20 % to 80 % (ps)"
            rate_ghz "Reported rate (GHz)" supply_ma "Supply current at fmax (mA)"}
        cml_bias_1 {swing_mv "Swing of a unit tail that it sets (mV)"}
        sg13g2_buf_1 {delay_ps "Delay at the same input transition and load (ps)"}
        sg13g2_dfrbp_1 {delay_ps "Clock to Q delay (ps)"}
    }
    variable paper "An Ultra Low-Power (\u2264 13.6 mW/latch) Static Frequency Divider in an InP/InGaAs DHBT Technology"
}

# the figures that a cell must have, in order
proc datasheet::expected {cell} {
    variable kit
    if {$cell eq "cml_div2_1"} {
        return [concat $rate::fields $reference::fields $sens::fields [dict get $cells::figures $cell]]
    }
    if {[dict exists $cells::figures $cell]} {
        return [dict get $cells::figures $cell]
    }
    return [dict get $kit $cell]
}

proc datasheet::label {cell figure} {
    variable labels
    variable cell_labels
    if {[dict exists $cell_labels $cell $figure]} {
        return [dict get $cell_labels $cell $figure]
    }
    if {![dict exists $labels $figure]} {
        error "no label for the figure $figure"
    }
    return [dict get $labels $figure]
}

# the datasheet file as a dict: cell, corner, figure, value, in file order. Cells come in the
# library's order, then the kit's; each cell's corners in one order, each corner's rows
# together; anything malformed fails
proc datasheet::read_csv {path} {
    variable header
    variable number
    variable kit
    variable kit_corner
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne $header} {
        error "$path begins with '[lindex $lines 0]', not $header"
    }
    if {[llength $lines] < 2} {
        error "$path has no rows"
    }

    # rows
    set order [concat $cells::order [dict keys $kit]]
    set table [dict create]
    set line_number 1
    set last ""
    foreach line [lrange $lines 1 end] {
        incr line_number
        set values [split $line ,]
        if {[llength $values] != 4} {
            error "$path line $line_number: [llength $values] fields, 4 expected"
        }
        lassign $values cell corner figure value
        if {$cell ni $order} {
            error "$path line $line_number: no cell '$cell' in the datasheet"
        }
        if {![regexp {^\w+$} $corner]} {
            error "$path line $line_number: corner '$corner' is not a name"
        }
        if {$figure eq "load"} {
            if {[string trim $value] eq ""} {
                error "$path line $line_number: no load"
            }
        } elseif {![regexp $number $value]} {
            error "$path line $line_number: $figure '$value' is not a number"
        }
        if {[dict exists $table $cell $corner $figure]} {
            error "$path line $line_number: $cell $corner $figure again"
        }
        if {[list $cell $corner] ne $last} {
            if {[dict exists $table $cell $corner]} {
                error "$path line $line_number: the rows of $cell $corner are not together"
            }
            if {$last ne "" && [lsearch -exact $order $cell] < [lsearch -exact $order [lindex $last 0]]} {
                error "$path line $line_number: $cell after [lindex $last 0]"
            }
            set last [list $cell $corner]
        }
        dict set table $cell $corner $figure $value
    }

    # every cell with every corner and figure
    set corners ""
    foreach cell $order {
        if {![dict exists $table $cell]} {
            error "$path has no rows of $cell"
        }
        set own [dict keys [dict get $table $cell]]
        if {$cell in $cells::order} {
            if {$corners eq ""} {
                set corners $own
            } elseif {$own ne $corners} {
                error "$path gives $cell at [join $own {, }], [lindex $order 0] at [join $corners {, }]"
            }
        } elseif {$own ne [list $kit_corner]} {
            error "$path gives $cell at [join $own {, }], not at $kit_corner alone"
        }
        foreach corner $own {
            set expected [expected $cell]
            foreach figure [dict keys [dict get $table $cell $corner]] {
                if {$figure ni $expected} {
                    error "$path: $cell $corner has an unknown figure $figure"
                }
            }
            foreach figure $expected {
                if {![dict exists $table $cell $corner $figure]} {
                    error "$path: $cell $corner has no $figure"
                }
            }
        }

        # one stated load at every corner
        if {"load" in [expected $cell]} {
            set first [lindex $own 0]
            foreach corner $own {
                if {[dict get $table $cell $corner load] ne [dict get $table $cell $first load]} {
                    error "$path: $cell has the load '[dict get $table $cell $corner load]' at $corner\
                        and '[dict get $table $cell $first load]' at $first"
                }
            }
        }
    }
    return $table
}

# a figure as written, or nothing for a cell without it. expr would turn 5.30 into 5.3
proc datasheet::optional {figures name} {
    if {[dict exists $figures $name]} {
        return [dict get $figures $name]
    }
    return ""
}

proc datasheet::heading {text mark} {
    return [list $text [string repeat $mark [string length $text]] ""]
}

proc datasheet::paragraph {text} {
    set lines {}
    set line ""
    foreach word [split [regsub -all {\s+} [string trim $text] " "] " "] {
        if {$line ne "" && [string length "$line $word"] > 100} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    lappend lines $line ""
    return $lines
}

# a list-table from a header row and rows, each a list of cells
proc datasheet::table {head rows {stub 1}} {
    set lines [list ".. list-table::" "   :header-rows: 1"]
    if {$stub} {
        lappend lines "   :stub-columns: 1"
    }
    lappend lines ""
    foreach row [concat [list $head] $rows] {
        set mark "   * -"
        foreach cell $row {
            if {$cell eq ""} {
                lappend lines $mark
            } else {
                lappend lines "$mark $cell"
            }
            set mark "     -"
        }
    }
    lappend lines ""
    return $lines
}

proc datasheet::figure_table {table cell figures} {
    set corners [dict keys [dict get $table $cell]]
    set rows {}
    foreach figure $figures {
        lappend rows [concat [list [label $cell $figure]] [lmap corner $corners {dict get $table $cell $corner $figure}]]
    }
    return [table [concat Figure $corners] $rows]
}

# the page, from the table alone; the conditions are the variables of char/cells.tcl,
# char/divider.tcl and char/rate.tcl
proc datasheet::render {table} {
    set corners [dict keys [dict get $table [lindex $cells::order 0]]]
    set swing_mv [format %g [expr {$divider::swing * 1000.0}]]
    set edge [format %g $divider::edge_ps]
    set sine [format %g $divider::sine_above_ghz]
    set wire [format %g $divider::wire_ff]
    set slow [format %g $cells::slow_ghz]
    set slow_rate [format %g [expr {2 * $cells::slow_ghz}]]
    set cycles $divider::judged_cycles
    set criterion [format %g $cells::criterion_mv]

    set page [list \
        ".. Generated by char/datasheet.tcl from doc/datasheet.csv, which char/rate.tcl, char/cells.tcl" \
        ".. and char/kit.tcl (make char) write from simulations of the extracted layout and from the" \
        ".. kit's Liberty. Edit neither file by hand." ""]
    lappend page {*}[heading "escml datasheet" =]
    set conditions [lmap corner $corners {
        set row [dict get $table [lindex $cells::order 0] $corner]
        format "%s (%s V, %s C)" $corner [dict get $row vdd_v] [dict get $row temp_c]
    }]
    lappend page {*}[paragraph "Every figure below is simulated with ngspice on the extracted layout of\
        the cell, with VB from an extracted cml_bias_1, at each corner of the specification:\
        [join $conditions { and }]. The comparison with the kit's standard cells at the end is read\
        from the kit's Liberty file."]

    # summary
    lappend page {*}[heading "Summary" -]
    set rows {}
    foreach cell $cells::order {
        foreach corner $corners {
            set figures [dict get $table $cell $corner]
            set rate ""
            if {[dict exists $figures rate_gbps]} {
                set rate "[dict get $figures rate_gbps] Gb/s"
            } elseif {[dict exists $figures rate_ghz]} {
                set rate "[dict get $figures rate_ghz] GHz"
            }
            set load [expr {[dict exists $figures load] ? "``[dict get $figures load]``" : ""}]
            lappend rows [list $cell $corner [dict get $figures swing_mv] [dict get $figures supply_ma] \
                [optional $figures delay_ps] [optional $figures delay4_ps] $rate $load]
        }
    }
    lappend page {*}[table {Cell Corner "Swing (mV)" "Supply (mA)" "Delay (ps)" "Delay, four inputs (ps)"
        "Maximum rate" "Stated load"} $rows]
    lappend page {*}[paragraph "The swing is the smaller of the two output wires, the supply current is\
        the mean current of the cell's own VCC, and the delay is that of the cell on its stated load.\
        A buffer's second delay is that into four inputs of its own kind.\
        The latch's delay is D to Q with CK high, and the divider's is CK to Q. The divider's supply\
        current and rate are those of its own section below. The bias cell's swing is that of a unit\
        tail that it sets."]

    # conditions
    lappend page {*}[heading "Conditions" -]
    lappend page {*}[paragraph "The cell under test has a VCC source of its own. The cells that drive\
        and load it share a second source, and cml_bias_1 is fed from a voltage-controlled copy of\
        that source, so the current of the first source is the cell's own."]
    lappend page {*}[paragraph "The stated load of a logic cell is the input of a second cell of its\
        own kind plus a wire capacitance of $wire fF on each output wire. cml_div2_1 drives the CK\
        input of a second divider, the latch drives the D input of a second latch whose CK is held\
        high, and cml_ef_1, which drives block outputs, drives [format %g $cells::ef_load_ff] fF on\
        each output and no cell. The stated load as a capacitance is $wire fF plus the input\
        capacitance of the second cell, which is the charge that flows into its input pin at each\
        edge, less its steady base current, divided by the pin's swing."]
    lappend page {*}[paragraph "The buffers ([join $cells::buffers {, }]) are also timed at a four-input\
        load, which is the inputs of $cells::fanout cells of their own kind on the same output node plus\
        the same $wire fF on each output wire. As a capacitance it is $wire fF plus the charge into all\
        $cells::fanout inputs, found as above. The buffer under test is driven as for its stated load."]
    lappend page {*}[paragraph "The input of the cell under test is driven by a cell of its own kind\
        (cml_ef_1 by a cml_buf_1, the latch's D by a second latch with CK held high), which also\
        drives $wire fF on each wire, and that cell is driven by antiphase sources of the $swing_mv mV\
        swing. Up to $sine GHz each source is a trapezoid with $edge ps edges from 20 % to 80 %, and\
        above it a sine of $swing_mv mV peak to peak. The divider's CK and CK_N, and the latch's CK\
        for its CK to Q delay and its maximum clock, are driven straight from the sources."]
    lappend page {*}[paragraph "Levels, supply current and delays are taken with a 1010 pattern at\
        $slow_rate Gb/s (a $slow GHz clock for the latch's CK to Q delay and for the divider), over\
        the last $cycles periods of a run. The settled levels of each wire are its values where the\
        sources' edges begin. A delay runs from the input wire's 50 % point to the output wire's\
        50 % point, each on its own settled swing, on both wires of the pair, and the larger of\
        the rising and the falling output is given. Transitions are timed from 20 % to 80 % of the\
        wire's settled swing, the slower of rise and fall. The latch's CK to Q delay is taken with\
        the data of its maximum clock, below, at a $slow GHz clock."]
    set ranges {}
    foreach {cell range} $cells::ranges {
        lassign $range low high
        lappend ranges "[format %g $low] to [format %g $high] [expr {$cell eq "cml_latch_1" ? "GHz" : "Gb/s"}]\
            for $cell"
    }
    lappend page {*}[paragraph "The maximum rate is the highest rate of a 1010 pattern at which both\
        output wires still swing by at least $criterion mV, while the cell is driven by and drives a\
        cell of its own kind as above. The swing of a wire is the lowest of its highest values less\
        the highest of its lowest values, one of each for each of the last $cycles periods. For the\
        latch it is the highest clock at which alternating data, a new bit every clock period that\
        changes at the clock's falling edge and passes through a cml_buf_1, reaches Q with that\
        swing. It is found by bisection in $cells::steps steps from [join $ranges {, }], and each\
        search must pass at its lower end and fail at its upper end. The divider's is its reported\
        rate."]
    lappend page {*}[paragraph "cml_bias_1 is characterised at its operating point, on a VCC source of\
        its own. Its VB sets the tail of a cml_buf_1 whose input is held at the full swing, and the\
        swing given is VCC less that buffer's low output."]

    # every figure of each cell
    lappend page {*}[heading "Figures of each cell" -]
    foreach cell $cells::order {
        lappend page {*}[heading $cell ~]
        lappend page {*}[figure_table $table $cell [dict get $cells::figures $cell]]
    }

    lappend page {*}[divider_section $table]
    lappend page {*}[timing_section]
    lappend page {*}[kit_section $table]
    return [join [lrange $page 0 end-1] \n]\n
}

# how the Liberty files' setup, hold and pulse widths are found (char/constraint.tcl)
proc datasheet::timing_section {} {
    set share [format %g [expr {100 * $constraint::share}]]
    set settle [format %g $constraint::settle_ps]
    set load [format %g $constraint::load_ff]
    set margin [format %g $constraint::margin_ps]
    set shortest [format %g [expr {100 * $constraint::shortest_share}]]
    set resolution [format %g $constraint::resolution_ps]
    set page [heading "Setup, hold and pulse width" -]
    lappend page {*}[paragraph "The Liberty files give the setup and hold of cml_latch_1's D against\
        the falling CK, and the least widths of cml_div2_1's CK pulses, high and low. Each is searched\
        in ngspice on the extracted cell with an extracted cml_bias_1 and $load fF on Q and on Q_N, the\
        lightest load of the tables, at $constraint::points slews of each input, from the fastest edge\
        of a library cell to max_transition. The inputs are straight ramps of the library's swing,\
        each pair's wires in antiphase, and an edge's time is its 50 % point. Where the two ramps of\
        a short pulse overlap, the pin follows their sum."]
    lappend page {*}[paragraph "The latch starts at its operating point with CK high and D at its old\
        level. For setup, D moves and CK falls the gap later. The latch captures when Q and Q_N end,\
        $settle ps after the last edge, within $share % of their swing of the new levels, and the\
        setup is the least gap at which it captures. For hold, CK falls and D moves the gap later.\
        The latch holds when Q and Q_N end within $share % of their swing of the old levels and\
        neither passes the middle of its settled levels on the way, and the hold is the least gap at\
        which it holds. A negative gap puts the second edge first."]
    lappend page {*}[paragraph "The divider starts from its configured state, Q low with CK low. A high\
        pulse must make Q and Q_N each pass their middle exactly once and end toggled, $settle ps\
        after the pulse. A low pulse, given once Q has toggled high, must toggle it back in the same\
        way. The least width that does so is the figure. The end alone is not enough: with a slow\
        clock edge a longer pulse can leave both latches half open and the divider toggling several\
        times, and with the fastest edge Q can pass its middle three times just above the least\
        width."]
    lappend page {*}[paragraph "Each search runs both ends of its bracket first. The passing end must\
        pass and the failing end fail, or the search fails and no figure is written. For setup and\
        hold the bracket is half the two ramps' sum plus $margin ps on either side of zero. For a\
        pulse it runs from the ramp plus $margin ps down to $shortest % of the ramp. From the\
        passing end the search walks down in $constraint::walk equal steps to the first failure,\
        then halves that step until it is no longer than $resolution ps, and gives the passing end.\
        A figure therefore errs to the safe side by less than $resolution ps."]
    return $page
}

# the divider's rate finder, its figures and conditions
proc datasheet::divider_section {table} {
    variable paper
    set load [dict get $table cml_div2_1 [lindex [dict keys [dict get $table cml_div2_1]] 0] load]
    set swing_mv [format %g [expr {$divider::swing * 1000.0}]]
    set edge [format %g $divider::edge_ps]
    set sine [format %g $divider::sine_above_ghz]
    set floor [format %g [expr {$divider::q4_floor * 100.0}]]
    set threshold [format %g [expr {$divider::threshold_v * 1000.0}]]
    set spread [format %g [expr {$divider::spread * 100.0}]]
    set half_spread [format %g [expr {$divider::half_spread * 100.0}]]
    set cycles $divider::judged_cycles
    set edge_clocks [join [lrange $rate::edge_clocks 0 end-1] ", "]
    set last_edge_clock [lindex $rate::edge_clocks end]

    set page [heading "cml_div2_1 static divider" -]
    lappend page {*}[paragraph "cml_div2_1 divides the differential clock on CK and CK_N by two,\
        and Q and Q_N toggle at every rising edge of CK. The figures below are made by char/rate.tcl\
        (``make char``) on the extracted layout of cml_div2_1, with VB from an extracted cml_bias_1,\
        at each corner of the specification."]

    lappend page {*}[heading "Divider conditions" ~]
    lappend page {*}[paragraph "Q and Q_N drive the stated load (``$load``), which is the clock input\
        of a second cml_div2_1 plus a wire capacitance on each of Q and Q_N. Every figure of the table\
        is taken on this load."]
    lappend page {*}[paragraph "CK and CK_N are driven in antiphase. Up to $sine GHz each wire carries\
        a trapezoid of the $swing_mv mV swing with $edge ps edges from 20 % to 80 %. Above $sine GHz\
        each wire carries a sine of $swing_mv mV peak to peak, because a $edge ps edge leaves no flat\
        top there."]
    lappend page {*}[paragraph "A run divides when the differential output Q - Q_N toggles at least\
        [expr {$cycles - 1}] times in the last $cycles clock periods, every toggle two clock periods\
        after the last but one within $spread % and one clock period after the last within\
        $half_spread %, so that a skewed duty cycle still counts. A toggle is a swing of Q - Q_N from\
        below -$threshold mV to above +$threshold mV or back."]

    lappend page {*}[heading "Divider figures" ~]
    lappend page {*}[figure_table $table cml_div2_1 [concat [lsearch -all -inline -not -exact $rate::fields load] \
        $reference::fields $sens::fields]]

    lappend page {*}[paragraph "The reported rate is the highest clock at which the divider divides\
        and the collector current of every clock follower (XQ4A and XQ4B of both latches) stays at or\
        above $floor % of its mean over the last $cycles clock periods, at the corner and in\
        [llength $rate::seeds] mismatch samples (seeds [lindex $rate::seeds 0] to\
        [lindex $rate::seeds end], apart from those of sign-off). It is found by bisection from\
        [format %g $rate::low_ghz] GHz to [format %g $rate::high_ghz] GHz in $rate::steps steps,\
        and the bench div_rate runs the divider at this rate under sign-off. fmax is the highest\
        clock that divides, with no condition on the followers, bisected from the reported rate\
        upward in the same way."]
    lappend page {*}[paragraph "The supply current is the mean current of the divider's own VCC at\
        fmax. The power per latch is half of that current times VCC, and the power-delay product per\
        latch is that power times half a clock period at fmax. Both include the clock followers.\
        The reference paper, *$paper*, gives 90.5 fJ per latch at 60.0 GHz with the currents used\
        here, and 113.0 fJ at its highest clock of 61.2 GHz with raised currents (Table III)."]
    lappend page {*}[paragraph "The reference schematic (benches/reference/div2_reference.spice) is the\
        divider of the same paper's Fig. 1 written from the circuit as one flat netlist, never\
        derived from the layout, with the devices,\
        tails, emitter resistors and Q4 pull-downs of cml_div2_1 and a cml_bias_1 schematic on its\
        tails, so that only its wiring is ideal. Its fmax is bisected from the reported rate upward\
        as the extracted divider's, on the same load and drive, and its supply current is taken at the\
        reported rate. The bench div_ref runs both dividers at their fmax and one step above it\
        under sign-off and judges their ratios."]
    lappend page {*}[paragraph "As first drawn, with the two wires of each pair side by side and\
        every port track across the cell (``make char`` of 2026-12-22, and the bench div_ref run on\
        that build on 2026-12-23), the divider's reported rate was 53.125 GHz at tt and 40.625 GHz\
        at ss, its fmax 55.69 GHz and 42.48 GHz, its power-delay product per latch 136.5 fJ and\
        147.1 fJ, and its fmax 0.682 and 0.707 of the reference's. The figures above are those of\
        the redrawn divider (template document, Shields), on a stated load that the redrawing\
        lightened too."]
    lappend page {*}[paragraph "The lowest dividing clock is the lowest of the listed clocks, three\
        to an octave from [format %g $rate::lowest_from_ghz] GHz to the reported rate, that divides\
        with the trapezoid."]
    lappend page {*}[paragraph "A slow clock edge holds both latches half open at the crossing and\
        lets the loop self-oscillate. The trapezoid's edge is therefore lengthened at $edge_clocks and\
        $last_edge_clock GHz, by bisection from [format %g $rate::edge_low_ps] ps to\
        [format %g $rate::edge_high_ps] ps in $rate::edge_steps steps, and the slowest dividing edge\
        is the shortest of the results. An edge of [format %g $rate::edge_high_ps] ps means that the\
        longest edge tried still divides. max_transition on CK and CK_N is two thirds of the slowest\
        dividing edge."]
    lappend page {*}[paragraph "The sine sensitivity is the least amplitude of antiphase sines about\
        the clock's common level at which the divider divides, at the listed clocks three to an octave\
        from [format %g $sens::low_ghz] GHz to the reported rate. char/sens.tcl bisects it from 0 mV\
        to [format %g $sens::high_mv] mV in $sens::steps halvings, to a resolution of [format %g [sens::step_mv]] mV,\
        and doc/sensitivity.csv holds the curve. Such a run divides when it passes the\
        judgement above over its last $sens::judged_cycles clock periods, after at least\
        [format %g $sens::settle_ps] ps, and the rising crossings of Q - Q_N also keep to a grid of\
        two clock periods within [format %g [expr {$sens::lock_share * 100}]] % of it. The\
        self-oscillation frequency is that of Q - Q_N with CK and CK_N held at their common level,\
        the divider started at its configured state, measured from [format %g $sens::osc_from_ps] ps\
        to [format %g $sens::osc_stop_ps] ps. The divider study (doc/divider.rst) gives the curve as a plot."]
    return $page
}

# each drive against the kit's buffer of the same drive, cml_div2_1 against its flip-flop wired as
# a toggle
proc datasheet::kit_section {table} {
    variable kit_corner
    variable drives
    variable flop
    set divider [dict get $table cml_div2_1 $kit_corner]
    set toggle [dict get $table $flop $kit_corner]
    set divider_power [format %.2f [expr {[dict get $divider supply_ma] * [dict get $divider vdd_v]}]]
    set first [dict get $table [lindex $drives 0] $kit_corner]
    set kit_first [dict get $table [lindex $drives 1] $kit_corner]

    set page [heading "Comparison with the kit's standard cells" -]
    lappend page {*}[paragraph "The kit's figures are read by char/kit.tcl from the Liberty file of\
        its standard cells at [dict get $kit_first vdd_v] V and [dict get $kit_first temp_c] C. Each\
        of the kit's buffers is taken at the input transition, the stated load and the four-input\
        load of the escml buffer of the same drive at $kit_corner, which the table gives. The escml\
        figures are those of $kit_corner ([dict get $first vdd_v] V, [dict get $first temp_c] C).\
        A CML cell draws its supply current whatever it does, so its power is VCC times that current\
        at any rate, while the kit's cells draw power as they switch."]

    # each row: its label, the escml figure and the kit's, "same" for the condition that both share
    set rows {}
    foreach {name mine theirs} [list \
            "Supply (V)" vdd_v vdd_v \
            "Input transition, 20 % to 80 % (ps)" input_slew_ps same \
            "Stated load (fF)" load_ff same \
            "Delay at the stated load (ps)" delay_ps delay_ps \
            "Four-input load (fF)" load4_ff same \
            "Delay at the four-input load (ps)" delay4_ps delay4_ps \
            [label sg13g2_buf_1 slew_ps] slew_ps slew_ps \
            "Static power (mW)" power leakage_mw \
            [label sg13g2_buf_1 power_mw_1ghz] power power_mw_1ghz \
            [label sg13g2_buf_1 energy_fj] "" energy_fj \
            "Maximum rate (Gb/s)" rate_gbps "" \
            [label sg13g2_buf_1 area_um2] area_um2 area_um2] {
        set row [list $name]
        foreach {cell buffer} $drives {
            set ours [dict get $table $cell $kit_corner]
            dict set ours power [format %.2f [expr {[dict get $ours supply_ma] * [dict get $ours vdd_v]}]]
            lappend row [optional $ours $mine]
            if {$theirs eq "same"} {
                lappend row [optional $ours $mine]
            } else {
                lappend row [optional [dict get $table $buffer $kit_corner] $theirs]
            }
        }
        lappend rows $row
    }
    lappend page {*}[table [concat Figure $drives] $rows]

    lappend page {*}[paragraph "$flop is wired as a toggle, with Q_N on its own D. Its highest toggle\
        clock is one over the clock to Q_N delay plus the setup time of D, or twice its minimum\
        pulse width where that is longer. cml_div2_1's is its reported rate, its delay is CK to Q at\
        [format %g $cells::slow_ghz] GHz on its stated load, and its power is at fmax."]
    lappend page {*}[table [list Figure cml_div2_1 $flop] [list \
        [list "Supply (V)" [dict get $divider vdd_v] [dict get $toggle vdd_v]] \
        [list [label $flop toggle_ghz] [dict get $divider rate_ghz] [dict get $toggle toggle_ghz]] \
        [list [label $flop delay_ps] [dict get $divider delay_ps] [dict get $toggle delay_ps]] \
        [list [label $flop setup_ps] "" [dict get $toggle setup_ps]] \
        [list "Static power (mW)" $divider_power [dict get $toggle leakage_mw]] \
        [list [label $flop power_mw] $divider_power [dict get $toggle power_mw]] \
        [list [label $flop area_um2] [dict get $divider area_um2] [dict get $toggle area_um2]]]]
    return $page
}

# tclsh char/datasheet.tcl IN.csv OUT.rst
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/datasheet.tcl IN.csv OUT.rst"
        exit 2
    }
    lassign $argv in out
    set temporary $out.part
    if {[catch {
        set page [datasheet::render [datasheet::read_csv $in]]
        file mkdir [file dirname $out]
        set handle [open $temporary w]
        fconfigure $handle -encoding utf-8 -translation lf
        puts -nonewline $handle $page
        close $handle
        file rename -force $temporary $out
    } message]} {
        puts stderr "datasheet: $message"
        catch {close $handle}
        file delete -force $temporary $out
        exit 1
    }
}
