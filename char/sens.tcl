source [file join [file dirname [file normalize [info script]]] divider.tcl]

namespace eval sens {
    # listed clocks, three to an octave from low_ghz to the reported rate; the index of a point
    # beyond the last that a rate up to the rate finder's bound can need writes no search
    variable low_ghz 4.0
    variable points 15

    # least amplitude, peak to peak on each wire: bisection from 0 mV, which is no clock and is
    # never run, to high_mv, which must divide, in steps halvings
    variable high_mv 512.0
    variable steps 8

    # a sine run settles for settle_ps and at least settle_cycles clock periods, and is judged over
    # judged_cycles; near twice the free-running frequency the loop runs within the judge's spread
    # of the clock without any drive, so a run divides only where the output's rising crossings
    # also keep to a grid of two clock periods within lock_share of it
    variable settle_cycles 8
    variable settle_ps 1000.0
    variable judged_cycles 16
    variable lock_share 0.02

    # self-oscillation: CK and CK_N at their common level, the divider started at its configured
    # state by .ic, simulated to osc_stop_ps and measured from osc_from_ps; time steps as for a
    # clock of osc_step_ghz
    variable osc_from_ps 1000.0
    variable osc_stop_ps 3000.0
    variable osc_step_ghz 25.0
    variable osc_least_periods 8

    # the second reading of the free-running frequency: the peak of the output's spectrum, over a
    # coarse grid and then a fine one about its best point
    variable spectrum_low_ghz 1.0
    variable spectrum_high_ghz 100.0
    variable spectrum_coarse_ghz 0.25
    variable spectrum_fine_ghz 0.005

    # the divider's figures in the datasheet, in order
    variable fields {sens_worst_mv sens_worst_ghz fosc_ghz}
    variable header cell,corner,clock_ghz,least_mv
}

proc sens::step_mv {} {
    variable high_mv
    variable steps
    return [expr {$high_mv / 2.0 ** $steps}]
}

# the listed clocks up to a rate
proc sens::clocks {rate} {
    variable low_ghz
    return [divider::clocks $low_ghz $rate]
}

# antiphase sines about the common level of CK and CK_N; an amplitude of 0 holds both there
proc sens::drive {clock_ghz amplitude_mv} {
    set common "vdd-[format %g [expr {$divider::swing / 2.0}]]"
    if {![string is double -strict $amplitude_mv] || $amplitude_mv < 0} {
        error "no clock amplitude '$amplitude_mv'"
    }
    if {$amplitude_mv == 0} {
        return [list "vck ck 0 {$common}" "vck_n ck_n 0 {$common}"]
    }
    set half [format %g [expr {$amplitude_mv / 2000.0}]]
    return [list \
        "vck ck 0 sin({$common} $half ${clock_ghz}g)" \
        "vck_n ck_n 0 sin({$common} -$half ${clock_ghz}g)"]
}

proc sens::span_ps {clock_ghz} {
    variable settle_cycles
    variable settle_ps
    variable judged_cycles
    return [divider::span_ps $clock_ghz $settle_cycles $settle_ps $judged_cycles]
}

# times at which column crosses zero upward, from a time on, by linear interpolation
proc sens::crossings {rows from {column 1}} {
    set list {}
    set previous ""
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$previous ne "" && $time >= $from} {
            lassign $previous before was
            if {$was < 0 && $value >= 0} {
                lappend list [expr {$before + ($time - $before) * (-$was) / ($value - $was)}]
            }
        }
        set previous [list $time $value]
    }
    return $list
}

# how far the output's rising crossings over the judged cycles stray from a grid of two clock
# periods, as a share of it; Inf where there are fewer than two
proc sens::lock_spread {rows clock_ghz} {
    variable judged_cycles
    set period [expr {1000.0 / $clock_ghz}]
    set from [expr {[lindex $rows end 0] - $judged_cycles * $period}]
    set times [crossings $rows $from]
    if {[llength $times] < 2} {
        return Inf
    }
    set first [lindex $times 0]
    set offsets {}
    set index 0
    foreach time $times {
        lappend offsets [expr {$time - $first - $index * 2.0 * $period}]
        incr index
    }
    return [expr {([tcl::mathfunc::max {*}$offsets] - [tcl::mathfunc::min {*}$offsets]) / (2.0 * $period)}]
}

# the rate finder's judgement over the judged cycles, and locked to the clock
proc sens::judge {rows clock_ghz} {
    variable judged_cycles
    variable lock_share
    set result [divider::judge $rows $clock_ghz $judged_cycles]
    set spread [lock_spread $rows $clock_ghz]
    dict set result lock_spread $spread
    if {[dict get $result divides] && !($spread <= $lock_share)} {
        dict set result divides 0
        dict set result why [format "the output drifts %.3f of its period against the clock" $spread]
    }
    return $result
}

# one sine run in a folder of its own, judged
proc sens::simulate {folder header netlist clock_ghz amplitude_mv} {
    set name [string map {. p} [format "%s_%s" [format %g $clock_ghz] [format %g $amplitude_mv]]]
    set rows [divider::simulate [file join $folder $name] $header $netlist $clock_ghz $divider::edge_ps \
        cml_div2_1 [drive $clock_ghz $amplitude_mv] [span_ps $clock_ghz]]
    return [judge $rows $clock_ghz]
}

# the least amplitude that divides: test must pass at high_mv; 0 mV is no clock, so it counts as
# failing and is never run
proc sens::least {test} {
    variable high_mv
    variable steps
    if {![{*}$test $high_mv]} {
        error "does not divide at the upper bound of $high_mv mV"
    }
    return [lindex [divider::halve 0.0 $high_mv $steps [list sens::fails $test]] 1]
}

proc sens::fails {test amplitude} {
    return [expr {![{*}$test $amplitude]}]
}

proc sens::divides {run clock amplitude} {
    return [dict get [{*}$run $clock $amplitude] divides]
}

# every committed least amplitude divides and one step below it does not; run is a command prefix
# that takes a clock and an amplitude and gives the judgement of one run
proc sens::verify {curve run} {
    set step [step_mv]
    foreach point $curve {
        lassign $point clock least
        if {![divides $run $clock $least]} {
            error "the committed $least mV does not divide at $clock GHz"
        }
        set below [expr {$least - $step}]
        if {[divides $run $clock $below]} {
            error "[format %g $below] mV, one step below the committed $least mV, divides at $clock GHz"
        }
    }
    return [worst $curve]
}

# one point job's file: {clock least}, or nothing past the last listed clock
proc sens::read_point {path} {
    set words [regexp -all -inline {\S+} [divider::slurp $path]]
    if {$words eq "beyond"} {
        return {}
    }
    if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]]
            || ![string is double -strict [lindex $words 1]]} {
        error "$path: cannot read '$words'"
    }
    return $words
}

# the point of a curve of {clock least} points with the largest or the smallest amplitude, the
# first of equals
proc sens::extreme {curve sense} {
    if {[llength $curve] == 0} {
        error "the curve has no point"
    }
    if {$sense ni {largest smallest}} {
        error "no extreme '$sense'"
    }
    set found [lindex $curve 0]
    foreach point [lrange $curve 1 end] {
        set amplitude [lindex $point 1]
        if {$sense eq "largest" ? $amplitude > [lindex $found 1] : $amplitude < [lindex $found 1]} {
            set found $point
        }
    }
    return $found
}

proc sens::worst {curve} {
    return [extreme $curve largest]
}

# the curve of one corner from a sensitivity file, as {clock least} in the file's order; the
# whole file is read, so any garbled line fails
proc sens::committed {path corner} {
    variable header
    set number {^[0-9]+(?:\.[0-9]+)?$}
    set curve {}
    set seen [dict create]
    foreach row [divider::csv_rows $path $header] {
        lassign $row line_number line cell name clock least
        if {$cell ne "cml_div2_1" || ![regexp {^\w+$} $name] || ![regexp $number $clock] || ![regexp $number $least]} {
            error "$path line $line_number: cannot read '$line'"
        }
        if {[dict exists $seen $name $clock]} {
            error "$path line $line_number: $name $clock GHz given twice"
        }
        dict set seen $name $clock 1
        if {$name eq $corner} {
            lappend curve [list $clock $least]
        }
    }
    if {[llength $curve] == 0} {
        error "$path has no point for corner $corner"
    }
    return $curve
}

# a committed curve must list exactly the clocks of the rate, and every amplitude must be a point
# of the search
proc sens::check_curve {curve rate} {
    variable high_mv
    set clocks [clocks $rate]
    set given [lmap point $curve {lindex $point 0}]
    if {[llength $given] != [llength $clocks]} {
        error "the curve has [llength $given] clocks, the rate $rate GHz lists [llength $clocks]"
    }
    foreach clock $clocks other $given {
        if {abs($clock - $other) > 0.0005} {
            error "the curve gives $other GHz where the rate $rate GHz lists $clock GHz"
        }
    }
    set step [step_mv]
    foreach point $curve {
        lassign $point clock least
        set index [expr {round($least / $step)}]
        if {abs($least - $index * $step) > 1e-6 || $index < 1 || $least > $high_mv} {
            error "$least mV at $clock GHz is no point of the search in steps of $step mV"
        }
    }
    return $curve
}

# the frequency of a free-running output from its rising crossings after from, in GHz; an output
# that stays within the toggle threshold, or has too few periods, does not oscillate and fails
proc sens::oscillation {rows from} {
    variable osc_least_periods
    set values [lmap row $rows {expr {[lindex $row 0] >= $from ? [lindex $row 1] : [continue]}}]
    if {[llength $values] < 2} {
        error "no samples after [format %g $from] ps"
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {!($high > $divider::threshold_v) || !($low < -$divider::threshold_v)} {
        error [format "the output does not oscillate: Q - Q_N stays within %.1f mV and %.1f mV after %g ps" \
            [expr {$low * 1000}] [expr {$high * 1000}] $from]
    }
    set times [crossings $rows $from]
    set periods [expr {[llength $times] - 1}]
    if {$periods < $osc_least_periods} {
        error "the output does not oscillate: $periods periods after [format %g $from] ps, $osc_least_periods needed"
    }
    set frequency [expr {$periods * 1000.0 / ([lindex $times end] - [lindex $times 0])}]
    return [dict create fosc_ghz $frequency periods $periods low_v $low high_v $high]
}

# the magnitude of the output's spectrum at one frequency, over the samples after from, under a
# Hann window and by the trapezoidal rule on the simulator's own time points
proc sens::magnitude {rows from frequency_ghz} {
    set end [lindex $rows end 0]
    set span [expr {$end - $from}]
    set omega [expr {2.0 * acos(-1) * $frequency_ghz / 1000.0}]
    set real 0.0
    set imaginary 0.0
    set previous ""
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $from} continue
        set window [expr {0.5 - 0.5 * cos(2.0 * acos(-1) * ($time - $from) / $span)}]
        set value [expr {$window * [lindex $row 1]}]
        set current [list $time [expr {$value * cos($omega * $time)}] [expr {$value * sin($omega * $time)}]]
        if {$previous ne ""} {
            set width [expr {$time - [lindex $previous 0]}]
            set real [expr {$real + $width * ([lindex $current 1] + [lindex $previous 1]) / 2.0}]
            set imaginary [expr {$imaginary + $width * ([lindex $current 2] + [lindex $previous 2]) / 2.0}]
        }
        set previous $current
    }
    return [expr {hypot($real, $imaginary)}]
}

# the frequency of the spectrum's peak after from, in GHz
proc sens::spectrum_peak {rows from} {
    variable spectrum_low_ghz
    variable spectrum_high_ghz
    variable spectrum_coarse_ghz
    variable spectrum_fine_ghz
    if {!([lindex $rows end 0] > $from + 100.0)} {
        error "too short a waveform for a spectrum after [format %g $from] ps"
    }
    set best ""
    set count [expr {int(round(($spectrum_high_ghz - $spectrum_low_ghz) / $spectrum_coarse_ghz))}]
    for {set index 0} {$index <= $count} {incr index} {
        set frequency [expr {$spectrum_low_ghz + $index * $spectrum_coarse_ghz}]
        set magnitude [magnitude $rows $from $frequency]
        if {$best eq "" || $magnitude > [lindex $best 1]} {
            set best [list $frequency $magnitude]
        }
    }
    set centre [lindex $best 0]
    set count [expr {int(round($spectrum_coarse_ghz / $spectrum_fine_ghz))}]
    for {set index -$count} {$index <= $count} {incr index} {
        set frequency [expr {$centre + $index * $spectrum_fine_ghz}]
        set magnitude [magnitude $rows $from $frequency]
        if {$magnitude > [lindex $best 1]} {
            set best [list $frequency $magnitude]
        }
    }
    return [lindex $best 0]
}

# the self-oscillation run: the clock held, the divider at its configured start state
proc sens::osc_rows {folder header netlist} {
    variable osc_stop_ps
    variable osc_step_ghz
    return [divider::simulate [file join $folder oscillation] $header $netlist $osc_step_ghz $divider::edge_ps \
        cml_div2_1 [drive $osc_step_ghz 0] $osc_stop_ps]
}

# the sensitivity file's rows of one corner's curve
proc sens::csv {corner curve} {
    set lines {}
    foreach point $curve {
        lassign $point clock least
        lappend lines [format "cml_div2_1,%s,%s,%s" $corner $clock [format %g $least]]
    }
    return [join $lines \n]\n
}

# the rate of a rate finder's datasheet rows
proc sens::rate_of {path corner} {
    set figures [divider::committed $path $corner]
    if {![dict exists $figures rate_ghz]} {
        error "$path gives no rate for $corner"
    }
    return [dict get $figures rate_ghz]
}

proc sens::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# the last cycles of the Q4 currents at the rate, in mA, as columns for a plot
proc sens::q4_trace {rows clock_ghz cycles} {
    set from [expr {[lindex $rows end 0] - $cycles * 1000.0 / $clock_ghz}]
    set lines [list "time_ps q4a_m_ma q4b_m_ma q4a_s_ma q4b_s_ma"]
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $from} continue
        lappend lines [join [concat [format %.3f [expr {$time - $from}]] \
            [lmap value [lrange $row 4 7] {format %.4f [expr {$value * 1000.0}]}]] " "]
    }
    return [join $lines \n]\n
}

# tclsh char/sens.tcl point CORNER INDEX RATE.csv OUT: the least amplitude at one listed clock of
# this build's rate, or a line that says the list ends before it
# tclsh char/sens.tcl corner CORNER RATE.csv DATASHEET.csv CURVE.csv Q4.txt POINT...: the corner's
# curve, its worst point, the free-running frequency and the Q4 currents at the rate
proc sens::main {arguments} {
    set root $divider::root
    lassign $arguments mode name
    set corners [divider::corners [file join $root signoff escml.limits.toml]]
    if {![dict exists $corners $name]} {
        error "no corner $name in the specification"
    }
    set corner [dict get $corners $name]
    set index [lindex $arguments 2]
    if {$mode eq "point" && (![string is integer -strict $index] || $index < 0 || $index >= $sens::points)} {
        error "no point '$index'"
    }
    set folder [file join $root build char sens $name [expr {$mode eq "point" ? $index : "corner"}]]
    file delete -force $folder
    file mkdir $folder
    set header [divider::header_file $folder $corner]
    set netlist [divider::netlist [file join $folder cells.spice] {cml_bias_1 cml_div2_1}]

    switch -- $mode {
        point {
            if {[llength $arguments] != 5} {
                error "usage: tclsh char/sens.tcl point CORNER INDEX RATE.csv OUT"
            }
            lassign $arguments - - index rate_file out
            set clocks [clocks [rate_of $rate_file $name]]
            if {[llength $clocks] > $sens::points} {
                error "the rate lists [llength $clocks] clocks, more than the $sens::points points"
            }
            if {$index >= [llength $clocks]} {
                write $out "beyond\n"
                return
            }
            set clock [lindex $clocks $index]
            set run [list sens::simulate $folder $header $netlist]
            set least [least [list sens::divides $run $clock]]
            write $out "$clock [format %g $least]\n"
            puts "sens: $name $clock GHz [format %g $least] mV"
        }
        corner {
            if {[llength $arguments] < 7} {
                error "usage: tclsh char/sens.tcl corner CORNER RATE.csv DATASHEET.csv CURVE.csv Q4.txt POINT..."
            }
            lassign $arguments - - rate_file datasheet curve_file q4_file
            set rate [rate_of $rate_file $name]
            set curve {}
            foreach path [lrange $arguments 6 end] {
                set point [read_point $path]
                if {[llength $point]} {
                    lappend curve $point
                }
            }
            set curve [lsort -real -index 0 $curve]
            check_curve $curve $rate
            lassign [worst $curve] worst_clock worst_mv

            set rows [osc_rows $folder $header $netlist]
            set fosc [dict get [oscillation $rows $sens::osc_from_ps] fosc_ghz]

            set rows [divider::simulate [file join $folder q4] $header $netlist $rate $divider::edge_ps]
            write $q4_file [q4_trace $rows $rate 4]

            write $curve_file [csv $name $curve]
            write $datasheet [join [list cell,corner,figure,value \
                "cml_div2_1,$name,sens_worst_mv,[format %g $worst_mv]" \
                "cml_div2_1,$name,sens_worst_ghz,$worst_clock" \
                "cml_div2_1,$name,fosc_ghz,[format %.3f $fosc]"] \n]\n
            puts "sens: $name worst [format %g $worst_mv] mV at $worst_clock GHz, fosc [format %.3f $fosc] GHz"
        }
        default {
            error "no mode $mode"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sens::main $argv} message]} {
        puts stderr "sens: $message"
        exit 1
    }
}
