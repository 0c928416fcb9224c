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

# what each device does: load, follower, pair, diode, source, emitter, pull-down or other
proc place::kinds {netlist roles} {
    set devices [dict get $netlist devices]
    set vb $::template::bias
    set emitters {}
    dict for {name device} $devices {
        if {[dict get $device model] ne "npn13G2"} continue
        lassign [dict get $device nodes] c b e
        if {$b ne $c} { dict lappend emitters $e $name }
    }

    set kinds {}
    dict for {name device} $devices {
        if {[dict get $device model] ne "npn13G2"} continue
        lassign [dict get $device nodes] c b e
        set partners [llength [lsearch -all -inline -not -exact [expr {[dict exists $emitters $e] ? [dict get $emitters $e] : {}}] $name]]
        if {$b eq $c} {
            dict set kinds $name diode
        } elseif {$b eq $vb} {
            dict set kinds $name source
        } elseif {$partners > 0 && [dict get $roles $name] in {upper lower}} {
            dict set kinds $name pair
        } elseif {$c eq "VCC" || $e eq $vb} {
            dict set kinds $name follower
        } else {
            dict set kinds $name other
        }
    }
    dict for {name device} $devices {
        if {[dict get $device model] eq "npn13G2"} continue
        lassign [dict get $device nodes] p1 p2
        set kind other
        if {[dict get $roles $name] eq "top"} {
            set kind load
        } elseif {"VEE" in [list $p1 $p2]} {
            set end [expr {$p1 eq "VEE" ? $p2 : $p1}]
            foreach other [expr {[dict exists $emitters $end] ? [dict get $emitters $end] : {}}] {
                switch -- [dict get $kinds $other] {
                    source { set kind emitter }
                    follower { set kind pull-down }
                }
            }
        }
        dict set kinds $name $kind
    }
    return [dict map {name kind} $devices {dict get $kinds $name}]
}

# a lower pair switches at level 1, so its bases must come from followers
proc place::check_levels {netlist roles kinds} {
    set devices [dict get $netlist devices]
    set followers {}
    dict for {name kind} $kinds {
        if {$kind eq "follower"} { lappend followers [lindex [dict get $devices $name nodes] 2] }
    }
    dict for {name device} $devices {
        if {[dict get $roles $name] ne "lower" || [dict get $kinds $name] ne "pair"} continue
        set base [lindex [dict get $device nodes] 1]
        if {$base ni $followers} {
            error "net $base drives the lower pair device $name (line [dict get $device line]) with no follower: a lower pair is driven at level 1" {} [list SYNTH NETLIST]
        }
    }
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
    set ohms {}
    dict for {name device} $devices {
        if {[dict get $device model] eq "npn13G2"} continue
        dict set ohms $name [chain_current $netlist $name $on_net]
    }
    # resistors in parallel carry the current through them together, shared by conductance
    set groups [parallel $netlist]
    dict for {name device} $devices {
        if {[dict get $device model] eq "npn13G2"} continue
        set members [dict get $groups $name]
        set bound 0.0
        set conductance 0.0
        foreach member $members {
            set bound [expr {$bound + [dict get $ohms $member]}]
            set conductance [expr {$conductance + 1.0 / [least_ohms [dict get $devices $member]]}]
        }
        set total [expr {min($bound, [through $netlist $members $ohms])}]
        if {[llength $members] == 1} {
            set current $total
        } else {
            set current [expr {$total / [least_ohms $device] / $conductance}]
        }
        dict set terminal $name 1 $current
        dict set terminal $name 2 $current
    }
    return $terminal
}

# the resistors in parallel with each resistor, itself included: those between the same two nets,
# in the order of the schematic
proc place::parallel {netlist} {
    set on {}
    dict for {name device} [dict get $netlist devices] {
        if {[dict get $device model] eq "npn13G2"} continue
        dict lappend on [lsort [lrange [dict get $device nodes] 0 1]] $name
    }
    set groups {}
    dict for {nets names} $on {
        foreach name $names {
            dict set groups $name $names
        }
    }
    return $groups
}

# how a resistor's current is reached, for a message: its share of the current that it carries
# with the resistors in parallel with it, or nothing for a resistor alone
proc place::share_note {netlist name current} {
    set members [dict get [parallel $netlist] $name]
    if {[llength $members] < 2} {
        return ""
    }
    set devices [dict get $netlist devices]
    set conductance 0.0
    foreach member $members {
        set conductance [expr {$conductance + 1.0 / [least_ohms [dict get $devices $member]]}]
    }
    set total [expr {$current * [least_ohms [dict get $devices $name]] * $conductance}]
    lassign [lsort [lrange [dict get $devices $name nodes] 0 1]] a b
    return "its share by conductance of the [format %.4f $total] mA that [llength $members] resistors in parallel\
        between $a and $b carry ([join $members {, }])"
}

# the most that the other devices can feed through a resistor, or through resistors in parallel
# between the same two nets, the first of which is named: transistors pass current from
# collector to emitter at Nx times the emitter figure, resistors either way at their Ohm bound.
# Current enters at VCC and VB and leaves at VEE. A signal port carries only base current, unless
# only resistors touch it (a termination input), when it may carry any current either way
proc place::through {netlist names ohms} {
    set devices [dict get $netlist devices]
    set ports [dict get $netlist ports]
    set huge 1e9
    set edges {}
    set on_transistor {}
    set name [lindex $names 0]
    dict for {other device} $devices {
        if {$other in $names} continue
        set nodes [dict get $device nodes]
        if {[dict get $device model] eq "npn13G2"} {
            lassign $nodes c b e
            lappend edges [list $c $e [expr {[dict get $device nx] * $::template::emitter_ma}]]
            lappend on_transistor $c $b $e
        } else {
            lassign $nodes p1 p2
            lappend edges [list $p1 $p2 [dict get $ohms $other]] [list $p2 $p1 [dict get $ohms $other]]
        }
    }
    # VB comes from the bias cell, which can source current into a resistor on it
    set sources [list VCC]
    if {$::template::bias in $ports} {
        lappend sources $::template::bias
    }
    set sinks [list VEE]
    foreach port $ports {
        if {$port ni {VCC VEE} && $port ni $on_transistor} {
            lappend sources $port
            lappend sinks $port
        }
    }

    set most 0.0
    lassign [lrange [dict get $devices $name nodes] 0 1] p1 p2
    foreach {from to} [list $p1 $p2 $p2 $p1] {
        if {$from in $sinks && $from ni $sources || $to eq "VCC"} continue
        set in [expr {$from in $sources ? $huge : [max_flow $edges $sources $from]}]
        set out [expr {$to in $sinks ? $huge : [max_flow $edges [list $to] VEE]}]
        set most [expr {max($most, min($in, $out))}]
    }
    return $most
}

# Edmonds-Karp over a list of {from to capacity}, from any of the sources to the sink
proc place::max_flow {edges sources sink} {
    set start "<sources>"
    set capacity {}
    set next {}
    foreach edge [concat $edges [lmap source $sources {list $start $source 1e9}]] {
        lassign $edge from to amount
        foreach key [list "$from $to" "$to $from"] {
            if {![dict exists $capacity $key]} { dict set capacity $key 0.0 }
        }
        dict set capacity "$from $to" [expr {[dict get $capacity "$from $to"] + $amount}]
        dict lappend next $from $to
        dict lappend next $to $from
    }
    if {$sink in $sources} {
        return 1e9
    }

    set total 0.0
    while 1 {
        set parent [dict create $start ""]
        set queue [list $start]
        while {[llength $queue] && ![dict exists $parent $sink]} {
            set node [lindex $queue 0]
            set queue [lrange $queue 1 end]
            if {![dict exists $next $node]} continue
            foreach to [lsort -unique [dict get $next $node]] {
                if {[dict exists $parent $to] || [dict get $capacity "$node $to"] <= 1e-12} continue
                dict set parent $to $node
                lappend queue $to
            }
        }
        if {![dict exists $parent $sink]} break
        set amount 1e9
        for {set node $sink} {$node ne $start} {set node [dict get $parent $node]} {
            set amount [expr {min($amount, [dict get $capacity "[dict get $parent $node] $node"])}]
        }
        for {set node $sink} {$node ne $start} {set node [dict get $parent $node]} {
            set from [dict get $parent $node]
            dict set capacity "$from $node" [expr {[dict get $capacity "$from $node"] - $amount}]
            dict set capacity "$node $from" [expr {[dict get $capacity "$node $from"] + $amount}]
        }
        set total [expr {$total + $amount}]
    }
    return $total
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
proc place::check_resistor {name device current pins {note ""}} {
    set model [dict get $device model]
    set width [dict get $device w]
    set share [expr {$note eq "" ? "" : ", $note"}]
    if {$model eq "rppd"} {
        set limit [expr {[rules::get IMRPPD] * $width}]
        if {$limit < $current - 1e-9} {
            error "rppd $name (line [dict get $device line]) is too narrow: w=$width um carries [format %.4f $limit] mA at IMRPPD, it needs [format %.4f $current] mA$share"
        }
    }
    set side [rules::get Cnt_a]
    foreach cont [dict get $pins cont] {
        lassign $cont x1 y1 x2 y2
        set equivalent [expr {int(floor(($x2 - $x1) * ($y2 - $y1) / ($side * $side) + 1e-6))}]
        set limit [expr {$equivalent * [rules::get JMAXCNT]}]
        if {$limit < $current - 1e-9} {
            error "$model $name (line [dict get $device line]) has head contacts for [format %.4f $limit] mA at JMAXCNT, it needs [format %.4f $current] mA$share"
        }
    }
}

proc place::read_pins {path} {
    set pins [dict create metal {} cont {} pin {} cuts {}]
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            bbox - activ - nbl - psd { dict set pins [lindex $words 0] [lrange $words 1 4] }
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

# the part of each device: the instance that it comes from, or "" for the cell's own devices
proc place::part {device} {
    return [expr {[dict exists $device part] ? [dict get $device part] : ""}]
}

# signal nets with terminals in more than one part
proc place::links {netlist} {
    set skip [concat $::template::supplies $::template::bias]
    set seen {}
    dict for {name device} [dict get $netlist devices] {
        foreach net [dict values [terminal_nets $device]] {
            if {$net in $skip} continue
            dict set seen $net [lsort -unique [concat [expr {[dict exists $seen $net] ? [dict get $seen $net] : {}}] \
                [list [part $device]]]]
        }
    }
    set nets [lsort [dict keys [dict filter $seen script {net parts} {expr {[llength $parts] > 1}}]]]
    # in the junction's slots the two wires of a pair are never neighbours: true wires first
    set true [lsearch -all -inline -not -regexp $nets {_N$}]
    return [concat $true [lsearch -all -inline -regexp $nets {_N$}]]
}

# an instance of another cell is a part, placed as that cell alone would be, and the parts follow
# each other from left to right in the order of the schematic; devices outside any instance are
# one more part. Between two parts a junction of one jog slot for each net that joins parts,
# and one more, holds the jogs that join each net's tracks (route::jobs)
proc place::run {netlist pins_of currents strategy {mirrored {}}} {
    set groups {}
    dict for {name device} [dict get $netlist devices] {
        dict lappend groups [part $device] $name
    }
    if {[dict size $groups] == 1} {
        set result [run_part $netlist $pins_of $currents $strategy]
        return [dict replace $result parts [list [list [lindex [dict keys $groups] 0] 0.000 [dict get $result width]]]]
    }
    set site $::template::site
    set junction [expr {ceil(([llength [links $netlist]] + 1) * [route::jog_pitch] / $site - 1e-6) * $site}]
    set placed {}
    set parts {}
    set offset 0.0
    dict for {part names} $groups {
        set mirror [expr {[lindex $mirrored [llength $parts]] eq "1"}]
        if {[llength $parts]} {
            set offset [expr {$offset + $junction}]
        }
        set devices [dict filter [dict get $netlist devices] script {name device} {expr {$name in $names}}]
        set result [run_part [dict replace $netlist devices $devices] $pins_of $currents $strategy $mirror]
        dict for {name at} [dict get $result placed] {
            dict set placed $name [dict replace $at x [format %.3f [expr {[dict get $at x] + $offset}]]]
        }
        set right [expr {$offset + [dict get $result width]}]
        lappend parts [list $part [format %.3f $offset] [format %.3f $right]]
        set offset $right
    }
    return [dict create placed $placed width [format %.3f $offset] frame [dict get $result frame] parts $parts]
}

# a part drawn mirrored is placed as it would be and then turned over left to right as a whole:
# each device's box lands where its mirror image would be, while the device keeps its own
# orientation
proc place::run_part {netlist pins_of currents strategy {mirror 0}} {
    set result [place_part $netlist $pins_of $currents $strategy]
    if {!$mirror} {
        return $result
    }
    set width [dict get $result width]
    set devices [dict get $netlist devices]
    set roles [roles $netlist]
    set members {}
    set placed {}
    dict for {name at} [dict get $result placed] {
        lassign [dict get $pins_of $name bbox] bx1 by1 bx2 by2
        dict set placed $name [dict replace $at x [geometry::snap [expr {$width - [dict get $at x] - $bx1 - $bx2}]]]
        dict lappend members [dict get $roles $name] $name
    }
    # a follower's emitter column passes between two upper devices, whose base landings are on
    # their left: it moves to the middle of the channel nearest its mirror image, unless that
    # brings it closer to another device of its band than their spacing allows
    set feet {}
    dict for {name device} $devices {
        set current [expr {[dict get $device model] eq "npn13G2" ? 0 : [dict get $currents $name 1]}]
        dict set feet $name [footprint $device [dict get $pins_of $name] $current]
    }
    dict for {name at} $placed {
        if {[dict get $at band] ne "top" || [dict get $devices $name model] ne "npn13G2"} continue
        lassign [dict get $feet $name] fx1 fy1 fx2 fy2
        set centre [expr {[dict get $at x] + ($fx1 + $fx2) / 2.0}]
        set target [over_channel $centre [dict get $pins_of $name] $feet $name $members $placed $pins_of]
        set moved $placed
        dict set moved $name x [geometry::snap [expr {$target - ($fx1 + $fx2) / 2.0}]]
        if {[spaced $moved [dict get $members top] $pins_of]} {
            set placed $moved
        }
    }
    return [dict replace $result placed $placed]
}

# whether the devices of one band keep the kit's Activ and NBL spacing between their drawn boxes;
# their straps are the router's to check
proc place::spaced {placed names pins_of} {
    foreach a $names {
        foreach b $names {
            if {$a eq $b} continue
            set a_left [expr {[dict get $placed $a x] + [lindex [dict get $pins_of $a bbox] 0]}]
            set b_left [expr {[dict get $placed $b x] + [lindex [dict get $pins_of $b bbox] 0]}]
            if {$a_left > $b_left || ($a_left == $b_left && $a > $b)} continue
            set a_right [expr {[dict get $placed $a x] + [lindex [dict get $pins_of $a bbox] 2]}]
            if {$b_left < $a_right + [device_gap [dict get $pins_of $a] [dict get $pins_of $b]] - 1e-6} {
                return 0
            }
        }
    }
    return 1
}

proc place::place_part {netlist pins_of currents strategy} {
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
    # the channel strategy starts from the upper pairs, which the other bands line up with
    if {$strategy eq "channel" && [dict exists $members upper]} {
        set widest upper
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
        set needed $inner
        set gaps {}
        lassign [stacks [dict get $members $band] $devices $pins_of $feet $currents $band_height] hosts riders
        foreach name $hosts {
            set pins [dict get $pins_of $name]
            lassign [dict get $feet $name] fx1 fy1 fx2 fy2
            if {[dict exists $riders $name]} {
                lassign [dict get $riders $name] rider shift
                set fx2 [expr {$fx2 + $shift}]
            }
            lassign [dict get $pins bbox] bx1 by1 bx2 by2
            set gap 0.0
            if {$previous ne ""} {
                set gap [device_gap [dict get $pins_of $previous] $pins]
                set cursor [expr {$cursor + $gap}]
            }
            dict set gaps $name $gap
            set needed [expr {$needed + $gap + $fx2 - $fx1}]
            set left $cursor
            switch -- $strategy {
                centred { set target [neighbour_centre $netlist $name $placed $feet] }
                channel {
                    # lower devices under their first upper device, followers over the channel
                    # between two upper devices, which their emitters pass down through
                    switch -- $band {
                        upper { set target "" }
                        lower { set target [neighbour_centre $netlist $name $placed $feet first] }
                        top {
                            set target [neighbour_centre $netlist $name $placed $feet]
                            if {$target ne "" && [dict get $devices $name model] eq "npn13G2"} {
                                set target [over_channel $target $pins $feet $name $members $placed $pins_of]
                            }
                        }
                        default { set target [neighbour_centre $netlist $name $placed $feet] }
                    }
                }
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
            # two p+ implants closer than pSD_b leave a notch that the kit refuses: they touch or keep the space
            if {$previous ne ""} {
                set gap [implant_gap $previous [dict get $placed $previous x] $name [expr {$left - $fx1}] $pins_of]
                if {$gap ne "" && $gap > 1e-6 && $gap < [rules::get pSD_b] - 1e-6} {
                    set left [expr {$left + [rules::get pSD_b] - $gap}]
                }
            }
            set ox [geometry::snap_up [expr {$left - $fx1}]]
            set oy [geometry::snap [expr {$band_y + ($band_height - ($by2 - $by1)) / 2.0 - $by1}]]
            if {[dict exists $riders $name]} {
                set quarter [expr {$band_height / 4.0}]
                set oy [geometry::snap [expr {$oy - $quarter}]]
                dict set placed $rider [dict create band $band x [geometry::snap [expr {$ox + $shift}]] \
                    y [geometry::snap [expr {$oy + 2 * $quarter}]]]
            }
            dict set placed $name [dict create band $band x $ox y $oy]
            set cursor [expr {$ox + $fx2}]
            set previous $name
        }

        # pushed back from the right, in order, into the width of the bands placed so far
        set limit [expr {max($width - $inner, $needed)}]
        if {$strategy eq "channel" && $cursor > $limit + 1e-9} {
            set right $limit
            foreach name [lreverse $hosts] {
                lassign [dict get $feet $name] fx1 fy1 fx2 fy2
                set shift 0.0
                if {[dict exists $riders $name]} {
                    lassign [dict get $riders $name] rider shift
                }
                set ox [expr {min([dict get $placed $name x], [geometry::snap_down [expr {$right - $fx2 - $shift}]])}]
                dict set placed $name x $ox
                if {[dict exists $riders $name]} {
                    dict set placed $rider x [geometry::snap [expr {$ox + $shift}]]
                }
                set right [expr {$ox + $fx1 - [dict get $gaps $name]}]
            }
            set cursor 0.0
            foreach name [dict get $members $band] {
                set cursor [expr {max($cursor, [dict get $placed $name x] + [lindex [dict get $feet $name] 2])}]
            }
        }
        set width [expr {max($width, $cursor + $inner)}]
    }
    set site $::template::site
    set width [format %.3f [expr {ceil($width / $site - 1e-6) * $site}]]
    return [dict create placed $placed width $width frame $frame]
}

# two resistors of one variant that follow each other in a band share its width when both fit in
# half its height: the second sits in the upper half, moved right by its head strap and a space, so
# that every head's column passes the other resistor's heads
proc place::stacks {names devices pins_of feet currents band_height} {
    set space [expr {max([rules::get M1_e], [rules::get Mn_e], [rules::get pSD_b])}]
    set hosts {}
    set riders {}
    set index 0
    while {$index < [llength $names]} {
        set name [lindex $names $index]
        set next [lindex $names [expr {$index + 1}]]
        lappend hosts $name
        incr index
        if {$next eq "" || [dict get $devices $name model] eq "npn13G2"
                || [variant [dict get $devices $name]] ne [variant [dict get $devices $next]]} continue
        lassign [dict get $pins_of $name bbox] bx1 by1 bx2 by2
        if {$band_height / 2.0 - ($by2 - $by1) < $space} continue
        set current [expr {max([dict get $currents $name 1], [dict get $currents $next 1])}]
        set across [expr {max([route::strap_height], [route::width metal2 $current])}]
        dict set riders $name [list $next [geometry::snap_up [expr {$across + $space}]]]
        incr index
    }
    return [list $hosts $riders]
}

# the footprint centre that puts a follower's emitter over the channel between two upper devices
# nearest to its target; channels lie between one device's metal and the next one's base landing
proc place::over_channel {target pins feet name members placed pins_of} {
    set space [rules::get Mn_e]
    set landing [expr {[geometry::via_side via1] + 2 * [geometry::enclosure via1]}]
    set spans {}
    if {![dict exists $members upper]} {
        return $target
    }
    foreach other [dict get $members upper] {
        if {![dict exists $placed $other]} continue
        set x [dict get $placed $other x]
        set boxes [dict get $pins_of $other pin]
        if {![dict exists $boxes E]} continue
        set low [expr {min([lindex [dict get $boxes E] 1], [lindex [dict get $boxes C] 1]) - $space - $landing}]
        set high [tcl::mathfunc::max {*}[lmap metal [dict get $pins_of $other metal] {lindex $metal 3}]]
        lappend spans [list [expr {$x + $low}] [expr {$x + $high}]]
    }
    set spans [lsort -real -index 0 $spans]
    set best ""
    foreach left [lrange $spans 0 end-1] right [lrange $spans 1 end] {
        set middle [expr {([lindex $left 1] + [lindex $right 0]) / 2.0}]
        if {[lindex $right 0] <= [lindex $left 1]} continue
        if {$best eq "" || abs($middle - $target) < abs($best - $target) - 1e-9} {
            set best $middle
        }
    }
    if {$best eq ""} {
        return $target
    }
    lassign [dict get $pins pin E] layer ex1 ey1 ex2 ey2
    lassign [dict get $feet $name] fx1 fy1 fx2 fy2
    return [expr {$best - ($ex1 + $ex2) / 2.0 + ($fx1 + $fx2) / 2.0}]
}

# a pair's common emitter does not pull its halves together
proc place::neighbour_centre {netlist name placed feet {which mean}} {
    set devices [dict get $netlist devices]
    set skip [concat $::template::supplies $::template::bias]
    set own [terminal_nets [dict get $devices $name]]
    set mine [lsearch -all -inline -not -regexp [dict values $own] "^([join $skip |])\$"]
    set centres {}
    dict for {other at} $placed {
        set nets [terminal_nets [dict get $devices $other]]
        set theirs [dict values $nets]
        if {[dict exists $own E] && [dict exists $nets E] && [dict get $own E] eq [dict get $nets E]} {
            set theirs [lsearch -all -inline -not -exact $theirs [dict get $nets E]]
        }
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
    if {$which eq "first"} {
        return [lindex $centres 0]
    }
    return [expr {[tcl::mathop::+ {*}$centres] / [llength $centres]}]
}

# room between two device boxes for the kit's Activ and NBL spacing
# the space between the p+ implants of two devices of a band, the first left of the second, or ""
# where either has none
proc place::implant_gap {left left_x right right_x pins_of} {
    if {![dict exists $pins_of $left psd] || ![dict exists $pins_of $right psd]} {
        return ""
    }
    return [expr {($right_x + [lindex [dict get $pins_of $right psd] 0]) - ($left_x + [lindex [dict get $pins_of $left psd] 2])}]
}

# devices of a band whose p+ implants neither touch nor keep pSD_b apart, corners measured across
proc place::implant_faults {placed pins_of} {
    set boxes {}
    dict for {name at} $placed {
        if {![dict exists $pins_of $name psd]} continue
        lassign [dict get $pins_of $name psd] x1 y1 x2 y2
        set x [dict get $at x]
        set y [expr {[dict exists $at y] ? [dict get $at y] : 0.0}]
        dict lappend boxes [dict get $at band] [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}] $name]
    }
    set faults {}
    dict for {band list} $boxes {
        set list [lsort -real -index 0 $list]
        for {set i 0} {$i < [llength $list]} {incr i} {
            lassign [lindex $list $i] ax1 ay1 ax2 ay2 a
            for {set j [expr {$i + 1}]} {$j < [llength $list]} {incr j} {
                lassign [lindex $list $j] bx1 by1 bx2 by2 b
                set dx [expr {max(0.0, $bx1 - $ax2, $ax1 - $bx2)}]
                set dy [expr {max(0.0, $by1 - $ay2, $ay1 - $by2)}]
                set gap [expr {hypot($dx, $dy)}]
                if {$gap > 1e-6 && $gap < [rules::get pSD_b] - 1e-6} {
                    lappend faults "the p+ implants of $a and $b are [format %.3f $gap] um apart, under pSD_b"
                }
            }
        }
    }
    return $faults
}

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
