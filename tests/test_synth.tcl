package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set work [file join $root build tests synth_[pid]]
file delete -force $work
file mkdir $work

source [file join $here synth_run.tcl]

proc report_value {name key} {
    foreach line [split [read_bytes [build_file $name synth cml_buf_1.txt]] \n] {
        if {[string match "$key *" $line]} { return [lrange $line [llength $key] end] }
    }
    error "no $key in the report of $name"
}

set schematic [file join $root cells cml_buf_1.spice]

# netlist faults

test synth-1.1 {a netlist cut off in a line names the line and leaves nothing} -setup {
    plant_outputs garbled
} -body {
    lassign [synth garbled [file join $cases synth_garbled.spice]] status message
    list $status $message [left_outputs garbled]
} -match glob -result {1 {synth: cml_buf_1: synth_garbled.spice line 9: *} {}}

test synth-1.2 {an unknown device names the line and leaves nothing} -setup {
    plant_outputs unknown
} -body {
    lassign [synth unknown [file join $cases synth_unknown_device.spice]] status message
    list $status $message [left_outputs unknown]
} -match glob -result {1 {synth: cml_buf_1: synth_unknown_device.spice line 7: unknown device sg13_lv_nmos in XM2} {}}

test synth-1.3 {Nx=11 names the line and leaves nothing} -setup {
    plant_outputs nx11
} -body {
    lassign [synth nx11 [file join $cases synth_nx11.spice]] status message
    list $status $message [left_outputs nx11]
} -match glob -result {1 {synth: cml_buf_1: synth_nx11.spice line 8: XQD: Nx=11 is outside 1 to 10} {}}

test synth-1.4 {a missing schematic fails} -body {
    lassign [synth absent [file join $cases synth_absent.spice]] status message
    list $status $message [left_outputs absent]
} -match glob -result {1 {synth: cml_buf_1: cannot read the schematic *synth_absent.spice} {}}

# load width against its current: 2 x 1.8 mA = 3.6 mA, IMRPPD 1.2 mA/um needs 3.0 um

test synth-2.1 {a load one grid step too narrow stops and names it} -setup {
    plant_outputs narrow
} -body {
    lassign [synth narrow [file join $cases synth_load_narrow.spice]] status message
    list $status $message [left_outputs narrow]
} -match glob -result {1 {synth: cml_buf_1: rppd XRL2 (line 5) is too narrow: w=2.995 um carries 3.5940 mA at IMRPPD, it needs 3.6000 mA} {}}

test synth-2.2 {a load just wide enough is drawn} -body {
    lassign [synth enough [file join $cases synth_load_enough.spice]] status message
    list $status $message [file exists [build_file enough gds cml_buf_1.gds]]
} -match glob -result {0 {synth: cml_buf_1 * x 41.58 um, 7 devices, *} 1}

test synth-2.3 {hand calculation: a divider's current is 1.4 V over its least resistance, a load's is its collector's} -body {
    foreach part {rules template netlist geometry place} { source [file join $root synth $part.tcl] }
    rules::load
    set bias [place::currents [netlist::read [file join $root cells cml_bias_1.spice] cml_bias_1]]
    set buffer [place::currents [netlist::read $schematic cml_buf_1]]
    # 1.4 V / (235 ohm/sq x (1.64 + 6.6) um / 1 um) = 0.7230 mA
    list [format %.4f [dict get $bias XRA 1]] [format %.4f [dict get $bias XRB 2]] [format %.2f [dict get $buffer XRL1 1]]
} -result {0.7230 0.7230 3.60}

test synth-2.4 {hand calculation: a latch load under two pairs on one tail carries the tail's 3.60 mA, not their 7.20 mA sum} -body {
    set latch [place::currents [netlist::read [file join $root cells cml_latch_1.spice] cml_latch_1]]
    # one unit tail Nx=2 x 1.8 mA; a pull-down is fed by its Nx=2 follower (3.6 mA), so Ohm's law
    # binds: 3.15 V / (235 ohm/sq x 11.32 um / 1.9 um) = 2.2498 mA
    list [format %.2f [dict get $latch XRL1 1]] [format %.2f [dict get $latch XRE 2]] [format %.4f [dict get $latch XR4A 1]]
} -result {3.60 3.60 2.2498}

# a toy network: 5 mA and 2 mA paths into node a, 3 mA from a to the sink
test synth-2.5 {max flow by hand: min(5 + 2, 3) and min(5, 2 + 9)} -body {
    set edges {{s1 a 5} {s2 a 2} {a t 3}}
    set other {{s1 a 5} {a b 2} {a c 9} {b t 9} {c t 9}}
    list [place::max_flow $edges {s1 s2} t] [place::max_flow $other {s1} t]
} -result {3.0 5.0}

test synth-2.6 {a pull-down's bound is its follower's, 1.8 mA or 3.6 mA, with its ends in either order} -body {
    # ef pull-down fed by a 1.8 mA follower on one end and VEE on the other
    set text ".subckt cell A A_N Y Y_N VCC VEE\nXQ1 VCC A Y VEE npn13G2 Nx=1\nXQ2 VCC A_N Y_N VEE npn13G2 Nx=2\n"
    set forward [file join $work order_forward.spice]
    set backward [file join $work order_backward.spice]
    set handle [open $forward w]
    puts $handle "${text}XR1 Y VEE VEE rppd w=3e-6 l=9e-6 b=0\nXR2 Y_N VEE VEE rppd w=3e-6 l=9e-6 b=0\n.ends cell"
    close $handle
    set handle [open $backward w]
    puts $handle "${text}XR1 VEE Y VEE rppd w=3e-6 l=9e-6 b=0\nXR2 VEE Y_N VEE rppd w=3e-6 l=9e-6 b=0\n.ends cell"
    close $handle
    set result {}
    foreach path [list $forward $backward] {
        set currents [place::currents [netlist::read $path cell]]
        lappend result [format %.2f [dict get $currents XR1 1]] [format %.2f [dict get $currents XR2 1]]
    }
    set result
} -result {1.80 3.60 1.80 3.60}

test synth-2.7 {a resistor from VB to VEE in a logic cell carries its Ohm bound, fed by the bias cell} -body {
    set path [file join $work vb_resistor.spice]
    set handle [open $path w]
    puts $handle ".subckt cell A A_N Y Y_N VB VCC VEE\nXRL1 VCC Y_N VEE rppd w=3e-6 l=0.89e-6 b=0\nXRL2 VCC Y VEE rppd w=3e-6 l=0.89e-6 b=0"
    puts $handle "XQ1 Y_N A COM VEE npn13G2 Nx=2\nXQ2 Y A_N COM VEE npn13G2 Nx=2\nXQT COM VB VEE VEE npn13G2 Nx=2"
    puts $handle "XRX VB VEE VEE rppd w=0.52e-6 l=2e-6 b=0\n.ends cell"
    close $handle
    # 1.4 V / (235 ohm/sq x 2 um / 0.52 um) = 1.5489 mA
    format %.4f [dict get [place::currents [netlist::read $path cell]] XRX 1]
} -result {1.5489}

# Loads in parallel share their net's current by conductance. Two slices of cml_buf_1 joined at
# their outputs put two Nx=2 collectors on Y, 2 x 3.6 mA = 7.2 mA, fed through two loads between
# VCC and Y. Equal loads take 3.6 mA each, which w = 3 um carries exactly at 1.2 mA/um (IMRPPD);
# at w = 2.99 um a load carries 3.588 mA. With loads of 6 um and 3 um (the same length) the wider
# takes two thirds, 4.8 mA, and the narrower 2.4 mA.

proc share_currents {case} {
    set currents [place::currents [netlist::read [file join $::cases $case.spice] cml_buf_1]]
    lmap name {XRL2A XRL2B XRL1A XRL1B} {format %.4f [dict get $currents $name 1]}
}

test synth-2.8 {equal loads in parallel exactly as wide as their share draw} -body {
    lassign [synth share_inside [file join $cases share_inside.spice]] status message
    list $status $message [share_currents share_inside]
} -match glob -result {0 {synth: cml_buf_1 * x 41.58 um, 14 devices, *} {3.6000 3.6000 3.6000 3.6000}}

test synth-2.9 {equal loads in parallel 10 nm narrower than their share stop, naming the load and its share} -body {
    synth share_past [file join $cases share_past.spice]
} -result {1 {synth: cml_buf_1: rppd XRL2A (line 5) is too narrow: w=2.99 um carries 3.5880 mA at IMRPPD, it needs 3.6000 mA, its share by conductance of the 7.2000 mA that 2 resistors in parallel between VCC and Y carry (XRL2A, XRL2B)}}

test synth-2.10 {unequal loads in parallel share by conductance, in either order} -body {
    list [share_currents share_unequal] [share_currents share_unequal_swapped]
} -result {{4.8000 2.4000 3.6000 3.6000} {2.4000 4.8000 3.6000 3.6000}}

test synth-2.11 {a load with a garbled width stops with the line} -body {
    synth share_garbled [file join $cases share_garbled.spice]
} -result {1 {synth: cml_buf_1: share_garbled.spice line 5: cannot read w=3e-6x}}

# p+ implants of two devices in a band: touching or at least pSD_b apart, never between
test synth-2.12 {neighbours whose p+ implants are closer than pSD_b are named, in either order of placement} -body {
    set pins_of {QA {psd {-3.35 -3.33 5.2 3.78}} QB {psd {-3.35 -3.33 5.2 3.78}} QC {psd {-3.35 -3.33 5.2 3.78}}}
    set result {}
    # QA to QB: 0.205 um apart; QB to QC: touching, then 0.310 um apart
    foreach qc {17.1 17.41} {
        set placed [dict create QA {band upper x 0.0} QB {band upper x 8.755} QC [list band upper x [expr {8.755 + 8.55 + $qc - 17.1}]]]
        lappend result [place::implant_faults $placed $pins_of]
        set placed [dict create QC [dict get $placed QC] QB {band upper x 8.755} QA {band upper x 0.0}]
        lappend result [place::implant_faults $placed $pins_of]
    }
    set result
} -result [lrepeat 4 {{the p+ implants of QA and QB are 0.205 um apart, under pSD_b}}]

# roles from the netlist

proc read_table {path} {
    set rows {}
    foreach line [split [read_bytes $path] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign $line cell device band kind
        dict set rows $cell $device [list $band $kind]
    }
    return $rows
}

test synth-5.1 {band and kind of every device of the four cells agree with the table read off the schematics} -body {
    set table [read_table [file join $cases roles.txt]]
    set differences {}
    dict for {cell rows} $table {
        set netlist [netlist::read [file join $root cells $cell.spice] $cell]
        set roles [place::roles $netlist]
        set kinds [place::kinds $netlist $roles]
        if {[lsort [dict keys $roles]] ne [lsort [dict keys $rows]]} {
            lappend differences "$cell: devices [lsort [dict keys $roles]]"
        }
        dict for {device row} $rows {
            set found [list [dict get $roles $device] [dict get $kinds $device]]
            if {$found ne $row} { lappend differences "$cell $device: $found, table $row" }
        }
    }
    set differences
} -result {}

test synth-5.2 {a latch with no follower on one clock wire stops and names the net} -body {
    lassign [synth no_follower [file join $cases synth_latch_no_follower.spice] ESCML_CELL=cml_latch_1] status message
    list $status $message
} -match glob -result {1 {synth: cml_latch_1: net CK_N drives the lower pair device XQ3B (line 17) with no follower*}}

# two pull-downs of cml_ef_1 share one slot of the source band: the second is a quarter band
# height above the centre line and the first a quarter below, (39.04 - 0.825) / 8 = 4.777 um apart
# on the grid, and it is moved right by its head strap, 2.2498 mA / 2 mA/um = 1.125 um, and the
# pSD space of 0.31 um, the largest of M1_e, Mn_e and pSD_b

test synth-6.1 {stacked pull-downs: 1.435 um right and 4.775 um up} -body {
    lassign [synth stacked [file join $root cells cml_ef_1.spice] ESCML_CELL=cml_ef_1] status message
    set lines [split [read_bytes [build_file stacked synth cml_ef_1.txt]] \n]
    set at {}
    foreach name {XR1 XR2} {
        dict set at $name [lrange [lsearch -inline $lines "device $name *"] 4 5]
    }
    lassign [dict get $at XR1] x1 y1
    lassign [dict get $at XR2] x2 y2
    list $status [format %.3f [expr {$x2 - $x1}]] [format %.3f [expr {$y2 - $y1}]]
} -result {0 1.435 4.775}

# same input, same bytes

test synth-3.1 {two runs give byte-identical GDS, LEF and report} -body {
    lassign [synth first $schematic] status_a
    lassign [synth second $schematic] status_b
    set same {}
    foreach part {{gds cml_buf_1.gds} {lef cml_buf_1.lef} {lef escml_site.lef} {synth cml_buf_1.txt}} {
        lappend same [expr {[read_bytes [build_file first {*}$part]] eq [read_bytes [build_file second {*}$part]]}]
    }
    list $status_a $status_b $same
} -result {0 0 {1 1 1 1}}

# the router spaces an obstruction by its stated width: cml_buf_1's widest Metal3 obstruction is a
# collector track of 3.6 mA at 2 mA/um (JMAXM3), 1.8 um, and Metal1 and Metal2 state none
test synth-3.2 {the abstract's Metal3 obstructions state the width of the widest of them} -body {
    set text [read_bytes [build_file first lef cml_buf_1.lef]]
    list [regexp -all -inline {LAYER Metal\d[^;]*;} [string range $text [string first "  OBS" $text] end]]
} -result {{{LAYER Metal1 ;} {LAYER Metal2 ;} {LAYER Metal3 DESIGNRULEWIDTH 1.800 ;}}}

# Via areas of one net in line, closer than a cut space: Magic gives each its own array, so those no
# more than two enclosures apart (2 x 0.05 um for Via2) are drawn as one. cml_buf_2's facing Y
# loads left two Via2 areas 0.045 um apart, whose cuts came 0.115 um apart against V2.b's 0.22 um
test synth-3.3 {via areas of one net in line and at most two enclosures apart are drawn as one, in either order} -body {
    foreach part {rules template geometry views} { source [file join $root synth $part.tcl] }
    rules::load
    set a {via2 Y 19.605 26.265 21.305 27.965}
    set b {via2 Y 21.350 26.265 23.050 27.965}
    list [views::merged_vias [list $a $b]] [views::merged_vias [list $b $a]] \
        [views::merged_vias [list {via2 Y 0 0 1 1} {via2 Y 0 1.1 1 2.1}]]
} -result {{{via2 Y 19.605 26.265 23.05 27.965}} {{via2 Y 19.605 26.265 23.05 27.965}} {{via2 Y 0 0 1 2.1}}}

test synth-3.4 {via areas just past two enclosures apart, out of line, of two nets or of two layers stay apart} -body {
    set result {}
    foreach pair {
        {{via2 Y 0 0 1 1} {via2 Y 1.101 0 2 1}}
        {{via2 Y 0 0 1 1} {via2 Y 1.05 0.1 2 1}}
        {{via2 Y 0 0 1 1} {via2 Y_N 1.05 0 2 1}}
        {{via2 Y 0 0 1 1} {via1 Y 1.05 0 2 1}}
    } {
        lappend result [llength [views::merged_vias $pair]]
    }
    set result
} -result {2 2 2 2}

# rule values from a deck copy

test synth-4.1 {pSD_b 0.30 um larger in a deck copy: the ring moves in 0.15 um, the devices 0.30 um further} -body {
    lassign [synth wide_psd $schematic ESCML_DECK=[deck_with wide_psd pSD_b 0.61]] status message
    set grown {}
    foreach key {{frame ring_in} {frame side}} {
        lappend grown [format %.3f [expr {[report_value wide_psd $key] - [report_value first $key]}]]
    }
    set shift [expr {[lindex [report_value wide_psd {device XQ1}] 2] - [lindex [report_value first {device XQ1}] 2]}]
    list $status $grown [expr {$shift >= 0.45 - 1e-9}]
} -result {0 {0.150 0.450} 1}

test synth-4.2 {a deck copy without Cnt_a stops and names the rule} -body {
    set text [read_bytes [deck_path]]
    regsub {\s*"Cnt_a": [0-9.]+,} $text "" text
    set path [file join $work no_cnt_a.json]
    set handle [open $path wb]
    puts -nonewline $handle $text
    close $handle
    lassign [synth no_cnt_a $schematic ESCML_DECK=$path] status message
    list $status $message [left_outputs no_cnt_a]
} -match glob -result {1 {synth: cml_buf_1: *Cnt_a*} {}}

# the two wires of a pair: their Metal3 tracks as drawn, each net's pieces joined into boxes
proc track_boxes {report net} {
    set pieces {}
    foreach line [split [read_bytes $report] \n] {
        if {[lindex $line 0] eq "wire" && [lindex $line 1] eq "metal3" && [lindex $line 2] eq $net} {
            lappend pieces [lrange $line 3 6]
        }
    }
    set boxes {}
    foreach piece [lsort -real -index 0 $pieces] {
        lassign $piece x1 y1 x2 y2
        if {[llength $boxes] && $x1 <= [lindex $boxes end 2] + 1e-9} {
            lassign [lindex $boxes end] bx1 by1 bx2 by2
            lset boxes end [list $bx1 [expr {min($by1, $y1)}] [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
        } else {
            lappend boxes $piece
        }
    }
    return $boxes
}

# every stretch where two boxes of a pair run side by side, and whether a Metal3 wire of VCC or
# VEE lies between them along all of it
proc shielded_runs {report true complement} {
    set supplies {}
    foreach line [split [read_bytes $report] \n] {
        if {[lindex $line 0] eq "wire" && [lindex $line 1] eq "metal3" && [lindex $line 2] in {VCC VEE}} {
            lappend supplies [lrange $line 3 6]
        }
    }
    set runs {}
    foreach a [track_boxes $report $true] {
        foreach b [track_boxes $report $complement] {
            set x1 [expr {max([lindex $a 0], [lindex $b 0])}]
            set x2 [expr {min([lindex $a 2], [lindex $b 2])}]
            if {$x2 <= $x1} continue
            set low [expr {min([lindex $a 3], [lindex $b 3])}]
            set high [expr {max([lindex $a 1], [lindex $b 1])}]
            set shielded 0
            foreach shield $supplies {
                lassign $shield sx1 sy1 sx2 sy2
                if {$sx1 <= $x1 + 1e-9 && $sx2 >= $x2 - 1e-9 && $sy1 >= $low - 1e-9 && $sy2 <= $high + 1e-9} {
                    set shielded 1
                }
            }
            lappend runs [list [format %.3f [expr {$x2 - $x1}]] $shielded]
        }
    }
    return $runs
}

# the latch's collectors Q and Q_N reach both pairs, so their tracks overlap along the cell, and
# as first drawn they ran side by side (5.0 fF between them)
test synth-7.1 {the latch's Q and Q_N tracks overlap, and a VCC or VEE track lies between them along the whole overlap} -body {
    lassign [synth latch [file join $root cells cml_latch_1.spice] ESCML_CELL=cml_latch_1] status message
    set runs [shielded_runs [build_file latch synth cml_latch_1.txt] Q Q_N]
    list $status [expr {[llength $runs] > 0}] [lsort -unique [lmap run $runs {lindex $run 1}]] \
        [expr {[tcl::mathop::+ 0 {*}[lmap run $runs {lindex $run 0}]] > 10.0}]
} -result {0 1 1 1}

test synth-7.2 {the reader of shields: two tracks side by side with nothing between are a run without a shield} -body {
    set path [file join $work unshielded.txt]
    set handle [open $path w]
    puts $handle "wire metal3 Q 1.000 20.000 9.000 20.300"
    puts $handle "wire metal3 Q_N 3.000 20.600 12.000 20.900"
    puts $handle "wire metal3 VCC 3.000 25.000 9.000 25.300"
    close $handle
    shielded_runs $path Q Q_N
} -result {{6.000 0}}

# a port with one terminal gets a track of the pin length alone: two Metal4 tracks (0.48 um
# apart) each with the landing of one via, 0.19 um and two grid steps, and 0.05 um of enclosure
# on each side: 0.48 + 0.20 + 0.10 = 0.78 um
test synth-7.3 {the latch's D, on one base alone, is a pin of 0.78 um, not a track across the cell} -body {
    set boxes [track_boxes [build_file latch synth cml_latch_1.txt] D]
    list [llength $boxes] [format %.3f [expr {[lindex $boxes 0 2] - [lindex $boxes 0 0]}]]
} -result {1 0.780}

# the divider: the master turned over brings its data pair, which the slave's collectors drive,
# next to the junction; two runs still give the same bytes
test synth-7.4 {the divider is drawn with its master mirrored, twice byte for byte the same} -body {
    set schematic_div [file join $root cells cml_div2_1.spice]
    lassign [synth div_a $schematic_div ESCML_CELL=cml_div2_1] status_a
    lassign [synth div_b $schematic_div ESCML_CELL=cml_div2_1] status_b
    set report [build_file div_a synth cml_div2_1.txt]
    set mirrored [lmap line [split [read_bytes $report] \n] {expr {[lindex $line 0] eq "mirrored" ? [lindex $line 1] : [continue]}}]
    set same {}
    foreach part {{gds cml_div2_1.gds} {lef cml_div2_1.lef} {synth cml_div2_1.txt}} {
        lappend same [expr {[read_bytes [build_file div_a {*}$part]] eq [read_bytes [build_file div_b {*}$part]]}]
    }
    set runs {}
    foreach {true complement} {Q Q_N QS QS_N CK CK_N} {
        lappend runs {*}[lmap run [shielded_runs $report $true $complement] {lindex $run 1}]
    }
    list $status_a $status_b $mirrored $same [lsort -unique $runs]
} -result {0 0 XM {1 1 1} 1}

file delete -force $work
cleanupTests
