source [file join [file dirname [file normalize [info script]]] divider.tcl]

namespace eval cells {
    variable order {cml_buf_1 cml_buf_2 cml_buf_4 cml_latch_1 cml_ef_1 cml_bias_1 cml_div2_1}

    # levels, delays and supply come from a 1010 pattern at this clock, whose halves settle
    variable slow_ghz 2.0
    variable max_step_ps 0.5

    # the maximum rate: the least swing of each output, and the bisection of each cell, in Gb/s
    # for the buffers and in GHz of clock for the latch
    variable criterion_mv 200.0
    variable steps 7
    variable ranges {cml_buf_1 {10.0 170.0} cml_buf_2 {10.0 170.0} cml_buf_4 {10.0 170.0} cml_ef_1 {10.0 170.0}
        cml_latch_1 {10.0 90.0}}

    # cml_ef_1 drives block outputs, so its stated load is a capacitance alone
    variable ef_load_ff 50.0

    # the buffers' second load: this many inputs of their own kind on the same wires. Its load_ff
    # alone is written, because the divider's datasheet reader takes text in the load row only
    variable buffers {cml_buf_1 cml_buf_2 cml_buf_4}
    variable fanout 4

    # every transient writes these columns: the timed input pair, the output pair, the cell's
    # own supply current and the current into the pins whose capacitance is measured
    variable columns {time in in_n out out_n supply sense sense_n}

    # the divider's rate, supply and load are those of char/rate.tcl
    variable figures {
        cml_buf_1 {vdd_v temp_c load load_ff input_ff swing_mv supply_ma delay_ps delay_rise_ps
            delay_fall_ps load4_ff delay4_ps delay4_rise_ps delay4_fall_ps input_slew_ps slew_ps
            rate_gbps area_um2}
        cml_buf_2 {vdd_v temp_c load load_ff input_ff swing_mv supply_ma delay_ps delay_rise_ps
            delay_fall_ps load4_ff delay4_ps delay4_rise_ps delay4_fall_ps input_slew_ps slew_ps
            rate_gbps area_um2}
        cml_buf_4 {vdd_v temp_c load load_ff input_ff swing_mv supply_ma delay_ps delay_rise_ps
            delay_fall_ps load4_ff delay4_ps delay4_rise_ps delay4_fall_ps input_slew_ps slew_ps
            rate_gbps area_um2}
        cml_latch_1 {vdd_v temp_c load load_ff input_ff swing_mv supply_ma delay_ps delay_rise_ps
            delay_fall_ps input_slew_ps slew_ps ck_q_ps ck_q_rise_ps ck_q_fall_ps rate_ghz area_um2}
        cml_ef_1 {vdd_v temp_c load load_ff input_ff swing_mv supply_ma delay_ps delay_rise_ps
            delay_fall_ps input_slew_ps slew_ps rate_gbps area_um2}
        cml_bias_1 {vdd_v temp_c vb_v supply_ma swing_mv area_um2}
        cml_div2_1 {load_ff input_ff swing_mv delay_ps delay_rise_ps delay_fall_ps input_slew_ps slew_ps area_um2}
    }
}

# sampling

# index of the last row at or before time
proc cells::index_at {rows time} {
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {$time < [lindex $rows 0 0] - 1e-6 || $time > [lindex $rows end 0] + 1e-6} {
        error "[format %.2f $time] ps is outside the waveform"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {[lindex $rows $high 0] <= $time ? $high : $low}]
}

proc cells::value_at {rows column time} {
    set time [expr {min(max($time, [lindex $rows 0 0]), [lindex $rows end 0])}]
    set index [index_at $rows $time]
    set row [lindex $rows $index]
    if {$index == [llength $rows] - 1} {
        return [lindex $row $column]
    }
    set next [lindex $rows $index+1]
    set span [expr {[lindex $next 0] - [lindex $row 0]}]
    if {$span <= 0} {
        return [lindex $row $column]
    }
    set share [expr {($time - [lindex $row 0]) / $span}]
    return [expr {[lindex $row $column] + $share * ([lindex $next $column] - [lindex $row $column])}]
}

# the first time after from and before to at which column passes level, or "" if none
proc cells::crossing {rows column level from to} {
    set index [index_at $rows $from]
    set count [llength $rows]
    set previous [list $from [value_at $rows $column $from]]
    for {incr index} {$index < $count} {incr index} {
        set row [lindex $rows $index]
        set time [lindex $row 0]
        if {$time > $to} {
            set row [list $to [value_at $rows $column $to]]
            set time $to
        } else {
            set row [list $time [lindex $row $column]]
        }
        lassign $previous a_time a
        set b [lindex $row 1]
        if {($a - $level) * ($b - $level) < 0 || ($b == $level && $a != $level)} {
            return [expr {$a_time + ($time - $a_time) * ($level - $a) / ($b - $a)}]
        }
        if {$time >= $to} break
        set previous $row
    }
    return ""
}

# the 20 %, 50 % and 80 % points of a swing from low to high
proc cells::points {low high} {
    set span [expr {$high - $low}]
    return [list [expr {$low + 0.2 * $span}] [expr {$low + 0.5 * $span}] [expr {$low + 0.8 * $span}]]
}

# settled low and high of a column: the samples taken at times, split about their middle
proc cells::settled {rows column times} {
    set values [lmap time $times {value_at $rows $column $time}]
    set middle [expr {([tcl::mathfunc::min {*}$values] + [tcl::mathfunc::max {*}$values]) / 2.0}]
    set lows [lmap value $values {expr {$value < $middle ? $value : [continue]}}]
    set highs [lmap value $values {expr {$value >= $middle ? $value : [continue]}}]
    if {[llength $lows] == 0 || [llength $highs] == 0
            || [tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values] < 1e-3} {
        error "column $column does not move between its settled samples"
    }
    return [list [average $lows] [average $highs]]
}

proc cells::average {values} {
    set total 0.0
    foreach value $values { set total [expr {$total + $value}] }
    return [expr {$total / [llength $values]}]
}

# mean of a column from from to to, by the trapezoid rule
proc cells::mean {rows column from to} {
    if {!($to > $from)} {
        error "no span to average over"
    }
    set total 0.0
    set previous [list $from [value_at $rows $column $from]]
    set index [index_at $rows $from]
    foreach row [lrange $rows $index+1 end] {
        set time [expr {min([lindex $row 0], $to)}]
        set value [expr {$time < [lindex $row 0] ? [value_at $rows $column $time] : [lindex $row $column]}]
        set total [expr {$total + ($time - [lindex $previous 0]) * ($value + [lindex $previous 1]) / 2.0}]
        set previous [list $time $value]
        if {$time >= $to} break
    }
    return [expr {$total / ($to - $from)}]
}

# timing

# where each input edge of the source of a slow 1010 pattern begins, from its drive, as
# {time direction} of the true wire; the trapezoid rises at half a period and falls at a period
proc cells::edge_starts {clock_ghz from to {which both}} {
    if {$clock_ghz > $divider::sine_above_ghz} {
        error "the edges of a sine at $clock_ghz GHz are not timed"
    }
    set period [expr {1000.0 / $clock_ghz}]
    set list {}
    for {set step 1} {$step * $period / 2.0 <= $to + 1e-6} {incr step} {
        set time [expr {$step * $period / 2.0}]
        set direction [expr {$step % 2 ? "rise" : "fall"}]
        if {$time < $from - 1e-6 || ($which ne "both" && $which ne $direction)} continue
        lappend list [list $time $direction]
    }
    return $list
}

# input to output delays of one pair of columns, each timed at the 50 % point of its own settled
# swing: {direction delay} for each edge, the direction being the output's; an edge whose
# input or output does not reach its 50 % point before the next edge begins fails
proc cells::delays {rows input output edges samples half} {
    set in_mid [lindex [points {*}[settled $rows $input $samples]] 1]
    set out_mid [lindex [points {*}[settled $rows $output $samples]] 1]
    set list {}
    foreach edge $edges {
        set start [lindex $edge 0]
        set end [expr {$start + $half}]
        set in_time [crossing $rows $input $in_mid $start $end]
        if {$in_time eq ""} {
            error "the input never reaches its 50 % point after the edge at [format %.1f $start] ps"
        }
        set out_time [crossing $rows $output $out_mid $start $end]
        if {$out_time eq ""} {
            error "the output never reaches its 50 % point after the edge at [format %.1f $start] ps"
        }
        set direction [expr {[value_at $rows $output $start] < $out_mid ? "rise" : "fall"}]
        lappend list [list $direction [expr {$out_time - $in_time}]]
    }
    return $list
}

# 20 % to 80 % transitions of a column after each edge, {direction time}
proc cells::slews {rows column edges samples half} {
    lassign [points {*}[settled $rows $column $samples]] lower middle upper
    set list {}
    foreach edge $edges {
        set start [lindex $edge 0]
        set end [expr {$start + $half}]
        set rising [expr {[value_at $rows $column $start] < $middle}]
        set first [crossing $rows $column [expr {$rising ? $lower : $upper}] $start $end]
        set last ""
        if {$first ne ""} {
            set last [crossing $rows $column [expr {$rising ? $upper : $lower}] $first $end]
        }
        if {$last eq ""} {
            error "no full transition after the edge at [format %.1f $start] ps"
        }
        lappend list [list [expr {$rising ? "rise" : "fall"}] [expr {$last - $first}]]
    }
    return $list
}

# the largest rising and falling figure of a list of {direction value}, and the larger of both
proc cells::worst {list} {
    set worst [dict create rise "" fall ""]
    foreach item $list {
        lassign $item direction value
        set old [dict get $worst $direction]
        if {$old eq "" || $value > $old} {
            dict set worst $direction $value
        }
    }
    foreach direction {rise fall} {
        if {[dict get $worst $direction] eq ""} {
            error "no $direction edge was timed"
        }
    }
    dict set worst both [expr {max([dict get $worst rise], [dict get $worst fall])}]
    return $worst
}

# the smallest of the swings of the given columns
proc cells::least_swing {rows columns samples} {
    set least ""
    foreach column $columns {
        lassign [settled $rows $column $samples] low high
        set swing [expr {$high - $low}]
        if {$least eq "" || $swing < $least} {
            set least $swing
        }
    }
    return $least
}

# capacitance of the pins behind a current column, as the charge of each edge over the swing of
# the voltage column; the pins' steady base currents before and after the edge's 50 % point are
# taken off first
proc cells::capacitance {rows voltage current edges samples half} {
    lassign [settled $rows $voltage $samples] low high
    set middle [lindex [points $low $high] 1]
    set values {}
    foreach edge $edges {
        set start [lindex $edge 0]
        set end [expr {$start + $half}]
        set time [crossing $rows $voltage $middle $start $end]
        if {$time eq ""} {
            error "the sensed pin never reaches its 50 % point after the edge at [format %.1f $start] ps"
        }
        set charge [expr {[mean $rows $current $start $end] * $half
            - [value_at $rows $current $start] * ($time - $start)
            - [value_at $rows $current $end] * ($end - $time)}]
        set step [expr {[value_at $rows $voltage $end] - [value_at $rows $voltage $start]}]
        lappend values [expr {$charge / $step * 1e3}]
    }
    set mean [average $values]
    if {!($mean > 0)} {
        error "the sensed pins take no charge"
    }
    return $mean
}

# the swing of one column over the judged periods: the lowest of each period's highest value
# less the highest of each period's lowest value
proc cells::judged_swing {rows column period} {
    variable ::divider::judged_cycles
    set end [lindex $rows end 0]
    set from [expr {$end - $judged_cycles * $period}]
    if {[lindex $rows 0 0] > $from} {
        error "the waveform ends at [format %.1f $end] ps, before $judged_cycles periods could be judged"
    }
    set highs {}
    set lows {}
    for {set count 0} {$count < $judged_cycles} {incr count} {
        set start [expr {$from + $count * $period}]
        set stop [expr {$start + $period}]
        set values [list [value_at $rows $column $start] [value_at $rows $column $stop]]
        foreach row [lrange $rows [index_at $rows $start] [index_at $rows $stop]] {
            if {[lindex $row 0] > $start && [lindex $row 0] < $stop} {
                lappend values [lindex $row $column]
            }
        }
        lappend highs [tcl::mathfunc::max {*}$values]
        lappend lows [tcl::mathfunc::min {*}$values]
    }
    return [expr {[tcl::mathfunc::min {*}$highs] - [tcl::mathfunc::max {*}$lows]}]
}

# whether the outputs of a waveform file swing by the criterion in every judged period; the
# smaller swing of both outputs in mV
proc cells::judge {wave period} {
    variable columns
    variable criterion_mv
    set rows [divider::read_wave $wave [llength $columns]]
    set swing [expr {1e3 * min([judged_swing $rows [lsearch $columns out] $period],
        [judged_swing $rows [lsearch $columns out_n] $period])}]
    return [dict create passes [expr {$swing >= $criterion_mv}] swing_mv $swing]
}

# decks

# antiphase sources from the divider's drive on nodes NAME and NAME_n, later by delay_ps
proc cells::sources {name clock_ghz edge_ps {delay_ps 0.0}} {
    set lines {}
    foreach line [divider::drive $clock_ghz $edge_ps] {
        if {![regexp {^vck(_n)? ck(_n)? 0 (pulse|sin)\((.*)\)$} $line -> suffix - kind arguments]} {
            error "cannot read the drive $line"
        }
        set arguments [regexp -all -inline {\{[^\}]*\}|\S+} $arguments]
        if {$kind eq "pulse"} {
            lset arguments 2 [format %.4fp [expr {[string trimright [lindex $arguments 2] p] + $delay_ps}]]
        } elseif {$delay_ps > 0} {
            lappend arguments [format %.4fp $delay_ps]
        }
        lappend lines "v$name$suffix $name$suffix 0 $kind\([join $arguments]\)"
    }
    return $lines
}

# when a source's true wire passes its middle going up and going down, in ps after the start of
# a period
proc cells::middles {clock_ghz edge_ps} {
    set period [expr {1000.0 / $clock_ghz}]
    if {$clock_ghz > $divider::sine_above_ghz} {
        return [list 0.0 [expr {$period / 2.0}]]
    }
    set ramp [expr {$edge_ps / 0.6}]
    return [list [expr {$period / 2.0 + $ramp / 2.0}] [expr {fmod($period + $ramp / 2.0, $period)}]]
}

# the delay of the data sources, at half the clock, that puts their edges on the clock's falling
# middles
proc cells::data_delay {clock_ghz edge_ps} {
    set period [expr {1000.0 / $clock_ghz}]
    set fall [lindex [middles $clock_ghz $edge_ps] 1]
    set data [lindex [middles [expr {$clock_ghz / 2.0}] $edge_ps] 0]
    set delay [expr {fmod($fall - $data, $period)}]
    if {$delay < 0} {
        set delay [expr {$delay + $period}]
    }
    if {abs($delay) < 1e-9 || abs($delay - $period) < 1e-9} {
        set delay 0.0
    }
    return $delay
}

# the circuit of one bench, as lines, and the vectors of the columns after time. setup is chain
# (the cell between two of its own kind, cml_ef_1 after a buffer), fanout (a buffer after one of
# its own kind and before several), transparent (latches with CK held high), clocked (a latch
# clocked from the sources, its data through a buffer) or divider
proc cells::circuit {cell setup clock_ghz} {
    variable ef_load_ff
    variable buffers
    variable fanout
    set wire "${divider::wire_ff}f"
    set edge $divider::edge_ps
    set low "{vdd-$divider::swing}"
    set held [list "vhigh ckh 0 {vdd}" "vhigh_n ckh_n 0 $low"]
    set senses [list "vsense out load 0" "vsense_n out_n load_n 0"]
    set wires [list "cw out 0 $wire" "cw_n out_n 0 $wire"]
    set vectors {v(in) v(in_n) v(out) v(out_n) supply i(vsense) i(vsense_n)}
    if {$cell in $buffers && $setup in {chain fanout}} {
        set lines [list {*}[sources s $clock_ghz $edge] \
            "xdrive s s_n in in_n vb vcc 0 $cell" "cwin in 0 $wire" "cwin_n in_n 0 $wire" \
            "xdut in in_n out out_n vb vcc_dut 0 $cell" {*}$wires {*}$senses]
        if {$setup eq "chain"} {
            lappend lines "xload load load_n z z_n vb vcc 0 $cell"
        } else {
            for {set count 1} {$count <= $fanout} {incr count} {
                lappend lines "xload$count load load_n z$count z${count}_n vb vcc 0 $cell"
            }
        }
        return [list $lines $vectors]
    }
    switch -- $cell/$setup {
        cml_ef_1/chain {
            set lines [list {*}[sources s $clock_ghz $edge] \
                "xdrive s s_n drive drive_n vb vcc 0 cml_buf_1" \
                "cwin drive 0 $wire" "cwin_n drive_n 0 $wire" \
                "vsense drive in 0" "vsense_n drive_n in_n 0" \
                "xdut in in_n out out_n vb vcc_dut 0 cml_ef_1" \
                "cout out 0 ${ef_load_ff}f" "cout_n out_n 0 ${ef_load_ff}f"]
        }
        cml_latch_1/transparent {
            set lines [list {*}[sources s $clock_ghz $edge] {*}$held \
                "xdrive s s_n ckh ckh_n in in_n vb vcc 0 cml_latch_1" "cwin in 0 $wire" "cwin_n in_n 0 $wire" \
                "xdut in in_n ckh ckh_n out out_n vb vcc_dut 0 cml_latch_1" {*}$wires {*}$senses \
                "xload load load_n ckh ckh_n z z_n vb vcc 0 cml_latch_1"]
        }
        cml_latch_1/clocked {
            # the clock is the timed input here
            set lines [list {*}[sources in $clock_ghz $edge] \
                {*}[sources s [expr {$clock_ghz / 2.0}] $edge [data_delay $clock_ghz $edge]] {*}$held \
                "xdrive s s_n d d_n vb vcc 0 cml_buf_1" "cwd d 0 $wire" "cwd_n d_n 0 $wire" \
                "xdut d d_n in in_n out out_n vb vcc_dut 0 cml_latch_1" {*}$wires {*}$senses \
                "xload load load_n ckh ckh_n z z_n vb vcc 0 cml_latch_1"]
        }
        cml_div2_1/divider {
            set lines [list {*}[sources in $clock_ghz $edge] \
                "xdut in in_n out out_n vb vcc_dut 0 cml_div2_1" {*}$wires {*}$senses \
                "xload load load_n z z_n vb vcc 0 cml_div2_1" \
                ".ic v(out)=$low v(out_n)={vdd} v(xdut.qs)=$low v(xdut.qs_n)={vdd}" \
                ".ic v(z)=$low v(z_n)={vdd} v(xload.qs)=$low v(xload.qs_n)={vdd}"]
        }
        default {
            error "no bench $setup for $cell"
        }
    }
    return [list $lines $vectors]
}

# models, netlists and supplies: the bias cell on a copy of VCC, so that vcc_dut carries the
# cell's own current alone
proc cells::fixture {header netlist} {
    return [list ".include $header" ".include $netlist" \
        "vcc vcc 0 {vdd}" "vcc_dut vcc_dut 0 {vdd}" "ebias vccb 0 vcc 0 1" "xbias vb vccb 0 cml_bias_1"]
}

# a whole transient deck
proc cells::deck {header netlist cell setup clock_ghz span_ps wave} {
    variable max_step_ps
    lassign [circuit $cell $setup $clock_ghz] lines vectors
    set period [expr {1000.0 / $clock_ghz}]
    set step [expr {min($period / 40.0, $max_step_ps)}]
    return [join [list "* $cell, $setup at $clock_ghz GHz" \
        {*}[fixture $header $netlist] \
        {*}$lines \
        ".option method=gear" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        [format "tran %.4fp %.4fp 0 %.4fp" [expr {$step / 4.0}] $span_ps $step] \
        "let supply = -i(vcc_dut)" \
        "wrdata $wave [join $vectors]" \
        ".endc" ".end"] \n]\n
}

# the operating point of the bias cell on its own supply, setting the tail of a buffer whose
# input is held high
proc cells::bias_deck {header netlist} {
    return [join [list "* cml_bias_1 and a unit tail that it sets" \
        ".include $header" ".include $netlist" \
        "vcc vcc 0 {vdd}" "vcc_dut vcc_dut 0 {vdd}" \
        "va a 0 {vdd}" "va_n a_n 0 {vdd-$divider::swing}" \
        "xdut vb vcc_dut 0 cml_bias_1" \
        "xbuf a a_n y y_n vb vcc 0 cml_buf_1" \
        ".control" "set num_threads=1" "op" \
        "let swing_mv = (v(vcc) - v(y_n)) * 1000" "let vb_v = v(vb)" "let supply_ma = -i(vcc_dut) * 1000" \
        {echo "swing_mv = $&swing_mv"} {echo "vb_v = $&vb_v"} {echo "supply_ma = $&supply_ma"} \
        ".endc" ".end"] \n]\n
}

# running

# the time simulated for an output of this period: settling, then the judged periods
proc cells::span_ps {period} {
    return [expr {max($divider::settle_cycles * $period, $divider::settle_ps) + $divider::judged_cycles * $period}]
}

# one ngspice run of a deck in a folder of its own; the text of its log
proc cells::run {folder deck} {
    file delete -force [file join $folder wave.txt]
    return [divider::ngspice $folder $deck]
}

# name = value figures that a log prints
proc cells::log_figures {text names} {
    set figures [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
        if {[llength $found] != 2} {
            error "the log gives $name [expr {[llength $found] / 2}] times"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || $value != $value} {
            error "the log gives $name as $value"
        }
        dict set figures $name $value
    }
    return $figures
}

# one transient of a cell's bench, its rows
proc cells::simulate {job cell setup clock_ghz period name} {
    variable columns
    set folder [file join [dict get $job folder] $name]
    run $folder [deck [dict get $job header] [dict get $job netlist] $cell $setup $clock_ghz [span_ps $period] wave.txt]
    return [divider::read_wave [file join $folder wave.txt] [llength $columns]]
}

# whether a cell keeps the criterion at a rate: Gb/s of a 1010 pattern, or GHz of the latch's
# clock
proc cells::passes {job cell rate} {
    if {$cell eq "cml_latch_1"} {
        set clock $rate
        set period [expr {2000.0 / $rate}]
        set setup clocked
    } else {
        set clock [expr {$rate / 2.0}]
        set period [expr {1000.0 / $clock}]
        set setup chain
    }
    set name rate_[string map {. p} [format %g $rate]]
    set folder [file join [dict get $job folder] $name]
    run $folder [deck [dict get $job header] [dict get $job netlist] $cell $setup $clock [span_ps $period] wave.txt]
    return [dict get [judge [file join $folder wave.txt] $period] passes]
}

# measurement

# levels, supply, delays, slews and capacitances of a slow run; timed is the list of edges that
# switch the output, and all edges of the source are sampling points
proc cells::slow_figures {rows clock_ghz timed_which sensed} {
    variable columns
    set period [expr {1000.0 / $clock_ghz}]
    set end [lindex $rows end 0]
    set from [expr {$end - $divider::judged_cycles * $period}]
    set samples [lmap edge [edge_starts $clock_ghz $from $end] {lindex $edge 0}]
    set timed [edge_starts $clock_ghz $from [expr {$end - $period / 2.0}] $timed_which]
    set half [expr {$period / 2.0}]
    foreach name $columns {
        set $name [lsearch $columns $name]
    }
    set figures [dict create]
    dict set figures swing_mv [expr {1e3 * [least_swing $rows [list $out $out_n] $samples]}]
    dict set figures supply_ma [expr {1e3 * [mean $rows $supply [lindex $samples 0] [lindex $samples end]]}]
    set delays [worst [concat [delays $rows $in $out $timed $samples $half] [delays $rows $in_n $out_n $timed $samples $half]]]
    dict set figures delays $delays
    set slews [worst [concat [slews $rows $in $timed $samples $half] [slews $rows $in_n $timed $samples $half]]]
    dict set figures input_slew_ps [dict get $slews both]
    dict set figures slew_ps [dict get [worst [concat [slews $rows $out $timed $samples $half] \
        [slews $rows $out_n $timed $samples $half]]] both]
    set voltages [expr {$sensed eq "in" ? [list $in $in_n] : [list $out $out_n]}]
    set farads {}
    foreach voltage $voltages current [list $sense $sense_n] {
        lappend farads [capacitance $rows $voltage $current $timed $samples $half]
    }
    dict set figures input_ff [average $farads]
    return $figures
}

# area from the cell's abstract
proc cells::area_um2 {path} {
    set text [divider::slurp $path]
    set number {([0-9]+(?:\.[0-9]+)?)}
    if {[llength [regexp -all -inline -line "^\\s*SIZE\\s" $text]] != 1
            || ![regexp -line "^\\s*SIZE\\s+$number\\s+BY\\s+$number\\s*;\\s*$" $text -> width height]} {
        error "$path has no single SIZE line"
    }
    return [expr {$width * $height}]
}

# every figure of one cell at one corner, as a dict in the order of the cell's figure list
proc cells::characterise {job cell} {
    variable figures
    variable slow_ghz
    variable ranges
    variable steps
    variable ef_load_ff
    variable buffers
    variable fanout
    set corner [dict get $job corner]
    set result [dict create vdd_v [dict get $corner vdd] temp_c [dict get $corner temp]]
    set wire [format %g $divider::wire_ff]
    set period [expr {1000.0 / $slow_ghz}]

    switch -- $cell {
        cml_bias_1 {
            set folder [file join [dict get $job folder] op]
            set text [run $folder [bias_deck [dict get $job header] [dict get $job netlist]]]
            set found [log_figures $text {vb_v supply_ma swing_mv}]
            dict set result vb_v [format %.3f [dict get $found vb_v]]
            dict set result supply_ma [format %.3f [dict get $found supply_ma]]
            dict set result swing_mv [format %.1f [dict get $found swing_mv]]
        }
        cml_buf_1 - cml_buf_2 - cml_buf_4 - cml_ef_1 {
            set rows [simulate $job $cell chain $slow_ghz $period slow]
            set slow [slow_figures $rows $slow_ghz both [expr {$cell eq "cml_ef_1" ? "in" : "out"}]]
            if {$cell in $buffers} {
                set rows [simulate $job $cell fanout $slow_ghz $period fanout]
                set heavy [slow_figures $rows $slow_ghz both out]
                dict set result load4_ff [format %.1f [expr {$divider::wire_ff + [dict get $heavy input_ff]}]]
                foreach name {delay4_ps delay4_rise_ps delay4_fall_ps} edge {both rise fall} {
                    dict set result $name [format %.2f [dict get $heavy delays $edge]]
                }
            }
            set rate [divider::bisect {*}[dict get $ranges $cell] $steps [list cells::passes $job $cell]]
            dict set result rate_gbps [format %.3f $rate]
        }
        cml_latch_1 {
            set rows [simulate $job $cell transparent $slow_ghz $period slow]
            set slow [slow_figures $rows $slow_ghz both out]
            set rows [simulate $job $cell clocked $slow_ghz [expr {2 * $period}] clocked]
            set clocked [slow_figures $rows $slow_ghz rise out]
            set ck_q [dict get $clocked delays]
            dict set result ck_q_ps [format %.2f [dict get $ck_q both]]
            dict set result ck_q_rise_ps [format %.2f [dict get $ck_q rise]]
            dict set result ck_q_fall_ps [format %.2f [dict get $ck_q fall]]
            set rate [divider::bisect {*}[dict get $ranges $cell] $steps [list cells::passes $job $cell]]
            dict set result rate_ghz [format %.3f $rate]
        }
        cml_div2_1 {
            set rows [simulate $job $cell divider $slow_ghz [expr {2 * $period}] slow]
            set slow [slow_figures $rows $slow_ghz rise out]
        }
        default {
            error "no bench for $cell"
        }
    }

    if {[info exists slow]} {
        foreach name {swing_mv input_ff} format {%.1f %.2f} {
            dict set result $name [format $format [dict get $slow $name]]
        }
        dict set result supply_ma [format %.3f [dict get $slow supply_ma]]
        dict set result input_slew_ps [format %.2f [dict get $slow input_slew_ps]]
        dict set result slew_ps [format %.2f [dict get $slow slew_ps]]
        set delays [dict get $slow delays]
        dict set result delay_ps [format %.2f [dict get $delays both]]
        dict set result delay_rise_ps [format %.2f [dict get $delays rise]]
        dict set result delay_fall_ps [format %.2f [dict get $delays fall]]
        if {$cell eq "cml_ef_1"} {
            dict set result load "[format %g $ef_load_ff] fF"
            dict set result load_ff [format %.1f $ef_load_ff]
        } else {
            dict set result load "$cell [expr {$cell eq "cml_div2_1" ? "CK" : [lindex [ports $cell] 0]}] + $wire fF"
            dict set result load_ff [format %.1f [expr {$divider::wire_ff + [dict get $slow input_ff]}]]
        }
    }
    dict set result area_um2 [format %.1f [area_um2 [dict get $job lef]]]

    set ordered [dict create]
    foreach name [dict get $figures $cell] {
        if {![dict exists $result $name]} {
            error "$cell has no figure $name"
        }
        dict set ordered $name [dict get $result $name]
    }
    return $ordered
}

# the first input pin of a cell, which names its stated load
proc cells::ports {cell} {
    return [dict get {cml_buf_1 {A A_N} cml_buf_2 {A A_N} cml_buf_4 {A A_N} cml_latch_1 {D D_N} cml_ef_1 {A A_N}
        cml_div2_1 {CK CK_N}} $cell]
}

# rows of the datasheet table, header first
proc cells::csv {cell corner figures} {
    set lines [list cell,corner,figure,value]
    dict for {name value} $figures {
        if {[string first , $value] >= 0 || [string first \n $value] >= 0} {
            error "$cell $corner $name: '$value' does not fit one field"
        }
        lappend lines "$cell,$corner,$name,$value"
    }
    return [join $lines \n]\n
}

# tclsh char/cells.tcl CELL CORNER OUT.csv
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh char/cells.tcl CELL CORNER OUT.csv"
        exit 2
    }
    lassign $argv cell name out
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {
        if {$cell ni $cells::order} {
            error "no cell $cell in the datasheet"
        }
        set corners [divider::corners [file join $root signoff escml.limits.toml]]
        if {![dict exists $corners $name]} {
            error "no corner $name in the specification"
        }
        set corner [dict get $corners $name]
        set folder [file join $root build char cells $cell $name]
        file delete -force $folder
        file mkdir $folder
        set header [divider::header_file $folder $corner]
        set netlist [divider::netlist [file join $folder cells.spice] [lsort -unique [list cml_bias_1 cml_buf_1 $cell]]]
        set job [dict create corner $corner folder $folder header $header netlist $netlist \
            lef [file join $root build lef $cell.lef]]
        set figures [cells::characterise $job $cell]
        file mkdir [file dirname $out]
        set handle [open $out w]
        puts -nonewline $handle [cells::csv $cell $name $figures]
        close $handle
        puts "cells: $cell $name [join [lmap {key value} $figures {expr {$key eq "load" ? [continue] : "$key $value"}}] {, }]"
    } message]} {
        puts stderr "cells: $cell $name: $message"
        file delete -force $out
        exit 1
    }
}
