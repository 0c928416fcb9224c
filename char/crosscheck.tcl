source [file join [file dirname [file normalize [info script]]] datasheet.tcl]
source [file join [file dirname [file normalize [info script]]] pulldown.tcl]
source [file join [file dirname [file normalize [info script]]] sens.tcl]

namespace eval crosscheck {
    # the points checked
    variable cell cml_buf_1
    variable corners {tt ss}

    # how far the second figure may lie from the datasheet's, as a share of the second
    variable tolerances {swing_mv 0.10 supply_ma 0.05 delay_ps 0.20 rate_gbps 0.30}

    # the edge pair of the delay run that is timed, in the judged periods of the datasheet's run
    variable timed_edge 6

    # the divider's free-running frequency, at one corner: against the peak of the spectrum of a
    # second run, and twice it against the clock of the sensitivity curve's least amplitude, which
    # lies on a grid of three clocks an octave
    variable osc_corner tt
    variable osc_tolerance 0.01
    variable osc_curve_tolerance [expr {2 ** (1 / 3.0) - 1}]

    # each drive's delay into four inputs against the unit load over N charging the added load,
    # ln 2 x (100 ohm / N) x (load4_ff - load_ff), on the mean of the rising and falling delays. The
    # rising output charges the loads' bases through the load resistors alone, so its delay grows by
    # about half as much again as the hand figure, and the falling output's by less. A factor of 2
    # in either figure, or one drive's figures judged as the other's, puts the ratio near 0.5 or 2,
    # so a limit of 25 % catches both and leaves room for the 6 % seen at tt
    variable drives {cml_buf_2 2 cml_buf_4 4}
    variable drive_corner tt
    variable unit_load_ohm 100.0
    variable drive_tolerance 0.25
}

# the ratio of a datasheet figure to its second value, and whether it lies within the tolerance
proc crosscheck::compare {value expected tolerance} {
    if {!($expected > 0) || !($value > 0)} {
        error "cannot compare $value with $expected"
    }
    set ratio [expr {double($value) / $expected}]
    return [dict create ratio $ratio ok [expr {abs($ratio - 1.0) <= $tolerance}]]
}

# the highest 1010 rate of a single-pole stage of this bandwidth whose current switches at once:
# from a swing of -a to +a the output reaches a = A tanh(T / 2 tau) in a bit time T, A being
# half the settled swing, so T = 2 tau atanh(criterion / swing) and the rate is
# pi f3dB / atanh(criterion / swing)
proc crosscheck::rate_gbps {f3db_ghz swing_mv criterion_mv} {
    if {!($swing_mv > $criterion_mv) || !($criterion_mv > 0) || !($f3db_ghz > 0)} {
        error "no single-pole rate for a $swing_mv mV swing against $criterion_mv mV"
    }
    set share [expr {double($criterion_mv) / $swing_mv}]
    return [expr {acos(-1) * $f3db_ghz / (0.5 * log((1 + $share) / (1 - $share)))}]
}

# sheet resistance of rppd in the kit's section of a corner, from its corner library
proc crosscheck::sheet {path section} {
    set text [divider::slurp $path]
    set found {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> name]} {
            set inside [expr {[string tolower $name] eq [string tolower $section]}]
        } elseif {[regexp -nocase {^\s*\.endl} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^\s*\.param\s+rsh_rppd\s*=\s*(\S+)\s*$} $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "$path gives rsh_rppd in $section [llength $found] times"
    }
    if {![string is double -strict [lindex $found 0]] || !([lindex $found 0] > 0)} {
        error "$path gives rsh_rppd in $section as [lindex $found 0]"
    }
    return [lindex $found 0]
}

# the buffer chain of the datasheet with its sources replaced
proc crosscheck::chain {header netlist sources} {
    set lines [lindex [cells::circuit cml_buf_1 chain $cells::slow_ghz] 0]
    if {![string match "vs s 0 *" [lindex $lines 0]] || ![string match "vs_n s_n 0 *" [lindex $lines 1]]} {
        error "the chain does not begin with its sources"
    }
    return [concat [cells::fixture $header $netlist] $sources [lrange $lines 2 end]]
}

proc crosscheck::deck {title lines control} {
    return [join [concat [list "* $title"] $lines [list ".control" "set num_threads=1"] $control \
        [list ".endc" ".end"]] \n]\n
}

# the second values: operating point, differential zero crossings and bandwidth
proc crosscheck::simulate {folder header netlist} {
    variable timed_edge
    set high "{vdd}"
    set low "{vdd-$divider::swing}"
    set middle "{vdd-[expr {$divider::swing / 2.0}]}"

    set text [cells::run [file join $folder op] [deck "operating point, A high" \
        [chain $header $netlist [list "vs s 0 $high" "vs_n s_n 0 $low"]] \
        [list "op" "let tail_ma = @q.xdut.xqt.qnpn13g2\[ic\] * 1000" "let supply_ma = -i(vcc_dut) * 1000" \
            {echo "tail_ma = $&tail_ma"} {echo "supply_ma = $&supply_ma"}]]]
    set figures [cells::log_figures $text {tail_ma supply_ma}]

    set period [expr {1000.0 / $cells::slow_ghz}]
    set span [cells::span_ps $period]
    set step [expr {min($period / 40.0, $cells::max_step_ps)}]
    set text [cells::run [file join $folder zero] [deck "differential zero crossings" \
        [chain $header $netlist [cells::sources s $cells::slow_ghz $divider::edge_ps]] \
        [list [format "tran %.4fp %.4fp 0 %.4fp" [expr {$step / 4.0}] $span $step] \
            "let in_diff = v(in) - v(in_n)" "let out_diff = v(out) - v(out_n)" \
            "meas tran in_rise when in_diff=0 rise=$timed_edge" \
            "meas tran out_rise when out_diff=0 rise=1 td=\$&in_rise" \
            "meas tran in_fall when in_diff=0 fall=$timed_edge" \
            "meas tran out_fall when out_diff=0 fall=1 td=\$&in_fall" \
            "let rise_ps = (out_rise - in_rise) * 1e12" "let fall_ps = (out_fall - in_fall) * 1e12" \
            {echo "rise_ps = $&rise_ps"} {echo "fall_ps = $&fall_ps"}]]]
    set figures [dict merge $figures [cells::log_figures $text {rise_ps fall_ps}]]

    set half [expr {$divider::swing / 2.0}]
    set text [cells::run [file join $folder ac] [deck "bandwidth at the balanced point" \
        [chain $header $netlist [list "vs s 0 dc $middle ac $half" "vs_n s_n 0 dc $middle ac -$half"]] \
        [list "ac dec 50 100meg 1t" "let gain = mag((v(out) - v(out_n)) / (v(in) - v(in_n)))" \
            "let flat = gain\[0\]" "meas ac f3db when gain=flat/sqrt(2) fall=1" \
            "let f3db_ghz = f3db / 1e9" {echo "f3db_ghz = $&f3db_ghz"}]]]
    return [dict merge $figures [cells::log_figures $text {f3db_ghz}]]
}

# one line a figure, {figure ok line}
proc crosscheck::judge {figures second rl_ohm} {
    variable tolerances
    set lines {}
    set tail [dict get $second tail_ma]
    set f3db [dict get $second f3db_ghz]
    set rise [dict get $second rise_ps]
    set fall [dict get $second fall_ps]
    set expected [dict create \
        swing_mv [list [expr {$rl_ohm * $tail}] \
            [format "RL x tail current (%.2f ohm x %.4f mA, operating point)" $rl_ohm $tail]] \
        supply_ma [list [dict get $second supply_ma] "VCC current at the operating point"] \
        delay_ps [list [expr {max($rise, $fall)}] \
            [format "differential zero crossings (%.2f ps rising, %.2f ps falling)" $rise $fall]] \
        rate_gbps [list [rate_gbps $f3db [dict get $figures swing_mv] $cells::criterion_mv] \
            [format "pi f3dB / atanh(%g mV / swing), f3dB %.2f GHz" $cells::criterion_mv $f3db]]]
    set results {}
    dict for {figure tolerance} $tolerances {
        lassign [dict get $expected $figure] value how
        set result [compare [dict get $figures $figure] $value $tolerance]
        set ok [dict get $result ok]
        lappend results [list $figure $ok [format "%s %s against %.4g from %s, ratio %.3f, limit %g %%: %s" \
            $figure [dict get $figures $figure] $value $how [dict get $result ratio] \
            [expr {$tolerance * 100}] [expr {$ok ? "ok" : "miss"}]]]
    }
    return $results
}

# numbers of one cell and corner of the datasheet table
proc crosscheck::numbers {table cell corner names} {
    set figures [dict create]
    foreach name $names {
        if {![dict exists $table $cell $corner $name]} {
            error "the datasheet has no $name of $cell at $corner"
        }
        set value [dict get $table $cell $corner $name]
        if {![string is double -strict $value] || $value != $value} {
            error "the datasheet gives $name of $cell at $corner as '$value'"
        }
        dict set figures $name $value
    }
    return $figures
}

# a drive's delay into four inputs, {figure ok line}
proc crosscheck::fanout_judge {table cell drive} {
    variable drive_corner
    variable unit_load_ohm
    variable drive_tolerance
    set figures [numbers $table $cell $drive_corner \
        {delay_rise_ps delay_fall_ps delay4_rise_ps delay4_fall_ps load_ff load4_ff}]
    dict with figures {
        set step [expr {($delay4_rise_ps + $delay4_fall_ps - $delay_rise_ps - $delay_fall_ps) / 2.0}]
        set added [expr {$load4_ff - $load_ff}]
    }
    set ohm [expr {$unit_load_ohm / $drive}]
    set expected [expr {log(2) * $ohm * $added * 1e-3}]
    set result [compare $step $expected $drive_tolerance]
    set ok [dict get $result ok]
    return [list delay4_ps $ok [format "delay4_ps less delay_ps, mean of rise and fall, %.3f ps against %.4g\
        from ln 2 x %g ohm x %.1f fF, ratio %.3f, limit %g %%: %s" $step $expected $ohm $added \
        [dict get $result ratio] [expr {$drive_tolerance * 100}] [expr {$ok ? "ok" : "miss"}]]]
}

# every drive's check as {ok line}, the line naming the drive; figures that are missing or
# garbled fail that drive alone
proc crosscheck::drive_checks {table} {
    variable drives
    variable drive_corner
    set checks {}
    dict for {name drive} $drives {
        if {[catch {fanout_judge $table $name $drive} result]} {
            lappend checks [list 0 "$name $drive_corner: $result"]
        } else {
            lappend checks [list [lindex $result 1] "$name $drive_corner [lindex $result 2]"]
        }
    }
    return $checks
}

# the clock of a curve's least amplitude, the first of equals
proc crosscheck::best_clock {curve} {
    return [lindex [sens::extreme $curve smallest] 0]
}

# the datasheet's fosc_ghz against the spectrum's peak and against half the curve's best clock
proc crosscheck::oscillation_judge {fosc peak best_clock} {
    variable osc_tolerance
    variable osc_curve_tolerance
    set results {}
    foreach {value how tolerance} [list \
            $peak [format "the peak of the spectrum of Q - Q_N, %.3f GHz" $peak] $osc_tolerance \
            [expr {$best_clock / 2.0}] [format "half the clock of the least sine amplitude, %s GHz" $best_clock] \
            $osc_curve_tolerance] {
        set result [compare $fosc $value $tolerance]
        set ok [dict get $result ok]
        lappend results [list fosc_ghz $ok [format "fosc_ghz %s against %.4g from %s, ratio %.3f, limit %.3g %%: %s" \
            $fosc $value $how [dict get $result ratio] [expr {$tolerance * 100}] [expr {$ok ? "ok" : "miss"}]]]
    }
    return $results
}

# the divider's free-running run again, read by its spectrum
proc crosscheck::oscillation {root table spec curve} {
    set corner [dict get $spec name]
    if {![dict exists $table cml_div2_1 $corner fosc_ghz]} {
        error "the datasheet has no fosc_ghz of cml_div2_1 at $corner"
    }
    set folder [file join $root build char crosscheck oscillation_$corner]
    file delete -force $folder
    file mkdir $folder
    set header [divider::header_file $folder $spec]
    set netlist [divider::netlist [file join $folder cells.spice] {cml_bias_1 cml_div2_1}]
    set rows [sens::osc_rows $folder $header $netlist]
    return [oscillation_judge [dict get $table cml_div2_1 $corner fosc_ghz] \
        [sens::spectrum_peak $rows $sens::osc_from_ps] [best_clock $curve]]
}

# the results of one corner
proc crosscheck::point {root table spec} {
    variable cell
    set corner [dict get $spec name]
    if {![dict exists $table $cell $corner]} {
        error "the datasheet has no $cell at $corner"
    }
    set folder [file join $root build char crosscheck $corner]
    file delete -force $folder
    file mkdir $folder
    set header [divider::header_file $folder $spec]
    set netlist [divider::netlist [file join $folder cells.spice] {cml_bias_1 cml_buf_1}]

    set section res_[expr {[dict exists $spec res] ? [dict get $spec res] : "typ"}]
    set sheet [sheet [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerRES.lib] $section]
    set rl [pulldown::resistance [dict get $spec temp] {*}[pulldown::size $cell XRL1] $sheet]
    return [judge [dict get $table $cell $corner] [simulate $folder $header $netlist] $rl]
}

# tclsh char/crosscheck.tcl DATASHEET.csv: one line a figure and corner, the divider's curve read
# from sensitivity.csv beside it; a miss or a failure to run exits with 1
proc crosscheck::main {path} {
    variable cell
    variable corners
    set root [file dirname [file dirname [file normalize [info script]]]]
    set status 0
    if {[catch {
        set table [datasheet::read_csv $path]
        set specification [divider::corners [file join $root signoff escml.limits.toml]]
    } message]} {
        puts stderr "crosscheck: $message"
        return 1
    }
    variable osc_corner
    set points [lmap corner $corners {list $cell $corner}]
    lappend points [list cml_div2_1 $osc_corner]
    foreach point $points {
        lassign $point name corner
        if {[catch {
            if {![dict exists $specification $corner]} {
                error "no corner $corner in the specification"
            }
            if {$name eq "cml_div2_1"} {
                set curve [sens::committed [file join [file dirname $path] sensitivity.csv] $corner]
                set results [oscillation $root $table [dict get $specification $corner] $curve]
            } else {
                set results [point $root $table [dict get $specification $corner]]
            }
        } message]} {
            puts stderr "crosscheck: $name $corner: $message"
            set status 1
            continue
        }
        foreach result $results {
            lassign $result figure ok line
            puts "crosscheck: $name $corner $line"
            if {!$ok} {
                set status 1
            }
        }
    }
    foreach check [drive_checks $table] {
        lassign $check ok line
        puts "crosscheck: $line"
        if {!$ok} {
            set status 1
        }
    }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh char/crosscheck.tcl DATASHEET.csv"
        exit 2
    }
    exit [crosscheck::main [lindex $argv 0]]
}
