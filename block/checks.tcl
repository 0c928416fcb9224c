#!/usr/bin/env tclsh

namespace eval block {
    variable rails {VCC VEE}
    variable orients {N FS FN S}
    variable mirrored {FN S}
    variable fields {row 4 inst 8 stack 5}
    variable landings_header cell,rail,x1_um,x2_um,terminal,state,current_ma

    # cells that drive a row's VB, and fillers, which have no landings, largest first
    variable drivers {cml_bias_1 cml_mirror_1}
    variable fillers {cml_fill_4 cml_fill_2 cml_fill_1}

    # the placement is printed to 0.001 um, so half of that absorbs float error and hides no offset
    variable tolerance 0.0005

    # the lines of a timing report (block/sta.tcl) and their fields: a name, a path, a number,
    # a slack (which may be negative), a limit (or none), or one of the words given
    variable timing_fields {
        corner {name}
        liberty {path}
        spef {path nets number unannotated number partial number}
        clock {name rate_ghz number period_ps number input_transition_ps number output_load_ff number}
        dividers {name}
        slew {name number max_transition limit}
        load {name number max_capacitance limit}
        setup {name slack borrowed number max_borrow number from name clock name}
        arc {name name ck_slew_ps number q_wire_ff number q_pin_ff number q_n_wire_ff number q_n_pin_ff number rise_ps number fall_ps number}
    }
}

proc block::fail {kind message} {
    return -code error -errorcode [list BLOCK $kind] $message
}

proc block::um {value} {
    return [format %.3f $value]
}

proc block::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail READ "can't read the $what file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc block::check_numbers {where args} {
    foreach {label value} $args {
        if {![regexp {^[-+]?[0-9]+(\.[0-9]+)?$} $value]} {
            fail READ "$where: $label '$value' is not a number"
        }
    }
}

# rows, instances and stacks as dicts keyed by name, in the order of the file
proc block::read_placement {path} {
    variable fields
    variable orients
    variable rails

    set rows [dict create]
    set instances [dict create]
    set stacks {}
    set line_number 0
    foreach line [split [read_text $path placement] \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        set where "$path line $line_number"
        set keyword [lindex $words 0]
        if {![dict exists $fields $keyword]} {
            fail READ "$where: unknown keyword '$keyword'"
        }
        set count [dict get $fields $keyword]
        if {[llength $words] != $count} {
            fail READ "$where: $keyword has [expr {[llength $words] - 1}] fields, [expr {$count - 1}] expected"
        }

        switch $keyword {
            row {
                lassign $words - name left right
                check_numbers $where "left end of $name" $left "right end of $name" $right
                if {[dict exists $rows $name]} {
                    fail READ "$where: row $name again, first on line [dict get $rows $name line]"
                }
                if {$right <= $left} {
                    fail READ "$where: row $name ends at $right, not right of its left end $left"
                }
                dict set rows $name [dict create left [expr {double($left)}] right [expr {double($right)}] line $line_number]
            }
            inst {
                lassign $words - name master row x width orient vb
                check_numbers $where "x of $name" $x "width of $name" $width
                if {[dict exists $instances $name]} {
                    fail READ "$where: instance $name again, first on line [dict get $instances $name line]"
                }
                if {$width <= 0} {
                    fail READ "$where: $name has width $width"
                }
                if {$orient ni $orients} {
                    fail READ "$where: $name has orient '$orient', not one of $orients"
                }
                dict set instances $name [dict create master $master row $row x [expr {double($x)}] \
                    width [expr {double($width)}] orient $orient vb $vb line $line_number]
            }
            stack {
                lassign $words - row net x1 x2
                if {$net ni $rails} {
                    fail READ "$where: a stack on $net, not on VCC or VEE"
                }
                check_numbers $where "left edge of the stack" $x1 "right edge of the stack" $x2
                if {$x2 <= $x1} {
                    fail READ "$where: the stack ends at $x2, not right of its left edge $x1"
                }
                lappend stacks [dict create row $row net $net x1 [expr {double($x1)}] x2 [expr {double($x2)}] line $line_number]
            }
        }
    }

    if {[dict size $rows] == 0} {
        fail READ "$path has no rows"
    }

    # a row may come after the lines that use it
    dict for {name instance} $instances {
        if {![dict exists $rows [dict get $instance row]]} {
            fail READ "$path line [dict get $instance line]: $name is in row [dict get $instance row], which is not in the file"
        }
    }
    foreach stack $stacks {
        if {![dict exists $rows [dict get $stack row]]} {
            fail READ "$path line [dict get $stack line]: a stack in row [dict get $stack row], which is not in the file"
        }
    }
    return [dict create rows $rows instances $instances stacks $stacks]
}

# landings of each master as {rail x1 x2 terminal current_ma}
proc block::read_landings {path} {
    variable rails
    variable landings_header

    set lines [split [string trimright [read_text $path landings] \n] \n]
    if {[lindex $lines 0] ne $landings_header} {
        fail READ "$path line 1: the header is not $landings_header"
    }
    if {[llength $lines] < 2} {
        fail READ "$path has no landings"
    }

    set found [dict create]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set where "$path line $line_number"
        set values [split $line ,]
        if {[llength $values] != 7} {
            fail READ "$where: [llength $values] fields, 7 expected"
        }
        lassign $values cell rail x1 x2 terminal state current
        if {$cell eq "" || $terminal eq "" || $state eq ""} {
            fail READ "$where: an empty cell, terminal or state"
        }
        if {$rail ni $rails} {
            fail READ "$where: rail '$rail' is not VCC or VEE"
        }
        check_numbers $where x1_um $x1 x2_um $x2 current_ma $current
        if {$x2 <= $x1} {
            fail READ "$where: x2_um $x2 is not right of x1_um $x1"
        }
        if {$current < 0} {
            fail READ "$where: current_ma $current is negative"
        }
        set place [list $rail [expr {double($x1)}] [expr {double($x2)}] $terminal]
        if {[dict exists $found $cell $terminal]} {
            if {[dict get $found $cell $terminal place] ne $place} {
                fail READ "$where: $cell $terminal is placed otherwise than on its first line"
            }
            if {[dict exists $found $cell $terminal currents $state]} {
                fail READ "$where: $cell $terminal is given twice in state $state"
            }
        } else {
            dict set found $cell $terminal place $place
        }
        dict set found $cell $terminal currents $state [expr {double($current)}]
    }

    # the landings of a cell are sampled in the same states
    set landings [dict create]
    dict for {cell terminals} $found {
        set states ""
        dict for {terminal landing} $terminals {
            set these [lsort [dict keys [dict get $landing currents]]]
            if {$states eq ""} {
                set states $these
                set first $terminal
            } elseif {$these ne $states} {
                fail READ "$path: $cell $terminal is sampled in states {$these}, $first in {$states}"
            }
            dict lappend landings $cell [concat [dict get $landing place] [list [dict get $landing currents]]]
        }
    }
    return $landings
}

# {name x width} of a row's cells, left to right
proc block::row_cells {placement row} {
    set cells {}
    dict for {name instance} [dict get $placement instances] {
        if {[dict get $instance row] eq $row} {
            lappend cells [list $name [dict get $instance x] [dict get $instance width]]
        }
    }
    return [lsort -real -index 1 $cells]
}

proc block::coverage {row left right cells} {
    variable tolerance

    if {[llength $cells] == 0} {
        return [list "row $row: no cells from [um $left] to [um $right]"]
    }
    set faults {}
    set reach $left
    set last ""
    foreach cell $cells {
        lassign $cell name x width
        set end [expr {$x + $width}]
        set gap "gap of [um [expr {$x - $reach}]] um from [um $reach] to [um $x]"
        if {$last eq "" && $x < $left - $tolerance} {
            lappend faults "row $row: $name starts at [um $x], left of the row's left end [um $left]"
        } elseif {$last eq "" && $x > $left + $tolerance} {
            lappend faults "row $row: $gap, left of $name"
        } elseif {$x > $reach + $tolerance} {
            lappend faults "row $row: $gap, between $last and $name"
        } elseif {$x < $reach - $tolerance} {
            lappend faults "row $row: $name overlaps $last from [um $x] to [um [expr {min($reach, $end)}]]"
        }
        if {$last eq "" || $end > $reach} {
            set reach $end
            set last $name
        }
    }
    if {$reach < $right - $tolerance} {
        lappend faults "row $row: gap of [um [expr {$right - $reach}]] um from [um $reach] to [um $right], right of $last"
    } elseif {$reach > $right + $tolerance} {
        lappend faults "row $row: $last ends at [um $reach], past the row's right end [um $right]"
    }
    return $faults
}

proc block::check_vb {path drivers} {
    set placement [read_placement $path]
    set instances [dict get $placement instances]

    # nets of each row, and the rows of each net
    set row_nets [dict create]
    set net_rows [dict create]
    dict for {row bounds} [dict get $placement rows] {
        set nets [dict create]
        foreach cell [row_cells $placement $row] {
            lassign $cell name x width
            set net [dict get $instances $name vb]
            if {$net ne "-"} {
                dict lappend nets $net [list $x [expr {$x + $width}]]
            }
        }
        dict set row_nets $row $nets
        foreach net [dict keys $nets] {
            dict lappend net_rows $net $row
        }
    }

    set faults {}
    set summary {}
    dict for {row bounds} [dict get $placement rows] {
        set left [dict get $bounds left]
        set right [dict get $bounds right]
        set cells [row_cells $placement $row]
        set row_faults [coverage $row $left $right $cells]

        set open {}
        set found {}
        foreach cell $cells {
            lassign $cell name x
            set master [dict get $instances $name master]
            if {[dict get $instances $name vb] eq "-"} {
                lappend open "$name at [um $x]"
            }
            if {$master in $drivers} {
                lappend found "$name ($master at [um $x])"
            }
        }
        if {[llength $open] > 0} {
            lappend row_faults "row $row: no VB net on [join $open {, }]"
        }

        set nets [dict get $row_nets $row]
        if {[dict size $nets] > 1} {
            set parts {}
            dict for {net extents} $nets {
                set start [tcl::mathfunc::min {*}[lmap extent $extents {lindex $extent 0}]]
                set end [tcl::mathfunc::max {*}[lmap extent $extents {lindex $extent 1}]]
                lappend parts "$net on [llength $extents] cells from [um $start] to [um $end]"
            }
            lappend row_faults "row $row: VB on [dict size $nets] nets, [join $parts {, }]"
        }
        foreach net [dict keys $nets] {
            set others [lsearch -all -inline -exact -not [dict get $net_rows $net] $row]
            if {[llength $others] > 0} {
                lappend row_faults "row $row: VB net $net is also on row [join $others {, }]"
            }
        }

        if {[llength $found] == 0} {
            lappend row_faults "row $row: no driver ([join $drivers { or }])"
        } elseif {[llength $found] > 1} {
            lappend row_faults "row $row: [llength $found] drivers, [join $found {, }]"
        }

        if {[llength $row_faults] > 0} {
            lappend faults {*}$row_faults
            continue
        }
        set driver [lindex $found 0]
        lappend summary "row $row: VB [dict keys $nets], driver $driver, [llength $cells] cells from [um $left] to [um $right]"
    }

    if {[llength $faults] > 0} {
        fail CHECK [join $faults \n]
    }
    return $summary
}

# spans of one row's rail between its stacks, as {x1 x2}
proc block::rail_spans {row rail left right stacks} {
    variable tolerance

    set faults {}
    set spans {}
    set start $left
    foreach stack $stacks {
        lassign $stack x1 x2
        if {$x1 < $left - $tolerance || $x2 > $right + $tolerance} {
            lappend faults "row $row: $rail stack from [um $x1] to [um $x2] is not inside the row from [um $left] to [um $right]"
        } elseif {$x1 < $start - $tolerance} {
            lappend faults "row $row: $rail stack from [um $x1] to [um $x2] overlaps the one left of it, which ends at [um $start]"
        } elseif {$x1 - $start > $tolerance} {
            lappend spans [list $start $x1]
        }
        set start [expr {max($start, $x2)}]
    }
    if {$right - $start > $tolerance} {
        lappend spans [list $start $right]
    }
    return [list $spans $faults]
}

proc block::span_index {spans centre} {
    set index 0
    foreach span $spans {
        if {$centre >= [lindex $span 0] && $centre <= [lindex $span 1]} {
            return $index
        }
        incr index
    }
    return -1
}

proc block::spans {placement_path landings_path landless} {
    return [spans_of [read_placement $placement_path] [read_landings $landings_path] $landings_path $landless]
}

# the spans of a placement and the landings of its masters, as read from their files
proc block::spans_of {placement landings landings_path landless} {
    variable rails
    variable mirrored
    variable tolerance

    set instances [dict get $placement instances]

    set faults {}
    set result {}
    dict for {row bounds} [dict get $placement rows] {
        set left [dict get $bounds left]
        set right [dict get $bounds right]

        # landing centres in block coordinates
        set centres [dict create VCC {} VEE {}]
        set missing [dict create]
        foreach cell [row_cells $placement $row] {
            lassign $cell name x width
            set master [dict get $instances $name master]
            if {![dict exists $landings $master]} {
                if {$master ni $landless} {
                    dict lappend missing $master $name
                }
                continue
            }
            foreach landing [dict get $landings $master] {
                lassign $landing rail x1 x2 terminal currents
                if {$x1 < -$tolerance || $x2 > $width + $tolerance} {
                    lappend faults "row $row: $name ($master) has its landing $terminal from [um $x1] to [um $x2], outside its width of [um $width]"
                    continue
                }
                set middle [expr {($x1 + $x2) / 2.0}]
                if {[dict get $instances $name orient] in $mirrored} {
                    set centre [expr {$x + $width - $middle}]
                } else {
                    set centre [expr {$x + $middle}]
                }
                dict lappend centres $rail [list $centre $currents "$name $terminal"]
            }
        }
        dict for {master names} $missing {
            lappend faults "row $row: $master has no landings in $landings_path ([join $names {, }])"
        }

        foreach rail $rails {
            set stacks {}
            foreach stack [dict get $placement stacks] {
                if {[dict get $stack row] eq $row && [dict get $stack net] eq $rail} {
                    lappend stacks [list [dict get $stack x1] [dict get $stack x2]]
                }
            }
            if {[llength $stacks] == 0} {
                lappend faults "row $row: no $rail stack"
                continue
            }
            set stacks [lsort -real -index 0 $stacks]
            lassign [rail_spans $row $rail $left $right $stacks] spans rail_faults
            lappend faults {*}$rail_faults

            # each cell adds its worst state to a span: a cell's landings are summed state by state,
            # and different cells may each be in their worst state at once
            set shares [lrepeat [llength $spans] {}]
            foreach item [dict get $centres $rail] {
                lassign $item centre currents label
                set on_stack 0
                foreach stack $stacks {
                    if {$centre >= [lindex $stack 0] - $tolerance && $centre <= [lindex $stack 1] + $tolerance} {
                        set on_stack 1
                        break
                    }
                }
                if {$on_stack} {
                    continue
                }
                set index [span_index $spans $centre]
                if {$index < 0} {
                    lappend faults "row $row: $rail landing [lindex $label 1] of [lindex $label 0] is centred at [um $centre], outside the row"
                    continue
                }
                set share [lindex $shares $index]
                set instance [lindex $label 0]
                dict for {state current} $currents {
                    set before [expr {[dict exists $share $instance $state] ? [dict get $share $instance $state] : 0.0}]
                    dict set share $instance $state [expr {$before + $current}]
                }
                lset shares $index $share
            }
            set currents {}
            foreach share $shares {
                set sum 0.0
                dict for {instance states} $share {
                    set sum [expr {$sum + [tcl::mathfunc::max {*}[dict values $states]]}]
                }
                lappend currents $sum
            }

            # round to 1 nA, far below the landings' resolution, so that a sum of decimals at the
            # limit does not read as over it
            foreach span $spans current $currents {
                lappend result [list $row $rail [um [lindex $span 0]] [um [lindex $span 1]] \
                    [expr {round($current * 1e6) / 1e6}]]
            }
        }
    }

    if {[llength $faults] > 0} {
        fail CHECK [join $faults \n]
    }
    return $result
}

# each master alone in a row, at every offset of the site grid within the stack pitch and turned
# both ways: the spans that its own landings load, whatever the placement. A cell whose landings
# conduct together must keep them out of one span at every offset (review row 27). Stacks are
# as wide as the narrowest of the block, at the block's pitch, and each row begins a pitch
# before the cell
proc block::sweep {landings_path widths pitch stack_width site limit_ma} {
    variable tolerance
    foreach {name value} [list pitch $pitch "stack width" $stack_width site $site] {
        if {![string is double -strict $value] || $value <= 0} {
            fail CHECK "the sweep's $name '$value' is not a length"
        }
    }
    if {$stack_width >= $pitch} {
        fail CHECK "stacks of [um $stack_width] um leave no span at a pitch of [um $pitch] um"
    }
    set landings [read_landings $landings_path]
    set offsets [expr {int(ceil($pitch / $site - 1e-9))}]
    if {[dict size $widths] == 0} {
        fail CHECK "no cells to sweep"
    }

    set faults {}
    set report {}
    dict for {master width} $widths {
        if {![dict exists $landings $master]} {
            fail CHECK "$master has no landings in $landings_path"
        }
        set largest {}
        for {set offset 0} {$offset < $offsets} {incr offset} {
            set x [expr {$pitch + $offset * $site}]
            set right [expr {(ceil(($x + $width) / $pitch - 1e-9) + 1) * $pitch}]
            set stacks {}
            for {set centre [expr {$pitch / 2.0}]} {$centre < $right} {set centre [expr {$centre + $pitch}]} {
                foreach rail {VCC VEE} {
                    lappend stacks [dict create row SWEEP net $rail x1 [expr {$centre - $stack_width / 2.0}] \
                        x2 [expr {$centre + $stack_width / 2.0}]]
                }
            }
            foreach orient {N FN} {
                set placement [dict create rows [dict create SWEEP [dict create left 0.0 right $right]] \
                    instances [dict create cell [dict create master $master row SWEEP x $x width $width orient $orient vb -]] \
                    stacks $stacks]
                foreach span [spans_of $placement [dict create $master [dict get $landings $master]] $landings_path {}] {
                    lassign $span row rail x1 x2 current
                    if {$current > $limit_ma} {
                        lappend faults "$master at offset [um [expr {$offset * $site}]] um of the [um $pitch] um stack pitch, $orient:\
                            $rail span from [um [expr {$x1 - $x}]] to [um [expr {$x2 - $x}]] um right of the cell's left edge carries\
                            [format %.4f $current] mA, above $limit_ma mA"
                    }
                    if {$largest eq "" || $current > [lindex $largest 0]} {
                        set largest [list $current $offset $orient $rail]
                    }
                }
            }
        }
        lassign $largest current offset orient rail
        lappend report "$master: $offsets offsets of the [um $pitch] um stack pitch, N and FN, largest $rail span\
            [format %.4f $current] mA of $limit_ma mA at offset [um [expr {$offset * $site}]] um $orient"
    }
    if {[llength $faults] > 0} {
        fail CHECK [join $faults \n]
    }
    return $report
}

proc block::check_spans {spans limit_ma} {
    if {![string is double -strict $limit_ma] || $limit_ma <= 0} {
        fail CHECK "the span limit '$limit_ma' is not a current"
    }
    if {[llength $spans] == 0} {
        fail CHECK "no spans to check"
    }

    set faults {}
    set largest [dict create]
    foreach span $spans {
        if {[llength $span] != 5 || ![string is double -strict [lindex $span 4]]} {
            fail CHECK "'$span' is not a span"
        }
        lassign $span row rail x1 x2 current
        if {$current > $limit_ma} {
            lappend faults "row $row: $rail span from [um $x1] to [um $x2] carries [format %.4f $current] mA, above $limit_ma mA"
        }
        set key [list $row $rail]
        if {![dict exists $largest $key] || $current > [lindex [dict get $largest $key] 4]} {
            dict set largest $key $span
        }
    }
    if {[llength $faults] > 0} {
        fail CHECK [join $faults \n]
    }

    set report {}
    dict for {key span} $largest {
        lassign $span row rail x1 x2 current
        lappend report "row $row: largest $rail span from [um $x1] to [um $x2] carries [format %.4f $current] mA of $limit_ma mA"
    }
    return $report
}

# the nets of a SPEF as a dict by name: total (in the file's unit), pins {instance pin master},
# caps {line node value} to ground and couplings {line node node value}, line; with the
# capacitance unit in fF, and the net of every pin and port
proc block::read_spef {path} {
    set lines [split [read_text $path SPEF] \n]
    # decimals only: Tcl reads 010 as octal and takes nan and inf as numbers
    set number {^((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set scale ""
    set names [dict create]
    set nets [dict create]
    set ports [dict create]
    set net ""
    set section ""
    set line_number 0
    foreach line $lines {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        set where "$path line $line_number"
        switch -exact -- [lindex $words 0] {
            *C_UNIT {
                set units {FF 1.0 PF 1000.0}
                lassign $words - multiplier unit
                if {[llength $words] != 3 || ![regexp $number $multiplier] || $multiplier <= 0 || ![dict exists $units $unit]} {
                    fail READ "$where: can't read the capacitance unit '[string trim $line]'"
                }
                set scale [expr {$multiplier * [dict get $units $unit]}]
            }
            *NAME_MAP { set section names }
            *PORTS - *D_NET {
                set section ""
                if {[lindex $words 0] eq "*D_NET"} {
                    if {[llength $words] != 3 || ![regexp $number [lindex $words 2]]} {
                        fail READ "$where: can't read the net '[string trim $line]'"
                    }
                    set net [lindex $words 1]
                    if {[dict exists $names $net]} {
                        set net [dict get $names $net]
                    }
                    if {[dict exists $nets $net]} {
                        fail READ "$where: net $net again, first on line [dict get $nets $net line]"
                    }
                    dict set nets $net [dict create total [lindex $words 2] pins {} caps {} couplings {} line $line_number]
                }
            }
            *R_NET - *D_PNET - *R_PNET {
                fail READ "$where: can't read the reduced net '[string trim $line]'"
            }
            *CONN { set section pins }
            *CAP { set section [expr {$net eq "" ? "" : "caps"}] }
            *RES - *END { set section "" }
            *I {
                if {$section ne "pins" || $net eq ""} continue
                if {[llength $words] < 3 || ![regexp {^(\*?[^:]+):(\S+)$} [lindex $words 1] -> instance pin]} {
                    fail READ "$where: can't read the pin '[string trim $line]'"
                }
                if {[dict exists $names $instance]} {
                    set instance [dict get $names $instance]
                }
                set master ""
                set index [lsearch -exact $words *D]
                if {$index >= 0} {
                    set master [lindex $words [expr {$index + 1}]]
                }
                dict with nets $net {
                    lappend pins [list $instance $pin $master]
                }
            }
            *P {
                if {$section ne "pins" || $net eq ""} continue
                if {[llength $words] < 3} {
                    fail READ "$where: can't read the port '[string trim $line]'"
                }
                set port [lindex $words 1]
                if {[dict exists $names $port]} {
                    set port [dict get $names $port]
                }
                dict set ports $port $net
            }
            default {
                # a pin line broken in two would drop the master, and with it the net
                if {$section eq "pins" && [llength $words] > 0} {
                    fail READ "$where: can't read the pin '[string trim $line]'"
                }
                if {$section eq "names" && [llength $words] == 2} {
                    dict set names [lindex $words 0] [lindex $words 1]
                }
                if {$section eq "caps" && [llength $words] > 0} {
                    set value [lindex $words end]
                    if {[llength $words] ni {3 4} || ![regexp {^[0-9]+$} [lindex $words 0]] || ![regexp $number $value]} {
                        fail READ "$where: can't read the capacitance '[string trim $line]'"
                    }
                    set nodes [lmap node [lrange $words 1 end-1] {spef_node $names $node}]
                    dict with nets $net {
                        if {[llength $nodes] == 1} {
                            lappend caps [list $line_number {*}$nodes $value]
                        } else {
                            lappend couplings [list $line_number {*}$nodes $value]
                        }
                    }
                }
            }
        }
    }
    if {$scale eq ""} {
        fail READ "$path has no *C_UNIT"
    }
    if {[dict size $nets] == 0} {
        fail READ "$path has no *D_NET"
    }

    set pin_nets [dict create]
    dict for {name net} $nets {
        foreach item [dict get $net pins] {
            dict set pin_nets [join [lrange $item 0 1] :] $name
        }
    }
    return [dict create path $path scale $scale nets $nets pins $pin_nets ports $ports]
}

# a node with its name map applied to the part before the delimiter
proc block::spef_node {names node} {
    if {[regexp {^([^:]+):(.+)$} $node -> prefix suffix]} {
        if {[dict exists $names $prefix]} {
            set prefix [dict get $names $prefix]
        }
        return $prefix:$suffix
    }
    if {[dict exists $names $node]} {
        return [dict get $names $node]
    }
    return $node
}

# the net of a node: an instance's pin, a port, or an inner node of a net; "" when none
proc block::node_net {spef node} {
    if {[dict exists $spef pins $node]} {
        return [dict get $spef pins $node]
    }
    if {[dict exists $spef ports $node]} {
        return [dict get $spef ports $node]
    }
    if {[regexp {^(.+):[^:]+$} $node -> prefix] && [dict exists $spef nets $prefix]} {
        return $prefix
    }
    return ""
}

# couplings between two nets, each counted once though both nets list it, in the file's unit;
# a coupling listed twice with two values fails
proc block::coupling_between {spef first second} {
    set seen [dict create]
    set sum 0.0
    foreach name [list $first $second] {
        set net [dict get $spef nets $name]
        foreach item [dict get $net couplings] {
            lassign $item line_number a b value
            set where "[dict get $spef path] line $line_number"
            set sides {}
            foreach node [list $a $b] {
                set owner [node_net $spef $node]
                if {$owner eq ""} {
                    fail READ "$where: the node $node of a coupling is on no net"
                }
                lappend sides $owner
            }
            if {[lsort $sides] ne [lsort [list $first $second]]} continue
            set key [lsort [list $a $b]]
            if {[dict exists $seen $key]} {
                lassign [dict get $seen $key] before_net before_line before_value
                if {$before_net eq $name} {
                    fail READ "$where: the coupling of $a and $b again, first on line $before_line"
                }
                if {$value != $before_value} {
                    fail READ "$where: the coupling of $a and $b is $value here and $before_value on line $before_line"
                }
                continue
            }
            dict set seen $key [list $name $line_number $value]
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

# nets from a divider's Q or Q_N to a CK or CK_N pin in the block's SPEF: {net ground_ff
# coupling_ff complement pins}, the largest ground + 2 coupling first. The complement is the net
# on the same divider's other output, and the coupling is the capacitance between the two
# nets, which swing in antiphase; ground is the rest of the net's total. A complement that the
# SPEF lacks has no coupling, and is "-"
proc block::divider_couplings {path} {
    set spef [read_spef $path]
    set scale [dict get $spef scale]
    set couplings {}
    dict for {name net} [dict get $spef nets] {
        set drivers {}
        set clocked 0
        foreach item [dict get $net pins] {
            lassign $item instance pin master
            if {$master eq "cml_div2_1" && $pin in {Q Q_N}} {
                lappend drivers [list $instance $pin]
            }
            if {$pin in {CK CK_N}} {
                set clocked 1
            }
        }
        if {[llength $drivers] == 0 || !$clocked} continue
        if {[llength $drivers] > 1} {
            fail CHECK "the net $name is driven by [llength $drivers] divider outputs, [join [lmap item $drivers {join $item :}] {, }]"
        }

        # the listed capacitances must add up to the total, or it may lack the coupling
        set total [dict get $net total]
        set listed 0.0
        foreach item [concat [dict get $net caps] [dict get $net couplings]] {
            set listed [expr {$listed + [lindex $item end]}]
        }
        if {abs($listed - $total) > 1e-4 * $total + 1e-9} {
            fail CHECK "[dict get $spef path] line [dict get $net line]: the capacitances of $name add up to [format %g $listed], not to its total $total"
        }

        lassign [lindex $drivers 0] instance pin
        set other $instance:[expr {$pin eq "Q" ? "Q_N" : "Q"}]
        set complement "-"
        set coupling 0.0
        if {[dict exists $spef pins $other]} {
            set complement [dict get $spef pins $other]
            if {$complement eq $name} {
                fail CHECK "the net $name joins Q and Q_N of $instance"
            }
            set coupling [coupling_between $spef $name $complement]
        }

        # round to 1e-6 fF, below the SPEF's own resolution, so that a net in PF at exactly the
        # stated load does not read as over it
        set ground [expr {round(($total - $coupling) * $scale * 1e6) / 1e6}]
        set coupling [expr {round($coupling * $scale * 1e6) / 1e6}]
        lappend couplings [list $name $ground $coupling $complement [dict get $net pins]]
    }
    return [lsort -decreasing -command {apply {{a b} {
        set first [expr {[lindex $a 1] + 2 * [lindex $a 2]}]
        set second [expr {[lindex $b 1] + 2 * [lindex $b 2]}]
        expr {$first < $second ? -1 : $first > $second}
    }}} $couplings]
}

# the same nets as {net load_ff pins}, where the load is ground + 2 coupling: the capacitance
# that the divider drives when both outputs swing in antiphase
proc block::divider_loads {path} {
    return [lmap item [divider_couplings $path] {
        lassign $item name ground coupling complement pins
        list $name [expr {round(($ground + 2 * $coupling) * 1e6) / 1e6}] $pins
    }]
}

# the divider's stated wire load must cover the largest routed Q to CK net
proc block::check_load {loads stated_ff} {
    if {![regexp {^((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $stated_ff] || $stated_ff <= 0} {
        fail CHECK "the divider's stated wire load '$stated_ff' is not a capacitance"
    }
    if {[llength $loads] == 0} {
        fail CHECK "the block has no net from a divider's Q or Q_N to a CK or CK_N, so the stated load is not checked"
    }
    lassign [lindex $loads 0] net capacitance
    if {$capacitance > $stated_ff} {
        fail CHECK [format "the routed net %s from a divider's Q to a CK loads it with %.2f fF (Cg + 2 Cc), above the divider's stated wire load of %s fF: raise divider_cw_ff and find the rate again" $net $capacitance $stated_ff]
    }
    return [format "largest Q to CK net %s loads the divider with %.2f fF (Cg + 2 Cc) of the stated %s fF" $net $capacitance $stated_ff]
}

# one figure of the datasheet data (cell,corner,figure,value), which must be a number
proc block::datasheet_figure {path cell corner figure} {
    set lines [split [string trimright [read_text $path datasheet] \n] \n]
    if {[lindex $lines 0] ne "cell,corner,figure,value"} {
        fail READ "$path begins with '[lindex $lines 0]', not cell,corner,figure,value"
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[lrange $fields 0 2] eq [list $cell $corner $figure]} {
            lappend found [lindex $fields 3]
        }
    }
    if {[llength $found] != 1} {
        fail READ "$path gives $figure of $cell at $corner [llength $found] times"
    }
    set value [lindex $found 0]
    if {![regexp {^(0|[1-9][0-9]*)(\.[0-9]+)?$} $value] || $value <= 0} {
        fail READ "$path: $figure of $cell at $corner is '$value', not a positive number"
    }
    return $value
}

# the timing report of one corner (block/sta.tcl): every divider's CK and CK_N within their
# max_transition, its Q and Q_N within their max_capacitance, and a SPEF read that annotates
# every driven net. Any line that can't be read, or a part of the report that is missing, fails
proc block::check_timing {path} {
    variable timing_fields
    set number {^-?(0|[1-9][0-9]*)(\.[0-9]+)?$}
    set report [dict create]
    set pins [dict create]
    set line_number 0
    foreach line [split [read_text $path timing] \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        set where "$path line $line_number"
        set keyword [lindex $words 0]
        if {![dict exists $timing_fields $keyword]} {
            fail READ "$where: unknown keyword '$keyword'"
        }
        set shape [dict get $timing_fields $keyword]
        if {$keyword eq "spef" && [llength $words] == 3} {
            set shape {path {missing unread}}
        }
        if {$keyword eq "dividers"} {
            set shape [lrepeat [expr {max([llength $words] - 1, 1)}] name]
        }
        if {[llength $words] != [llength $shape] + 1} {
            fail READ "$where: $keyword has [expr {[llength $words] - 1}] fields, [llength $shape] expected"
        }

        # each field is a name, a number, a fixed word or one of several
        foreach word [lrange $words 1 end] field $shape {
            switch -exact -- $field {
                name - path { }
                number - slack {
                    if {![regexp $number $word] || ($field eq "number" && $word < 0)} {
                        fail READ "$where: '$word' is not a number"
                    }
                }
                limit {
                    if {$word ne "none" && ![regexp $number $word]} {
                        fail READ "$where: limit '$word' is not a number"
                    }
                }
                default {
                    if {$word ni $field} {
                        fail READ "$where: '$word' where [join $field { or }] belongs"
                    }
                }
            }
        }

        if {$keyword in {slew load}} {
            set pin [lindex $words 1]
            if {[dict exists $pins $keyword $pin]} {
                fail READ "$where: $keyword of $pin again"
            }
            dict set pins $keyword $pin [lrange $words 2 end]
            continue
        }
        if {[dict exists $report $keyword]} {
            fail READ "$where: $keyword again, first on line [dict get $report $keyword line]"
        }
        dict set report $keyword [dict create words [lrange $words 1 end] line $line_number]
    }

    set missing {}
    foreach keyword [dict keys $timing_fields] {
        if {$keyword in {slew load}} {
            if {![dict exists $pins $keyword]} {
                lappend missing $keyword
            }
        } elseif {![dict exists $report $keyword]} {
            lappend missing $keyword
        }
    }
    if {[llength $missing] > 0} {
        fail READ "$path has no [join $missing {, }]"
    }
    set corner [lindex [dict get $report corner words] 0]

    # every divider's clock pins and outputs, and no other pin
    set dividers [dict get $report dividers words]
    set expected [dict create slew {CK CK_N} load {Q Q_N}]
    foreach keyword {slew load} {
        set listed [dict keys [dict get $pins $keyword]]
        set wanted {}
        foreach divider $dividers {
            foreach pin [dict get $expected $keyword] {
                lappend wanted $divider/$pin
            }
        }
        set absent [lmap pin $wanted {expr {$pin in $listed ? [continue] : $pin}}]
        set extra [lmap pin $listed {expr {$pin in $wanted ? [continue] : $pin}}]
        if {[llength $absent] > 0} {
            fail READ "$path has no $keyword of [join $absent {, }]"
        }
        if {[llength $extra] > 0} {
            fail READ "$path gives the $keyword of [join $extra {, }], which is no divider's [join [dict get $expected $keyword] { or }]"
        }
    }

    set faults {}
    set spef [dict get $report spef words]
    if {[llength $spef] == 2} {
        lappend faults "$corner: the SPEF [lindex $spef 0] is [lindex $spef 1], so the divider nets carry no wire load"
    } else {
        lassign $spef spef_path - nets - unannotated - partial
        if {$nets == 0 || $unannotated > 0 || $partial > 0} {
            lappend faults "$corner: the SPEF $spef_path annotates $nets nets and leaves $unannotated drivers unannotated and $partial in part"
        }
    }

    # the least margin of each kind, and every pin past its limit
    set worst [dict create]
    foreach {keyword limit_name unit} {slew max_transition ps load max_capacitance fF} {
        dict for {pin fields} [dict get $pins $keyword] {
            lassign $fields value - limit
            if {$limit eq "none"} {
                lappend faults "$corner: $pin has no $limit_name"
                continue
            }
            if {$value > $limit} {
                lappend faults "$corner: $keyword of $pin is $value $unit, past its $limit_name of $limit $unit"
            }
            set margin [expr {$limit - $value}]
            if {![dict exists $worst $keyword] || $margin < [lindex [dict get $worst $keyword] 0]} {
                dict set worst $keyword [list $margin $pin $value $limit]
            }
        }
    }
    if {[llength $faults] > 0} {
        fail CHECK [join $faults \n]
    }

    lassign [dict get $report setup words] instance slack - borrowed - most - start - clock
    set summary [list \
        [format "%s: slowest divider clock edge %s %s ps of %s ps" $corner {*}[lrange [dict get $worst slew] 1 end]] \
        [format "%s: largest divider load %s %s fF of %s fF" $corner {*}[lrange [dict get $worst load] 1 end]] \
        [format "%s: setup slack of %s %s ps from %s on clock %s, %s ps borrowed of %s ps, %.3f ps before it closes" \
            $corner $instance $slack $start $clock $borrowed $most [expr {$slack + $most - $borrowed}]] \
        "$corner: [lindex $spef 0] annotates [lindex $spef 2] nets"]
    return $summary
}

proc block::main {arguments} {
    variable drivers
    variable fillers
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh block/checks.tcl PLACEMENT LANDINGS"
        return 2
    }
    lassign $arguments placement landings
    set template [file join [file dirname [file dirname [file normalize [info script]]]] synth template.tcl]
    uplevel #0 [list source $template]

    set faults {}
    try {
        puts [join [check_vb $placement $drivers] \n]
    } trap BLOCK message {
        lappend faults $message
    }
    try {
        set spans [spans $placement $landings $fillers]
        puts [join [check_spans $spans $::template::rail_ma] \n]
    } trap BLOCK message {
        lappend faults $message
    }

    if {[llength $faults] > 0} {
        puts stderr [join $faults \n]
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {block::main $::argv} status]} {
        puts stderr "checks: $status"
        exit 1
    }
    exit $status
}
