# synthesiser runs for the tests, each into its own folder under $work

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
