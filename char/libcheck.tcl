source [file join [file dirname [file normalize [info script]]] arcs.tcl]
source [file join [file dirname [file normalize [info script]]] kit.tcl]
source [file join [file dirname [file normalize [info script]]] pulldown.tcl]

namespace eval libcheck {
    variable root $arcs::root

    # the divider's CK to Q rise after CK was high and low for a vector each, at sign-off's grid
    # point: a second run that ngspice measures itself, with a finer time step, thresholds on Q's
    # settled levels
    variable rise_point {3 2}
    variable rise_step_ps 0.05

    # energy: a second run whose integrals ngspice takes itself, with half the time step
    variable energy_share 0.25
    variable energy_floor_fj 0.05

    # VB = VBE (1 + RA / RB): VBE of the reference XQM from the plan's table at 1.25 mA per
    # emitter, plus kT/q ln(1.7 / 1.25) = 8 mV for its 1.7 mA in one emitter
    variable vbe_table {0 0.91 27 0.89 85 0.845}
    variable vbe_extra 0.008
    variable vb_tolerance 0.05
}

# VBE at a temperature, linear between the table's points
proc libcheck::vbe {temp} {
    variable vbe_table
    foreach {t1 v1} [lrange $vbe_table 0 end-2] {t2 v2} [lrange $vbe_table 2 end] {
        if {$temp >= $t1 && $temp <= $t2} {
            return [expr {$v1 + ($v2 - $v1) * ($temp - $t1) / ($t2 - $t1)}]
        }
    }
    error "no VBE at $temp C"
}

# the hand VB of cml_bias_1 at a temperature, from its schematic's RA and RB
proc libcheck::vb_hand {temp} {
    variable vbe_extra
    set upper [pulldown::resistance $temp {*}[pulldown::size cml_bias_1 XRA]]
    set lower [pulldown::resistance $temp {*}[pulldown::size cml_bias_1 XRB]]
    return [expr {([vbe $temp] + $vbe_extra) * (1 + $upper / $lower)}]
}

# whether a figure lies within a share of the other, or within an absolute floor
proc libcheck::near {value other share {floor 0}} {
    return [expr {abs($value - $other) <= $share * max(abs($value), abs($other)) + $floor}]
}

# the energy of each edge of the input pair by ngspice's own integrals, at the Liberty's point
proc libcheck::energies {folder corner cell} {
    set folder [file normalize $folder]
    lassign [arcs::prepare $folder $corner $cell] header path instance
    set slew $arcs::quick_ps
    set load $arcs::light_ff
    lassign [arcs::timeline $slew $load] first second end ramp
    set deck [arcs::deck $header $path $instance $cell $slew $load]
    set step [expr {($arcs::step_ps + $arcs::step_ps_per_ff * $load) / 2.0}]
    set lines {}
    foreach {name start stop} [list rise [expr {$first - $ramp}] [expr {$second - $ramp}] \
            fall [expr {$second - $ramp}] [expr {$end - 1}]] {
        lappend lines [format "meas tran q_%s integ i(vvcc) from=%.4fp to=%.4fp" $name $start $stop] \
            [format "meas tran i_%s find i(vvcc) at=%.4fp" $name $stop] \
            [format "let e_%s = -(q_%s - i_%s * %.4fp) * {vdd} * 1e15" $name $name $name [expr {$stop - $start}]] \
            "echo \"energy_${name}_fj = \$&e_$name\""
    }
    regsub {tran \S+ (\S+) 0 \S+} $deck [format "tran %.4fp \\1 0 %.4fp" $step $step] deck
    regsub {wrdata [^\n]*} $deck [string map {& \\& \\ \\\\} [join $lines \n]] deck
    set deck [string map [list "{vdd}" [dict get $corner vdd]] $deck]
    divider::ngspice $folder $deck
    return [arcs::values [file join $folder run.log] {energy_rise_fj energy_fall_fj}]
}

# a pin's scalar rise or fall energy in the library
proc libcheck::pin_energy {library cell pin kind} {
    set group [kit::only_child [kit::cell $library $cell] pin $pin]
    set table [kit::table $library [kit::only_child [kit::only_child $group internal_power] $kind]]
    return [lindex [dict get $table values] 0 0]
}

# every check of one corner's library; a line a figure, and the count of misses
proc libcheck::check {corner path} {
    variable root
    variable energy_share
    variable energy_floor_fj
    variable vb_tolerance
    set name [dict get $corner name]
    set library [kit::read_liberty $path [dict keys $arcs::timed]]
    set misses 0

    # VB against the hand calculation
    set stated ""
    foreach attribute [kit::attributes $library voltage_map] {
        lassign [lindex $attribute 0] net value
        if {$net eq "VB"} { set stated $value }
    }
    if {![string is double -strict $stated]} {
        error "$path gives no voltage_map of VB"
    }
    set hand [vb_hand [dict get $corner temp]]
    set ok [near $stated $hand $vb_tolerance]
    incr misses [expr {!$ok}]
    puts [format "%s vb: voltage_map %.4f V, hand %.4f V, %s" $name $stated $hand [expr {$ok ? "ok" : "miss"}]]

    foreach cell [dict keys $arcs::timed] {
        if {[dict get [arcs::cell $cell] drives] ne {A pair}} continue
        set folder [file join $root build char check $name $cell]
        file delete -force $folder

        # each edge of the pair: A rises with A_N falling, then the reverse
        set again [energies [file join $folder energy] $corner $cell]
        foreach {edge kinds} {rise {A rise_power A_N fall_power} fall {A fall_power A_N rise_power}} {
            set stated [expr {[pin_energy $library $cell {*}[lrange $kinds 0 1]] + [pin_energy $library $cell {*}[lrange $kinds 2 3]]}]
            set second [dict get $again energy_${edge}_fj]
            set ok [near $stated $second $energy_share $energy_floor_fj]
            incr misses [expr {!$ok}]
            puts [format "%s %s energy of A %s: Liberty %.4f fJ, second run %.4f fJ, %s" \
                $name $cell $edge $stated $second [expr {$ok ? "ok" : "miss"}]]
        }

        # max_capacitance: within max_transition there, past it one bisection step heavier
        set pin [kit::only_child [kit::cell $library $cell] pin Y]
        set heaviest [kit::number $pin max_capacitance]
        set limit [kit::number [kit::only_child [kit::cell $library $cell] pin A] max_transition]
        set step [expr {($arcs::heavy_to - $arcs::heavy_from) / 2.0 ** $arcs::heavy_steps}]
        set exponent [expr {log($heaviest) / log(2)}]
        set inside [arcs::within [file join $folder heavy] $corner $cell $arcs::fastest_from_ps $limit $exponent]
        set beyond [arcs::within [file join $folder beyond] $corner $cell $arcs::fastest_from_ps $limit [expr {$exponent + $step}]]
        set ok [expr {$inside && !$beyond}]
        incr misses [expr {!$ok}]
        puts [format "%s %s max_capacitance %.3f fF: %s max_transition %.1f ps there, %s one step heavier, %s" \
            $name $cell $heaviest [expr {$inside ? "within" : "past"}] $limit [expr {$beyond ? "still within" : "past"}] \
            [expr {$ok ? "ok" : "miss"}]]
    }

    # the divider: its stated load, and its committed rate against its own pulse width limits
    set row [divider::committed [file join $root doc datasheet.csv] $name]
    set cell [kit::cell $library cml_div2_1]
    foreach pin {Q Q_N} {
        set stated [kit::number [kit::only_child $cell pin $pin] max_capacitance]
        set ok [expr {abs($stated - [dict get $row load_ff]) <= 1e-3}]
        incr misses [expr {!$ok}]
        puts [format "%s cml_div2_1 max_capacitance of %s %.3f fF, stated load %.3f fF, %s" \
            $name $pin $stated [dict get $row load_ff] [expr {$ok ? "ok" : "miss"}]]
    }
    lassign [divider_rise [file join $root build char check $name cml_div2_1] $corner \
        [file join $root build char limits $name]] slew_ps load_ff second
    set stated [rise_entry $library $slew_ps $load_ff]
    set ok [arc_within $stated $second]
    incr misses [expr {!$ok}]
    puts [format "%s cml_div2_1 CK to Q rise after a vector of CK high and one low at %.2f ps and %.2f fF: Liberty %.3f ps, second run %.3f ps, %s" \
        $name $slew_ps $load_ff $stated $second [expr {$ok ? "ok" : "miss"}]]

    set slew [sine_slew [dict get $row rate_ghz]]
    set widths [pulse_widths $library $slew]
    puts [format "%s cml_div2_1 clock slew at the committed rate (a sine) %.3f ps" $name $slew]
    foreach line [story [dict get $row rate_ghz] $widths] {
        incr misses [string match *miss $line]
        puts "$name cml_div2_1 $line"
    }
    return $misses
}

# a Liberty delay against a second run, within sign-off's bound of the configuration: 5 % or
# 0.5 ps, whichever is more
proc libcheck::arc_within {stated second} {
    return [expr {abs($stated - $second) <= max(0.05 * abs($second), 0.5)}]
}

# the divider's CK to Q rise delay of Liberty at a slew and load, in ps
proc libcheck::rise_entry {library slew load} {
    set time [expr {[dict get [kit::units $library] time] * 1e12}]
    set pin [kit::only_child [kit::cell $library cml_div2_1] pin Q]
    set table [kit::table $library [kit::only_child [kit::arc $pin CK rising_edge] cell_rise]]
    return [expr {[kit::lookup $table [dict create input_net_transition [expr {$slew / $time}] \
        total_output_net_capacitance $load]] * $time}]
}

# the divider's CK to Q rise of its table runs, after CK was high and low for a vector each, at
# the grid point of rise_point: ngspice finds Q's settled levels and its crossing of their middle
# itself; {slew load delay} in ps and fF
proc libcheck::divider_rise {folder corner limits} {
    variable rise_point
    variable rise_step_ps
    set folder [file normalize $folder]
    file delete -force $folder
    lassign [arcs::axes $limits cml_div2_1] slews loads
    lassign $rise_point i j
    set slew [lindex $slews $i]
    set load [lindex $loads $j]
    lassign [arcs::prepare $folder $corner cml_div2_1] header path instance
    set stimulus [arcs::stimulus cml_div2_1 CK $slew $load]
    lassign [dict get $stimulus events] first
    lassign [lindex [dict get $stimulus windows] 0] from to
    set deck [arcs::deck $header $path $instance cml_div2_1 $slew $load]
    set lines [list [format "meas tran q_low find v(q) at=%.4fp" $from] [format "meas tran q_high find v(q) at=%.4fp" $to] \
        "let middle = (q_low + q_high) / 2" \
        [format "meas tran q_half when v(q)=\$&middle rise=1 from=%.4fp to=%.4fp" $from $to] \
        [format "let delay = (q_half - %.4fp) * 1e12" $first] "echo \"delay_ps = \$&delay\""]
    regsub {tran \S+ (\S+) 0 \S+} $deck [format "tran %.4fp \\1 0 %.4fp" $rise_step_ps $rise_step_ps] deck
    regsub {wrdata [^\n]*} $deck [string map {& \\& \\ \\\\} [join $lines \n]] deck
    set deck [string map [list "{vdd}" [dict get $corner vdd] "{vdd-0.25}" [expr {[dict get $corner vdd] - 0.25}]] $deck]
    divider::ngspice $folder $deck
    return [list $slew $load [dict get [arcs::values [file join $folder run.log] {delay_ps}] delay_ps]]
}

# the divider's least high and low pulse widths of CK, in ps, at a CK slew in ps, from their
# tables (linear, and extended past the ends as OpenSTA does)
proc libcheck::pulse_widths {library slew} {
    set time [expr {[dict get [kit::units $library] time] * 1e12}]
    set found {}
    foreach timing [kit::children [kit::only_child [kit::cell $library cml_div2_1] pin CK] timing] {
        if {![kit::has $timing timing_type] || [kit::text $timing timing_type] ne "min_pulse_width"} continue
        foreach level {high low} kind {rise_constraint fall_constraint} {
            set table [kit::table $library [kit::only_child $timing $kind]]
            dict set found $level [expr {[kit::lookup $table [dict create related_pin_transition [expr {$slew / $time}]]] * $time}]
        }
    }
    if {[dict size $found] != 2} {
        error "cml_div2_1 CK has no min_pulse_width timing group"
    }
    return $found
}

# the 20 % to 80 % time of a sine of the clock, as the rate finder drives it above 20 GHz
proc libcheck::sine_slew {rate_ghz} {
    return [expr {1000.0 / $rate_ghz * 2.0 * asin(0.6) / (2.0 * acos(-1))}]
}

# each half of the clock period at the committed rate must be no shorter than the least pulse
# width of that level at the clock's own slew, or the Liberty forbids the rate that the datasheet
# claims
proc libcheck::story {rate_ghz widths} {
    if {![string is double -strict $rate_ghz] || !($rate_ghz > 0)} {
        error "no committed rate '$rate_ghz'"
    }
    set half [expr {500.0 / $rate_ghz}]
    set lines {}
    foreach level {high low} {
        set width [dict get $widths $level]
        lappend lines [format "%s pulse width %.3f ps, half period %.3f ps at the committed %s GHz, %s" \
            $level $width $half $rate_ghz [expr {$width <= $half ? "ok" : "miss"}]]
    }
    return $lines
}

# tclsh char/libcheck.tcl CORNER LIB
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/libcheck.tcl CORNER LIB"
        exit 2
    }
    lassign $argv name path
    if {[catch {
        set corners [divider::corners [file join $libcheck::root signoff escml.limits.toml]]
        if {![dict exists $corners $name]} {
            error "no corner $name in the specification"
        }
        set misses [libcheck::check [dict get $corners $name] $path]
    } message]} {
        puts stderr "libcheck: $name: $message"
        exit 1
    }
    exit [expr {$misses > 0}]
}
