namespace eval template {
    # row template, fixed in the template document
    variable height 41.58
    variable site 0.48
    variable grid 0.005
    variable site_name escml_site

    # worst-case figures from the stack and bias benches (mA, V)
    variable emitter_ma 1.8
    variable unit_nx 2
    variable rail_ma 3.0
    variable bias_ma 1.7
    variable vcc_max 3.15
    variable vb_max 1.4

    # the gap between a pair's track and the shield beside it, in Metal3 spaces
    variable shield_spaces 2

    variable bands {source lower upper top}
    variable supplies {VCC VEE}
    variable bias VB
}

proc template::check {} {
    variable height
    variable site
    variable grid
    if {abs([rules::get grid] - $grid) > 1e-9} {
        error "template grid $grid differs from the kit's grid [rules::get grid]"
    }
    set tracks [expr {$height / [rules::get pitch_Metal1]}]
    if {abs($tracks - round($tracks)) > 1e-6} {
        error "template height $height is not a whole number of Metal1 tracks ([rules::get pitch_Metal1])"
    }
    if {abs($site - [rules::get pitch_Metal2]) > 1e-9} {
        error "template site width $site is not the Metal2 pitch [rules::get pitch_Metal2]"
    }
}
