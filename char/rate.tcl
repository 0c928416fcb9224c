source [file join [file dirname [file normalize [info script]]] divider.tcl]

namespace eval rate {
    variable low_ghz 20.0
    variable high_ghz 100.0
    variable steps 7
    variable edge_clocks {0.5 1 2}
    variable edge_low_ps 10.0
    variable edge_high_ps 140.0
    variable edge_steps 6
    variable lowest_from_ghz 0.5

    # the reported rate holds in every one of these mismatch samples too; sign-off draws its own
    variable seeds {101 102 103 104 105 106 107 108 109 110 111 112 113 114 115 116 117 118 119 120}
    # the divider's figures in the datasheet, in order
    variable fields {vdd_v temp_c load rate_ghz fmax_ghz supply_ma power_mw_latch pdp_fj lowest_ghz edge_ps max_transition_ps}
}

# run is a command prefix that takes a clock, an edge and, for a mismatch sample, its seed, and
# gives the judgement of one run. The rate criterion holds at the corner and in every sample.
proc rate::passes {run criterion clock} {
    variable seeds
    set result [{*}$run $clock $divider::edge_ps]
    if {$criterion eq "divides"} {
        return [dict get $result divides]
    }
    foreach seed [concat [list ""] $seeds] {
        if {$seed ne ""} {
            set result [{*}$run $clock $divider::edge_ps $seed]
        }
        if {![dict get $result divides] || [dict get $result q4_min_ratio] < $divider::q4_floor} {
            return 0
        }
    }
    return 1
}

proc rate::edge_divides {run clock edge} {
    return [dict get [{*}$run $clock $edge] divides]
}

proc rate::edge_step {} {
    variable edge_low_ps
    variable edge_high_ps
    variable edge_steps
    return [expr {($edge_high_ps - $edge_low_ps) / 2.0 ** $edge_steps}]
}

# the point of the edge search that a committed edge, written to 0.1 ps, stands for
proc rate::edge_on_grid {edge} {
    variable edge_low_ps
    variable edge_steps
    if {![string is double -strict $edge]} {
        error "no edge '$edge'"
    }
    set step [edge_step]
    set index [expr {round(($edge - $edge_low_ps) / $step)}]
    if {abs($edge - $edge_low_ps - $index * $step) > 0.05 || $index < 0 || $index > 2 ** $edge_steps} {
        error [format "an edge of %s ps is no point of the edge search from %g ps in steps of %g ps" \
            $edge $edge_low_ps $step]
    }
    return [expr {$edge_low_ps + $index * $step}]
}

# the committed slowest edge divides at every edge clock, and one step slower fails at one of
# them; the clock at which it fails
proc rate::edge_verify {run edge} {
    variable edge_clocks
    set exact [edge_on_grid $edge]
    foreach clock $edge_clocks {
        if {![edge_divides $run $clock $exact]} {
            error "the committed edge of $edge ps does not divide at $clock GHz"
        }
    }
    set slower [expr {$exact + [edge_step]}]
    foreach clock $edge_clocks {
        if {![edge_divides $run $clock $slower]} {
            return $clock
        }
    }
    error [format "an edge of %.2f ps, one step slower than the committed %s ps, still divides at %s GHz" \
        $slower $edge [join $edge_clocks ", "]]
}

# every figure of the datasheet for one corner
proc rate::characterise {corner run} {
    variable low_ghz
    variable high_ghz
    variable steps
    variable edge_clocks
    variable edge_low_ps
    variable edge_high_ps
    variable edge_steps
    variable lowest_from_ghz

    set rate [divider::bisect $low_ghz $high_ghz $steps [list rate::passes $run rate]]
    set fmax [divider::bisect $rate $high_ghz $steps [list rate::passes $run divides]]
    set at_fmax [{*}$run $fmax $divider::edge_ps]
    set supply [dict get $at_fmax supply_ma]
    set vdd [dict get $corner vdd]

    # the lowest listed clock that divides
    set lowest ""
    foreach clock [divider::clocks $lowest_from_ghz $rate] {
        if {[dict get [{*}$run $clock $divider::edge_ps] divides]} {
            set lowest $clock
            break
        }
    }
    if {$lowest eq ""} {
        error "divides at no listed clock from $lowest_from_ghz GHz to $rate GHz"
    }

    # the slowest edge that still divides at each slow clock
    set edges {}
    foreach clock $edge_clocks {
        if {[edge_divides $run $clock $edge_high_ps]} {
            lappend edges $edge_high_ps
            continue
        }
        lappend edges [divider::bisect $edge_low_ps $edge_high_ps $edge_steps [list rate::edge_divides $run $clock]]
    }
    set edge [divider::slowest_edge $edges]

    return [dict create corner [dict get $corner name] vdd_v $vdd temp_c [dict get $corner temp] \
        load "cml_div2_1 CK + [format %g $divider::wire_ff] fF" \
        rate_ghz [format %.3f $rate] fmax_ghz [format %.3f $fmax] supply_ma [format %.2f $supply] \
        power_mw_latch [format %.2f [expr {$supply * $vdd / 2.0}]] \
        pdp_fj [format %.1f [divider::pdp_fj $supply $vdd $fmax]] lowest_ghz [format %.3f $lowest] \
        edge_ps [format %.1f $edge] max_transition_ps [format %.1f [expr {$edge * 2.0 / 3.0}]]]
}

# datasheet rows of each corner's figures, one a figure
proc rate::csv {rows} {
    variable fields
    set lines [list cell,corner,figure,value]
    foreach row $rows {
        foreach field $fields {
            set value [dict get $row $field]
            if {[string first , $value] >= 0 || [string first \n $value] >= 0} {
                error "$field '$value' does not fit one field"
            }
            lappend lines "cml_div2_1,[dict get $row corner],$field,$value"
        }
    }
    return [join $lines \n]\n
}

# one simulation in a folder of its own, judged; header is a file, or a command prefix that
# gives the file for a seed
proc rate::simulate {folder header netlist clock edge {seed ""}} {
    set name [format "%s_%s" [string map {. p} [format %g $clock]] [string map {. p} [format %g $edge]]]
    if {$seed ne ""} {
        append name _$seed
        set header [{*}$header $seed]
    } elseif {![file exists $header]} {
        set header [{*}$header ""]
    }
    set rows [divider::simulate [file join $folder $name] $header $netlist $clock $edge]
    return [divider::judge $rows $clock]
}

# tclsh char/rate.tcl CORNER OUT.csv: one corner's rows, from the extracted divider
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/rate.tcl CORNER OUT.csv"
        exit 2
    }
    lassign $argv name out
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {
        set corners [divider::corners [file join $root signoff escml.limits.toml]]
        if {![dict exists $corners $name]} {
            error "no corner $name in the specification"
        }
        set corner [dict get $corners $name]
        set folder [file join $root build char rate $name]
        file delete -force $folder
        file mkdir $folder
        set header [list divider::header_file $folder $corner]
        set netlist [divider::netlist [file join $folder cells.spice] {cml_bias_1 cml_div2_1}]
        set row [rate::characterise $corner [list rate::simulate $folder $header $netlist]]
        file mkdir [file dirname $out]
        set handle [open $out w]
        puts -nonewline $handle [rate::csv [list $row]]
        close $handle
        puts "rate: $name [dict get $row rate_ghz] GHz, fmax [dict get $row fmax_ghz] GHz, edge [dict get $row edge_ps] ps"
    } message]} {
        puts stderr "rate: $name: $message"
        file delete -force $out
        exit 1
    }
}
