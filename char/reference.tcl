source [file join [file dirname [file normalize [info script]]] rate.tcl]

namespace eval reference {
    variable cell div2_reference
    variable schematic [file join $divider::root benches reference div2_reference.spice]
    variable bias [file join $divider::root cells cml_bias_1.spice]
    # the schematic bias beside the extracted one needs a name of its own
    variable bias_name cml_bias_1_schematic
    variable fields {ref_fmax_ghz ref_supply_ma}
    # a committed clock is written to 1 MHz, so it may lie this far off its grid point
    variable grid_tolerance_ghz 0.001
}

# the step of the fmax bisection above the committed rate
proc reference::step {rate} {
    if {!($rate > 0) || !($rate < $rate::high_ghz)} {
        error "no fmax search above a rate of $rate GHz"
    }
    return [expr {($rate::high_ghz - $rate) / 2.0 ** $rate::steps}]
}

# a committed fmax must be a point of the bisection from the rate, below its upper bound, or one
# step above it is no point that the search found failing; the exact point
proc reference::on_grid {rate fmax what} {
    variable grid_tolerance_ghz
    set step [step $rate]
    set index [expr {round(($fmax - $rate) / $step)}]
    set offset [expr {abs($fmax - $rate - $index * $step)}]
    if {$offset > $grid_tolerance_ghz || $index < 0 || $index >= 2 ** $rate::steps} {
        error [format "%s %s GHz is no point of the fmax search from the rate %s GHz in steps of %.4f GHz" \
            $what $fmax $rate $step]
    }
    return [expr {$rate + $index * $step}]
}

# the extracted divider's figure over the reference's
proc reference::ratio {extracted reference} {
    foreach value [list $extracted $reference] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "no ratio of $extracted to $reference"
        }
    }
    return [expr {double($extracted) / $reference}]
}

# the figures of one corner that the bench needs from a datasheet
proc reference::committed {path corner} {
    set figures [divider::committed $path $corner]
    foreach figure [concat {rate_ghz fmax_ghz} $reference::fields] {
        if {![dict exists $figures $figure]} {
            error "$path has no $figure of cml_div2_1 for corner $corner"
        }
    }
    return $figures
}

# the cell's schematic bias under bias_name
proc reference::bias_text {} {
    variable bias
    variable bias_name
    set text [divider::slurp $bias]
    if {[regsub -all -nocase -line {^([ \t]*\.subckt[ \t]+)cml_bias_1([ \t])} $text "\\1$bias_name\\2" text] != 1} {
        error "$bias holds no single .subckt cml_bias_1"
    }
    regsub -all -nocase -line {^([ \t]*\.ends[ \t]+)cml_bias_1[ \t]*$} $text "\\1$bias_name" text
    return $text
}

# the cells of a divider run with the reference and its bias added
proc reference::netlist {path base} {
    variable schematic
    set text [divider::slurp $base]
    append text \n [bias_text] \n [divider::slurp $schematic]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# one run of the reference or of the extracted divider, judged, in a folder of its own; both
# start and are probed alike by divider::deck, and any error or a missing waveform fails
proc reference::simulate {folder header netlist under clock edge} {
    set run [file join $folder [format "%s_%s" $under [string map {. p} [format %g $clock]]]]
    return [divider::judge [divider::simulate $run $header $netlist $clock $edge $under] $clock]
}

# the reference's datasheet figures: its fmax by the bisection of the extracted divider's, and
# its supply at the rate
proc reference::characterise {rate run} {
    set fmax [divider::bisect $rate $rate::high_ghz $rate::steps [list rate::passes $run divides]]
    set supply [dict get [{*}$run $rate $divider::edge_ps] supply_ma]
    return [dict create ref_fmax_ghz [format %.3f $fmax] ref_supply_ma [format %.2f $supply]]
}

proc reference::csv {corner row} {
    variable fields
    set lines [list cell,corner,figure,value]
    foreach field $fields {
        lappend lines "cml_div2_1,$corner,$field,[dict get $row $field]"
    }
    return [join $lines \n]\n
}

# a committed fmax holds when the run divides there and fails one step above; the reason if not.
# Both runs are at the search's own clocks, not at the committed value written to 1 MHz, because
# near fmax the output only just passes the 50 mV threshold.
proc reference::boundary {run rate fmax what} {
    if {[catch {on_grid $rate $fmax $what} clock]} {
        return $clock
    }
    set result [{*}$run $clock $divider::edge_ps]
    if {![dict get $result divides]} {
        return "$what does not divide at its committed $fmax GHz: [dict get $result why]"
    }
    set beyond [expr {$clock + [step $rate]}]
    if {[rate::passes $run divides $beyond]} {
        return [format "%s still divides at %.3f GHz, one step above its committed %s GHz" $what $beyond $fmax]
    }
    return ""
}

# both committed fmax boundaries, then both supplies at the committed rate; every boundary that
# does not hold is named, and any fails
proc reference::verify {committed extracted reference} {
    set rate [dict get $committed rate_ghz]
    set fmax [dict get $committed fmax_ghz]
    set ref_fmax [dict get $committed ref_fmax_ghz]
    set problems {}
    foreach {run clock what} [list $extracted $fmax "the extracted divider" $reference $ref_fmax "the reference"] {
        set problem [boundary $run $rate $clock $what]
        if {$problem ne ""} { lappend problems $problem }
    }
    if {[llength $problems]} {
        error [join $problems "; "]
    }

    set supply [dict get [{*}$extracted $rate $divider::edge_ps] supply_ma]
    set ref_supply [dict get [{*}$reference $rate $divider::edge_ps] supply_ma]
    return [dict create fmax_ghz $fmax ref_fmax_ghz $ref_fmax fmax_ratio [ratio $fmax $ref_fmax] \
        power_clock_ghz $rate supply_ma $supply ref_supply_ma $ref_supply power_ratio [ratio $supply $ref_supply]]
}

# tclsh char/reference.tcl CORNER OUT.csv ?DATASHEET.csv?: the reference's rows of one corner, at
# the divider's rate in the datasheet (by default the committed one)
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {2 3}} {
        puts stderr "usage: tclsh char/reference.tcl CORNER OUT.csv ?DATASHEET.csv?"
        exit 2
    }
    lassign $argv name out datasheet
    set root $divider::root
    if {$datasheet eq ""} {
        set datasheet [file join $root doc datasheet.csv]
    }
    if {[catch {
        set corners [divider::corners [file join $root signoff escml.limits.toml]]
        if {![dict exists $corners $name]} {
            error "no corner $name in the specification"
        }
        set corner [dict get $corners $name]
        set figures [divider::committed $datasheet $name]
        if {![dict exists $figures rate_ghz]} {
            error "$datasheet has no rate_ghz of cml_div2_1 for corner $name"
        }
        set rate [dict get $figures rate_ghz]
        set folder [file join $root build char reference $name]
        file delete -force $folder
        file mkdir $folder
        set header [divider::header_file $folder $corner]
        set cells [divider::netlist [file join $folder cells.spice] {cml_bias_1 cml_div2_1}]
        set netlist [reference::netlist [file join $folder reference_cells.spice] $cells]
        set row [reference::characterise $rate [list reference::simulate $folder $header $netlist $reference::cell]]
        file mkdir [file dirname $out]
        set handle [open $out w]
        puts -nonewline $handle [reference::csv $name $row]
        close $handle
        puts "reference: $name fmax [dict get $row ref_fmax_ghz] GHz, supply [dict get $row ref_supply_ma] mA at $rate GHz"
    } message]} {
        puts stderr "reference: $name: $message"
        file delete -force $out
        exit 1
    }
}
