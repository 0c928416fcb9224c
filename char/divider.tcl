namespace eval divider {
    # drive and stated load
    variable swing 0.25
    variable edge_ps 10.0
    variable sine_above_ghz 20.0
    # the wire part of the stated load, from the configuration's [vars] (divider_cw_ff)
    variable wire_ff ""

    # judging: cycles left to settle and judged, the differential output threshold that a
    # toggle must pass, how far the output's period may stray from two clock periods, and how
    # far each half of it from one
    variable settle_cycles 2
    variable settle_ps 200.0
    variable judged_cycles 6
    variable threshold_v 0.05
    variable spread 0.2
    variable half_spread 0.5
    variable q4_floor 0.1

    # with longer steps, or with trapezoidal integration, a run at a slow clock crossing can stop
    # with a time step too small where a self-oscillation starts
    variable max_step_ps 2.0

    # the clock followers of the extracted divider, as signoff extract names them
    variable followers {xm_xq4a xm_xq4b xs_xq4a xs_xq4b}
    variable columns {time out clock q q4a_m q4b_m q4a_s q4b_s supply}
}

# clocks from low to high with three points an octave, high itself last
proc divider::clocks {low high} {
    if {!($low > 0) || !($high >= $low)} {
        error "no clock list from $low GHz to $high GHz"
    }
    set list {}
    for {set step 0} {1} {incr step} {
        set clock [expr {$low * 2.0 ** ($step / 3.0)}]
        if {$clock >= $high * (1 - 1e-9)} break
        lappend list [format %.3f $clock]
    }
    lappend list [format %.3f $high]
    return $list
}

# antiphase clock sources: a trapezoid of the library's swing, or sines above sine_above_ghz
proc divider::drive {clock_ghz edge_ps} {
    variable swing
    variable sine_above_ghz
    set period [expr {1000.0 / $clock_ghz}]
    if {$clock_ghz > $sine_above_ghz} {
        set half [expr {$swing / 2.0}]
        return [list \
            "vck ck 0 sin({vdd-$half} $half ${clock_ghz}g)" \
            "vck_n ck_n 0 sin({vdd-$half} -$half ${clock_ghz}g)"]
    }
    set ramp [expr {$edge_ps / 0.6}]
    set flat [expr {$period / 2.0 - $ramp}]
    if {$flat <= 0} {
        error "a $edge_ps ps edge leaves no flat top at $clock_ghz GHz"
    }
    set timing [format "%.4fp %.4fp %.4fp %.4fp %.4fp" [expr {$period / 2.0}] $ramp $ramp $flat $period]
    return [list \
        "vck ck 0 pulse({vdd-$swing} {vdd} $timing)" \
        "vck_n ck_n 0 pulse({vdd} {vdd-$swing} $timing)"]
}

# the time simulated: settle, then the judged cycles; another run's settling and cycles may be given
proc divider::span_ps {clock_ghz {settle_cycles ""} {settle_ps ""} {judged_cycles ""}} {
    foreach name {settle_cycles settle_ps judged_cycles} {
        if {[set $name] eq ""} {
            set $name [set divider::$name]
        }
    }
    set period [expr {1000.0 / $clock_ghz}]
    return [expr {max($settle_cycles * $period, $settle_ps) + $period / 2.0 + $judged_cycles * $period}]
}

# the key = value lines of every table of a TOML file with this header, in order, each a list of
# pairs; a line of such a table that is no plain key = value fails
proc divider::tables {path header {as_written 0}} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set tables {}
    set inside 0
    set pattern [expr {$as_written ? {^(\w+)\s*=\s*(.+)$} : {^(\w+)\s*=\s*"?([^"]*)"?$}}]
    foreach line [split $text \n] {
        set line [string trim [regsub {(?:^|\s)#.*$} $line ""]]
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq $header}]
            if {$inside} { lappend tables {} }
            continue
        }
        if {!$inside || $line eq ""} continue
        if {![regexp $pattern $line -> key value]} {
            error "$path: cannot read the line $line"
        }
        lset tables end [concat [lindex $tables end] [list $key $value]]
    }
    return $tables
}

# one entry of a configuration's [vars]
proc divider::setting {path key} {
    set found {}
    foreach table [tables $path {[vars]}] {
        foreach {name value} $table {
            if {$name eq $key} { lappend found $value }
        }
    }
    if {[llength $found] > 1} {
        error "$path gives $key twice"
    }
    if {[llength $found] == 0} {
        error "$path has no $key in \[vars\]"
    }
    return [lindex $found 0]
}

# the divider under test on its own supply, with the stated load on Q and Q_N: the clock input
# of a second cml_div2_1 and wire_ff on each wire. Both start with Q low, as configured. Any
# divider may be under test (the extracted cml_div2_1 or the reference schematic), named alike
# inside; with cml_buf_1 under test, driving the same load, the Q4 columns are the load's. The
# clock sources and the time simulated may be given instead of the rate finder's.
proc divider::deck {header netlist clock_ghz edge_ps wave {under cml_div2_1} {sources ""} {stop ""}} {
    variable wire_ff
    variable followers
    variable max_step_ps
    if {![string is double -strict $wire_ff] || $wire_ff < 0} {
        error "no stated wire load: divider_cw_ff is '$wire_ff'"
    }
    set period [expr {1000.0 / $clock_ghz}]
    if {$stop eq ""} {
        set stop [span_ps $clock_ghz]
    }
    if {$sources eq ""} {
        set sources [drive $clock_ghz $edge_ps]
    }
    set divider [expr {$under ne "cml_buf_1"}]
    set probed [expr {$divider ? "xdut" : "xload"}]
    set probes [lmap name $followers {format "@q.%s.%s.qnpn13g2\[ic\]" $probed $name}]
    set start [expr {$divider ? ".ic v(q)={vdd-0.25} v(q_n)={vdd} v(xdut.qs)={vdd-0.25} v(xdut.qs_n)={vdd}" : ""}]
    set lines [list "* divider at $clock_ghz GHz" \
        ".include $header" ".include $netlist" \
        "vcc vcc 0 {vdd}" "vcc_dut vcc_dut 0 {vdd}" \
        {*}$sources \
        "xbias vb vcc 0 cml_bias_1" \
        "xdut ck ck_n q q_n vb vcc_dut 0 $under" \
        "xload q q_n load_q load_q_n vb vcc 0 cml_div2_1" \
        "cwire q 0 ${wire_ff}f" "cwire_n q_n 0 ${wire_ff}f" \
        $start \
        ".ic v(load_q)={vdd-0.25} v(load_q_n)={vdd} v(xload.qs)={vdd-0.25} v(xload.qs_n)={vdd}" \
        ".option method=gear" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save v(q) v(q_n) v(ck) v(ck_n) i(vcc_dut) [join $probes]" \
        [format "tran %.4fp %.4fp 0 %.4fp" [expr {$period / 200.0}] $stop [expr {min($period / 40.0, $max_step_ps)}]] \
        "let out = v(q) - v(q_n)" "let clock = v(ck) - v(ck_n)" "let supply = -i(vcc_dut)" \
        "wrdata $wave out clock v(q) [join $probes] supply" \
        ".endc" ".end"]
    return [join $lines \n]\n
}

# rows of the waveform file: time in ps, then the columns after time; a line that begins with #
# is a comment
proc divider::read_wave {path {count ""}} {
    variable columns
    if {$count eq ""} {
        set count [llength $columns]
    }
    if {![file readable $path]} {
        error "no waveform $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    set number 0
    set read 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        if {[incr read] == 1 && ![string is double -strict [lindex $words 0]]} {
            if {[llength $words] != $count} {
                error "$path: [llength $words] columns, $count expected"
            }
            continue
        }
        if {[llength $words] != $count} {
            error "$path line $number: [llength $words] values, $count expected"
        }
        foreach word $words {
            if {![string is double -strict $word] || [catch {expr {double($word)}} value]
                    || $value != $value || abs($value) > 1e300} {
                error "$path line $number: cannot read $word"
            }
        }
        lappend rows [lreplace $words 0 0 [expr {[lindex $words 0] * 1e12}]]
    }
    if {[llength $rows] < 2} {
        error "$path holds no waveform"
    }
    return $rows
}

# toggles of the differential output beyond the threshold: {time direction} in order
proc divider::toggles {rows from} {
    variable threshold_v
    set state 0
    set list {}
    foreach row $rows {
        lassign $row time out
        if {$time < $from} {
            if {$out > $threshold_v} { set state 1 } elseif {$out < -$threshold_v} { set state -1 }
            continue
        }
        if {$out > $threshold_v && $state != 1} {
            if {$state != 0} { lappend list [list $time rise] }
            set state 1
        } elseif {$out < -$threshold_v && $state != -1} {
            if {$state != 0} { lappend list [list $time fall] }
            set state -1
        }
    }
    return $list
}

# whether the output is the clock divided by 2 over the judged cycles: each toggle two clock
# periods after the last but one within spread, and one after the last within half_spread, so
# that a skewed duty cycle still divides; the smallest Q4 current over its mean; the mean supply
# current of the divider under test
proc divider::judge {rows clock_ghz {judged_cycles ""}} {
    if {$judged_cycles eq ""} {
        set judged_cycles $divider::judged_cycles
    }
    variable spread
    variable half_spread
    set period [expr {1000.0 / $clock_ghz}]
    set end [lindex $rows end 0]
    set from [expr {$end - $judged_cycles * $period}]
    if {[lindex $rows 0 0] > $from} {
        error "the waveform ends at [format %.1f $end] ps, before $judged_cycles cycles could be judged"
    }

    set toggles [toggles $rows $from]
    set divides [expr {[llength $toggles] >= $judged_cycles - 1}]
    set why ""
    if {!$divides} {
        set why "[llength $toggles] toggles in $judged_cycles cycles"
    }
    foreach earlier [lrange $toggles 0 end-1] later [lrange $toggles 1 end] {
        set gap [expr {[lindex $later 0] - [lindex $earlier 0]}]
        if {abs($gap - $period) > $half_spread * $period} {
            set divides 0
            set why [format "toggles %.1f ps apart at %.1f ps, the clock period is %.1f ps" $gap [lindex $later 0] $period]
            break
        }
    }
    foreach earlier [lrange $toggles 0 end-2] later [lrange $toggles 2 end] {
        set gap [expr {[lindex $later 0] - [lindex $earlier 0]}]
        if {$divides && abs($gap - 2 * $period) > $spread * 2 * $period} {
            set divides 0
            set why [format "an output period of %.1f ps at %.1f ps, the clock period is %.1f ps" $gap [lindex $later 0] $period]
        }
    }
    # nor may a half or a whole output period that the judged cycles cut off be too long
    if {$divides} {
        set half [expr {max([lindex $toggles 0 0] - $from, $end - [lindex $toggles end 0])}]
        set whole [expr {max([lindex $toggles 1 0] - $from, $end - [lindex $toggles end-1 0])}]
        if {$half > (1 + $half_spread) * $period || $whole > (1 + $spread) * 2 * $period} {
            set divides 0
            set why [format "the output rests %.1f ps at an end of the judged cycles, the clock period is %.1f ps" \
                $half $period]
        }
    }

    # Q4 currents and supply over the judged cycles
    set count [llength [lindex $rows 0]]
    set sums [lrepeat $count 0.0]
    set least [lrepeat $count Inf]
    set samples 0
    set previous ""
    set start ""
    foreach row $rows {
        if {[lindex $row 0] < $from} continue
        if {$start eq ""} { set start [lindex $row 0] }
        if {$previous ne ""} {
            set step [expr {[lindex $row 0] - [lindex $previous 0]}]
            for {set index 4} {$index < $count} {incr index} {
                lset sums $index [expr {[lindex $sums $index] + $step * ([lindex $row $index] + [lindex $previous $index]) / 2.0}]
            }
        }
        for {set index 4} {$index < $count} {incr index} {
            lset least $index [expr {min([lindex $least $index], [lindex $row $index])}]
        }
        set previous $row
        incr samples
    }
    set span [expr {$samples < 2 ? 0 : [lindex $previous 0] - $start}]
    if {$samples < 2 || $span <= 0} {
        error "no samples in the judged cycles"
    }
    set ratio Inf
    for {set index 4} {$index < $count - 1} {incr index} {
        set mean [expr {[lindex $sums $index] / $span}]
        if {$mean <= 0} {
            set ratio [expr {min($ratio, -1.0)}]
            continue
        }
        set ratio [expr {min($ratio, [lindex $least $index] / $mean)}]
    }
    set supply_ma [expr {[lindex $sums end] / $span * 1000.0}]
    return [dict create divides $divides why $why toggles [llength $toggles] q4_min_ratio $ratio supply_ma $supply_ma]
}

# 20 % to 80 % transition of one single-ended output over the judged cycles, the slower of
# its rise and fall, in ps
proc divider::slew_ps {rows column clock_ghz} {
    variable judged_cycles
    set period [expr {1000.0 / $clock_ghz}]
    set from [expr {[lindex $rows end 0] - $judged_cycles * $period}]
    set values [lmap row $rows {expr {[lindex $row 0] >= $from ? [lindex $row $column] : [continue]}}]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high - $low < 1e-3} {
        error "the output does not move"
    }
    set lower [expr {$low + 0.2 * ($high - $low)}]
    set upper [expr {$low + 0.8 * ($high - $low)}]
    set worst 0.0
    set found 0
    set start ""
    set previous ""
    foreach row $rows {
        if {[lindex $row 0] < $from} continue
        if {$previous ne ""} {
            set a [lindex $previous $column]
            set b [lindex $row $column]
            set levels [expr {$b >= $a ? [list $lower low $upper high] : [list $upper high $lower low]}]
            foreach {level name} $levels {
                if {($a - $level) * ($b - $level) < 0 || ($b == $level && $a != $level)} {
                    set time [expr {[lindex $previous 0] + ([lindex $row 0] - [lindex $previous 0]) * ($level - $a) / ($b - $a)}]
                    set direction [expr {$b > $a ? "rise" : "fall"}]
                    if {($direction eq "rise" && $name eq "low") || ($direction eq "fall" && $name eq "high")} {
                        set start [list $time $direction]
                    } elseif {$start ne "" && [lindex $start 1] eq $direction} {
                        set worst [expr {max($worst, $time - [lindex $start 0])}]
                        set found 1
                        set start ""
                    } else {
                        set start ""
                    }
                }
            }
        }
        set previous $row
    }
    if {!$found} {
        error "no full transition of the output in the judged cycles"
    }
    return $worst
}

# power-delay product of one latch: half the divider's supply power times half a clock period
proc divider::pdp_fj {supply_ma vdd clock_ghz} {
    return [expr {$supply_ma * $vdd / 2.0 * 1000.0 / (2.0 * $clock_ghz)}]
}

# one ngspice run in its own folder, which reads the kit's start-up file unless sign-off gives
# one; any error or a missing waveform fails
proc divider::simulate {folder header netlist clock_ghz edge_ps {under cml_div2_1} {sources ""} {stop ""}} {
    file mkdir $folder
    set wave [file join $folder wave.txt]
    file delete -force $wave
    set deck [deck [file normalize $header] [file normalize $netlist] $clock_ghz $edge_ps wave.txt $under $sources $stop]
    if {[catch {ngspice $folder $deck} message]} {
        error [string map [list "ngspice failed in" "ngspice failed at $clock_ghz GHz in"] $message]
    }
    return [read_wave $wave]
}

# one ngspice run of a deck as run.sp in its folder, which reads the kit's start-up file unless
# sign-off gives one; the text of its log, and any error fails
proc divider::ngspice {folder deck} {
    file mkdir $folder
    if {![info exists ::env(SPICE_USERINIT_DIR)]} {
        spiceinit $folder
    }
    set handle [open [file join $folder run.sp] w]
    puts -nonewline $handle $deck
    close $handle
    set log [file join $folder run.log]
    set failed [catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"} message]
    set text ""
    if {[file readable $log]} {
        set handle [open $log]
        set text [read $handle]
        close $handle
    }
    if {$failed || [regexp -line {^.*(?:[Ee]rror|Timestep too small|aborted).*$} $text line]} {
        set line [expr {[info exists line] ? $line : $message}]
        error "ngspice failed in $folder: [string trim $line]"
    }
    return $text
}

# the text of a file that must be there
proc divider::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# the extracted netlists of these cells, from this build, in one file
proc divider::netlist {path cells} {
    variable root
    set text ""
    foreach cell $cells {
        set source [file join $root build extracted $cell.spice]
        if {![file readable $source]} {
            error "no extracted netlist $source"
        }
        set handle [open $source]
        append text [read $handle] \n
        close $handle
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# the header of a corner, or of one of its mismatch samples, as a file in a folder
proc divider::header_file {folder corner {seed ""}} {
    set path [file join $folder [expr {$seed eq "" ? "header.spice" : "header_$seed.spice"}]]
    if {![file exists $path]} {
        file mkdir $folder
        set handle [open $path w]
        puts -nonewline $handle [header $corner $seed]
        close $handle
    }
    return $path
}

# the corners of the specification, from its limits file
proc divider::corners {path} {
    set corners [lmap table [tables $path {[[corner]]}] {dict create {*}$table}]
    set result {}
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} { error "$path: a corner has no $key" }
        }
        dict set result [dict get $corner name] $corner
    }
    if {[dict size $result] == 0} {
        error "$path has no corner"
    }
    return $result
}

# models, temperature and supply of one corner, or of one mismatch sample of it
proc divider::header {corner {seed ""}} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set lines [list "* corner [dict get $corner name]"]
    foreach {file kind} {cornerRES.lib res cornerCAP.lib cap cornerHBT.lib hbt} {
        set section [expr {[dict exists $corner $kind] ? [dict get $corner $kind] : "typ"}]
        lappend lines ".lib [file join $models $file] ${kind}_$section[expr {$seed eq "" ? "" : "_mismatch"}]"
    }
    if {$seed ne ""} {
        lappend lines ".option seed=$seed"
    }
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    return [join $lines \n]\n
}

# the start-up file that loads the kit's compiled models
proc divider::spiceinit {folder} {
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    foreach path [lsort [glob -nocomplain [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi *.osdi]]] {
        puts $handle "osdi $path"
    }
    close $handle
}

# the last value between low and high at which test passes, by steps halvings; test must pass
# at low and fail at high, or the search fails
proc divider::bisect {low high steps test} {
    if {![{*}$test $low]} {
        error "fails at the lower bound $low"
    }
    if {[{*}$test $high]} {
        error "passes at the upper bound $high"
    }
    return [lindex [halve $low $high $steps $test] 0]
}

# the interval after steps halvings, the low end moving up where test passes at the middle
proc divider::halve {low high steps test} {
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$test $middle]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [list $low $high]
}

# the slowest of the edges: the least of the slowest edges that divide at each clock
proc divider::slowest_edge {edges} {
    if {[llength $edges] == 0} {
        error "no edge was found"
    }
    return [tcl::mathfunc::min {*}$edges]
}

# the rows of a file of four fields with this header line, each {line_number line field...}
proc divider::csv_rows {path header} {
    set lines [split [string trimright [slurp $path] \n] \n]
    if {[lindex $lines 0] ne $header} {
        error "$path begins with '[lindex $lines 0]', not $header"
    }
    set rows {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set values [split $line ,]
        if {[llength $values] != 4} {
            error "$path line $line_number: [llength $values] fields in '$line', 4 expected"
        }
        lappend rows [concat [list $line_number $line] $values]
    }
    return $rows
}

# the divider's figures of one corner in a datasheet file, as a dict by figure; the whole file
# is read, so a garbled line or a figure given twice fails whichever cell it belongs to
proc divider::committed {path corner} {
    set number {^[+-]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$}
    set seen [dict create]
    set found [dict create]
    foreach row [csv_rows $path cell,corner,figure,value] {
        lassign $row line_number line cell name figure value
        if {![regexp {^\w+$} $cell] || ![regexp {^\w+$} $name] || ![regexp {^[a-z0-9_]+$} $figure]} {
            error "$path line $line_number: cannot read '$line'"
        }
        if {$figure eq "load" ? [string trim $value] eq "" : ![regexp $number $value]} {
            error "$path line $line_number: $figure '$value' is not a [expr {$figure eq "load" ? "load" : "number"}]"
        }
        if {[dict exists $seen $cell $name $figure]} {
            error "$path line $line_number: $cell $name $figure given twice"
        }
        dict set seen $cell $name $figure 1
        if {$cell eq "cml_div2_1" && $name eq $corner} {
            dict set found $figure $value
        }
    }
    if {[dict size $found] == 0} {
        error "$path has no row of cml_div2_1 for corner $corner"
    }
    return $found
}

set divider::root [file dirname [file dirname [file normalize [info script]]]]
set divider::wire_ff [divider::setting [file join $divider::root \
    signoff escml.toml] divider_cw_ff]
