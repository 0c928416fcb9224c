source [file join [file dirname [file normalize [info script]]] divider.tcl]
source [file join [file dirname [file normalize [info script]]] rate.tcl]
source [file join [file dirname [file normalize [info script]]] reference.tcl]
source [file join [file dirname [file normalize [info script]]] sens.tcl]

namespace eval bench {}

# the listed clocks that do not divide, and the lowest that does
proc bench::sweep {clocks run} {
    set failures {}
    set lowest ""
    foreach clock $clocks {
        if {[dict get [{*}$run $clock $divider::edge_ps] divides]} {
            if {$lowest eq ""} { set lowest $clock }
        } else {
            lappend failures $clock
        }
    }
    return [dict create failures $failures lowest $lowest]
}

# the highest clock that divides: from the committed rate up, or else the highest listed clock
# that divides
proc bench::fmax {clocks failures rate run} {
    if {$rate ni $failures} {
        return [divider::bisect $rate $rate::high_ghz $rate::steps [list rate::passes $run divides]]
    }
    set best ""
    foreach clock $clocks {
        if {$clock ni $failures} { set best $clock }
    }
    if {$best eq ""} {
        error "divides at no listed clock"
    }
    return $best
}

# sign-off gives the divider's own netlist; the bias cell and the buffer come from the same
# extraction of this build
proc bench::write_netlist {path given extracted} {
    set handle [open $given]
    set text [read $handle]
    close $handle
    foreach cell {cml_bias_1 cml_buf_1} {
        if {[regexp -nocase -line "^\\.subckt\\s+$cell\\s" $text]} continue
        set source [file join $extracted $cell.spice]
        if {![file readable $source]} {
            error "no extracted netlist $source"
        }
        set handle [open $source]
        append text \n [read $handle]
        close $handle
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc bench::main {which} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set: the bench runs under signoff"
        }
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    set header $::env(SIGNOFF_HEADER)
    set folder $::env(SIGNOFF_DIR)
    set netlist [file join $folder bench_cells.spice]
    write_netlist $netlist $::env(SIGNOFF_NETLIST) [file join $root build extracted]
    set vdd $::env(SIGNOFF_VDD)
    set committed [divider::committed [file join $root doc datasheet.csv] $::env(SIGNOFF_CORNER)]
    set rate [dict get $committed rate_ghz]
    set run [list rate::simulate $folder $header $netlist]

    switch -- $which {
        sweep {
            set clocks [divider::clocks 0.5 $rate]
            set result [sweep $clocks $run]
            set failures [dict get $result failures]
            set fmax [fmax $clocks $failures $rate $run]
            set supply [dict get [{*}$run $fmax $divider::edge_ps] supply_ma]
            puts "clocks = [llength $clocks]"
            puts "failures = [llength $failures]"
            foreach clock $failures {
                puts "failed_at_[string map {. p} $clock]_ghz = $clock"
            }
            if {[dict get $result lowest] ne ""} {
                puts "lowest_ghz = [dict get $result lowest]"
            }
            puts "fmax_ghz = [format %.3f $fmax]"
            puts "supply_ma = [format %.3f $supply]"
            puts "power_mw_latch = [format %.3f [expr {$supply * $vdd / 2.0}]]"
            puts "pdp_fj = [format %.2f [divider::pdp_fj $supply $vdd $fmax]]"
        }
        rate {
            set result [{*}$run $rate $divider::edge_ps]
            puts "rate_ghz = $rate"
            puts "divides = [dict get $result divides]"
            puts "q4_min_ratio = [format %.4f [dict get $result q4_min_ratio]]"
            puts "supply_ma = [format %.3f [dict get $result supply_ma]]"
        }
        edge {
            set edge [dict get $committed edge_ps]
            set failed [rate::edge_verify $run $edge]
            set limit [expr {$edge * 2.0 / 3.0}]
            puts "slower_fails_at_ghz = $failed"

            # output slews into the stated load, with the divider's own clock drive at 2 GHz
            set clock 2.0
            set rows [divider::simulate [file join $folder slew_q] $header $netlist $clock $divider::edge_ps]
            set q_slew [divider::slew_ps $rows 3 $clock]
            set rows [divider::simulate [file join $folder slew_buffer] $header $netlist $clock $divider::edge_ps cml_buf_1]
            set buffer_slew [divider::slew_ps $rows 3 $clock]
            puts "edge_ps = [format %.1f $edge]"
            puts "max_transition_ps = [format %.1f $limit]"
            puts "q_slew_ps = [format %.2f $q_slew]"
            puts "buffer_slew_ps = [format %.2f $buffer_slew]"
            puts "slew_ratio = [format %.4f [expr {max($q_slew, $buffer_slew) / $limit}]]"
        }
        sens {
            set curve [sens::check_curve [sens::committed [file join $root doc sensitivity.csv] $::env(SIGNOFF_CORNER)] $rate]
            lassign [sens::verify $curve [list sens::simulate $folder $header $netlist]] worst_clock worst_mv
            foreach point $curve {
                puts "least_[string map {. p} [lindex $point 0]]_ghz_mv = [lindex $point 1]"
            }
            set oscillation [sens::oscillation [sens::osc_rows $folder $header $netlist] $sens::osc_from_ps]
            puts "worst_mv = $worst_mv"
            puts "worst_ghz = $worst_clock"
            puts "fosc_ghz = [format %.3f [dict get $oscillation fosc_ghz]]"
            puts "fosc_periods = [dict get $oscillation periods]"
        }
        ref {
            set committed [reference::committed [file join $root doc datasheet.csv] $::env(SIGNOFF_CORNER)]
            set reference [reference::netlist [file join $folder reference_cells.spice] $netlist]
            set figures [reference::verify $committed \
                [list reference::simulate $folder $header $netlist cml_div2_1] \
                [list reference::simulate $folder $header $reference $reference::cell]]
            foreach {name digits} {fmax_ghz 3 ref_fmax_ghz 3 fmax_ratio 4 power_clock_ghz 3 supply_ma 3 ref_supply_ma 3 power_ratio 4} {
                puts "$name = [format %.${digits}f [dict get $figures $name]]"
            }
        }
        default {
            error "no divider bench $which"
        }
    }
}

# tclsh char/bench.tcl sweep|rate|edge|sens|ref, as a command bench of signoff
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main [lindex $argv 0]} message]} {
        puts stderr "divider bench: $message"
        exit 1
    }
}
