namespace eval route {
    variable exits {}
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

proc route::add_exit {net current x1 x2 y1 y2 where} {
    variable exits
    dict lappend exits $net [dict create current $current x1 [geometry::snap $x1] x2 [geometry::snap $x2] y1 $y1 y2 $y2 where $where]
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
            add_exit $net $current [expr {$middle - $column / 2.0}] [expr {$middle + $column / 2.0}] $bottom $top "$name.C"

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
            add_exit $net $current [expr {$middle - $column / 2.0}] [expr {$middle + $column / 2.0}] $ey1 $ey2 "$name.E"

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
            add_exit $net 0.0 $left $right $low $high "$name.B"
        } else {
            # heads: strap outward, away from the body
            set current [dict get $currents $name 1]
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
                add_exit $net $current $left $right $y1 $y2 "$name.$terminal"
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

# net current: no wire carries more than half the sum of its terminals' currents
proc route::net_current {list} {
    set sum 0.0
    set most 0.0
    foreach exit $list {
        set sum [expr {$sum + [dict get $exit current]}]
        set most [expr {max($most, [dict get $exit current])}]
    }
    return [expr {max($most, $sum / 2.0)}]
}

# Metal2 columns to one Metal3 track per net
proc route::nets {netlist width frame} {
    variable exits
    set height $::template::height
    set rail [dict get $frame rail]
    set inner [dict get $frame side]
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
    set landing_ma [expr {$::template::unit_nx * $::template::emitter_ma}]

    # a net that finds no track is routed first on the next attempt, once per net
    set saved $geometry::shapes
    set first {}
    while 1 {
        set geometry::shapes $saved
        set order {}
        foreach net [lsort [dict keys $exits]] {
            if {[dict exists $fixed $net]} { lappend order [list 0 $net] }
        }
        foreach net $first {
            lappend order [list 1 $net]
        }
        foreach net [lsort [dict keys $exits]] {
            if {![dict exists $fixed $net] && $net ni $first} { lappend order [list 1 $net] }
        }
        set tracks {}
        set failed [catch {
            foreach item $order {
                set net [lindex $item 1]
                set list [dict get $exits $net]
                if {[llength $list] < 2 && $net ni $ports} {
                    error "net $net has one terminal ([dict get [lindex $list 0] where])"
                }
                set current [net_current $list]
                set track_width [route::width metal3 $current]

                # widen columns until the junction holds the Via2 cuts
                set columns {}
                foreach exit $list {
                    set x1 [dict get $exit x1]
                    set x2 [dict get $exit x2]
                    set need [via_count via2 [dict get $exit current]]
                    if {[dict exists $fixed $net]} {
                        lassign [dict get $fixed $net] low high
                        set across [expr {$high - $low}]
                    } else {
                        set across $track_width
                    }
                    while {[geometry::cuts via2 [expr {$x2 - $x1 - 2 * $e2}] [expr {$across - 2 * $e2}]] < $need} {
                        set x1 [geometry::snap [expr {$x1 - ([rules::get Vn_a] + [rules::get Vn_b]) / 2.0}]]
                        set x2 [geometry::snap [expr {$x2 + ([rules::get Vn_a] + [rules::get Vn_b]) / 2.0}]]
                    }
                    lappend columns [dict replace $exit x1 $x1 x2 $x2]
                }

                set left [tcl::mathfunc::min {*}[lmap column $columns {dict get $column x1}]]
                set right [tcl::mathfunc::max {*}[lmap column $columns {dict get $column x2}]]
                if {$net in $ports && ![dict exists $fixed $net]} {
                    set pitch [rules::get pitch_Metal2]
                    set left [geometry::snap [expr {max($inner, $left - $pitch)}]]
                    set right [geometry::snap [expr {min($width - $inner, $right + $pitch)}]]
                }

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
                        set rect [list [dict get $column x1] [expr {min($y1, $bottom)}] [dict get $column x2] [expr {max($y2, $top)}]]
                        set hit [geometry::clash metal2 $net $rect]
                        if {$hit ne ""} {
                            lappend why "$bottom: [dict get $column where] column near $hit"
                            set fits 0
                            break
                        }
                        lappend drawn $rect
                    }
                    if {$fits} {
                        set best [list $track $drawn]
                        break
                    }
                }
                if {$best eq ""} {
                    if {[info exists ::env(ESCML_TRACE)]} { puts stderr [join $why \n] }
                    error "net $net cannot be routed: no Metal3 track reaches all of [join [lmap column $columns {dict get $column where}] {, }]" {} {SYNTH ROUTE}
                }

                lassign $best track drawn
                lassign $track tx1 ty1 tx2 ty2
                if {![dict exists $fixed $net] || ($net eq $vb && $vb ni $ports)} {
                    geometry::add metal3 $net {*}$track
                }
                foreach rect $drawn column $columns {
                    lassign $rect x1 y1 x2 y2
                    geometry::add metal2 $net {*}$rect
                    set via [list [expr {$x1 + $e2}] [expr {$ty1 + $e2}] [expr {$x2 - $e2}] [expr {$ty2 - $e2}]]
                    need_cuts via2 $via [dict get $column current] "[dict get $column where] on net $net"
                    geometry::add via2 $net {*}$via
                    if {$net in {VCC VEE}} {
                        if {[dict get $column current] > $landing_ma + 1e-9} {
                            error "the $net landing of [dict get $column where] carries [format %.4f [dict get $column current]] mA, more than one unit current ([format %.4f $landing_ma] mA)"
                        }
                        need_cuts via1 $via [dict get $column current] "[dict get $column where] on the $net rail"
                        geometry::add via1 $net {*}$via
                    }
                }
                if {[dict exists $rails $net]} {
                    set track [dict get $rails $net]
                } elseif {[dict exists $fixed $net]} {
                    set track [list 0 $ty1 $width $ty2]
                }
                dict set tracks $net [lmap value $track {geometry::snap $value}]
            }
        } message options]
        if {!$failed} break
        if {[lrange [dict get $options -errorcode] 0 1] ne {SYNTH ROUTE} || $net in $first} {
            return -options $options $message
        }
        set first [linsert $first 0 $net]
        if {[info exists ::env(ESCML_TRACE)]} { puts stderr "retry: $message; first $first" }
    }
    if {$vb in $ports && ![dict exists $tracks $vb]} {
        dict set tracks $vb [list 0.000 $bias_bottom [format %.3f $width] $bias_top]
    }
    return $tracks
}
