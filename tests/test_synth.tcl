package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set work [file join $root build tests synth_[pid]]
file delete -force $work
file mkdir $work

proc deck_path {} {
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
}

# one synthesiser run of cml_buf_1 into its own build folder; returns exit code and message
proc synth {name schematic args} {
    set build [file join $::work $name]
    set env [list ESCML_CELL=cml_buf_1 ESCML_BUILD=$build ESCML_SCHEMATIC=$schematic {*}$args]
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set status [catch {exec env {*}$env magic -dnull -noconsole -rcfile $rc [file join $::root synth synth.tcl] 2>@1} output]
    set message [lsearch -all -inline [split $output \n] {synth:*}]
    return [list $status [join $message \n]]
}

proc build_file {name args} {
    return [file join $::work $name {*}$args]
}

proc read_bytes {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    return $data
}

# stale outputs that a failed run must remove
proc plant_outputs {name} {
    foreach path [list [build_file $name gds cml_buf_1.gds] [build_file $name lef cml_buf_1.lef] \
            [build_file $name synth cml_buf_1.txt] [build_file $name devices cml_buf_1 stale.pins]] {
        file mkdir [file dirname $path]
        close [open $path w]
    }
}

proc left_outputs {name} {
    set left {}
    foreach path [list [build_file $name gds cml_buf_1.gds] [build_file $name lef cml_buf_1.lef] \
            [build_file $name synth cml_buf_1.txt] [build_file $name devices cml_buf_1]] {
        if {[file exists $path]} { lappend left [file tail $path] }
    }
    return $left
}

proc report_value {name key} {
    foreach line [split [read_bytes [build_file $name synth cml_buf_1.txt]] \n] {
        if {[string match "$key *" $line]} { return [lrange $line [llength $key] end] }
    }
    error "no $key in the report of $name"
}

# deck copy with one rule changed
proc deck_with {name rule value} {
    set text [read_bytes [deck_path]]
    if {![regsub "\"$rule\": \[0-9.\]+" $text "\"$rule\": $value" text]} {
        error "no $rule in the deck"
    }
    set path [file join $::work $name.json]
    set handle [open $path wb]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set schematic [file join $root cells cml_buf_1.spice]

# netlist faults

test synth-1.1 {a netlist cut off in a line names the line and leaves nothing} -setup {
    plant_outputs garbled
} -body {
    lassign [synth garbled [file join $cases synth_garbled.spice]] status message
    list $status $message [left_outputs garbled]
} -match glob -result {1 {synth: cml_buf_1: synth_garbled.spice line 9: *} {}}

test synth-1.2 {an unknown device names the line and leaves nothing} -setup {
    plant_outputs unknown
} -body {
    lassign [synth unknown [file join $cases synth_unknown_device.spice]] status message
    list $status $message [left_outputs unknown]
} -match glob -result {1 {synth: cml_buf_1: synth_unknown_device.spice line 7: unknown device sg13_lv_nmos in XM2} {}}

test synth-1.3 {Nx=11 names the line and leaves nothing} -setup {
    plant_outputs nx11
} -body {
    lassign [synth nx11 [file join $cases synth_nx11.spice]] status message
    list $status $message [left_outputs nx11]
} -match glob -result {1 {synth: cml_buf_1: synth_nx11.spice line 8: XQD: Nx=11 is outside 1 to 10} {}}

test synth-1.4 {a missing schematic fails} -body {
    lassign [synth absent [file join $cases synth_absent.spice]] status message
    list $status $message [left_outputs absent]
} -match glob -result {1 {synth: cml_buf_1: cannot read the schematic *synth_absent.spice} {}}

# load width against its current: 2 x 1.8 mA = 3.6 mA, IMRPPD 1.2 mA/um needs 3.0 um

test synth-2.1 {a load one grid step too narrow stops and names it} -setup {
    plant_outputs narrow
} -body {
    lassign [synth narrow [file join $cases synth_load_narrow.spice]] status message
    list $status $message [left_outputs narrow]
} -match glob -result {1 {synth: cml_buf_1: rppd XRL2 (line 5) is too narrow: w=2.995 um carries 3.59 mA at IMRPPD, it needs 3.60 mA} {}}

test synth-2.2 {a load just wide enough is drawn} -body {
    lassign [synth enough [file join $cases synth_load_enough.spice]] status message
    list $status $message [file exists [build_file enough gds cml_buf_1.gds]]
} -match glob -result {0 {synth: cml_buf_1 * x 41.58 um, 7 devices, *} 1}

test synth-2.3 {hand calculation: a divider's current is 1.4 V over its least resistance, a load's is its collector's} -body {
    foreach part {rules template netlist geometry place} { source [file join $root synth $part.tcl] }
    rules::load
    set bias [place::currents [netlist::read [file join $root cells cml_bias_1.spice] cml_bias_1]]
    set buffer [place::currents [netlist::read $schematic cml_buf_1]]
    # 1.4 V / (235 ohm/sq x (1.64 + 6.6) um / 1 um) = 0.7230 mA
    list [format %.4f [dict get $bias XRA 1]] [format %.4f [dict get $bias XRB 2]] [format %.2f [dict get $buffer XRL1 1]]
} -result {0.7230 0.7230 3.60}

# same input, same bytes

test synth-3.1 {two runs give byte-identical GDS, LEF and report} -body {
    lassign [synth first $schematic] status_a
    lassign [synth second $schematic] status_b
    set same {}
    foreach part {{gds cml_buf_1.gds} {lef cml_buf_1.lef} {lef escml_site.lef} {synth cml_buf_1.txt}} {
        lappend same [expr {[read_bytes [build_file first {*}$part]] eq [read_bytes [build_file second {*}$part]]}]
    }
    list $status_a $status_b $same
} -result {0 0 {1 1 1 1}}

# rule values from a deck copy

test synth-4.1 {pSD_b 0.30 um larger in a deck copy: the ring moves in 0.15 um, the devices 0.30 um further} -body {
    lassign [synth wide_psd $schematic ESCML_DECK=[deck_with wide_psd pSD_b 0.61]] status message
    set grown {}
    foreach key {{frame ring_in} {frame side}} {
        lappend grown [format %.3f [expr {[report_value wide_psd $key] - [report_value first $key]}]]
    }
    set shift [expr {[lindex [report_value wide_psd {device XQ1}] 2] - [lindex [report_value first {device XQ1}] 2]}]
    list $status $grown [expr {$shift >= 0.45 - 1e-9}]
} -result {0 {0.150 0.450} 1}

test synth-4.2 {a deck copy without Cnt_a stops and names the rule} -body {
    set text [read_bytes [deck_path]]
    regsub {\s*"Cnt_a": [0-9.]+,} $text "" text
    set path [file join $work no_cnt_a.json]
    set handle [open $path wb]
    puts -nonewline $handle $text
    close $handle
    lassign [synth no_cnt_a $schematic ESCML_DECK=$path] status message
    list $status $message [left_outputs no_cnt_a]
} -match glob -result {1 {synth: cml_buf_1: *Cnt_a*} {}}

file delete -force $work
cleanupTests
