source [file join [file dirname [file normalize [info script]]] divider.tcl]
source [file join [file dirname [file normalize [info script]]] kit.tcl]

namespace eval stagecheck {
    variable name_pattern {[A-Za-z_][A-Za-z0-9_]*}
}

# the cells of a configuration's [library], from a one-line array of quoted names
proc stagecheck::config_cells {path} {
    variable name_pattern
    set found {}
    foreach table [divider::tables $path {[library]} 1] {
        foreach {key value} $table {
            if {$key eq "cells"} {
                lappend found [string trim $value]
            }
        }
    }
    if {[llength $found] == 0} {
        error "$path gives no cells in \[library\]"
    }
    if {[llength $found] > 1} {
        error "$path gives the cells of \[library\] twice"
    }
    set value [lindex $found 0]
    set item "\"$name_pattern\"\\s*"
    if {![regexp "^\\\[\\s*((?:$item,\\s*)*$item)?,?\\s*\\\]\$" $value -> items]} {
        error "$path: cannot read the cells line 'cells = $value'"
    }
    set cells [regexp -all -inline $name_pattern $items]
    if {[llength $cells] == 0} {
        error "$path lists no cell in \[library\]"
    }
    foreach cell [lsort $cells] next [lrange [lsort $cells] 1 end] {
        if {$cell eq $next} {
            error "$path lists $cell twice"
        }
    }
    return $cells
}

# the cells of a Liberty file, in order
proc stagecheck::liberty_cells {path} {
    return [kit::cell_names $path]
}

# every cell that one side lists and the other lacks
proc stagecheck::differences {config listed liberty held} {
    set problems {}
    foreach cell $listed {
        if {$cell ni $held} {
            lappend problems "$cell is in $config but not in $liberty"
        }
    }
    foreach cell $held {
        if {$cell ni $listed} {
            lappend problems "$cell is in $liberty but not in $config"
        }
    }
    return $problems
}

# the problems of each stage Liberty against the configuration's cells
proc stagecheck::check {config liberties} {
    set listed [config_cells $config]
    set problems {}
    foreach liberty $liberties {
        lappend problems {*}[differences $config $listed $liberty [liberty_cells $liberty]]
    }
    return $problems
}

# tclsh char/stagecheck.tcl CONFIG STAGE.lib...
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh char/stagecheck.tcl CONFIG STAGE.lib..."
        exit 2
    }
    set liberties [lassign $argv config]
    if {[catch {stagecheck::check $config $liberties} problems]} {
        puts stderr "stagecheck: $problems"
        exit 1
    }
    if {[llength $problems] > 0} {
        foreach problem $problems {
            puts stderr "stagecheck: $problem"
        }
        exit 1
    }
    set count [llength [stagecheck::config_cells $config]]
    foreach liberty $liberties {
        puts "stagecheck: $liberty holds exactly the $count cells of $config"
    }
}
