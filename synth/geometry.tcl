namespace eval geometry {
    variable shapes {}
    variable fixed {}
}

proc geometry::reset {} {
    variable shapes
    variable fixed
    set shapes {}
    set fixed {}
}

# metal drawn by a device, which is checked against but not painted
proc geometry::obstacle {layer net x1 y1 x2 y2} {
    variable fixed
    lappend fixed [list $layer $net $x1 $y1 $x2 $y2]
}

proc geometry::snap_up {value} {
    set grid $::template::grid
    return [format %.3f [expr {ceil($value / $grid - 1e-6) * $grid}]]
}

proc geometry::snap_down {value} {
    set grid $::template::grid
    return [format %.3f [expr {floor($value / $grid + 1e-6) * $grid}]]
}

proc geometry::snap {value} {
    set grid $::template::grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc geometry::add {layer net x1 y1 x2 y2} {
    variable shapes
    lappend shapes [list $layer $net [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
}

proc geometry::gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, max($bx1 - $ax2, $ax1 - $bx2))}]
    set dy [expr {max(0.0, max($by1 - $ay2, $ay1 - $by2))}]
    return [expr {hypot($dx, $dy)}]
}

proc geometry::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

proc geometry::space {layer} {
    switch -- $layer {
        metal1 { return [rules::get M1_e] }
        metal2 - metal3 { return [rules::get Mn_e] }
        default { error "no spacing rule is used for $layer" }
    }
}

# layers that a shape of this layer must keep its space from
proc geometry::planes {layer} {
    switch -- $layer {
        metal1 { return {metal1 via1} }
        metal2 { return {metal2 via1 via2} }
        metal3 { return {metal3 via2} }
        default { return $layer }
    }
}

# the first shape of another net too close to this rectangle, or ""
proc geometry::clash {layer net rect} {
    variable shapes
    variable fixed
    set space [space $layer]
    set near [planes $layer]
    foreach shape [concat $fixed $shapes] {
        lassign $shape other_layer other_net
        if {$other_layer ni $near} continue
        set gap [gap $rect [lrange $shape 2 5]]
        if {$other_net ne $net && $gap < $space - 1e-6} {
            return $shape
        }
        # shapes of one net touch or keep their space, so that they leave no notch
        if {$other_net eq $net && $other_layer eq $layer && $layer ne "metal1" && $gap > 1e-6 && $gap < $space - 1e-6} {
            return $shape
        }
    }
    return ""
}

# cuts of one via layer that fit in a rectangle, with the larger array spacing once there are more than two rows
proc geometry::cuts {via width height} {
    if {$via eq "via1"} {
        set size [rules::get V1_a]
        set space [rules::get V1_b]
        set wide [rules::get V1_b1]
    } else {
        set size [rules::get Vn_a]
        set space [rules::get Vn_b]
        set wide [rules::get Vn_b1]
    }
    set border [expr {2 * $::template::grid}]
    set count {}
    foreach length [list $width $height] {
        lappend count [expr {max(0, int(floor(($length - $size - $border + 1e-6) / ($size + $space))) + 1)}]
    }
    lassign $count columns rows
    if {$columns > 2 && $rows > 2} {
        set count {}
        foreach length [list $width $height] {
            lappend count [expr {max(0, int(floor(($length - $size - $border + 1e-6) / ($size + $wide))) + 1)}]
        }
        lassign $count columns rows
    }
    return [expr {$columns * $rows}]
}

# smallest side of a via area that holds one cut
proc geometry::via_side {via} {
    set size [rules::get [expr {$via eq "via1" ? "V1_a" : "Vn_a"}]]
    return [snap_up [expr {$size + 2 * $::template::grid}]]
}

proc geometry::enclosure {via} {
    return [rules::get [expr {$via eq "via1" ? "V1_c1" : "Vn_c1"}]]
}
