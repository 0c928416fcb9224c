namespace eval route {
    variable exits {}
    variable landings {}
}

proc route::width {layer current} {
    set minimum [rules::get [expr {$layer eq "metal1" ? "M1_a" : "Mn_a"}]]
    set landing [expr {[geometry::via_side via1] + 2 * [geometry::enclosure via1]}]
    set needed [expr {$current / [rules::get jdc_[string totitle $layer]]}]
    return [geometry::snap_up [expr {max($minimum, $landing, $needed)}]]
}

proc route::via_count {via current} {
    set limit [rules::get jdc_[string totitle $via]]
    return [expr {max(1, int(ceil($current / $limit - 1e-9)))}]
}

# two rows of cuts along a strap, with their enclosure
proc route::strap_height {} {
    set size [rules::get V1_a]
    return [geometry::snap_up [expr {2 * $size + [rules::get V1_b] + 2 * $::template::grid + 2 * [geometry::enclosure via1]}]]
}

# kind is C, E or B for a transistor's terminal, R for a resistor's, whose share is its part by
# conductance of the resistors in parallel with it (1 alone) and whose group names them
proc route::add_exit {net current x1 x2 y1 y2 where {part ""} {kind ""} {share 1.0} {group ""}} {
    variable exits
    dict lappend exits $net [dict create current $current x1 [geometry::snap $x1] x2 [geometry::snap $x2] y1 $y1 y2 $y2 \
        where $where part $part kind $kind share $share group $group]
}

proc route::check_m1 {net rect where} {
    set hit [geometry::clash metal1 $net $rect]
    if {$hit ne ""} {
        error "the Metal1 of $where comes too close to net [lindex $hit 1]" {} {SYNTH ROUTE}
    }
}

# straps, pads and the start of each terminal's column
proc route::terminals {netlist placed pins_of currents} {
    variable exits
    set exits {}
    set e1 [geometry::enclosure via1]
    set space2 [rules::get Mn_e]

    set parallel [place::parallel $netlist]

    # device metal first, so every strap is checked against it
    dict for {name device} [dict get $netlist devices] {
        set at [dict get $placed $name]
        set ox [dict get $at x]
        set oy [dict get $at y]
        set pins [dict get $pins_of $name]
        set nets [place::terminal_nets $device]
        foreach metal [dict get $pins metal] {
            lassign $metal layer x1 y1 x2 y2
            set net ""
            dict for {terminal box} [dict get $pins pin] {
                if {[lrange $box 1 4] eq [list $x1 $y1 $x2 $y2]} { set net [dict get $nets $terminal] }
            }
            if {$net eq ""} {
                # the emitter fingers under the emitter's Metal2
                set net [expr {[dict exists $nets E] ? [dict get $nets E] : "$name.inner"}]
            }
            geometry::obstacle $layer $net [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]
        }
    }

    dict for {name device} [dict get $netlist devices] {
        set at [dict get $placed $name]
        set ox [dict get $at x]
        set oy [dict get $at y]
        set pins [dict get $pins_of $name]
        set nets [place::terminal_nets $device]
        set box {}
        dict for {terminal pin} [dict get $pins pin] {
            lassign $pin layer x1 y1 x2 y2
            dict set box $terminal [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
        }

        if {[dict get $device model] eq "npn13G2"} {
            # collector: strap upward, two rows of Via1
            lassign [dict get $box C] x1 y1 x2 y2
            lassign [dict get $box E] ex1 ey1 ex2 ey2
            set net [dict get $nets C]
            set current [dict get $currents $name C]
            set bottom [expr {max($y1, $ey2 + $space2)}]
            set top [expr {$bottom + [strap_height]}]
            set strap [list $x1 $y1 $x2 $top]
            check_m1 $net $strap "$name collector strap"
            geometry::add metal1 $net {*}$strap
            geometry::add metal2 $net $x1 $bottom $x2 $top
            set via [list [expr {$x1 + $e1}] [expr {$bottom + $e1}] [expr {$x2 - $e1}] [expr {$top - $e1}]]
            need_cuts via1 $via $current "$name collector strap"
            geometry::add via1 $net {*}$via
            set column [route::width metal2 $current]
            set middle [expr {($x1 + $x2) / 2.0}]
            add_exit $net $current [expr {$middle - $column / 2.0}] [expr {$middle + $column / 2.0}] $bottom $top "$name.C" \
                [place::part $device] C

            # emitter: the device's own Metal2 and Via1
            set net [dict get $nets E]
            set current [dict get $currents $name E]
            set have [expr {[dict exists $pins cuts E] ? [dict get $pins cuts E] : 0}]
            if {$have < [via_count via1 $current]} {
                error "$name emitter has $have Via1 cuts in its PCell, [format %.4f $current] mA needs [via_count via1 $current]"
            }
            set column [route::width metal2 $current]
            set middle [expr {($ex1 + $ex2) / 2.0}]
            set column [expr {min($column, $ex2 - $ex1)}]
            add_exit $net $current [expr {$middle - $column / 2.0}] [expr {$middle + $column / 2.0}] $ey1 $ey2 "$name.E" \
                [place::part $device] E

            # base: Metal1 out to a landing left of the emitter and collector metal
            lassign [dict get $box B] bx1 by1 bx2 by2
            set net [dict get $nets B]
            set landing [expr {[geometry::via_side via1] + 2 * $e1}]
            set right [geometry::snap_down [expr {min($ex1, $x1) - $space2}]]
            set left [geometry::snap_down [expr {$right - $landing}]]
            set middle [expr {($by1 + $by2) / 2.0}]
            set low [geometry::snap_down [expr {$middle - $landing / 2.0}]]
            set high [geometry::snap [expr {$low + $landing}]]
            check_m1 $net [list $left $low $right $high] "$name base landing"
            geometry::add metal1 $net $left $by1 $bx1 $by2
            geometry::add metal1 $net $left $low $right $high
            geometry::add metal2 $net $left $low $right $high
            geometry::add via1 $net [expr {$left + $e1}] [expr {$low + $e1}] [expr {$right - $e1}] [expr {$high - $e1}]
            add_exit $net 0.0 $left $right $low $high "$name.B" [place::part $device] B
        } else {
            # heads: strap outward, away from the body
            set current [dict get $currents $name 1]
            set group [dict get $parallel $name]
            set share 1.0
            if {[llength $group] > 1} {
                set conductance 0.0
                foreach member $group {
                    set conductance [expr {$conductance + 1.0 / [place::least_ohms [dict get $netlist devices $member]]}]
                }
                set share [expr {1.0 / [place::least_ohms $device] / $conductance}]
            }
            set across [expr {max([strap_height], [route::width metal2 $current])}]
            foreach terminal {1 2} {
                lassign [dict get $box $terminal] x1 y1 x2 y2
                set net [dict get $nets $terminal]
                if {$terminal == 1} {
                    set right $x2
                    set left [geometry::snap [expr {min($x1, $right - $across)}]]
                } else {
                    set left $x1
                    set right [geometry::snap [expr {max($x2, $left + $across)}]]
                }
                set strap [list $left $y1 $right $y2]
                check_m1 $net $strap "$name head $terminal"
                geometry::add metal1 $net {*}$strap
                geometry::add metal2 $net {*}$strap
                set via [list [expr {$left + $e1}] [expr {$y1 + $e1}] [expr {$right - $e1}] [expr {$y2 - $e1}]]
                need_cuts via1 $via $current "$name head $terminal"
                geometry::add via1 $net {*}$via
                add_exit $net $current $left $right $y1 $y2 "$name.$terminal" [place::part $device] R $share $group
            }
        }
    }
}

proc route::need_cuts {via rect current where} {
    lassign $rect x1 y1 x2 y2
    set have [geometry::cuts $via [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    set need [via_count $via $current]
    if {$have < $need} {
        error "$where has room for $have [string totitle $via] cuts, [format %.4f $current] mA needs $need"
    }
}

# a port's track is as long as pin access needs: two Metal4 tracks cross it, each with room for
# its via's landing
proc route::pin_length {} {
    return [geometry::snap_up [expr {[rules::get pitch_Metal4] + [geometry::via_side via2] + 2 * [geometry::enclosure via2]}]]
}

# the ends to which a port's track is drawn beyond its terminals, within low to high: none when
# the terminals already span the pin length, else both ends alike
proc route::pin_reach {exits low high} {
    set xs {}
    foreach exit $exits {
        lappend xs [dict get $exit x1] [dict get $exit x2]
    }
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    set short [expr {[pin_length] - ($right - $left)}]
    if {$short <= 0} {
        return {}
    }
    set left [expr {$left - $short / 2.0}]
    set right [expr {$right + $short / 2.0}]
    if {$left < $low} {
        set right [expr {$right + $low - $left}]
        set left $low
    }
    if {$right > $high} {
        set left [expr {max($low, $left - ($right - $high))}]
        set right $high
    }
    return [list [geometry::snap_down $left] [geometry::snap_up $right]]
}

# the slot of one net in a junction between parts: a jog of the least width and its space
proc route::jog_pitch {} {
    return [geometry::snap_up [expr {[route::width metal2 0.0] + [rules::get Mn_e]}]]
}

# the current through a cut between two groups of a net's terminals: no more than either side
# gives. Where every resistor on the net is one of a group in parallel and every other terminal
# that carries current is a collector, the resistors share the collectors' current by conductance,
# as place::currents sizes them; with collectors that draw up to S_L and S_R on the two sides and
# the share g_L of the group on the left, the cut carries the difference between what the
# resistors give and the collectors take on one side, at most max(S_L (1 - g_L), S_R g_L)
proc route::cut_current {left right} {
    set sums {}
    foreach side [list $left $right] {
        set sum 0.0
        foreach exit $side {
            set sum [expr {$sum + [dict get $exit current]}]
        }
        lappend sums $sum
    }
    set bound [tcl::mathfunc::min {*}$sums]

    set groups {}
    set drawn {0.0 0.0}
    set share 0.0
    foreach side [list $left $right] index {0 1} {
        foreach exit $side {
            set kind [expr {[dict exists $exit kind] ? [dict get $exit kind] : ""}]
            if {$kind eq "R"} {
                lappend groups [dict get $exit group]
                if {$index == 0} {
                    set share [expr {$share + [dict get $exit share]}]
                }
            } elseif {$kind eq "C"} {
                lset drawn $index [expr {[lindex $drawn $index] + [dict get $exit current]}]
            } elseif {[dict get $exit current] != 0} {
                return $bound
            }
        }
    }
    set groups [lsort -unique $groups]
    if {[llength $groups] != 1 || [llength [lindex $groups 0]] < 2} {
        return $bound
    }
    lassign $drawn left_ma right_ma
    return [expr {min($bound, max($left_ma * (1.0 - $share), $right_ma * $share))}]
}

# what each net's Metal3 tracks must join: one job for a net within one part; a net that joins
# parts has one job in each part from its first part to its last, and a jog in each junction
# between them. The track on the left runs to the net's own slot of the junction, a Metal2 jog
# there goes to the height of the track on the right, and a Metal1 strap at that height goes on
# to the junction's last slot, where the track on the right begins. So no Metal3 of the left
# part meets Metal3 of the right part in the junction, whatever heights the parts give each net.
# A port's track spans its part
proc route::jobs {netlist parts width frame} {
    variable exits
    set inner [dict get $frame side]
    set pitch [jog_pitch]
    set ports [dict get $netlist ports]
    set links [place::links $netlist]
    set names [lmap part $parts {lindex $part 0}]

    # a net's name in the part's own cell, so that each part is routed in the order of that cell
    set own {}
    dict for {name device} [dict get $netlist devices] {
        set part [place::part $device]
        set locals [expr {[dict exists $device own] ? [dict get $device own] : [dict get $device nodes]}]
        foreach net [dict get $device nodes] local $locals {
            if {![dict exists $own $part $net]} { dict set own $part $net $local }
        }
    }
    set jobs {}
    set jogs {}
    foreach net [lsort [dict keys $exits]] {
        set list [dict get $exits $net]
        if {$net ni $links || [llength $parts] < 2} {
            set reach [expr {$net in $ports ? [pin_reach $list $inner [expr {$width - $inner}]] : {}}]
            set part [dict get [lindex $list 0] part]
            dict set jobs $net [dict create net $net exits $list reach $reach \
                order [list [lsearch -exact $names $part] [dict get $own $part $net]]]
            continue
        }
        set indices [lsort -integer -unique [lmap exit $list {lsearch -exact $names [dict get $exit part]}]]
        set first [lindex $indices 0]
        set last [lindex $indices end]
        set slot [lsearch -exact $links $net]

        # the jog after each part but the last, with the current that crosses it
        set after_part {}
        for {set index $first} {$index < $last} {incr index} {
            lassign [lindex $parts $index] part left right
            set before {}
            set beyond {}
            foreach exit $list {
                if {[lsearch -exact $names [dict get $exit part]] <= $index} {
                    lappend before $exit
                } else {
                    lappend beyond $exit
                }
            }
            set current [cut_current $before $beyond]
            set jog_width [route::width metal2 $current]
            if {$jog_width + [rules::get Mn_e] > $pitch + 1e-9} {
                error "net $net needs a jog of [format %.3f $jog_width] um between parts, wider than a junction slot" {} {SYNTH ROUTE}
            }
            set middle [expr {$right + ($slot + 0.5) * $pitch}]
            set x1 [geometry::snap [expr {$middle - $jog_width / 2.0}]]
            set x2 [geometry::snap [expr {$x1 + $jog_width}]]
            set middle [expr {$right + ([llength $links] + 0.5) * $pitch}]
            set s1 [geometry::snap [expr {$middle - $jog_width / 2.0}]]
            set s2 [geometry::snap [expr {$s1 + $jog_width}]]
            set jog [dict create net $net x1 $x1 x2 $x2 s1 $s1 s2 $s2 current $current \
                from "$net@$part" to "$net@[lindex $parts [expr {$index + 1}] 0]"]
            lappend jogs $jog
            dict set after_part $index $jog
        }

        # each job's own terminals, and each jog beside it as one more terminal with no column
        for {set index $first} {$index <= $last} {incr index} {
            lassign [lindex $parts $index] part left right
            set mine {}
            foreach exit $list {
                if {[dict get $exit part] eq $part} { lappend mine $exit }
            }
            foreach side [list [expr {$index - 1}] $index] end {s x} {
                if {![dict exists $after_part $side]} continue
                set jog [dict get $after_part $side]
                lappend mine [dict create current [dict get $jog current] x1 [dict get $jog ${end}1] x2 [dict get $jog ${end}2] \
                    y1 "" y2 "" where "the jog from [dict get $jog from]" part $part]
            }
            set reach [expr {$net in $ports ? [pin_reach $mine [expr {$left + $inner}] [expr {$right - $inner}]] : {}}]
            set local [expr {[dict exists $own $part $net] ? [dict get $own $part $net] : $net}]
            dict set jobs "$net@$part" [dict create net $net exits $mine reach $reach order [list $index $local]]
        }
    }
    # part by part, each in the order of its own net names
    set sorted {}
    foreach key [lsort -command [list route::by_order $jobs] [dict keys $jobs]] {
        dict set sorted $key [dict get $jobs $key]
    }
    return [list $sorted $jogs]
}

proc route::by_order {jobs a b} {
    lassign [dict get $jobs $a order] part_a name_a
    lassign [dict get $jobs $b order] part_b name_b
    if {$part_a != $part_b} {
        return [expr {$part_a < $part_b ? -1 : 1}]
    }
    return [string compare $name_a $name_b]
}

# a filler's rails and bias track, its Metal1 and Metal3 rails joined in its middle by a column one
# via wide, so that fillers of one site may abut
proc route::filler_rails {netlist width frame} {
    set height $::template::height
    set rail [dict get $frame rail]
    set margin [geometry::snap_up [expr {[rules::get Mn_e] / 2.0}]]
    set side [geometry::via_side via1]
    set x1 [geometry::snap [expr {($width - $side) / 2.0}]]
    set x2 [expr {$x1 + $side}]
    set end [geometry::enclosure via1]
    set tracks {}
    foreach {net y1 y2} [list VEE 0 $rail VCC [expr {$height - $rail}] $height] {
        if {$net ni [dict get $netlist ports]} continue
        geometry::add metal1 $net 0 $y1 $width $y2
        geometry::add metal3 $net 0 $y1 $width $y2
        dict set tracks $net [list [lmap value [list 0 $y1 $width $y2] {geometry::snap $value}]]
        set bottom [expr {$net eq "VEE" ? $margin : $y1}]
        set top [expr {$net eq "VEE" ? $y2 : $height - $margin}]
        geometry::add metal2 $net $x1 $bottom $x2 $top
        set via [list $x1 [expr {$bottom + $end}] $x2 [expr {$top - $end}]]
        geometry::add via1 $net {*}$via
        geometry::add via2 $net {*}$via
    }
    set vb $::template::bias
    if {$vb in [dict get $netlist ports]} {
        lassign [dict get $frame bias] bottom top
        geometry::add metal3 $vb 0 $bottom $width $top
        dict set tracks $vb [list [lmap value [list 0 $bottom $width $top] {geometry::snap $value}]]
    }
    return $tracks
}

# the length of the Metal3 tracks of the nets that join parts: the x extent that each net's
# drawn pieces cover, summed
proc route::link_length {netlist tracks} {
    set total 0.0
    foreach net [place::links $netlist] {
        if {![dict exists $tracks $net]} continue
        set end -Inf
        foreach piece [lsort -real -index 0 [dict get $tracks $net]] {
            lassign $piece x1 y1 x2 y2
            set total [expr {$total + max(0.0, $x2 - max($x1, $end))}]
            set end [expr {max($end, $x2)}]
        }
    }
    return [format %.3f $total]
}

# the other wire of a differential pair, or ""
proc route::partner {net nets} {
    if {[regexp {^(.*)_N$} $net -> true] && $true in $nets} {
        return $true
    }
    if {"${net}_N" in $nets} {
        return "${net}_N"
    }
    return ""
}

# the shields that keep a track from being the neighbour of its partner's drawn tracks: over each
# stretch where the two run side by side, a Metal3 track of VCC or VEE between them, joined to its
# rail by a Metal2 column. Gives the shapes to draw, or "" when a shield or its column does not fit.
# columns are the new track's own Metal2, not drawn yet
proc route::shields {track others columns junctions} {
    lassign $track left bottom right top
    set space [rules::get Mn_e]
    set wide [route::width metal3 0.0]
    set column_width [route::width metal2 0.0]
    set e2 [geometry::enclosure via2]
    set height $::template::height
    set rail [place::rail_width]
    set margin [geometry::snap_up [expr {$space / 2.0}]]
    # the partner's drawn pieces, joined into the boxes of its tracks
    set boxes {}
    foreach piece [lsort -real -index 0 $others] {
        lassign $piece px1 py1 px2 py2
        lassign [lindex $boxes end] bx1 by1 bx2 by2
        if {[llength $boxes] && $px1 <= $bx2 + 1e-9} {
            lset boxes end [list $bx1 [expr {min($by1, $py1)}] [expr {max($bx2, $px2)}] [expr {max($by2, $py2)}]]
        } else {
            lappend boxes $piece
        }
    }
    set shapes {}
    foreach piece $boxes {
        lassign $piece px1 py1 px2 py2
        set x1 [expr {max($left, $px1)}]
        set x2 [expr {min($right, $px2)}]
        if {$x2 <= $x1 + 1e-9} continue
        set gap [expr {$space * $::template::shield_spaces}]
        if {$bottom >= $py2} {
            set y1 [geometry::snap_down [expr {$bottom - $gap - $wide}]]
            if {$y1 < $py2 + $gap - 1e-9} { return "" }
        } elseif {$top <= $py1} {
            set y1 [geometry::snap_up [expr {$top + $gap}]]
            if {$y1 + $wide > $py1 - $gap + 1e-9} { return "" }
        } else {
            return ""
        }
        set y2 [geometry::snap [expr {$y1 + $wide}]]
        # at least one column wide and of the least Metal3 area
        set length [expr {max($column_width, [rules::get Mn_d] / $wide, $x2 - $x1)}]
        set middle [expr {($x1 + $x2) / 2.0}]
        set x1 [geometry::snap_down [expr {$middle - $length / 2.0}]]
        set x2 [geometry::snap_up [expr {$middle + $length / 2.0}]]
        # the shortest column up to VCC or down to VEE: to the rail, or to the nearest Metal2 of
        # that net in its way
        set rect [list $x1 $y1 $x2 $y2]
        set found ""
        set shortest Inf
        set step [expr {([rules::get Vn_a] + [rules::get Vn_b]) / 2.0}]
        foreach net {VCC VEE} {
            set hit [geometry::clash metal3 $net $rect]
            if {[info exists ::env(ESCML_TRACE)]} { puts stderr "shield $net $rect: $hit" }
            if {$hit ne ""} continue
            for {set cx $x1} {$cx + $column_width <= $x2 + 1e-9} {set cx [geometry::snap [expr {$cx + $step}]]} {
                set cx2 [geometry::snap [expr {$cx + $column_width}]]
                # the junctions between parts are kept for the jogs
                set inside 0
                foreach junction $junctions {
                    if {$cx2 > [lindex $junction 0] - $space && $cx < [lindex $junction 1] + $space} { set inside 1 }
                }
                if {$inside} continue
                if {$net eq "VCC"} {
                    set low $y1
                    set high [expr {$height - $margin}]
                    set landing [list [expr {$height - $rail}] $high]
                } else {
                    set low $margin
                    set high $y2
                    set landing [list $low $rail]
                }
                # it ends a column's width inside a shape that spans it, so that the two leave no
                # narrow neck; a shape that spans it only in part is passed
                foreach shape [concat $geometry::fixed $geometry::shapes] {
                    lassign $shape layer owner sx1 sy1 sx2 sy2
                    if {$layer ne "metal2" || $owner ne $net || $sx1 > $cx + 1e-9 || $sx2 < $cx2 - 1e-9} continue
                    if {$net eq "VCC" && $sy1 >= $y2 && $sy1 < $high} {
                        set high [expr {min($sy2, $sy1 + $column_width)}]
                        set landing ""
                    } elseif {$net eq "VEE" && $sy2 <= $y1 && $sy2 > $low} {
                        set low [expr {max($sy1, $sy2 - $column_width)}]
                        set landing ""
                    }
                }
                if {$high - $low >= $shortest} continue
                set column [list $cx $low $cx2 $high]
                set hit [geometry::clash metal2 $net $column]
                if {[info exists ::env(ESCML_TRACE)]} { puts stderr "shield $net $rect column $column: $hit" }
                if {$hit ne ""} continue
                set near 0
                foreach own $columns {
                    if {[geometry::gap $own $column] < $space - 1e-6} { set near 1 }
                }
                if {$near} continue
                set shortest [expr {$high - $low}]
                set found [list metal3 $net $rect metal2 $net $column \
                    via2 $net [list [expr {$cx + $e2}] [expr {$y1 + $e2}] [expr {$cx2 - $e2}] [expr {$y2 - $e2}]]]
                if {$landing ne ""} {
                    lappend found via2 $net [list [expr {$cx + $e2}] [expr {[lindex $landing 0] + $e2}] \
                        [expr {$cx2 - $e2}] [expr {[lindex $landing 1] - $e2}]]
                }
            }
        }
        if {$found eq ""} {
            return ""
        }
        lappend shapes {*}$found
    }
    return [list $shapes]
}

# Metal2 columns to Metal3 tracks, one for each net in each part that it is in
proc route::nets {netlist width frame {parts {}}} {
    variable exits
    variable landings
    set height $::template::height
    set rail [dict get $frame rail]
    set space3 [rules::get Mn_e]
    set e2 [geometry::enclosure via2]
    set ports [dict get $netlist ports]
    set vb $::template::bias

    # rails and the bias track, full width so that cells abut
    geometry::add metal1 VEE 0 0 $width $rail
    geometry::add metal3 VEE 0 0 $width $rail
    geometry::add metal1 VCC 0 [expr {$height - $rail}] $width $height
    geometry::add metal3 VCC 0 [expr {$height - $rail}] $width $height
    # landings stay half a space inside the edge that the next row shares
    set margin [geometry::snap_up [expr {$space3 / 2.0}]]
    set fixed [dict create VEE [list $margin $rail] VCC [list [expr {$height - $rail}] [expr {$height - $margin}]]]
    set rails [dict create VEE [list 0 0 $width $rail] VCC [list 0 [expr {$height - $rail}] $width $height]]
    lassign [dict get $frame bias] bias_bottom bias_top
    dict set fixed $vb [list $bias_bottom $bias_top]
    if {$vb in $ports} {
        geometry::add metal3 $vb 0 $bias_bottom $width $bias_top
    }

    # the bias track passes through a cell that does not use VB
    foreach port $ports {
        if {![dict exists $exits $port] && $port ne $vb} {
            error "port $port is on no device"
        }
    }
    dict for {net list} $exits {
        if {[llength $list] < 2 && $net ni $ports} {
            error "net $net has one terminal ([dict get [lindex $list 0] where])"
        }
    }
    set landing_ma [expr {$::template::unit_nx * $::template::emitter_ma}]
    if {[llength $parts] == 0} {
        set parts [list [list "" 0.000 $width]]
    }
    lassign [jobs $netlist $parts $width $frame] jobs jogs
    set pair_nets [lsort -unique [lmap key [dict keys $jobs] {dict get $jobs $key net}]]
    set junctions {}
    foreach before [lrange $parts 0 end-1] after [lrange $parts 1 end] {
        lappend junctions [list [lindex $before 2] [lindex $after 1]]
    }

    # a job that finds no track is routed first on the next attempt, once per job
    set saved $geometry::shapes
    set first {}
    while 1 {
        set geometry::shapes $saved
        set landings {}
        set order {}
        foreach key [dict keys $jobs] {
            if {[dict exists $fixed [dict get $jobs $key net]]} { lappend order $key }
        }
        foreach key $first {
            lappend order $key
        }
        foreach key [dict keys $jobs] {
            if {![dict exists $fixed [dict get $jobs $key net]] && $key ni $first} { lappend order $key }
        }
        set tracks {}
        set placed_tracks {}
        set placed_tops {}
        set failing ""
        set failed [catch {
            foreach key $order {
                set net [dict get $jobs $key net]
                set list [dict get $jobs $key exits]
                # each stretch of the track between two neighbouring terminals carries no more
                # than the terminals on either side of it give, and is as wide as that needs;
                # the rectangle searched for is the widest stretch along the whole track
                set points {}
                foreach exit $list {
                    lappend points [list [expr {([dict get $exit x1] + [dict get $exit x2]) / 2.0}] $exit]
                }
                foreach x [dict get $jobs $key reach] {
                    lappend points [list $x [dict create current 0.0]]
                }
                set points [lsort -real -index 0 $points]
                set stretches {}
                for {set index 0} {$index < [llength $points] - 1} {incr index} {
                    set before [lmap point [lrange $points 0 $index] {lindex $point 1}]
                    set beyond [lmap point [lrange $points [expr {$index + 1}] end] {lindex $point 1}]
                    lappend stretches [list [lindex $points $index 0] [lindex $points [expr {$index + 1}] 0] \
                        [route::width metal3 [cut_current $before $beyond]]]
                }
                set least [route::width metal3 0.0]
                set most [route::width metal3 [tcl::mathfunc::max 0.0 {*}[lmap exit $list {dict get $exit current}]]]
                set track_width [tcl::mathfunc::max $least {*}[lmap stretch $stretches {lindex $stretch 2}]]

                # widen columns until the junction holds the Via2 cuts; a jog's side has no column
                set columns {}
                set pads {}
                set xs [dict get $jobs $key reach]
                foreach exit $list {
                    set x1 [dict get $exit x1]
                    set x2 [dict get $exit x2]
                    set middle [expr {($x1 + $x2) / 2.0}]
                    set across $least
                    foreach stretch $stretches {
                        lassign $stretch from to wide
                        if {$from <= $middle + 1e-9 && $to >= $middle - 1e-9} {
                            set across [expr {max($across, $wide)}]
                        }
                    }
                    if {[dict exists $fixed $net]} {
                        lassign [dict get $fixed $net] low high
                        set across [expr {$high - $low}]
                    }
                    # a pad grows up to the width of the net's largest terminal current before its
                    # column widens
                    set need [via_count via2 [dict get $exit current]]
                    set tallest [expr {max($across, $most)}]
                    set step [expr {([rules::get Vn_a] + [rules::get Vn_b]) / 2.0}]
                    while {![dict exists $fixed $net] && $across < $tallest - 1e-9
                            && [geometry::cuts via2 [expr {$x2 - $x1 - 2 * $e2}] [expr {$across - 2 * $e2}]] < $need} {
                        set across [geometry::snap_up [expr {min($tallest, $across + $step)}]]
                    }
                    while {[geometry::cuts via2 [expr {$x2 - $x1 - 2 * $e2}] [expr {$across - 2 * $e2}]] < $need} {
                        set x1 [geometry::snap [expr {$x1 - ([rules::get Vn_a] + [rules::get Vn_b]) / 2.0}]]
                        set x2 [geometry::snap [expr {$x2 + ([rules::get Vn_a] + [rules::get Vn_b]) / 2.0}]]
                    }
                    lappend xs $x1 $x2
                    lappend pads [list $x1 $x2 $across [dict get $exit where]]
                    if {[dict get $exit y1] eq ""} continue
                    lappend columns [dict replace $exit x1 $x1 x2 $x2 across $across]
                }
                set left [tcl::mathfunc::min {*}$xs]
                set right [tcl::mathfunc::max {*}$xs]
                set track_width [tcl::mathfunc::max $track_width {*}[lmap pad $pads {lindex $pad 2}]]

                if {[dict exists $fixed $net]} {
                    set candidates [list [dict get $fixed $net]]
                } else {
                    set candidates {}
                    set low [expr {[lindex [dict get $fixed $vb] 1] + $space3}]
                    set high [expr {$height - $rail - $space3 - $track_width}]
                    set step [expr {[rules::get pitch_Metal3] / 4.0}]
                    for {set y [geometry::snap_up $low]} {$y <= $high + 1e-6} {set y [geometry::snap [expr {$y + $step}]]} {
                        lappend candidates [list $y [geometry::snap [expr {$y + $track_width}]]]
                    }
                }

                # candidates by the column length that they need, the lowest first among equals
                set ranked {}
                foreach candidate $candidates {
                    lassign $candidate bottom top
                    set cost 0.0
                    foreach column $columns {
                        set cost [expr {$cost + max(0.0, $bottom - [dict get $column y2]) + max(0.0, [dict get $column y1] - $top)}]
                    }
                    lappend ranked [list [expr {round($cost * 1e4)}] $bottom $top]
                }
                set best ""
                set why {}
                foreach candidate [lsort -integer -index 0 $ranked] {
                    lassign $candidate cost bottom top
                    set track [list $left $bottom $right $top]
                    set hit [geometry::clash metal3 $net $track]
                    if {![dict exists $fixed $net] && $hit ne ""} {
                        lappend why "$bottom: track near $hit"
                        continue
                    }
                    set drawn {}
                    set fits 1
                    foreach column $columns {
                        set y1 [dict get $column y1]
                        set y2 [dict get $column y2]
                        set rect [list [dict get $column x1] [expr {min($y1, $bottom)}] [dict get $column x2] \
                            [expr {max($y2, $bottom + [dict get $column across])}]]
                        set hit [geometry::clash metal2 $net $rect]
                        if {$hit ne ""} {
                            lappend why "$bottom: [dict get $column where] column near $hit"
                            set fits 0
                            break
                        }
                        lappend drawn $rect
                    }
                    # the two wires of a pair are never neighbours along a run
                    set shielding {}
                    set other [partner $net $pair_nets]
                    if {$fits && $other ne "" && [dict exists $tracks $other]} {
                        set shielding [shields $track [dict get $tracks $other] $drawn $junctions]
                        if {$shielding eq ""} {
                            lappend why "$bottom: no shield from $other fits"
                            set fits 0
                        }
                    }
                    if {$fits} {
                        set best [list $track $drawn [lindex $shielding 0]]
                        break
                    }
                }
                if {$best eq ""} {
                    if {[info exists ::env(ESCML_TRACE)]} { puts stderr [join $why \n] }
                    set failing $key
                    set reached [lmap exit $list {dict get $exit where}]
                    error "net $net cannot be routed: no Metal3 track reaches all of [join $reached {, }]" {} {SYNTH ROUTE}
                }

                lassign $best track drawn shielding
                lassign $track tx1 ty1 tx2 ty2
                foreach {layer owner rect} $shielding {
                    geometry::add $layer $owner {*}$rect
                }
                # the track as drawn: each stretch at its own width, a pad of the full width under
                # each column and jog, and both ends of the track at the least width
                set pieces {}
                if {![dict exists $fixed $net]} {
                    foreach stretch $stretches {
                        lassign $stretch from to wide
                        lappend pieces [list $from $ty1 $to [expr {$ty1 + $wide}]]
                    }
                    foreach pad $pads {
                        lassign $pad x1 x2 across
                        lappend pieces [list $x1 $ty1 $x2 [expr {$ty1 + $across}]]
                    }
                    lappend pieces [list $left $ty1 [lindex $points 0 0] [expr {$ty1 + $least}]] \
                        [list [lindex $points end 0] $ty1 $right [expr {$ty1 + $least}]]
                    set pieces [lmap piece $pieces {
                        lassign $piece x1 y1 x2 y2
                        expr {$x2 - $x1 > 1e-9 ? [lmap value $piece {geometry::snap $value}] : [continue]}
                    }]
                    foreach piece [lsort -unique $pieces] {
                        geometry::add metal3 $net {*}$piece
                    }
                } elseif {$net eq $vb && $vb ni $ports} {
                    geometry::add metal3 $net {*}$track
                }
                dict set placed_tops $key [dict create]
                foreach pad $pads {
                    lassign $pad x1 x2 across where
                    dict set placed_tops $key $where [expr {$ty1 + $across}]
                }
                foreach rect $drawn column $columns {
                    lassign $rect x1 y1 x2 y2
                    geometry::add metal2 $net {*}$rect
                    set via [list [expr {$x1 + $e2}] [expr {$ty1 + $e2}] [expr {$x2 - $e2}] [expr {$ty1 + [dict get $column across] - $e2}]]
                    need_cuts via2 $via [dict get $column current] "[dict get $column where] on net $net"
                    geometry::add via2 $net {*}$via
                    if {$net in {VCC VEE}} {
                        if {[dict get $column current] > $landing_ma + 1e-9} {
                            error "the $net landing of [dict get $column where] carries [format %.4f [dict get $column current]] mA, more than one unit current ([format %.4f $landing_ma] mA)"
                        }
                        need_cuts via1 $via [dict get $column current] "[dict get $column where] on the $net rail"
                        geometry::add via1 $net {*}$via
                        lappend landings [list $net $x1 $x2 [dict get $column where]]
                    }
                }
                if {[dict exists $rails $net]} {
                    dict lappend tracks $net [lmap value [dict get $rails $net] {geometry::snap $value}]
                } elseif {[dict exists $fixed $net]} {
                    dict lappend tracks $net [lmap value [list 0 $ty1 $width $ty2] {geometry::snap $value}]
                } else {
                    dict lappend tracks $net {*}[lsort -unique $pieces]
                }
                dict set placed_tracks $key $ty1
                if {[info exists ::env(ESCML_TRACE)]} { puts stderr "track $key $track" }
            }

            # each jog joins the tracks of its net on either side of a junction: Via2 from the left
            # track to the jog, Via1 from the jog to the strap, and at the last slot Via1 and Via2
            # up to the right track
            set e1 [geometry::enclosure via1]
            foreach jog $jogs {
                set net [dict get $jog net]
                set current [dict get $jog current]
                set where "the jog from [dict get $jog from]"
                set a1 [dict get $placed_tracks [dict get $jog from]]
                set a2 [dict get $placed_tops [dict get $jog from] $where]
                set b1 [dict get $placed_tracks [dict get $jog to]]
                set b2 [dict get $placed_tops [dict get $jog to] $where]
                lassign [list [dict get $jog x1] [dict get $jog x2] [dict get $jog s1] [dict get $jog s2]] x1 x2 s1 s2
                # Metal2 of at least the kit's least area: the jog grows along its slot, the pad
                # at the last slot under the track on the right
                set area [rules::get Mn_d]
                set low [expr {min($a1, $b1)}]
                set high [expr {max($a2, $b2)}]
                set short [expr {$area / ($x2 - $x1) - ($high - $low)}]
                if {$short > 0} {
                    set low [geometry::snap_down [expr {$low - $short / 2.0}]]
                    set high [geometry::snap_up [expr {$high + $short / 2.0}]]
                }
                set pad [geometry::snap_up [expr {max($s2, $s1 + $area / ($b2 - $b1))}]]
                set shapes [list \
                    metal2 [list $x1 $low $x2 $high] \
                    metal1 [list $x1 $b1 $s2 $b2] \
                    metal2 [list $s1 $b1 $pad $b2]]
                foreach {layer rect} $shapes {
                    set hit [geometry::clash $layer $net $rect]
                    if {$hit ne ""} {
                        set failing [dict get $jog to]
                        error "net $net cannot be routed: $where comes near $hit" {} {SYNTH ROUTE}
                    }
                }
                foreach {layer rect} $shapes {
                    geometry::add $layer $net {*}$rect
                }
                foreach {via left right y1 y2 enclosure} [list via2 $x1 $x2 $a1 $a2 $e2 via1 $x1 $x2 $b1 $b2 $e1 \
                        via1 $s1 $s2 $b1 $b2 $e1 via2 $s1 $s2 $b1 $b2 $e2] {
                    set cut [list [expr {$left + $enclosure}] [expr {$y1 + $enclosure}] [expr {$right - $enclosure}] [expr {$y2 - $enclosure}]]
                    need_cuts $via $cut $current $where
                    geometry::add $via $net {*}$cut
                }
            }
        } message options]
        if {!$failed} break
        if {[lrange [dict get $options -errorcode] 0 1] ne {SYNTH ROUTE} || $failing in $first} {
            return -options $options $message
        }
        set first [linsert $first 0 $failing]
        if {[info exists ::env(ESCML_TRACE)]} { puts stderr "retry: $message; first $first" }
    }
    if {$vb in $ports && ![dict exists $tracks $vb]} {
        dict set tracks $vb [list [list 0.000 $bias_bottom [format %.3f $width] $bias_top]]
    }
    return $tracks
}
