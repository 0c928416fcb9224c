# ESCML_CORNER=tt ESCML_LIBERTY=lib/escml_tt.lib openroad -exit -no_init block/sta.tcl, from the
# project's root; writes build/block/timing_CORNER.txt and stops on a fault in it

set root [pwd]
set out [file join $root build block]
source [file join $root block checks.tcl]
source [file join $root char divider.tcl]

foreach name {ESCML_CORNER ESCML_LIBERTY} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
}
set corner $::env(ESCML_CORNER)
set liberty [file normalize $::env(ESCML_LIBERTY)]
set spef [file join $out cml_demo.spef]
set report_path [file join $out timing_$corner.txt]
file delete -force $report_path

# the clock at the divider's committed rate, the library's clock edge on every input and
# cml_ef_1's stated load on every output
set datasheet [file join $root doc datasheet.csv]
set rate [dict get [divider::committed $datasheet $corner] rate_ghz]
set period [expr {1000.0 / $rate}]
set edge $divider::edge_ps
set output_load [block::datasheet_figure $datasheet cml_ef_1 $corner load_ff]

read_liberty $liberty
foreach cell {cml_div2_1 cml_latch_1} {
    if {[llength [get_lib_cells -quiet */$cell]] == 0} {
        error "$liberty has no $cell"
    }
}
read_db [file join $out cml_demo.odb]

# a missing or unreadable SPEF is written into the report, which then fails
if {![file isfile $spef]} {
    set spef_line "spef $spef missing"
} elseif {[catch {read_spef $spef} message]} {
    puts "read_spef: $message"
    set spef_line "spef $spef unread"
} else {
    sta::redirect_string_begin
    report_parasitic_annotation
    set annotation [sta::redirect_string_end]
    if {![regexp {Found (\d+) unannotated drivers} $annotation -> unannotated]
            || ![regexp {Found (\d+) partially unannotated drivers} $annotation -> partial]} {
        error "can't read the parasitic annotation '$annotation'"
    }
    set drivers [llength [concat [get_pins -hierarchical -filter "direction == output" *] \
        [get_ports -filter "direction == input" *]]]
    set spef_line "spef $spef nets [expr {$drivers - $unannotated}] unannotated $unannotated partial $partial"
}

# each divider output is a clock of half its input, Q_N the inverse of Q
create_clock -name CK -period $period [get_ports CK]
set dividers [lsort [lmap cell [get_cells -filter "ref_name == cml_div2_1" *] {get_full_name $cell}]]
if {[llength $dividers] == 0} {
    error "cml_demo has no cml_div2_1"
}
proc net_of {pin} {
    return [get_full_name [get_nets -of_objects [get_pins $pin]]]
}

# each generated clock names its master: without it OpenSTA 3.1 searches for one and never
# returns, because the min_pulse_width arc of CK ends on CK itself. A divider whose CK comes from
# another divider's output waits for that divider's clocks, named after their nets
set outputs [concat {*}[lmap divider $dividers {list [net_of $divider/Q] [net_of $divider/Q_N]}]]
set pending $dividers
while {[llength $pending] > 0} {
    set waiting {}
    foreach divider $pending {
        set input [net_of $divider/CK]
        if {$input ni $outputs} {
            set master CK
        } elseif {[llength [get_clocks -quiet $input]] > 0} {
            set master $input
        } else {
            lappend waiting $divider
            continue
        }
        foreach pin {Q Q_N} invert {{} -invert} {
            create_generated_clock -name [net_of $divider/$pin] -source [get_pins $divider/CK] \
                -master_clock [get_clocks $master] -divide_by 2 {*}$invert [get_pins $divider/$pin]
        }
    }
    if {[llength $waiting] == [llength $pending]} {
        error "the clocks of [join $waiting {, }] wait on each other"
    }
    set pending $waiting
}
set_propagated_clock [all_clocks]
set_input_transition $edge [all_inputs]
set_load $output_load [all_outputs]

# the data input is timed from the rising edge of CK, so that the retiming latch has a setup check
set_input_delay 0 -clock CK [get_ports {D D_N}]

# every pin's slew and capacitance against its limit, as OpenSTA checks them
set checks_path [file join $out checks_$corner.txt]
report_check_types -max_slew -max_capacitance -max_count 100000 -digits 4 -no_line_splits > $checks_path
set limits [dict create]
set kind ""
set handle [open $checks_path]
foreach line [split [read $handle] \n] {
    if {$line eq "max slew"} {
        set kind slew
    } elseif {$line eq "max capacitance"} {
        set kind load
    } elseif {$kind ne "" && [regexp {^(\S+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+) \((MET|VIOLATED)\)$} $line -> pin limit value]} {
        dict set limits $kind $pin [list $value $limit]
    }
}
close $handle

proc figure {value} {
    return [format %.3f $value]
}

# pin, wire and total capacitance of the net on a pin, in fF, as OpenSTA sums them; the larger
# where rise and fall differ
proc capacitances {pin} {
    sta::redirect_string_begin
    report_net -digits 4 [get_full_name [get_nets -of_objects [get_pins $pin]]]
    set text [sta::redirect_string_end]
    set result [dict create]
    foreach {key label} {pin Pin wire Wire total Total} {
        if {![regexp "$label capacitance: (\[0-9.\]+)(?:-(\[0-9.\]+))?\n" $text -> low high]} {
            error "can't read the $key capacitance on $pin in '$text'"
        }
        dict set result $key [expr {$high eq "" ? $low : max($low, $high)}]
    }
    return $result
}

set lines [list "# cml_demo timed by OpenSTA at $corner, written by block/sta.tcl (make block)" \
    "corner $corner" "liberty $liberty" $spef_line \
    "clock CK rate_ghz $rate period_ps [figure $period] input_transition_ps [figure $edge] output_load_ff [figure $output_load]" \
    "dividers [join $dividers]"]
foreach {kind pins limit_name} {slew {CK CK_N} max_transition load {Q Q_N} max_capacitance} {
    foreach divider $dividers {
        foreach pin $pins {
            set name $divider/$pin
            if {[dict exists $limits $kind $name]} {
                lassign [dict get $limits $kind $name] value limit
                lappend lines "$kind $name $value $limit_name $limit"
            } elseif {$kind eq "slew"} {
                lappend lines "$kind $name [figure [get_property [get_pins $name] slew_max]] $limit_name none"
            } else {
                lappend lines "$kind $name [figure [dict get [capacitances $name] total]] $limit_name none"
            }
        }
    }
}

# the retiming latch's worst setup path. A latch that opens before its data arrives borrows the
# difference, and its slack is then 0, so the report also gives the time borrowed and the most
# that could be, whose difference is the margin to the closing edge
sta::redirect_string_begin
report_checks -to [get_cells u_retime] -path_delay max -group_path_count 100 -digits 3
set text [sta::redirect_string_end]
set worst ""
foreach path_text [lrange [split [string map [list "Startpoint: " \x01] $text] \x01] 1 end] {
    if {![regexp {^(\S+)} $path_text -> start] || ![regexp {clocked by ([^)' ]+)'?\)\s*\nPath Group} $path_text -> clock]
            || ![regexp {\n\s*(-?[0-9.]+)\s+slack \((?:MET|VIOLATED)\)} $path_text -> slack]} {
        error "can't read the setup path '$path_text'"
    }
    set borrowed 0.0
    set most 0.0
    if {[regexp {max time borrow\s+(-?[0-9.]+)} $path_text -> most]} {
        if {![regexp {actual time borrow\s+(-?[0-9.]+)} $path_text -> borrowed]} {
            error "can't read the time borrowed in '$path_text'"
        }
    }
    set margin [expr {$slack + $most - $borrowed}]
    if {$worst eq "" || $slack < [lindex $worst 0] || ($slack == [lindex $worst 0] && $margin < [lindex $worst 1])} {
        set worst [list $slack $margin $borrowed $most $start $clock]
    }
}
if {$worst eq ""} {
    lappend lines "# no setup path ends at u_retime"
} else {
    lassign $worst slack margin borrowed most start clock
    lappend lines "setup u_retime $slack borrowed $borrowed max_borrow $most from $start clock $clock"
}

# the first divider's CK to Q arc with its routed load, for make stacheck
set first [lindex $dividers 0]
set arc [get_timing_edges -from [get_pins $first/CK] -to [get_pins $first/Q]]
if {[llength $arc] != 1} {
    error "[llength $arc] timing arcs from $first/CK to $first/Q"
}
set loads {}
foreach pin {Q Q_N} {
    set net [capacitances $first/$pin]
    lappend loads [dict get $net wire] [dict get $net pin]
}
lappend lines [format "arc %s/CK %s/Q ck_slew_ps %s q_wire_ff %s q_pin_ff %s q_n_wire_ff %s q_n_pin_ff %s rise_ps %s fall_ps %s" \
    $first $first [figure [get_property [get_pins $first/CK] slew_max_rise]] {*}$loads \
    [figure [get_property $arc delay_max_rise]] [figure [get_property $arc delay_max_fall]]]

set handle [open $report_path w]
puts $handle [join $lines \n]
close $handle

if {[catch {block::check_timing $report_path} message]} {
    puts stderr $message
    exit 1
}
foreach line $message {
    puts "timing: $line"
}
