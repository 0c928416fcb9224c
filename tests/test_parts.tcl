package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set work [file join $root build tests parts_[pid]]
file delete -force $work
file mkdir $work

source [file join $here synth_run.tcl]
foreach part {rules template netlist geometry place route} { source [file join $root synth $part.tcl] }
rules::load
set netlist::library [list [file join $root cells]]

proc report_lines {name cell pattern} {
    return [lsearch -all -inline [split [read_bytes [build_file $name synth $cell.txt]] \n] $pattern]
}

# instances read from other schematics

test parts-1.1 {the divider's devices are its two latches', named by instance, with inner nets} -body {
    set netlist [netlist::read [file join $root cells cml_div2_1.spice] cml_div2_1]
    set devices [dict get $netlist devices]
    list [dict size $devices] [dict get $devices XM/XQ1 nodes] [dict get $devices XS/XQ4A nodes] \
        [dict get $devices XS/XQ4A part] [dict get $devices XM/XR4A nodes]
} -result {28 {Q_N QS_N XM/DC VEE} {VCC CK_N XS/CKL VEE} XS {XM/CKL VEE VEE}}

test parts-1.2 {an instance of a cell that no schematic defines names the line} -body {
    catch {netlist::read [file join $cases parts_unknown_cell.spice] cml_div2_1} message
    set message
} -result {parts_unknown_cell.spice line 4: unknown device cml_nocell_1 in XM}

test parts-1.3 {an instance with a node too few names both counts} -body {
    catch {netlist::read [file join $cases parts_node_count.spice] cml_div2_1} message
    set message
} -result {parts_node_count.spice line 4: XM has 8 nodes, cml_latch_1 has 9 ports}

test parts-1.4 {a cell that contains itself stops} -body {
    catch {netlist::read [file join $cases parts_itself.spice] cml_div2_1} message
    set message
} -result {parts_itself.spice line 8: XI: cml_div2_1 contains itself}

test parts-1.5 {an instance given a parameter stops} -body {
    catch {netlist::read [file join $cases parts_parameter.spice] cml_div2_1} message
    set message
} -result {parts_parameter.spice line 4: XM: an instance of cml_latch_1 takes no parameters}

test parts-1.6 {the nets that join the two latches, true wires first, so no pair has neighbouring jog slots} -body {
    place::links [netlist::read [file join $root cells cml_div2_1.spice] cml_div2_1]
} -result {CK Q QS CK_N QS_N Q_N}

# the current through a cut is the smaller side's: 3.6 mA on the left, 7.2 mA on the right

test parts-2.1 {cut current, the smaller side on the left} -body {
    route::cut_current [list {current 3.6} {current 0.0}] [list {current 3.6} {current 3.6}]
} -result 3.6

test parts-2.2 {cut current, the smaller side on the right} -body {
    route::cut_current [list {current 3.6} {current 3.6}] [list {current 0.0} {current 3.6}]
} -result 3.6

test parts-2.3 {cut current, bases only on one side} -body {
    route::cut_current [list {current 3.6} {current 3.6}] [list {current 0.0}]
} -result 0.0

# the divider as drawn: a jog slot of 0.30 um Metal2 and 0.21 um space is 0.51 um, six nets join
# the latches, so the junction holds 7 x 0.51 = 3.57 um, 8 sites of 0.48 um = 3.84 um; the
# slave sits 36.00 + 3.84 = 39.84 um right of the master

# the master is mirrored: its XQ1, at 4.175 um in a latch of 36.00 um, lands at
# 36.00 - 4.175 - (-3.350 + 5.200) = 29.975 um, the two ends of the device's box about its origin;
# the slave's XQ1 lies where the latch's would, 36.00 + 3.84 = 39.84 um further right
test parts-3.1 {hand calculation: the divider is two latches, the master mirrored, and a junction of 3.84 um} -body {
    lassign [synth divider [file join $root cells cml_div2_1.spice] ESCML_CELL=cml_div2_1] status message
    set master [lindex [report_lines divider cml_div2_1 {device XM/XQ1 *}] 0]
    set slave [lindex [report_lines divider cml_div2_1 {device XS/XQ1 *}] 0]
    list $status [lindex [report_lines divider cml_div2_1 {size *}] 0] [report_lines divider cml_div2_1 {mirrored *}] \
        [lindex $master 4] [format %.3f [expr {[lindex $slave 4] - 4.175}]] [expr {[lindex $slave 5] - [lindex $master 5]}]
} -result {0 {size 75.840 41.580} {{mirrored XM}} 29.975 39.840 0.0}

test parts-3.2 {every net that joins the latches has a Metal2 jog in the junction} -body {
    set found {}
    foreach net {CK CK_N Q Q_N QS QS_N} {
        foreach line [report_lines divider cml_div2_1 "wire metal2 $net *"] {
            lassign $line - - - x1 y1 x2 y2
            if {$x1 >= 36.0 && $x2 <= 39.84} {
                lappend found $net
                break
            }
        }
    }
    set found
} -result {CK CK_N Q Q_N QS QS_N}

# the latch's Q net: a load and two collectors of 3.6 mA each, and a base. No stretch carries more
# than 3.6 mA, 1.8 um of Metal3 at 2 mA/um (the sum over two would give 2.7 um); beyond the last
# terminal each way the port runs on at the least width, 0.3 um

test parts-3.3 {hand calculation: the latch's Q track is 1.8 um at most and 0.3 um at its ends} -body {
    lassign [synth latch [file join $root cells cml_latch_1.spice] ESCML_CELL=cml_latch_1] status message
    set heights {}
    foreach line [report_lines latch cml_latch_1 {wire metal3 Q *}] {
        lassign $line - - - x1 y1 x2 y2
        lappend heights [list $x1 [format %.3f [expr {$y2 - $y1}]]]
    }
    set heights [lsort -real -index 0 $heights]
    list $status [tcl::mathfunc::max {*}[lmap item $heights {lindex $item 1}]] \
        [lindex $heights 0 1] [lindex $heights end 1]
} -result {0 1.800 0.300 0.300}

# two devices of a band, each with 0.50 um of box outside its Activ and NBL: NBL_b (1.5 um) asks
# for 1.5 - 0.5 - 0.5 = 0.5 um between their boxes, Act_b (0.21 um) for less
set spaced_pins [dict create bbox {0 0 2 2} activ {0.5 0.5 1.5 1.5} nbl {0.5 0.5 1.5 1.5}]

test parts-4.1 {spacing of a band: boxes 0.50 um apart keep NBL_b, 0.495 um do not} -body {
    set pins [dict create A $spaced_pins B $spaced_pins]
    list [place::spaced {A {x 0} B {x 2.5}} {A B} $pins] [place::spaced {A {x 0} B {x 2.495}} {A B} $pins]
} -result {1 0}

test parts-4.2 {spacing of a band is judged whichever device comes first in the list or lies left} -body {
    set pins [dict create A $spaced_pins B $spaced_pins]
    list [place::spaced {A {x 2.495} B {x 0}} {B A} $pins] [place::spaced {A {x 2.495} B {x 0}} {A B} $pins] \
        [place::spaced {A {x 2.5} B {x 0}} {A B} $pins]
} -result {0 0 1}

test parts-4.3 {a device of the band with no placement fails} -body {
    place::spaced {A {x 0}} {A B} [dict create A $spaced_pins B $spaced_pins]
} -returnCodes error -match glob -result {*B*}

file delete -force $work
cleanupTests
