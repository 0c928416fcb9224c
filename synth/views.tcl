namespace eval views {}

proc views::ring {width frame} {
    set in [dict get $frame ring_in]
    set ring [dict get $frame ring_width]
    set top [dict get $frame ring_top]
    set contact [rules::get Cnt_c]
    set end [expr {$contact + max($contact, [rules::get Cnt_b] / 2.0)}]
    set right [expr {$width - $in}]

    # p+ substrate ring on VEE, its bottom side under the VEE rail
    set sides [list \
        [list $in $in $right [expr {$in + $ring}]] \
        [list $in [expr {$top - $ring}] $right $top] \
        [list $in $in [expr {$in + $ring}] $top] \
        [list [expr {$right - $ring}] $in $right $top]]
    foreach rect $sides {
        geometry::add psd VEE {*}$rect
        geometry::add metal1 VEE {*}$rect
    }
    geometry::add psc VEE [expr {$in + $end}] [expr {$in + $contact}] [expr {$right - $end}] [expr {$in + $ring - $contact}]
    geometry::add psc VEE [expr {$in + $end}] [expr {$top - $ring + $contact}] [expr {$right - $end}] [expr {$top - $contact}]
    geometry::add psc VEE [expr {$in + $contact}] [expr {$in + $ring + $end}] [expr {$in + $ring - $contact}] [expr {$top - $ring - $end}]
    geometry::add psc VEE [expr {$right - $ring + $contact}] [expr {$in + $ring + $end}] [expr {$right - $contact}] [expr {$top - $ring - $end}]
}

# a filler's ring: closed where its sides leave a hole, one p+ strip where they would meet, and
# none where a strip would be narrower than the ring
proc views::filler_ring {width frame} {
    set in [dict get $frame ring_in]
    set ring [dict get $frame ring_width]
    set top [dict get $frame ring_top]
    set hole [expr {$width - 2 * $in - 2 * $ring}]
    if {$hole >= max([rules::get Act_b], [rules::get pSD_b]) - 1e-9} {
        return [ring $width $frame]
    }
    if {$width - 2 * $in < $ring - 1e-9} {
        return
    }
    set contact [rules::get Cnt_c]
    set middle [expr {$width / 2.0}]
    geometry::add psd VEE $in $in [expr {$width - $in}] $top
    geometry::add metal1 VEE $in $in [expr {$width - $in}] $top
    geometry::add psc VEE [geometry::snap [expr {$middle - $ring / 2.0 + $contact}]] [expr {$in + $contact}] \
        [geometry::snap [expr {$middle + $ring / 2.0 - $contact}]] [expr {$top - $contact}]
}

proc views::area {x1 y1 x2 y2} {
    box [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
}

# draw in Magic and write the GDS
proc views::draw {cell netlist placed variants devices_dir gds} {
    gds readonly true
    gds rescale false
    foreach variant [lsort -unique $variants] {
        gds read [file join $devices_dir $variant.gds]
        load $variant
        select top cell
        erase labels
    }

    load $cell
    cellname delete $cell
    load $cell
    dict for {name at} $placed {
        set variant [lindex [place::variant [dict get $netlist devices $name]] 0]
        getcell $variant child 0 0 parent [format %.3f [dict get $at x]] [format %.3f [dict get $at y]]
        select clear
    }

    # metal and wells first, then the contacts that join them
    foreach group {{psd metal1 metal2 metal3} {psc via1 via2}} {
        foreach shape [merged_vias $geometry::shapes] {
            lassign $shape layer net x1 y1 x2 y2
            if {$layer ni $group} continue
            views::area $x1 $y1 $x2 $y2
            paint $layer
        }
    }
}

# Magic fills each via area with its own array of cuts, so two areas of one net side by side, less
# than a cut space apart, give two arrays whose cuts come too close. Such areas in line (the same
# top and bottom, or the same sides) and no more than two enclosures apart, where the metal of
# both layers joins them, are drawn as one
proc views::merged_vias {shapes} {
    set others {}
    set vias {}
    foreach shape $shapes {
        if {[lindex $shape 0] in {via1 via2}} {
            lappend vias $shape
        } else {
            lappend others $shape
        }
    }
    set merged 1
    while {$merged} {
        set merged 0
        set count [llength $vias]
        for {set i 0} {$i < $count && !$merged} {incr i} {
            lassign [lindex $vias $i] layer net ax1 ay1 ax2 ay2
            set reach [expr {2 * [geometry::enclosure $layer] + 1e-6}]
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $vias $j] other_layer other_net bx1 by1 bx2 by2
                if {$other_layer ne $layer || $other_net ne $net} continue
                set rows [expr {abs($ay1 - $by1) < 1e-6 && abs($ay2 - $by2) < 1e-6}]
                set columns [expr {abs($ax1 - $bx1) < 1e-6 && abs($ax2 - $bx2) < 1e-6}]
                set gap_x [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
                set gap_y [expr {max($by1 - $ay2, $ay1 - $by2)}]
                if {($rows && $gap_x > 1e-6 && $gap_x <= $reach) || ($columns && $gap_y > 1e-6 && $gap_y <= $reach)} {
                    set union [list $layer $net [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
                        [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
                    set vias [lreplace [lreplace $vias $j $j] $i $i $union]
                    set merged 1
                    break
                }
            }
        }
    }
    return [concat $others $vias]
}

proc views::label_ports {netlist tracks} {
    set index 0
    foreach port [dict get $netlist ports] {
        incr index
        if {![dict exists $tracks $port]} {
            error "port $port has no Metal3 track"
        }
        views::area {*}[lindex [dict get $tracks $port] 0]
        label $port c metal3
        select area label
        port make $index
        if {$port eq "VCC"} {
            port use power
            port class bidirectional
        } elseif {$port eq "VEE"} {
            port use ground
            port class bidirectional
        }
        select clear
    }
}

proc views::write_gds {cell path} {
    load $cell
    select top cell
    gds datestamp 0
    gds write $path
    clear_dates $path
}

# Magic stamps the library and each structure with the time of writing; zero the
# dates of BGNLIB and BGNSTR records so that the same input gives the same bytes
proc views::clear_dates {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    set offset 0
    set size [string length $data]
    while {$offset + 4 <= $size} {
        binary scan $data @${offset}Su1cu1 length kind
        if {$length < 4 || $offset + $length > $size} {
            error "cannot walk the records of $path at byte $offset"
        }
        if {$kind in {1 5} && $length == 28} {
            set data [string replace $data [expr {$offset + 4}] [expr {$offset + 27}] [string repeat \x00 24]]
        }
        if {$kind == 4} break
        incr offset $length
    }
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
}

proc views::rect_line {rect} {
    lassign $rect x1 y1 x2 y2
    return [format "        RECT %.3f %.3f %.3f %.3f ;" $x1 $y1 $x2 $y2]
}

proc views::layer_name {layer} {
    return [string totitle $layer]
}

proc views::write_site {path} {
    set handle [open $path w]
    puts $handle "VERSION 5.8 ;"
    puts $handle "BUSBITCHARS \"\[\]\" ;"
    puts $handle "DIVIDERCHAR \"/\" ;\n"
    puts $handle "SITE $::template::site_name"
    puts $handle "  CLASS CORE ;"
    puts $handle "  SYMMETRY X Y ;"
    puts $handle [format "  SIZE %.3f BY %.3f ;" $::template::site $::template::height]
    puts $handle "END $::template::site_name\n"
    puts $handle "END LIBRARY"
    close $handle
}

# abstract: port tracks and rails as pins, every other metal as obstruction
proc views::write_lef {cell netlist width tracks pins_of placed path} {
    set ports [dict get $netlist ports]
    set height $::template::height
    set pin_rects {}
    set obstructions {}
    foreach shape $geometry::shapes {
        lassign $shape layer net x1 y1 x2 y2
        if {$layer ni {metal1 metal2 metal3}} continue
        set rect [list $x1 $y1 $x2 $y2]
        if {$net in $ports && $layer eq "metal3" && [dict exists $tracks $net] && $rect in [dict get $tracks $net]} {
            dict lappend pin_rects $net [list Metal3 $rect]
        } elseif {$net in $::template::supplies && $layer eq "metal1" && ($y1 == 0 || $y2 == $height)} {
            dict lappend pin_rects $net [list Metal1 $rect]
        } else {
            dict lappend obstructions [layer_name $layer] $rect
        }
    }
    dict for {name at} $placed {
        foreach metal [dict get $pins_of $name metal] {
            lassign $metal layer x1 y1 x2 y2
            dict lappend obstructions [layer_name $layer] [list \
                [expr {[dict get $at x] + $x1}] [expr {[dict get $at y] + $y1}] \
                [expr {[dict get $at x] + $x2}] [expr {[dict get $at y] + $y2}]]
        }
    }

    # the router reaches the pins from Metal4 only, and the drawn Metal1 and Metal2 made its pin
    # access ten times slower, so the abstract obstructs both layers whole
    set rail [place::rail_width]
    dict set obstructions Metal1 [list [list 0 $rail $width [expr {$height - $rail}]]]
    dict set obstructions Metal2 [list [list 0 0 $width $height]]

    set handle [open $path w]
    puts $handle "VERSION 5.8 ;"
    puts $handle "BUSBITCHARS \"\[\]\" ;"
    puts $handle "DIVIDERCHAR \"/\" ;\n"
    puts $handle "MACRO $cell"
    puts $handle "  CLASS CORE ;"
    puts $handle "  ORIGIN 0 0 ;"
    puts $handle [format "  SIZE %.3f BY %.3f ;" $width $height]
    puts $handle "  SYMMETRY X Y ;"
    puts $handle "  SITE $::template::site_name ;"
    foreach port $ports {
        puts $handle "  PIN $port"
        switch -- $port {
            VCC { puts $handle "    DIRECTION INOUT ;\n    USE POWER ;\n    SHAPE ABUTMENT ;" }
            VEE { puts $handle "    DIRECTION INOUT ;\n    USE GROUND ;\n    SHAPE ABUTMENT ;" }
            default { puts $handle "    DIRECTION [direction $netlist $port] ;\n    USE SIGNAL ;" }
        }
        puts $handle "    PORT"
        foreach item [lsort -index 0 [dict get $pin_rects $port]] {
            lassign $item layer rect
            puts $handle "      LAYER $layer ;"
            puts $handle [rect_line $rect]
        }
        puts $handle "    END"
        puts $handle "  END $port"
    }
    # an obstruction is spaced as if of least width unless it states its own, and the router then
    # comes closer to a wide Metal3 line than the kit allows: Metal3's obstructions take the width
    # of the widest among them. Metal1 and Metal2 are blankets over the devices, not lines
    puts $handle "  OBS"
    foreach layer {Metal1 Metal2 Metal3} {
        if {![dict exists $obstructions $layer]} continue
        if {$layer ne "Metal3"} {
            puts $handle "      LAYER $layer ;"
        } else {
            set widest 0.0
            foreach rect [dict get $obstructions $layer] {
                lassign $rect x1 y1 x2 y2
                set widest [expr {max($widest, min($x2 - $x1, $y2 - $y1))}]
            }
            puts $handle [format "      LAYER %s DESIGNRULEWIDTH %.3f ;" $layer $widest]
        }
        foreach rect [lsort -unique [dict get $obstructions $layer]] {
            puts $handle [rect_line $rect]
        }
    }
    puts $handle "  END"
    puts $handle "END $cell\n"
    puts $handle "END LIBRARY"
    close $handle
}

# a port on a collector or emitter drives, one on bases only is driven, and a filler's passes through
proc views::direction {netlist port} {
    if {[dict size [dict get $netlist devices]] == 0} {
        return INOUT
    }
    dict for {name device} [dict get $netlist devices] {
        set nets [place::terminal_nets $device]
        foreach terminal {C E} {
            if {[dict exists $nets $terminal] && [dict get $nets $terminal] eq $port} {
                return OUTPUT
            }
        }
    }
    return INPUT
}

# placement and widths, for tests and the template document
proc views::write_report {cell netlist placed width strategy frame landings path {mirrored {}}} {
    set handle [open $path w]
    puts $handle "cell $cell"
    puts $handle [format "size %.3f %.3f" $width $::template::height]
    puts $handle "placement $strategy"
    foreach part $mirrored {
        puts $handle "mirrored $part"
    }
    dict for {key value} $frame {
        puts $handle "frame $key $value"
    }
    dict for {name at} $placed {
        set variant [lindex [place::variant [dict get $netlist devices $name]] 0]
        puts $handle [format "device %s %s %s %.3f %.3f" $name $variant [dict get $at band] [dict get $at x] [dict get $at y]]
    }
    # supply columns onto the rails, with the device terminal that each one serves
    foreach landing [lsort -real -index 1 $landings] {
        lassign $landing net x1 x2 where
        puts $handle [format "landing %s %.3f %.3f %s" $net $x1 $x2 $where]
    }
    foreach shape $geometry::shapes {
        lassign $shape layer net x1 y1 x2 y2
        if {$layer ni {metal2 metal3}} continue
        puts $handle [format "wire %s %s %.3f %.3f %.3f %.3f" $layer $net $x1 $y1 $x2 $y2]
    }
    close $handle
}
