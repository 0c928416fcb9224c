package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set work [file join $root build tests stops_[pid]]
file delete -force $work
file mkdir $work

source [file join $here synth_run.tcl]

# the synthesiser's own procedures, for the hand calculations
proc load_synth {args} {
    foreach part {rules template netlist geometry place route} {
        source [file join $::root synth $part.tcl]
    }
    rules::load {*}$args
}

proc resistor_current {case name} {
    set netlist [netlist::read [file join $::cases $case.spice] cml_buf_1]
    return [format %.4f [dict get [place::currents $netlist] $name 1]]
}

# Ohm bound of a resistor from VCC to VEE: 3.15 V (VCC maximum) over 235 ohm/sq (least RSRPPD,
# SG13G2 Process Specification, section Rppd) x l / w. The PCell's head metal is w - 0.04 um tall
# and its contact bar 0.16 um by w - 0.14 um (the .pins files of the device build).

# head strap Via1 cuts: a resistor head strap is 0.71 um wide (two rows of cuts) and as tall as the
# head metal, so at w = 0.70 um its Via1 area is 0.61 x 0.56 um, one row of two cuts at a 0.41 um
# pitch, 2 x 0.4 mA (JMAXVIA1) = 0.80 mA. l = 11.725 um gives 3.15 x 0.70 / (235 x 11.725) = 0.8003 mA
# and needs a third cut, l = 11.73 um gives 0.7999 mA. The body (1.2 mA/um x 0.70 um = 0.84 mA) and
# the three head contacts (floor(0.16 x 0.56 / 0.16^2) = 3, 0.90 mA at JMAXCNT) hold both.

test stops-1.1 {a head strap one grid step short of its third Via1 cut stops and names it} -setup {
    plant_outputs head_cuts_past
} -body {
    lassign [synth head_cuts_past [file join $cases stop_head_cuts_past.spice]] status message
    list $status $message [left_outputs head_cuts_past]
} -match glob -result {1 {synth: cml_buf_1: XRX head 1 has room for 2 Via1 cuts, 0.8003 mA needs 3} {}}

test stops-1.2 {a head strap whose current fits two Via1 cuts is drawn} -body {
    lassign [synth head_cuts_inside [file join $cases stop_head_cuts_inside.spice]] status message
    list $status $message [file exists [build_file head_cuts_inside gds cml_buf_1.gds]]
} -match glob -result {0 {synth: cml_buf_1 * x 41.58 um, 8 devices, *} 1}

test stops-1.3 {hand calculation: head strap currents and Via1 cuts} -body {
    load_synth
    list [resistor_current stop_head_cuts_past XRX] [resistor_current stop_head_cuts_inside XRX] \
        [geometry::cuts via1 0.61 0.56] [route::via_count via1 0.8003] [route::via_count via1 0.7999]
} -result {0.8003 0.7999 2 3 2}

# rail landing Via1 cuts: with the kit's rules these are never short, because they fill the same
# area as the landing's Via2 cuts with the same size and spacings, and the Via2 column is widened
# until its cuts suffice. A deck copy with a larger V1_b1 reaches the stop. XRL1's head strap is
# 1.80 um wide for 3.6 mA (2 mA/um on Metal2) and the VCC landing 1.56 um tall (the 1.68 um rail
# less half a 0.24 um Metal3 space), so its Via1 area is 1.70 x 1.46 um. Past two rows and columns
# the cuts are V1_b1 apart: floor(1.50 / (0.19 + V1_b1)) + 1 columns, floor(1.26 / (0.19 + V1_b1)) + 1
# rows. V1_b1 = 0.44 um gives 3 x 3 = 9 cuts, exactly what 3.6 mA at 0.4 mA a cut needs, and
# 0.445 um gives 3 x 2 = 6.

test stops-2.1 {V1_b1 one grid step past the rail landing's limit stops and names the landing} -setup {
    plant_outputs rail_past
} -body {
    lassign [synth rail_past [file join $root cells cml_buf_1.spice] ESCML_DECK=[deck_with rail_past V1_b1 0.445]] status message
    list $status $message [left_outputs rail_past]
} -match glob -result {1 {synth: cml_buf_1: XRL1.1 on the VCC rail has room for 6 Via1 cuts, 3.6000 mA needs 9} {}}

test stops-2.2 {V1_b1 at the rail landing's limit is drawn} -body {
    lassign [synth rail_inside [file join $root cells cml_buf_1.spice] ESCML_DECK=[deck_with rail_inside V1_b1 0.44]] status message
    list $status $message [file exists [build_file rail_inside gds cml_buf_1.gds]]
} -match glob -result {0 {synth: cml_buf_1 * x 41.58 um, 7 devices, *} 1}

test stops-2.3 {hand calculation: Via1 cuts of a 1.70 x 1.46 um landing at V1_b1 0.29, 0.44 and 0.445 um} -body {
    set counts {}
    foreach {name value} {rail_kit 0.29 rail_inside 0.44 rail_past 0.445} {
        load_synth -deck [deck_with $name V1_b1 $value]
        lappend counts [geometry::cuts via1 1.70 1.46]
    }
    load_synth
    lappend counts [geometry::cuts via2 1.70 1.46] [route::via_count via1 3.6]
} -result {12 9 6 12 9}

# head contacts: at w = 0.52 um the contact bar is 0.16 x 0.38 um, floor(0.0608 / 0.0256) = 2 contacts,
# 2 x 0.3 mA (JMAXCNT) = 0.60 mA, while the body carries 1.2 mA/um x 0.52 um = 0.624 mA. l = 11.615 um
# gives 3.15 x 0.52 / (235 x 11.615) = 0.6001 mA, l = 11.62 um gives 0.5998 mA. The head straps hold
# two Via1 cuts (0.80 mA), so the inside case routes.

test stops-3.1 {a narrow resistor one grid step past its head contacts stops and names it} -setup {
    plant_outputs contacts_past
} -body {
    lassign [synth contacts_past [file join $cases stop_contacts_past.spice]] status message
    list $status $message [left_outputs contacts_past]
} -match glob -result {1 {synth: cml_buf_1: rppd XRX (line 11) has head contacts for 0.6000 mA at JMAXCNT, it needs 0.6001 mA} {}}

test stops-3.2 {a narrow resistor within its head contacts is drawn} -body {
    lassign [synth contacts_inside [file join $cases stop_contacts_inside.spice]] status message
    list $status $message [file exists [build_file contacts_inside gds cml_buf_1.gds]]
} -match glob -result {0 {synth: cml_buf_1 * x 41.58 um, 8 devices, *} 1}

test stops-3.3 {hand calculation: narrow resistor currents and its contact bar} -body {
    load_synth
    set pins [place::read_pins [build_file contacts_inside devices cml_buf_1 rppd_l11p62_w0p52.pins]]
    set bars [lmap cont [dict get $pins cont] {
        lassign $cont x1 y1 x2 y2
        format "%.2f x %.2f" [expr {$x2 - $x1}] [expr {$y2 - $y1}]
    }]
    list [resistor_current stop_contacts_past XRX] [resistor_current stop_contacts_inside XRX] $bars
} -result {0.6001 0.5998 {{0.16 x 0.38} {0.16 x 0.38}}}

# supply landings: at w = 3.005 um the body carries 1.2 x 3.005 = 3.606 mA and the head contacts
# floor(0.16 x 2.865 / 0.0256) = 17, 5.10 mA. l = 11.185 um gives 3.15 x 3.005 / (235 x 11.185) =
# 3.6012 mA, over one unit current of 2 x 1.8 mA = 3.60 mA, and l = 11.19 um gives 3.5996 mA.

test stops-4.1 {a supply landing one grid step over one unit current stops and names it} -setup {
    plant_outputs landing_past
} -body {
    lassign [synth landing_past [file join $cases stop_landing_past.spice]] status message
    list $status $message [left_outputs landing_past]
} -match glob -result {1 {synth: cml_buf_1: the VCC landing of XRX.1 carries 3.6012 mA, more than one unit current (3.6000 mA)} {}}

test stops-4.2 {a supply landing within one unit current is drawn} -body {
    lassign [synth landing_inside [file join $cases stop_landing_inside.spice]] status message
    list $status $message [file exists [build_file landing_inside gds cml_buf_1.gds]]
} -match glob -result {0 {synth: cml_buf_1 * x 41.58 um, 8 devices, *} 1}

test stops-4.3 {hand calculation: supply landing currents} -body {
    load_synth
    list [resistor_current stop_landing_past XRX] [resistor_current stop_landing_inside XRX]
} -result {3.6012 3.5996}

file delete -force $work
cleanupTests
