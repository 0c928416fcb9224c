namespace eval place {}

proc place::terminal_nets {device} {
    set nodes [dict get $device nodes]
    if {[dict get $device model] eq "npn13G2"} {
        lassign $nodes c b e
        return [dict create C $c B $b E $e]
    }
    lassign $nodes p1 p2
    return [dict create 1 $p1 2 $p2]
}

# band of each device, from the netlist alone
proc place::roles {netlist} {
    set devices [dict get $netlist devices]
    set vcc VCC
    set vb $::template::bias

    set collectors {}
    dict for {name device} $devices {
        if {[dict get $device model] eq "npn13G2"} {
            dict lappend collectors [lindex [dict get $device nodes] 0] $name
        }
    }

    set roles {}
    set load_nets {}
    dict for {name device} $devices {
        if {[dict get $device model] eq "npn13G2"} continue
        lassign [dict get $device nodes] p1 p2
        if {$p1 eq $vcc && [dict exists $collectors $p2]} {
            dict set roles $name top
            lappend load_nets $p2
        } elseif {$p2 eq $vcc && [dict exists $collectors $p1]} {
            dict set roles $name top
            lappend load_nets $p1
        }
    }

    set upper_emitters {}
    dict for {name device} $devices {
        if {[dict get $device model] ne "npn13G2"} continue
        lassign [dict get $device nodes] c b e
        if {$c eq $vcc} {
            dict set roles $name top
        } elseif {$c in $load_nets} {
            dict set roles $name upper
            lappend upper_emitters $e
        }
    }
    dict for {name device} $devices {
        if {[dict exists $roles $name]} continue
        if {[dict get $device model] ne "npn13G2"} {
            dict set roles $name source
            continue
        }
        lassign [dict get $device nodes] c b e
        if {$c in $upper_emitters} {
            dict set roles $name lower
        } else {
            dict set roles $name source
        }
    }
    return $roles
}

# worst-case current of each terminal (mA)
proc place::currents {netlist} {
    set devices [dict get $netlist devices]
    set emitter $::template::emitter_ma
    set terminal {}
    set on_net {}
    dict for {name device} $devices {
        if {[dict get $device model] ne "npn13G2"} continue
        set current [expr {[dict get $device nx] * $emitter}]
        dict set terminal $name C $current
        dict set terminal $name E $current
        dict set terminal $name B 0.0
        lassign [dict get $device nodes] c b e
        foreach net [list $c $e] {
            dict lappend on_net $net $current
        }
    }
    dict for {name device} $devices {
        if {[dict get $device model] eq "npn13G2"} continue
        set current ""
        foreach net [lrange [dict get $device nodes] 0 1] {
            if {$net in $::template::supplies || ![dict exists $on_net $net]} continue
            set sum [tcl::mathop::+ {*}[dict get $on_net $net]]
            set current [expr {$current eq "" ? $sum : max($current, $sum)}]
        }
        set ohm [chain_current $netlist $name $on_net]
        if {$current eq "" || $ohm < $current} {
            set current $ohm
        }
        dict set terminal $name 1 $current
        dict set terminal $name 2 $current
    }
    return $terminal
}

proc place::least_ohms {device} {
    if {[dict get $device model] ne "rppd"} {
        error "no sheet resistance is read for [dict get $device model]"
    }
    return [expr {[rules::get RSRPPD_min] * [dict get $device l] / [dict get $device w]}]
}

# Ohm's law over the chain of resistors that a resistor is part of: inner nets
# join two resistors and nothing but bases, the ends are held below the template's maxima
proc place::chain_current {netlist name on_net} {
    set devices [dict get $netlist devices]
    set ports [dict get $netlist ports]
    set resistors_on {}
    dict for {other device} $devices {
        if {[dict get $device model] eq "npn13G2"} continue
        foreach net [lrange [dict get $device nodes] 0 1] {
            dict lappend resistors_on $net $other
        }
    }
    set ohms [least_ohms [dict get $devices $name]]
    set ends {}
    foreach start [lrange [dict get $devices $name nodes] 0 1] {
        set net $start
        set from $name
        set seen [list $name]
        while {$net ni $ports && ![dict exists $on_net $net] && [llength [dict get $resistors_on $net]] == 2} {
            set next [lindex [lsearch -all -inline -not -exact [dict get $resistors_on $net] $from] 0]
            if {$next eq "" || $next in $seen} break
            lappend seen $next
            set ohms [expr {$ohms + [least_ohms [dict get $devices $next]]}]
            set nodes [lrange [dict get $devices $next nodes] 0 1]
            set net [lindex [lsearch -all -inline -not -exact $nodes $net] 0]
            set from $next
        }
        lappend ends $net
    }
    set volts {}
    foreach net $ends {
        switch -- $net {
            VEE { lappend volts 0.0 }
            VB { lappend volts $::template::vb_max }
            default { lappend volts $::template::vcc_max }
        }
    }
    # volts over ohms, in mA
    return [expr {1000.0 * max([lindex $volts 0], [lindex $volts 1]) / $ohms}]
}

# a resistor must carry its current in its body and in its head contacts
proc place::check_resistor {name device current pins} {
    set model [dict get $device model]
    set width [dict get $device w]
    if {$model eq "rppd"} {
        set limit [expr {[rules::get IMRPPD] * $width}]
        if {$limit < $current - 1e-9} {
            error "rppd $name (line [dict get $device line]) is too narrow: w=$width um carries [format %.2f $limit] mA at IMRPPD, it needs [format %.2f $current] mA"
        }
    }
    set side [rules::get Cnt_a]
    foreach cont [dict get $pins cont] {
        lassign $cont x1 y1 x2 y2
        set equivalent [expr {int(floor(($x2 - $x1) * ($y2 - $y1) / ($side * $side) + 1e-6))}]
        set limit [expr {$equivalent * [rules::get JMAXCNT]}]
        if {$limit < $current - 1e-9} {
            error "$model $name (line [dict get $device line]) has head contacts for [format %.2f $limit] mA at JMAXCNT, it needs [format %.2f $current] mA"
        }
    }
}

proc place::read_pins {path} {
    set pins [dict create metal {} cont {} pin {} cuts {}]
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            bbox - activ - nbl { dict set pins [lindex $words 0] [lrange $words 1 4] }
            metal { dict lappend pins metal [lrange $words 1 5] }
            cont { dict lappend pins cont [lrange $words 1 4] }
            cuts { dict set pins cuts [lindex $words 1] [lindex $words 3] }
            pin { dict set pins pin [lindex $words 1] [lrange $words 2 6] }
            "" {}
            default { close $handle; error "cannot read $path: $line" }
        }
    }
    close $handle
    return $pins
}

proc place::variant {device} {
    if {[dict get $device model] eq "npn13G2"} {
        return [list npn13G2_nx[dict get $device nx] "npn13G2:Nx=[dict get $device nx]"]
    }
    set w [string map {. p} [format %g [dict get $device w]]]
    set l [string map {. p} [format %g [dict get $device l]]]
    return [list [dict get $device model]_l${l}_w$w "[dict get $device model]:w=[format %g [dict get $device w]]u,l=[format %g [dict get $device l]]u"]
}

# ring and device area of the template
proc place::frame {} {
    set height $::template::height
    set ring_in [geometry::snap_up [expr {max([rules::get Act_b], [rules::get pSD_b]) / 2.0 + [rules::get pSD_c1]}]]
    set ring_width [geometry::snap_up [expr {[rules::get Cnt_a] + 2 * [rules::get Cnt_c]}]]
    set keepout [geometry::snap_up [expr {max([rules::get Act_b], [rules::get pSD_b] + [rules::get pSD_c1])}]]
    set rail [rail_width]

    # the ring's top side lies under the VCC rail's edge, clear of its Metal1
    set ring_top [geometry::snap_down [expr {$height - $rail - [rules::get M1_e]}]]
    set side [geometry::snap [expr {$ring_in + $ring_width + $keepout}]]
    set top [geometry::snap_down [expr {$ring_top - $ring_width - $keepout}]]
    # the bias track runs the whole width just above the VEE rail
    set bias_bottom [geometry::snap_up [expr {$rail + [rules::get Mn_e]}]]
    set bias_top [geometry::snap [expr {$bias_bottom + [route::width metal3 $::template::bias_ma]}]]
    return [dict create ring_in $ring_in ring_width $ring_width ring_top $ring_top rail $rail \
        side $side bottom $side top $top bias [list $bias_bottom $bias_top]]
}

# a rail on Metal1 and Metal3 is rated by the share that its weaker layer carries
proc place::rail_width {} {
    set r1 [rules::get rpersq_Metal1]
    set r3 [rules::get rpersq_Metal3]
    set share1 [expr {$r3 / ($r1 + $r3)}]
    set share3 [expr {$r1 / ($r1 + $r3)}]
    set per_um [expr {min([rules::get jdc_Metal1] / $share1, [rules::get jdc_Metal3] / $share3)}]
    set pitch [rules::get pitch_Metal1]
    set tracks [expr {int(ceil($::template::rail_ma / $per_um / $pitch - 1e-6))}]
    return [geometry::snap [expr {max(1, $tracks) * $pitch}]]
}

# a resistor's straps stand out from its box on both sides
proc place::footprint {device pins current} {
    lassign [dict get $pins bbox] x1 y1 x2 y2
    if {[dict get $device model] eq "npn13G2"} {
        return [list $x1 $y1 $x2 $y2]
    }
    set across [expr {max([route::strap_height], [route::width metal2 $current])}]
    set space [expr {max([rules::get M1_e], [rules::get Mn_e])}]
    lassign [dict get $pins pin 1] layer hx1 hy1 hx2 hy2
    set left [expr {min($x1, $hx2 - $across - $space)}]
    lassign [dict get $pins pin 2] layer hx1 hy1 hx2 hy2
    set right [expr {max($x2, $hx1 + $across + $space)}]
    return [list $left $y1 $right $y2]
}

proc place::run {netlist pins_of currents strategy} {
    set roles [roles $netlist]
    set frame [frame]
    set inner [dict get $frame side]
    set bottom [dict get $frame bottom]
    set band_height [expr {([dict get $frame top] - $bottom) / [llength $::template::bands]}]

    # footprints and neighbours
    set devices [dict get $netlist devices]
    set feet {}
    set members {}
    dict for {name device} $devices {
        set current [expr {[dict get $device model] eq "npn13G2" ? 0 : [dict get $currents $name 1]}]
        dict set feet $name [footprint $device [dict get $pins_of $name] $current]
        dict lappend members [dict get $roles $name] $name
    }

    # the widest band goes left to right first, the others follow outward from it,
    # each device centred on the devices it shares a net with where there is room
    set widest ""
    set most -1
    foreach band $::template::bands {
        if {![dict exists $members $band]} continue
        set total 0.0
        foreach name [dict get $members $band] {
            lassign [dict get $feet $name] x1 y1 x2 y2
            set total [expr {$total + $x2 - $x1}]
        }
        if {$total > $most + 1e-9} {
            set most $total
            set widest $band
        }
    }
    set origin [lsearch $::template::bands $widest]
    set order [lsort -integer -index 0 [lmap band $::template::bands {
        list [expr {abs([lsearch $::template::bands $band] - $origin)}] $band
    }]]

    set placed {}
    set width 0.0
    foreach item $order {
        set band [lindex $item 1]
        if {![dict exists $members $band]} continue
        set index [lsearch $::template::bands $band]
        set band_y [expr {$bottom + $index * $band_height}]
        set cursor $inner
        set previous ""
        foreach name [dict get $members $band] {
            set pins [dict get $pins_of $name]
            lassign [dict get $feet $name] fx1 fy1 fx2 fy2
            lassign [dict get $pins bbox] bx1 by1 bx2 by2
            if {$previous ne ""} {
                set cursor [expr {$cursor + [device_gap [dict get $pins_of $previous] $pins]}]
            }
            set left $cursor
            switch -- $strategy {
                centred { set target [neighbour_centre $netlist $name $placed $feet] }
                packed { set target "" }
                spread {
                    set slot [expr {($most + 2 * $inner) / [llength [dict get $members $band]]}]
                    set target [expr {$inner + ([lsearch [dict get $members $band] $name] + 0.5) * $slot}]
                }
                default { error "no placement strategy $strategy" }
            }
            if {$target ne ""} {
                set left [expr {max($cursor, $target - ($fx2 - $fx1) / 2.0)}]
            }
            set ox [geometry::snap_up [expr {$left - $fx1}]]
            set oy [geometry::snap [expr {$band_y + ($band_height - ($by2 - $by1)) / 2.0 - $by1}]]
            dict set placed $name [dict create band $band x $ox y $oy]
            set cursor [expr {$ox + $fx2}]
            set previous $name
        }
        set width [expr {max($width, $cursor + $inner)}]
    }
    set site $::template::site
    set width [format %.3f [expr {ceil($width / $site - 1e-6) * $site}]]
    return [dict create placed $placed width $width frame $frame]
}

proc place::neighbour_centre {netlist name placed feet} {
    set devices [dict get $netlist devices]
    set skip [concat $::template::supplies $::template::bias]
    set mine [lsearch -all -inline -not -regexp [dict values [terminal_nets [dict get $devices $name]]] "^([join $skip |])\$"]
    set centres {}
    dict for {other at} $placed {
        set theirs [dict values [terminal_nets [dict get $devices $other]]]
        foreach net $mine {
            if {$net in $theirs} {
                lassign [dict get $feet $other] x1 y1 x2 y2
                lappend centres [expr {[dict get $at x] + ($x1 + $x2) / 2.0}]
                break
            }
        }
    }
    if {[llength $centres] == 0} {
        return ""
    }
    return [expr {[tcl::mathop::+ {*}$centres] / [llength $centres]}]
}

# room between two device boxes for the kit's Activ and NBL spacing
proc place::device_gap {left right} {
    set gap 0.0
    foreach {layer rule} {activ Act_b nbl NBL_b} {
        if {![dict exists $left $layer] || ![dict exists $right $layer]} continue
        set margin_left [expr {[lindex [dict get $left bbox] 2] - [lindex [dict get $left $layer] 2]}]
        set margin_right [expr {[lindex [dict get $right $layer] 0] - [lindex [dict get $right bbox] 0]}]
        set gap [expr {max($gap, [rules::get $rule] - $margin_left - $margin_right)}]
    }
    return [geometry::snap_up $gap]
}
