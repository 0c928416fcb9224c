#!/usr/bin/env tclsh

namespace eval stacheck {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # OpenSTA's delay over ngspice's: a factor of 2 either way falls well outside
    variable lowest 0.9
    variable highest 1.1

    # CK rises, falls and rises again after lead_ps, each edge settle_ps after the one before
    variable lead_ps 100.0
    variable settle_ps 400.0
    variable step_ps 0.1
    variable swing 0.25
}

source [file join $stacheck::root block checks.tcl]
source [file join $stacheck::root char measure.tcl]

# the arc line of a timing report as a dict, after the whole report has passed its check
proc stacheck::read_arc {path} {
    block::check_timing $path
    set found {}
    foreach line [split [block::read_text $path timing] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "arc"} {
            lappend found $words
        }
    }
    set words [lindex $found 0]
    set arc [dict create from [lindex $words 1] to [lindex $words 2] {*}[lrange $words 3 end]]
    foreach key {from to} pin {CK Q} {
        if {![string match */$pin [dict get $arc $key]]} {
            error "$path: the arc runs from [dict get $arc from] to [dict get $arc to], not from a CK to its Q"
        }
    }
    return $arc
}

# the 50 % points of the three CK edges and the run's end, in ps
proc stacheck::edges {slew} {
    variable lead_ps
    variable settle_ps
    set ramp [expr {$slew / 0.6}]
    set first [expr {$lead_ps + $ramp}]
    return [list $first [expr {$first + $settle_ps}] [expr {$first + 2 * $settle_ps}] [expr {$first + 3 * $settle_ps}]]
}

# the divider from its configured start (Q low), driven by a CK pair with the slew that OpenSTA
# gives at its CK and loaded on Q and Q_N with each net's wire and receiving pin
proc stacheck::deck {header netlist arc} {
    variable swing
    variable step_ps
    set slew [dict get $arc ck_slew_ps]
    set ramp [expr {$slew / 0.6}]
    lassign [edges $slew] first fall second end
    set sources {}
    foreach node {ck ck_n} start [list "{vdd-$swing}" "{vdd}"] other [list "{vdd}" "{vdd-$swing}"] {
        set points [list "0 $start"]
        set level 0
        foreach time [list $first $fall $second] {
            set from [expr {$level ? $other : $start}]
            set to [expr {$level ? $start : $other}]
            lappend points [format "%.4fp %s %.4fp %s" [expr {$time - $ramp / 2.0}] $from [expr {$time + $ramp / 2.0}] $to]
            set level [expr {!$level}]
        }
        lappend sources "v$node $node 0 pwl([join $points { }])"
    }
    set q [expr {[dict get $arc q_wire_ff] + [dict get $arc q_pin_ff]}]
    set q_n [expr {[dict get $arc q_n_wire_ff] + [dict get $arc q_n_pin_ff]}]
    set lines [list "* cml_div2_1 CK to Q against OpenSTA" ".include $header" ".include $netlist" \
        "vcc vcc 0 {vdd}" {*}$sources \
        "xbias vb vcc 0 cml_bias_1" \
        "xdut ck ck_n q q_n vb vcc 0 cml_div2_1" \
        [format "cq q 0 %.4ff" $q] [format "cq_n q_n 0 %.4ff" $q_n] \
        ".ic v(q)={vdd-$swing} v(q_n)={vdd} v(xdut.qs)={vdd-$swing} v(xdut.qs_n)={vdd}" \
        ".option method=gear reltol=1e-4" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        [format "tran %.4fp %.4fp 0 %.4fp" $step_ps $end $step_ps] \
        "wrdata wave.txt v(ck) v(q) v(q_n)" ".endc" ".end"]
    return [join $lines \n]\n
}

# Q's rise at the first rising CK and its fall at the second, each from the CK's 50 % point to
# Q's, on Q's own settled swing
proc stacheck::delays {rows slew} {
    set ramp [expr {$slew / 0.6}]
    lassign [edges $slew] first fall second end
    set rise [measure::edge $rows 2 [expr {$first - $ramp}] [expr {$second - $ramp}] $first]
    set drop [measure::edge $rows 2 [expr {$second - $ramp}] $end $second]
    if {[dict get $rise direction] ne "rise" || [dict get $drop direction] ne "fall"} {
        error "Q [dict get $rise direction]s at the first rising CK and [dict get $drop direction]s at the second"
    }
    return [list [dict get $rise delay_ps] [dict get $drop delay_ps]]
}

# OpenSTA's delay over ngspice's, which must lie within lowest and highest
proc stacheck::compare {label sta_ps spice_ps} {
    variable lowest
    variable highest
    foreach value [list $sta_ps $spice_ps] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "$label: '$value' is no delay"
        }
    }
    set ratio [expr {$sta_ps / $spice_ps}]
    set text [format "%s: OpenSTA %.2f ps, ngspice %.2f ps, ratio %.3f" $label $sta_ps $spice_ps $ratio]
    if {$ratio < $lowest || $ratio > $highest} {
        error "$text, outside $lowest to $highest"
    }
    return "$text, within $lowest to $highest"
}

# tclsh block/stacheck.tcl CORNER REPORT
proc stacheck::main {arguments} {
    variable root
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh block/stacheck.tcl CORNER REPORT"
        return 2
    }
    lassign $arguments name report
    set corners [divider::corners [file join $root signoff escml.limits.toml]]
    if {![dict exists $corners $name]} {
        error "no corner $name"
    }
    set arc [read_arc $report]
    set folder [file join $root build stacheck $name]
    file delete -force $folder
    file mkdir $folder
    set header [divider::header_file $folder [dict get $corners $name]]
    set netlist [divider::netlist [file join $folder cells.spice] {cml_div2_1 cml_bias_1}]
    divider::ngspice $folder [deck $header $netlist $arc]
    set rows [divider::read_wave [file join $folder wave.txt] 4]
    lassign [delays $rows [dict get $arc ck_slew_ps]] rise fall

    set faults {}
    foreach edge {rise fall} spice [list $rise $fall] {
        set label "$name [dict get $arc from] to [dict get $arc to] $edge"
        if {[catch {compare $label [dict get $arc ${edge}_ps] $spice} message]} {
            lappend faults $message
        } else {
            puts "stacheck: $message"
        }
    }
    if {[llength $faults] > 0} {
        puts stderr [join $faults \n]
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {stacheck::main $::argv} status]} {
        puts stderr "stacheck: $status"
        exit 1
    }
    exit $status
}
