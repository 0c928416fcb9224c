# openroad -exit -no_init block/flow.tcl, from the project's root; writes only under build/block

set root [pwd]
set out [file join $root build block]
file mkdir $out
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set cells {cml_buf_1 cml_buf_2 cml_buf_4 cml_bias_1 cml_latch_1 cml_ef_1 cml_div2_1 cml_fill_1 cml_fill_2 cml_fill_4}
set landings [file join $out landings.csv]

# supply grid: via stack pitch along the rows, Metal5 rail over a shared cell rail, TopMetal1 straps
set stack_pitch 7.2
set metal5_width 5.04
set strap_width 3.2
set strap_pitch 12.0
set strap_offset 4.0

source [file join $root synth rules.tcl]
source [file join $root synth template.tcl]
source [file join $root block checks.tcl]
rules::load

read_lef $kit
read_lef [file join $root build lef escml_site.lef]
foreach cell $cells {
    read_lef [file join $root build lef $cell.lef]
}
read_verilog [file join $root block cml_demo.v]
link_design cml_demo

# one row for each VB net, in the order of their names, as wide as the fullest row allows
set block [ord::get_db_block]
set tech [ord::get_db_tech]
set units [$block getDbUnitsPerMicron]
set site_width $template::site
set row_height $template::height
set vb_of {}
set widths {}
foreach inst [$block getInsts] {
    set iterm [$inst findITerm VB]
    if {$iterm eq "NULL" || [$iterm getNet] eq "NULL"} {
        error "[$inst getName] has no VB net"
    }
    set net [[$iterm getNet] getName]
    dict set vb_of [$inst getName] $net
    set width [expr {[[$inst getMaster] getWidth] / double($units)}]
    set before [expr {[dict exists $widths $net] ? [dict get $widths $net] : 0.0}]
    dict set widths $net [expr {$before + $width}]
}
set vb_nets [lsort -dictionary [dict keys $widths]]
set fullest [tcl::mathfunc::max {*}[dict values $widths]]
set utilisation 0.8
# whole stack pitches, so that every row ends half a pitch past its last stack as it begins half a
# pitch before its first, and no stack overhangs the core
if {abs($stack_pitch / $site_width - round($stack_pitch / $site_width)) > 1e-6} {
    error "the stack pitch of $stack_pitch um is not a whole number of sites"
}
set core_width [expr {ceil($fullest / $utilisation / $stack_pitch) * $stack_pitch}]
set core_height [expr {[llength $vb_nets] * $row_height}]
set margin 12.0
set rail_box [[[[ord::get_db] findMaster cml_fill_1] findMTerm VEE] getBBox]
set rail [expr {[$rail_box dy] / double($units)}]

# the die, with room around the core for the pins, and the rows, alternately flipped so that neighbouring rows share a rail
$block setDieArea [odb::new_Rect 0 0 [expr {round(($core_width + 2 * $margin) * $units)}] \
    [expr {round(($core_height + 2 * $margin) * $units)}]]
set site NULL
foreach lib [[ord::get_db] getLibs] {
    if {[$lib findSite escml_site] ne "NULL"} {
        set site [$lib findSite escml_site]
    }
}
set sites [expr {round($core_width / $site_width)}]
for {set index 0} {$index < [llength $vb_nets]} {incr index} {
    set y [expr {round(($margin + $index * $row_height) * $units)}]
    odb::dbRow_create $block ROW_$index $site [expr {round($margin * $units)}] $y \
        [expr {$index % 2 ? "MX" : "R0"}] HORIZONTAL $sites [expr {round($site_width * $units)}]
}
$block setCoreArea [odb::new_Rect [expr {round($margin * $units)}] [expr {round($margin * $units)}] \
    [expr {round(($margin + $core_width) * $units)}] [expr {round(($margin + $core_height) * $units)}]]

make_tracks Metal1 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28

place_pins -hor_layers Metal5 -ver_layers Metal4

# the placer spreads the cells, then each goes to the row of its VB net
set rows [lsort -command {apply {{a b} {expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} [$block getRows]]
if {[llength $rows] != [llength $vb_nets]} {
    error "the floorplan has [llength $rows] rows for [llength $vb_nets] VB nets"
}
global_placement -density 0.9

# in its row each cell keeps the placer's order, pushed right past the one before it and then
# back left from the row's end where the row overflows
set site_dbu [expr {round($site_width * $units)}]
foreach row $rows net $vb_nets {
    lassign [$row getOrigin] row_x row_y
    set row_end [expr {$row_x + [$row getSiteCount] * $site_dbu}]
    set members {}
    foreach inst [$block getInsts] {
        if {[dict get $vb_of [$inst getName]] eq $net} {
            lappend members [list $inst [lindex [$inst getLocation] 0]]
        }
    }
    set members [lsort -integer -index 1 $members]
    set cursor $row_x
    set spots {}
    foreach member $members {
        lassign $member inst x
        set x [expr {max($cursor, $row_x + round(double($x - $row_x) / $site_dbu) * $site_dbu)}]
        lappend spots $x
        set cursor [expr {$x + [[$inst getMaster] getWidth]}]
    }
    set limit $row_end
    for {set index [expr {[llength $members] - 1}]} {$index >= 0} {incr index -1} {
        set inst [lindex $members $index 0]
        set x [expr {min([lindex $spots $index], $limit - [[$inst getMaster] getWidth])}]
        if {$x < $row_x} {
            error "row [$row getName] is too short for the cells on $net"
        }
        $inst setOrient [$row getOrient]
        $inst setLocation $x $row_y
        $inst setPlacementStatus PLACED
        set limit $x
    }
}
detailed_placement
check_placement -verbose
filler_placement $block::fillers

# fillers join their row's VB; VB is never routed, so each row's VB is its abutted bias tracks
foreach row $rows net $vb_nets {
    set vb [$block findNet $net]
    set row_y [lindex [$row getOrigin] 1]
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getName] ni $block::fillers || [lindex [$inst getLocation] 1] != $row_y} continue
        [$inst findITerm VB] connect $vb
    }
    $vb setSpecial
}

# supplies: a Metal5 rail over each cell rail, fed by TopMetal1 straps
add_global_connection -net VCC -pin_pattern {^VCC$} -power
add_global_connection -net VEE -pin_pattern {^VEE$} -ground
global_connect
set_voltage_domain -power VCC -ground VEE
define_pdn_grid -name rows -pins TopMetal1
add_pdn_stripe -grid rows -layer Metal5 -width $metal5_width -followpins
add_pdn_stripe -grid rows -layer TopMetal1 -width $strap_width -pitch $strap_pitch -offset $strap_offset \
    -spacing [expr {$strap_pitch / 2.0 - $strap_width}]
add_pdn_connect -grid rows -layers {Metal5 TopMetal1}
pdngen

# via stacks from each cell rail to the Metal5 rail at a fixed pitch along the row, each with cuts
# for the most that the spans beside it may carry: two spans of each cell rail that it serves
proc via_array {block name rule cut bottom top rows columns} {
    set tech [ord::get_db_tech]
    set size [expr {round([rules::get Vn_a] * 1000)}]
    set space [expr {round([rules::get Vn_b1] * 1000)}]
    set enclosure [expr {round([rules::get Vn_c1] * 1000)}]
    set via [odb::dbVia_create $block $name]
    set params [$via getViaParams]
    $params setCutLayer $cut
    $params setBottomLayer $bottom
    $params setTopLayer $top
    $params setXCutSize $size
    $params setYCutSize $size
    $params setXCutSpacing $space
    $params setYCutSpacing $space
    foreach side {XBottom YBottom XTop YTop} {
        $params set${side}Enclosure $enclosure
    }
    $params setNumCutRows $rows
    $params setNumCutCols $columns
    $via setViaGenerateRule [$tech findViaGenerateRule $rule]
    $via setViaParams $params
    return $via
}

set via3_of {}
set via4_of {}
set core [$block getCoreArea]
set core_left [expr {[$core xMin] / double($units)}]
set core_right [expr {[$core xMax] / double($units)}]
set rail_ys {}
for {set index 0} {$index <= [llength $rows]} {incr index} {
    lappend rail_ys [expr {$margin + $index * $row_height}]
}
set size [rules::get Vn_a]
set space [rules::get Vn_b1]
set enclosure [rules::get Vn_c1]
set m3 [$tech findLayer Metal3]
set m4 [$tech findLayer Metal4]
set m5 [$tech findLayer Metal5]
set v3 [$tech findLayer Via3]
set v4 [$tech findLayer Via4]
foreach net {VCC VEE} {
    dict set swires $net [odb::dbSWire_create [$block findNet $net] ROUTED]
}
set index 0
foreach y $rail_ys {
    # the bottom row is not flipped, so rails alternate VEE, VCC from the bottom
    set net [expr {$index % 2 ? "VCC" : "VEE"}]
    set outer [expr {$index == 0 || $index == [llength $rows]}]
    set bottom [expr {$index == 0 ? $y : $y - $rail}]
    set top [expr {$index == [llength $rows] ? $y : $y + $rail}]
    set height [expr {$top - $bottom}]
    set serves [expr {$outer ? 2 : 4}]
    set cuts [expr {int(ceil($serves * $template::rail_ma / [rules::get jdc_Via3] - 1e-9))}]
    set via_rows [expr {int(floor(($height - 2 * $enclosure + $space) / ($size + $space)))}]
    set via_columns [expr {int(ceil(double($cuts) / $via_rows))}]
    set key ${via_rows}x$via_columns
    if {![dict exists $via3_of $key]} {
        dict set via3_of $key [via_array $block stack3_$key via3Array $v3 $m3 $m4 $via_rows $via_columns]
        dict set via4_of $key [via_array $block stack4_$key via4Array $v4 $m4 $m5 $via_rows $via_columns]
    }
    set middle [expr {round(($bottom + $top) / 2.0 * $units)}]
    for {set x [expr {$core_left + $stack_pitch / 2.0}]} {$x < $core_right} {set x [expr {$x + $stack_pitch}]} {
        set centre [expr {round($x * $units)}]
        odb::dbSBox_create [dict get $swires $net] [dict get $via3_of $key] $centre $middle STRIPE
        odb::dbSBox_create [dict get $swires $net] [dict get $via4_of $key] $centre $middle STRIPE
    }
    incr index
}

# the placement as the checks read it: rows, cells with their VB nets, and the via stacks on each
# row's rails
set orient_names {R0 N MX FS MY FN R180 S}
set handle [open [file join $out placement.txt] w]
foreach row $rows {
    lassign [$row getOrigin] x y
    set right [expr {$x + [$row getSiteCount] * $site_dbu}]
    puts $handle [format "row %s %.3f %.3f" [$row getName] [expr {$x / double($units)}] [expr {$right / double($units)}]]
}
foreach inst [$block getInsts] {
    set y [lindex [$inst getLocation] 1]
    set row_name ""
    foreach row $rows {
        if {[lindex [$row getOrigin] 1] == $y} {
            set row_name [$row getName]
        }
    }
    set iterm [$inst findITerm VB]
    set vb [expr {$iterm eq "NULL" || [$iterm getNet] eq "NULL" ? "-" : [[$iterm getNet] getName]}]
    puts $handle [format "inst %s %s %s %.3f %.3f %s %s" [$inst getName] [[$inst getMaster] getName] $row_name \
        [expr {[lindex [$inst getLocation] 0] / double($units)}] [expr {[[$inst getMaster] getWidth] / double($units)}] \
        [dict get $orient_names [$inst getOrient]] $vb]
}
foreach net {VCC VEE} {
    foreach swire [[$block findNet $net] getSWires] {
        foreach box [$swire getWires] {
            if {![$box isVia] || [$box getTechVia] ne "NULL" || [[[$box getBlockVia] getBottomLayer] getName] ne "Metal3"} continue
            set low [$box yMin]
            set high [$box yMax]
            foreach row $rows {
                set bottom [lindex [$row getOrigin] 1]
                set top [expr {$bottom + round($row_height * $units)}]
                if {$low < $top && $high > $bottom} {
                    puts $handle [format "stack %s %s %.3f %.3f" [$row getName] $net \
                        [expr {[$box xMin] / double($units)}] [expr {[$box xMax] / double($units)}]]
                }
            }
        }
    }
}
close $handle

# one VB driver in each row, and no cell rail span between stacks over the template's rating
foreach line [block::check_vb [file join $out placement.txt] $block::drivers] {
    puts "vb: $line"
}
set spans [block::spans [file join $out placement.txt] $landings $block::fillers]
foreach line [block::check_spans $spans $template::rail_ma] {
    puts "rails: $line"
}
# each row cell alone at every offset of the stack pitch, so that no placement can put two of its
# landings that conduct together in one span
set sweep_widths {}
set stack_width Inf
set placement [block::read_placement [file join $out placement.txt]]
dict for {name instance} [dict get $placement instances] {
    if {[dict get $instance master] ni $block::fillers} {
        dict set sweep_widths [dict get $instance master] [dict get $instance width]
    }
}
foreach stack [dict get $placement stacks] {
    set stack_width [expr {min($stack_width, [dict get $stack x2] - [dict get $stack x1])}]
}
foreach line [block::sweep $landings $sweep_widths $stack_pitch $stack_width $site_width $template::rail_ma] {
    puts "sweep: $line"
}
set handle [open [file join $out spans.txt] w]
foreach span $spans {
    puts $handle [format "%s %s %.3f %.3f %.4f" {*}$span]
}
close $handle

set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -output_drc [file join $out route_drc.rpt] -verbose 1
if {[file size [file join $out route_drc.rpt]] > 0} {
    error "the detailed router left rule violations, listed in [file join $out route_drc.rpt]"
}
write_db [file join $out cml_demo.odb]
write_def [file join $out cml_demo.def]

# the routed wires' parasitics, and the divider's stated wire load against its largest Q to CK
# net, with the coupling to the complement counted twice. OpenRCX grounds every coupling below
# 0.1 fF unless told otherwise, and a threshold of 0 keeps them all. On the signal layers the
# installed rules give a coupling only between wires at minimum spacing, and put a farther
# neighbour's share into the ground capacitance
define_process_corner -ext_model_index 0 typical
extract_parasitics -ext_model_file [file join $::env(FLOW_HOME) platforms ihp-sg13g2 IHP_rcx_patterns.rules] \
    -coupling_threshold 0
write_spef [file join $out cml_demo.spef]
source [file join $root char divider.tcl]
set couplings [block::divider_couplings [file join $out cml_demo.spef]]
set handle [open [file join $out loads.txt] w]
puts $handle "# Q to CK nets of cml_demo from build/block/cml_demo.spef, written by block/flow.tcl (make block)"
puts $handle "# net complement cg_ff cc_ff cg_2cc_ff"
foreach item $couplings {
    lassign $item net ground coupling complement
    set load [expr {$ground + 2 * $coupling}]
    puts $handle [format "%s %s %.3f %.3f %.3f" $net $complement $ground $coupling $load]
    puts [format "load: %s Cg %.3f fF, Cc %.3f fF to %s, Cg + 2 Cc %.3f fF" $net $ground $coupling $complement $load]
}
close $handle
puts "load: [block::check_load [block::divider_loads [file join $out cml_demo.spef]] $divider::wire_ff]"
