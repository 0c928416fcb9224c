source [file join [file dirname [file normalize [info script]]] arcs.tcl]
source [file join [file dirname [file normalize [info script]]] kit.tcl]

namespace eval between {
    # sign-off's bound on a table against a second run: 5 % or 2 ps, whichever is more
    variable share 0.05
    variable floor_ps 2.0

    # the Liberty tables of each drive's figures
    variable kinds {cell_rise rise_delay rise_transition rise_slew cell_fall fall_delay fall_transition fall_slew}
}

proc between::fail {message} {
    return -code error -errorcode {BETWEEN FAIL} $message
}

# the delay index of a timed cell in a Liberty file, {slews loads} in ps and fF
proc between::axes {library cell} {
    set units [kit::units $library]
    set time [expr {[dict get $units time] * 1e12}]
    set load [expr {[dict get $units capacitance] * 1e15}]
    set found {}
    foreach child [dict get $library groups] {
        if {[dict get $child type] eq "lu_table_template" && [lindex [dict get $child args] 0] eq "delay_$cell"} {
            lappend found $child
        }
    }
    if {[llength $found] != 1} {
        fail "[dict get $library path]: the template delay_$cell is given [llength $found] times"
    }
    set template [lindex $found 0]
    if {[kit::text $template variable_1] ne "input_net_transition"
            || [kit::text $template variable_2] ne "total_output_net_capacitance"} {
        fail "[kit::at $template]: delay_$cell is not indexed by input transition and load"
    }
    set slews [lmap value [kit::numbers [join [lindex [kit::attribute $template index_1] 0] ,] index_1] {
        expr {$value * $time}
    }]
    set loads [lmap value [kit::numbers [join [lindex [kit::attribute $template index_2] 0] ,] index_2] {
        expr {$value * $load}
    }]
    return [list $slews $loads]
}

# the middle of every interval of both indices, {name slew load}
proc between::midpoints {slews loads} {
    if {[llength $slews] < 2 || [llength $loads] < 2} {
        fail "an index of fewer than two points has no interval"
    }
    set points {}
    for {set i 0} {$i < [llength $slews] - 1} {incr i} {
        for {set j 0} {$j < [llength $loads] - 1} {incr j} {
            set slew [expr {([lindex $slews $i] + [lindex $slews $i+1]) / 2.0}]
            set load [expr {([lindex $loads $j] + [lindex $loads $j+1]) / 2.0}]
            lappend points [list m${i}_$j $slew $load]
        }
    }
    return $points
}

# one drive of a cell at every midpoint of its tables, with the characteriser's runs and
# thresholds; every figure is named after its midpoint
proc between::simulate {folder corner cell drive library} {
    lassign [axes $library $cell] slews loads
    set figures [dict create]
    foreach point [midpoints $slews $loads] {
        lassign $point name slew load
        set rows [arcs::simulate [file join $folder $name] $corner $cell $slew $load $drive]
        dict set figures ${name}_slew_ps [format %.4f $slew]
        dict set figures ${name}_load_ff [format %.4f $load]
        dict for {output both} [arcs::edges $rows $cell $slew $load $drive] {
            dict for {direction edge} $both {
                dict set figures ${name}_${output}_${direction}_delay_ps [format %.4f [dict get $edge delay_ps]]
                dict set figures ${name}_${output}_${direction}_slew_ps [format %.4f [dict get $edge slew_ps]]
            }
        }
    }
    return $figures
}

proc between::within {table simulated} {
    variable share
    variable floor_ps
    return [expr {abs($table - $simulated) <= max($share * abs($simulated), $floor_ps)}]
}

# a result file's figures by midpoint: {name {slew_ps .. load_ff .. figure value ..}}
proc between::points {figures} {
    set points [dict create]
    dict for {key value} $figures {
        if {![regexp {^(m\d+_\d+)_(\w+)$} $key -> name figure]} {
            fail "no midpoint in the figure name $key"
        }
        dict set points $name $figure $value
    }
    return $points
}

# the pending rows plan:between:CELL
proc between::read_pending {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "can't read the pending list $path"
    }
    set open [dict create]
    set number 0
    foreach line [split [divider::slurp $path] \n] {
        incr number
        if {![string match plan:between* $line]} continue
        if {![regexp {^plan:between:([A-Za-z_][A-Za-z0-9_]*)\s+(\S.*)$} $line -> cell reason]} {
            fail "[file tail $path] line $number: cannot read '$line'"
        }
        if {[dict exists $open $cell]} {
            fail "[file tail $path] line $number: plan:between:$cell again"
        }
        dict set open $cell $reason
    }
    return $open
}

# every table of one drive of a cell against its re-run midpoints: a list of
# {cell corner pin related table midpoint slew load table_ps simulated_ps verdict}
proc between::compare {library corner cell drive figures} {
    variable kinds
    lassign [axes $library $cell] slews loads
    set points [points $figures]
    set wanted [lmap point [midpoints $slews $loads] {lindex $point 0}]
    if {[lsort [dict keys $points]] ne [lsort $wanted]} {
        fail "$cell $corner $drive: the runs are of the midpoints [lsort [dict keys $points]], the tables have [lsort $wanted]"
    }
    set units [kit::units $library]
    set time [expr {[dict get $units time] * 1e12}]
    set capacitance [expr {[dict get $units capacitance] * 1e15}]
    foreach point [midpoints $slews $loads] {
        lassign $point name slew load
        set run [dict get $points $name]
        foreach figure {slew_ps load_ff} value [list $slew $load] {
            if {![dict exists $run $figure] || abs([dict get $run $figure] - $value) > 1e-3} {
                fail "$cell $corner $drive $name: the run is not at the table's midpoint ($figure $value)"
            }
        }
    }

    set description [arcs::cell $cell]
    set group [kit::cell $library $cell]
    set rows {}
    foreach pin [dict get $description outputs] {
        set timings {}
        foreach timing [kit::children [kit::only_child $group pin $pin] timing] {
            set related [kit::text $timing related_pin]
            if {[regsub {_N$} $related {}] eq $drive} {
                lappend timings $timing
            }
        }
        if {[llength $timings] != 2} {
            fail "$cell $corner: $pin has [llength $timings] timing groups from the pair of $drive, not two"
        }
        foreach timing $timings {
            set related [kit::text $timing related_pin]
            foreach {kind suffix} $kinds {
                set table [kit::table $library [kit::only_child $timing $kind]]
                foreach point [midpoints $slews $loads] {
                    lassign $point name slew load
                    set stated [expr {[kit::lookup $table [dict create input_net_transition [expr {$slew / $time}] \
                        total_output_net_capacitance [expr {$load / $capacitance}]]] * $time}]
                    set run [dict get $points $name]
                    if {![dict exists $run ${pin}_${suffix}_ps]} {
                        fail "$cell $corner $drive $name: the run has no ${pin}_${suffix}_ps"
                    }
                    set simulated [dict get $run ${pin}_${suffix}_ps]
                    lappend rows [list $cell $corner $pin $related $kind $name $slew $load $stated $simulated \
                        [expr {[within $stated $simulated] ? "ok" : "miss"}]]
                }
            }
        }
    }
    return $rows
}

# the row whose table lies farthest from its run, in parts of its bound
proc between::worst {rows} {
    variable share
    variable floor_ps
    set worst ""
    set largest -1
    foreach row $rows {
        lassign $row - - - - - - - - stated simulated
        set part [expr {abs($stated - $simulated) / max($share * abs($simulated), $floor_ps)}]
        if {$part > $largest} {
            set largest $part
            set worst $row
        }
    }
    return [list $worst $largest]
}

proc between::describe {row} {
    lassign $row cell corner pin related kind name slew load stated simulated verdict
    return [format "%-11s %-2s %-3s from %-4s %-15s at %6.2f ps %8.2f fF: table %7.2f ps, run %7.2f ps, %s" \
        $cell $corner $pin $related $kind $slew $load $stated $simulated $verdict]
}

# {lines failed} for the runs of every drive of every timed cell at each corner. Misses of a
# cell with a pending row are listed as open; a pending row of a cell with no miss fails
proc between::check {libraries results pending} {
    variable share
    variable floor_ps
    set rows {}
    set lines {}
    dict for {corner path} $libraries {
        set library [kit::read_liberty $path [dict keys $arcs::timed]]
        dict for {cell description} $arcs::timed {
            dict for {drive kind} [dict get $description drives] {
                set key $cell/$corner/$drive
                if {![dict exists $results $key]} {
                    fail "no runs of $key"
                }
                lappend rows {*}[compare $library $corner $cell $drive [arcs::read_result [dict get $results $key]]]
            }
        }
    }
    foreach key [dict keys $results] {
        lassign [split $key /] cell corner drive
        if {![dict exists $libraries $corner] || ![dict exists $arcs::timed $cell]
                || ![dict exists [dict get $arcs::timed $cell] drives $drive]} {
            fail "runs of $key, which no table has"
        }
    }

    set failed 0
    dict for {cell description} $arcs::timed {
        set own [lsearch -all -inline -index 0 $rows $cell]
        set misses [lsearch -all -inline -index end $own miss]
        lassign [worst $own] row part
        lappend lines [format "%-11s %4d comparisons, %2d misses, worst %.2f of its bound: %s" $cell \
            [llength $own] [llength $misses] $part [describe $row]]
        foreach miss $misses {
            if {[dict exists $pending $cell]} {
                lappend lines "  open (plan:between:$cell) [describe $miss]"
            } else {
                lappend lines "  MISS [describe $miss]"
                incr failed
            }
        }
        if {[dict exists $pending $cell] && [llength $misses] == 0} {
            lappend lines "  plan:between:$cell is pending but its tables hold between their points"
            incr failed
        }
    }
    dict for {cell reason} $pending {
        if {![dict exists $arcs::timed $cell]} {
            lappend lines "plan:between:$cell names a cell without arcs"
            incr failed
        }
    }
    lappend lines [format "between: %d comparisons of tables with runs between their points, bound %.0f %% or %.1f ps, %d failed" \
        [llength $rows] [expr {100 * $share}] $floor_ps $failed]
    return [list $lines $failed]
}

proc between::main {argv} {
    set command [lindex $argv 0]
    switch -- $command {
        point {
            lassign $argv - stem library out
            set parts [split $stem /]
            if {[llength $parts] != 3} {
                fail "no drive '$stem'"
            }
            lassign $parts cell corner drive
            arcs::drive $cell $drive
            set corners [divider::corners [file join $arcs::root signoff escml.limits.toml]]
            if {![dict exists $corners $corner]} {
                fail "no corner $corner"
            }
            set folder [file rootname $out]
            file delete -force $folder
            set parsed [kit::read_liberty $library [list $cell]]
            arcs::write_result $out [simulate $folder [dict get $corners $corner] $cell $drive $parsed]
        }
        check {
            set arguments [lrange $argv 1 end]
            set pending {}
            set libraries [dict create]
            set results [dict create]
            while {[llength $arguments] > 0} {
                set arguments [lassign $arguments word]
                switch -glob -- $word {
                    -pending {
                        set arguments [lassign $arguments path]
                        set pending [read_pending $path]
                    }
                    *.lib {
                        if {![regexp {_([a-z]+)\.lib$} $word -> corner]} {
                            fail "no corner in the Liberty name $word"
                        }
                        dict set libraries $corner $word
                    }
                    default {
                        if {![regexp {([^/]+)/([^/]+)/([^/]+)\.txt$} $word -> cell corner drive]} {
                            fail "no cell, corner and drive in $word"
                        }
                        dict set results $cell/$corner/$drive $word
                    }
                }
            }
            if {[dict size $libraries] == 0} {
                fail "no Liberty file"
            }
            lassign [check $libraries $results $pending] lines failed
            puts [join $lines \n]
            return [expr {$failed > 0}]
        }
        default {
            fail "usage: tclsh char/between.tcl point CELL/CORNER/DRIVE LIB OUT | check \[-pending PATH\] LIB... RESULT..."
        }
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {between::main $argv} status]} {
        puts stderr "between: $status"
        if {[lindex $argv 0] eq "point"} {
            file delete -force [lindex $argv 3]
        }
        exit 1
    }
    exit $status
}
