source [file join [file dirname [file normalize [info script]]] kit.tcl]

namespace eval specify {
    # each path delay is the table's value at the geometric mean of its first and last input
    # transitions and of its first and last loads, interpolated as OpenSTA reads it, and each
    # timing check the larger of its rise and fall entries at the middle of its table
    variable check_entry {1 1}
    variable timescale "`timescale 1ps / 1fs"

    # the edge of a path by the arc's timing_type
    variable edges {combinational "" rising_edge posedge falling_edge negedge}
}

# a delay table's value at the geometric means of its index ends
proc specify::typical {table} {
    if {[dict get $table variables] ne {input_net_transition total_output_net_capacitance}} {
        kit::fail "[dict get $table where] is not a delay table by input transition and load"
    }
    set point [dict create]
    foreach variable [dict get $table variables] index [dict get $table indices] {
        dict set point $variable [expr {sqrt([lindex $index 0] * [lindex $index end])}]
    }
    return [kit::lookup $table $point]
}

# the arcs of a cell in a Liberty library: {related pin rise fall edge}, rise and fall in ps and
# edge empty, posedge or negedge; timing checks are left to specify::checks
proc specify::arcs {library cell} {
    variable edges
    set found [kit::children $library cell $cell]
    if {[llength $found] == 0} {
        return {}
    }
    set time [dict get [kit::units $library] time]
    set arcs {}
    foreach pin [kit::children [lindex $found 0] pin] {
        foreach timing [kit::children $pin timing] {
            set type combinational
            if {[kit::has $timing timing_type]} {
                set type [kit::text $timing timing_type]
            }
            if {[regexp {^(setup|hold)_(rising|falling)$|^min_pulse_width$} $type]} continue
            if {![dict exists $edges $type]} {
                kit::fail "[kit::at $timing]: no specify path is written for timing_type $type"
            }
            set delays {}
            foreach kind {cell_rise cell_fall} {
                set table [kit::table $library [kit::only_child $timing $kind]]
                lappend delays [expr {[typical $table] * $time * 1e12}]
            }
            foreach related [regexp -all -inline {\S+} [kit::text $timing related_pin]] {
                lappend arcs [list $related [lindex [dict get $pin args] 0] {*}$delays [dict get $edges $type]]
            }
        }
    }
    return $arcs
}

# the setup and hold checks of a cell: {clock_edge clock data setup hold} in ps, each the larger
# of the rise and fall constraints at the middle of the table; a setup with no hold fails
proc specify::checks {library cell} {
    variable check_entry
    set found [kit::children $library cell $cell]
    if {[llength $found] == 0} {
        return {}
    }
    set time [dict get [kit::units $library] time]
    set limits [dict create]
    foreach pin [kit::children [lindex $found 0] pin] {
        foreach timing [kit::children $pin timing] {
            if {![kit::has $timing timing_type] || ![regexp {^(setup|hold)_(rising|falling)$} [kit::text $timing timing_type] -> kind edge]} continue
            set values {}
            foreach constraint {rise_constraint fall_constraint} {
                set table [kit::table $library [kit::only_child $timing $constraint]]
                set value [lindex [dict get $table values] {*}$check_entry]
                if {$value eq ""} {
                    kit::fail "[dict get $table where] has no entry [join $check_entry { }]"
                }
                lappend values [expr {$value * $time * 1e12}]
            }
            set clock_edge [expr {$edge eq "rising" ? "posedge" : "negedge"}]
            set key [list $clock_edge [kit::text $timing related_pin] [lindex [dict get $pin args] 0]]
            if {[dict exists $limits $key $kind]} {
                kit::fail "[kit::at $timing]: a second $kind of [lindex $key 2]"
            }
            dict set limits $key $kind [tcl::mathfunc::max {*}$values]
        }
    }
    set checks {}
    dict for {key both} $limits {
        if {![dict exists $both setup] || ![dict exists $both hold]} {
            error "$cell: [lindex $key 2] has a [dict keys $both] against [lindex $key 0] [lindex $key 1] alone"
        }
        lappend checks [list {*}$key [dict get $both setup] [dict get $both hold]]
    }
    return $checks
}

# the statements of a model's specify block: {path edge input output data} for each module path
# (edge empty, posedge or negedge, and data the polarity and data source of an edge path, as
# "-: Q") and {setuphold
# clock_edge clock data} for each timing check
proc specify::paths {text} {
    set paths {}
    if {![regexp {(?s)(?:^|\n)[ \t]*specify\M(.*?)\mendspecify\M} $text -> block]} {
        return {}
    }
    foreach statement [split $block ";"] {
        set statement [string trim [regsub -all -line {//.*$} $statement ""]]
        if {$statement eq ""} continue
        if {[regexp {^\(\s*(\w+)\s*[-+]?=>\s*(\w+)\s*\)\s*=} $statement -> input output]} {
            lappend paths [list path "" $input $output ""]
        } elseif {[regexp {^\(\s*(posedge|negedge)\s+(\w+)\s*=>\s*\(\s*(\w+)\s*([-+]?):\s*(\w+)\s*\)\s*\)\s*=} $statement -> edge input output polarity data]} {
            lappend paths [list path $edge $input $output "$polarity: $data"]
        } elseif {[regexp {^\$setuphold\s*\(\s*(posedge|negedge)\s+(\w+)\s*,\s*(\w+)\s*,[^,]*,[^,]*\)$} $statement -> edge clock data]} {
            lappend paths [list setuphold $edge $clock $data]
        } else {
            error "cannot read the specify statement '$statement'"
        }
    }
    return $paths
}

# the model with its specify block written from the arcs and checks; each path of the model must
# be an arc of the same edge and each arc a path of the model, and so for the timing checks
proc specify::model {text arcs name {checks {}}} {
    variable timescale
    set statements [paths $text]
    set paths [dict create]
    set held [dict create]
    foreach statement $statements {
        if {[lindex $statement 0] eq "path"} {
            lassign $statement - edge input output data
            dict set paths [list $input $output] [list $edge $data]
        } else {
            dict set held [lrange $statement 1 3] 1
        }
    }
    set pairs [lmap arc $arcs {lrange $arc 0 1}]
    foreach arc $arcs {
        set pair [lrange $arc 0 1]
        if {![dict exists $paths $pair]} {
            error "$name: the Liberty arc ([join $pair { => }]) has no specify path"
        }
        if {[lindex [dict get $paths $pair] 0] ne [lindex $arc 4]} {
            set stated [expr {[lindex $arc 4] eq "" ? "no edge" : [lindex $arc 4]}]
            error "$name: the specify path ([join $pair { => }]) has another edge than the Liberty arc ($stated)"
        }
    }
    foreach pair [dict keys $paths] {
        if {$pair ni $pairs} {
            error "$name: the specify path ([join $pair { => }]) has no Liberty arc"
        }
    }
    set keys [lmap check $checks {lrange $check 0 2}]
    foreach key $keys {
        if {![dict exists $held $key]} {
            error "$name: the Liberty setup and hold of [lindex $key 2] against [lrange $key 0 1] have no \$setuphold"
        }
    }
    foreach key [dict keys $held] {
        if {$key ni $keys} {
            error "$name: the \$setuphold of [lindex $key 2] against [lrange $key 0 1] has no Liberty setup and hold"
        }
    }
    if {[llength $arcs] == 0 && [llength $checks] == 0} {
        return $text
    }
    if {[llength [lsort -unique $pairs]] != [llength $pairs]} {
        error "$name: Liberty gives an arc twice"
    }
    set lines [list "  // delays from the typical corner's Liberty, written by char/specify.tcl (make char)" "  specify"]
    foreach arc $arcs {
        lassign $arc input output rise fall edge
        if {$edge eq ""} {
            lappend lines [format "    (%s => %s) = (%.3f, %.3f);" $input $output $rise $fall]
        } else {
            set data [lindex [dict get $paths [list $input $output]] 1]
            lappend lines [format "    (%s %s => (%s %s)) = (%.3f, %.3f);" $edge $input $output $data $rise $fall]
        }
    }
    foreach check $checks {
        lassign $check edge clock data setup hold
        lappend lines [format "    \$setuphold(%s %s, %s, %.3f, %.3f);" $edge $clock $data $setup $hold]
    }
    lappend lines "  endspecify"
    set block [join $lines \n]
    regsub -line {^`timescale.*\n} $text "" text
    if {![regsub {(?s)(?:  // delays from [^\n]*\n)?  specify\M.*?\mendspecify\M} $text $block text]} {
        error "$name: the model has no specify block to fill"
    }
    return "$timescale\n$text"
}

# tclsh char/specify.tcl LIB IN_FOLDER OUT_FOLDER: every model of IN_FOLDER with its delays
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh char/specify.tcl LIB IN_FOLDER OUT_FOLDER"
        exit 2
    }
    lassign $argv lib source target
    set written {}
    if {[catch {
        set models [lsort [glob -nocomplain -directory $source *.v]]
        if {[llength $models] == 0} {
            error "no models in $source"
        }
        set cells [lmap path $models {file rootname [file tail $path]}]
        set library [kit::read_liberty $lib $cells]
        file mkdir $target
        foreach path $models cell $cells {
            set handle [open $path]
            set text [read $handle]
            close $handle
            set out [file join $target [file tail $path]]
            set handle [open $out w]
            lappend written $out
            puts -nonewline $handle [specify::model $text [specify::arcs $library $cell] $path [specify::checks $library $cell]]
            close $handle
        }
    } message]} {
        puts stderr "specify: $message"
        catch {close $handle}
        file delete -force {*}$written
        exit 1
    }
}
