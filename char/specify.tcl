source [file join [file dirname [file normalize [info script]]] kit.tcl]

namespace eval specify {
    # each path delay is the entry at the middle of the table, by input transition and load
    variable entry {2 2}
    variable timescale "`timescale 1ps / 1fs"
}

# the arcs of a cell in a Liberty library: {related pin rise fall}, rise and fall in ps
proc specify::arcs {library cell} {
    variable entry
    set found [kit::children $library cell $cell]
    if {[llength $found] == 0} {
        return {}
    }
    set time [dict get [kit::units $library] time]
    set arcs {}
    foreach pin [kit::children [lindex $found 0] pin] {
        foreach timing [kit::children $pin timing] {
            set delays {}
            foreach kind {cell_rise cell_fall} {
                set table [kit::table $library [kit::only_child $timing $kind]]
                lassign $entry row column
                set value [lindex [dict get $table values] $row $column]
                if {$value eq ""} {
                    kit::fail "[dict get $table where] has no entry $row $column"
                }
                lappend delays [expr {$value * $time * 1e12}]
            }
            foreach related [regexp -all -inline {\S+} [kit::text $timing related_pin]] {
                lappend arcs [list $related [lindex [dict get $pin args] 0] {*}$delays]
            }
        }
    }
    return $arcs
}

# the module path pairs {input output} of a model's specify block
proc specify::paths {text} {
    set paths {}
    if {![regexp {(?s)(?:^|\n)[ \t]*specify\M(.*?)\mendspecify\M} $text -> block]} {
        return {}
    }
    foreach statement [split $block ";"] {
        set statement [string trim $statement]
        if {$statement eq ""} continue
        if {![regexp {^\(\s*(\w+)\s*[-+]?=>\s*(\w+)\s*\)\s*=} $statement -> input output]} {
            error "cannot read the specify statement '$statement'"
        }
        lappend paths [list $input $output]
    }
    return $paths
}

# the model with its specify block written from the arcs; each path of the model must be an arc
# and each arc a path of the model
proc specify::model {text arcs name} {
    variable timescale
    set paths [paths $text]
    set pairs [lmap arc $arcs {lrange $arc 0 1}]
    foreach pair $pairs {
        if {$pair ni $paths} {
            error "$name: the Liberty arc ([join $pair { => }]) has no specify path"
        }
    }
    foreach path $paths {
        if {$path ni $pairs} {
            error "$name: the specify path ([join $path { => }]) has no Liberty arc"
        }
    }
    if {[llength $arcs] == 0} {
        return $text
    }
    if {[llength [lsort -unique $pairs]] != [llength $pairs]} {
        error "$name: Liberty gives an arc twice"
    }
    set lines [list "  // delays from the typical corner's Liberty, written by char/specify.tcl (make char)" "  specify"]
    foreach arc $arcs {
        lassign $arc input output rise fall
        lappend lines [format "    (%s => %s) = (%.3f, %.3f);" $input $output $rise $fall]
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
            puts -nonewline $handle [specify::model $text [specify::arcs $library $cell] $path]
            close $handle
        }
    } message]} {
        puts stderr "specify: $message"
        catch {close $handle}
        file delete -force {*}$written
        exit 1
    }
}
