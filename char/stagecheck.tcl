source [file join [file dirname [file normalize [info script]]] divider.tcl]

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

# the cells of a Liberty file, in order; the file must hold one library group with balanced braces
proc stagecheck::liberty_cells {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read the Liberty file $path"
    }
    set text [divider::slurp $path]

    # comments, then words, strings and punctuation
    if {[regexp -indices {/\*} [regsub -all {/\*.*?\*/} $text ""] at]} {
        error "$path: a comment is not closed"
    }
    set text [regsub -all {/\*.*?\*/} $text " "]
    set words [regexp -all -inline {"[^"]*"|[(){};:,]|[^\s(){};:,"]+|"} $text]

    if {[lrange $words 0 1] ne {library (} || [lindex $words 3] ne ")" || [lindex $words 4] ne "\{"} {
        error "$path does not begin with a library group"
    }
    set cells {}
    set depth 1
    set count [llength $words]
    for {set index 5} {$index < $count} {incr index} {
        set word [lindex $words $index]
        if {$word eq "\{"} {
            incr depth
        } elseif {$word eq "\}"} {
            incr depth -1
            if {$depth == 0} break
        } elseif {$word eq "\""} {
            error "$path: a string is not closed"
        } elseif {$depth == 1 && $word eq "cell" && [lindex $words $index+1] eq "("} {
            lassign [lrange $words $index+2 $index+4] name close open
            set name [string trim $name \"]
            if {![regexp "^$stagecheck::name_pattern\$" $name] || $close ne ")" || $open ne "\{"} {
                error "$path: cannot read the cell group '[join [lrange $words $index $index+4]]'"
            }
            if {$name in $cells} {
                error "$path holds $name twice"
            }
            lappend cells $name
        }
    }
    if {$depth != 0} {
        error "$path: the library group is not closed"
    }
    if {$index != $count - 1} {
        error "$path: text after the library group"
    }
    return $cells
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
