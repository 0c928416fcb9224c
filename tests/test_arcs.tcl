package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root char liberty.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc wave {name} {
    return [divider::read_wave [case $name] 2]
}

proc scratch {} {
    set folder [file join $::root build tests arcs_[pid]]
    file mkdir $folder
    return $folder
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc rounded {value} {
    return [format %.4f $value]
}

# edges

test arcs-1.1 {a rise from 10 ps to 20 ps: 50 % at 15 ps, 20 % at 12 ps and 80 % at 18 ps} -body {
    # hand calculation: 2.75 V + 0.025 V/ps from 10 ps, so 2.8 V (20 %) at 12 ps, 2.875 V (50 %)
    # at 15 ps and 2.95 V (80 %) at 18 ps; from an input at 5 ps the delay is 10 ps, the slew 6 ps
    set edge [measure::edge [wave arcs_ramp.txt] 1 0 40 5]
    list [dict get $edge direction] [rounded [dict get $edge from_v]] [rounded [dict get $edge to_v]] \
        [rounded [dict get $edge delay_ps]] [rounded [dict get $edge slew_ps]]
} -result {rise 2.7500 3.0000 10.0000 6.0000}

test arcs-1.2 {the same edge falling gives the same delay and slew} -body {
    set edge [measure::edge [wave arcs_fall.txt] 1 0 40 5]
    list [dict get $edge direction] [rounded [dict get $edge delay_ps]] [rounded [dict get $edge slew_ps]]
} -result {fall 10.0000 6.0000}

test arcs-1.3 {thresholds are taken on the levels at the window's ends} -body {
    # from 12 ps the output starts at 2.8 V: 50 % of 2.8 V to 3.0 V is 2.9 V, at 16 ps
    set edge [measure::edge [wave arcs_ramp.txt] 1 12 40 5]
    list [rounded [dict get $edge from_v]] [rounded [dict get $edge delay_ps]]
} -result {2.8000 11.0000}

test arcs-1.4 {an output that does not move has no 50 % point and fails} -body {
    measure::edge [wave arcs_flat.txt] 1 0 40 5
} -returnCodes error -result {the output moves 0.00 mV, no edge}

test arcs-1.5 {an output that moves 0.9 mV is no edge} -body {
    measure::edge [wave arcs_tiny.txt] 1 0 40 5
} -returnCodes error -result {the output moves 0.90 mV, no edge}

test arcs-1.6 {a level that the output never reaches fails rather than giving a time} -body {
    measure::crossing [wave arcs_ramp.txt] 1 3.01 rise 0 40
} -returnCodes error -result {never passes 3.0100 V going up between 0.0 ps and 40.0 ps}

test arcs-1.7 {a window that ends before the edge has no crossing} -body {
    measure::crossing [wave arcs_ramp.txt] 1 2.875 rise 0 14
} -returnCodes error -result {never passes 2.8750 V going up between 0.0 ps and 14.0 ps}

test arcs-1.8 {a time outside the waveform fails} -body {
    measure::at [wave arcs_ramp.txt] 1 41
} -returnCodes error -result {41.000 ps lies outside the waveform, 0.000 ps to 40.000 ps}

test arcs-1.9 {charge beyond the standing current} -body {
    # 1 mA more for 10 ps and two 1 ps ramps of 0.5 mA: 11 fC
    rounded [expr {[measure::charge [wave arcs_charge.txt] 1 0 40] * 1e15}]
} -result 11.0000

# picking

test arcs-2.1 {the greatest is picked wherever it stands} -body {
    list [measure::pick max {Y_rise 6.3 Y_fall 4.4}] [measure::pick max {Y_fall 4.4 Y_rise 6.3}]
} -result {{Y_rise 6.3} {Y_rise 6.3}}

test arcs-2.2 {the least is picked wherever it stands} -body {
    list [measure::pick min {Y_rise 6.3 Y_fall 4.4}] [measure::pick min {Y_fall 4.4 Y_rise 6.3}]
} -result {{Y_fall 4.4} {Y_fall 4.4}}

test arcs-2.3 {a value that is no number fails} -body {
    measure::pick max {Y_rise 6.3 Y_fall {}}
} -returnCodes error -result {Y_fall is '', not a number}

test arcs-2.4 {nothing to pick from fails} -body {
    measure::pick min {}
} -returnCodes error -result {nothing to pick from}

# max_capacitance: the slowest edge against max_transition

test arcs-3.1 {a slowest edge just inside max_transition passes and one just past it fails} -setup {
    rename arcs::slowest real_slowest
    proc arcs::slowest {folder corner cell slew load} {
        expr {$load < 100 ? 83.89 : 83.91}
    }
} -body {
    list [arcs::within /nowhere {} cml_buf_1 10 83.9 6] [arcs::within /nowhere {} cml_buf_1 10 83.9 7]
} -cleanup {
    rename arcs::slowest {}
    rename real_slowest arcs::slowest
} -result {1 0}

test arcs-3.2 {the bisection of max_capacitance stops on the last load inside} -setup {
    rename arcs::slowest real_slowest
    # slew grows as 0.13 ps/fF: 83.9 ps at 645.4 fF, log2 of it 9.334
    proc arcs::slowest {folder corner cell slew load} {
        expr {0.13 * $load}
    }
} -body {
    rounded [divider::bisect 1 11 8 [list arcs::within /nowhere {} cml_buf_1 10 83.9]]
} -cleanup {
    rename arcs::slowest {}
    rename real_slowest arcs::slowest
} -result 9.3203

# axes and inputs

test arcs-4.1 {an axis runs evenly on a log scale between its ends} -body {
    lmap value [arcs::axis 2 512 5] {rounded $value}
} -result {2.0000 8.0000 32.0000 128.0000 512.0000}

test arcs-4.2 {an axis whose ends are the wrong way round fails} -body {
    arcs::axis 80 4 5
} -returnCodes error -result {no axis from 80 to 4}

test arcs-4.5 {a delay table axis runs evenly on a square-root scale between its ends} -body {
    # roots 1, 3, 5, 7 and 9
    lmap value [arcs::root_axis 1 81 5] {rounded $value}
} -result {1.0000 9.0000 25.0000 49.0000 81.0000}

test arcs-4.6 {a delay table axis whose ends are the wrong way round, or of one point, fails} -body {
    list [catch {arcs::root_axis 81 1 5} one] $one [catch {arcs::root_axis 1 81 1} two] $two
} -result {1 {no axis from 81 to 1} 1 {no axis from 1 to 81}}

test arcs-4.7 {the axes of a cell: five input transitions and six loads, both square-root steps} -setup {
    set limits [file join [temporaryDirectory] arcs_axes_[pid]]
    file mkdir $limits
    arcs::write_result [file join $limits fastest.txt] {fastest_ps 4.0}
    arcs::write_result [file join $limits cml_buf_1.txt] {max_transition_ps 64.0 max_capacitance_ff 98.0}
} -body {
    # roots 2 to 8 in steps of 1.5, and 1.4142 to 9.8995 in steps of 1.6971
    lmap axis [arcs::axes $limits cml_buf_1] {lmap value $axis {format %.2f $value}}
} -cleanup {
    file delete -force $limits
} -result {{4.00 12.25 25.00 42.25 64.00} {2.00 9.68 23.12 42.32 67.28 98.00}}

test arcs-4.3 {a garbled waveform fails} -body {
    wave arcs_garbled.txt
} -returnCodes error -match glob -result {*arcs_garbled.txt line 3: cannot read 2.8x}

test arcs-4.4 {a missing waveform fails} -body {
    wave arcs_absent.txt
} -returnCodes error -match glob -result {no waveform *arcs_absent.txt}

test arcs-4.5 {a figure given twice in a log fails} -body {
    arcs::values [case arcs_twice.txt] {supply_ma_A}
} -returnCodes error -match glob -result {*arcs_twice.txt: the log gives supply_ma_A 2 times}

test arcs-4.6 {a figure that is not a number fails} -body {
    arcs::values [case arcs_nan.txt] {supply_ma_A vb_v_A}
} -returnCodes error -match glob -result {*arcs_nan.txt: the log gives vb_v_A as nan}

test arcs-4.7 {a figure missing from a log fails} -body {
    arcs::values [case arcs_twice.txt] {vb_v_A}
} -returnCodes error -match glob -result {*arcs_twice.txt: the log gives vb_v_A 0 times}

test arcs-4.8 {a missing log fails} -body {
    arcs::values [case arcs_absent.log] {vb_v_A}
} -returnCodes error -match glob -result {cannot read *arcs_absent.log}

test arcs-4.9 {a result line that is not name = number fails} -body {
    arcs::read_result [case arcs_result_garbled.txt]
} -returnCodes error -match glob -result {*arcs_result_garbled.txt line 3: cannot read 'Y_rise_delay_ps 2.1'}

test arcs-4.10 {an empty result fails} -body {
    arcs::read_result [case arcs_result_empty.txt]
} -returnCodes error -match glob -result {*arcs_result_empty.txt holds no figure}

test arcs-4.11 {a cell with no arcs is refused} -body {
    arcs::cell cml_nokit_1
} -returnCodes error -result {no arcs are characterised for cml_nokit_1}

test arcs-4.12 {the ports of a subcircuit come in its order} -setup {
    set path [file join [scratch] ports.spice]
    write_file $path "* cell\n.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE\nX1 a b c d e npn13g2\n.ends\n"
} -body {
    arcs::ports $path cml_buf_1
} -result {A A_N Y Y_N VB VCC VEE}

test arcs-4.13 {a netlist without the subcircuit fails} -setup {
    set path [file join [scratch] ports.spice]
    write_file $path "* cell\n.subckt cml_ef_1 A A_N Y Y_N VB VCC VEE\n.ends\n"
} -body {
    arcs::ports $path cml_buf_1
} -returnCodes error -match glob -result {*ports.spice has no .subckt cml_buf_1}

# the input pair's sources: a straight ramp, 20 % to 80 % in the slew

test arcs-5.1 {a 6 ps slew ramps over 10 ps about each 50 % point, A and A_N in antiphase} -body {
    arcs::sources 6 {100 600}
} -result {{va a 0 pwl(0 {vdd-0.25} 95.0000p {vdd-0.25} 105.0000p {vdd} 595.0000p {vdd} 605.0000p {vdd-0.25})} {va_n a_n 0 pwl(0 {vdd} 95.0000p {vdd} 105.0000p {vdd-0.25} 595.0000p {vdd-0.25} 605.0000p {vdd})}}

# Liberty

test arcs-6.3 {a table has rows by slew and columns by load} -body {
    liberty::table cell_rise delay_x {1 2} {3 4} {{5 6} {7 8}} 0
} -result [list "cell_rise (delay_x) \{" {  index_1 ("1.0000, 2.0000");} {  index_2 ("3.0000, 4.0000");} \
    "  values ( \\" "    \"5.0000, 6.0000\", \\" {    "7.0000, 8.0000" );} "\}"]

test arcs-6.4 {a missing table point fails the library} -setup {
    set folder [scratch]
    file delete -force [file join $folder arcs]
} -body {
    liberty::points [file join $folder arcs] cml_buf_1 tt A
} -returnCodes error -match glob -result {cannot read *cml_buf_1/tt/A/0_0.txt}

# the runs of the latch and the divider

test arcs-7.1 {the latch's CK run has a copy for each level of D, both clocked at once} -body {
    # 20 ps slew: a 33.3 ps ramp; CK falls at 100 + 83.3 ps, D moves 2 ns later and CK rises 2 ns
    # and a ramp after that
    set stimulus [arcs::stimulus cml_latch_1 CK 20 2]
    set event [format %.4f [lindex [dict get $stimulus events] 0]]
    list [dict get $stimulus copies] $event [format %.4f [lindex [dict get $stimulus events] 1]] \
        [expr {[lindex [dict get $stimulus windows] 0] eq [lindex [dict get $stimulus windows] 1]}] \
        [lsearch -all -inline -glob [dict get $stimulus sources] {vd_b *}]
} -result {{{} _b} 4216.6667 4216.6667 1 {{vd_b d_b 0 pwl(0 {vdd} 2141.6667p {vdd} 2225.0000p {vdd-0.25})}}}

test arcs-7.2 {the divider's pin run: its second rise follows a vector high and a vector low} -body {
    set stimulus [arcs::stimulus cml_div2_1 CK 20 2 divider]
    lassign [dict get $stimulus events] first second
    list [format %.4f $first] [format %.4f $second] [dict get $stimulus ic]
} -result {133.3333 4166.6667 {{.ic v(q)={vdd-0.25} v(q_n)={vdd} v(xdut.qs)={vdd-0.25} v(xdut.qs_n)={vdd}}}}

test arcs-7.11 {the divider's table run: both measured rises follow a vector high and a vector low} -body {
    # 20 ps slew: a 33.3 ps ramp; quick edges of 83.3 ps rise at 183.3 ps and fall 2 ns later, the
    # first measured edge comes 2 ns and a ramp after that, then a quick fall and the second
    set stimulus [arcs::stimulus cml_div2_1 CK 20 2]
    lassign [dict get $stimulus events] first second
    list [dict get $stimulus kind] [format %.4f $first] [format %.4f $second] \
        [lmap edge [dict get $stimulus edges] {format "%s %.1f %g" [lindex $edge 1] [lindex $edge 2] [lindex $edge 3]}] \
        [dict get $stimulus ic]
} -result {toggled 4216.6667 8250.0000 {{rise 183.3 50} {fall 2183.3 50} {rise 4216.7 20} {fall 6216.7 50} {rise 8250.0 20}} {{.ic v(q)={vdd} v(q_n)={vdd-0.25} v(xdut.qs)={vdd} v(xdut.qs_n)={vdd-0.25}}}}

test arcs-7.3 {a second copy adds its outputs' columns} -body {
    list [arcs::columns cml_latch_1] [arcs::columns cml_latch_1 {{} _b}] [arcs::columns cml_div2_1]
} -result {10 12 8}

test arcs-7.4 {a second copy has its own supply and bias cell, and shares VEE} -body {
    arcs::copy "xdut d d_n ck ck_n q q_n vb vcc vee cml_latch_1" _b
} -result {{vvcc_b vcc_b 0 {vdd}} {ebias_b vccb_b 0 vcc_b 0 1} {xbias_b vb_b vccb_b vee cml_bias_1} {xdut_b d_b d_n_b ck_b ck_n_b q_b q_n_b vb_b vcc_b vee cml_latch_1}}

test arcs-7.5 {edges of one pin that overlap fail} -body {
    arcs::ramps CK 60 {100 150}
} -returnCodes error -result {edges of CK overlap at 150.0 ps}

test arcs-7.6 {an unknown drive fails} -body {
    arcs::drive cml_latch_1 A
} -returnCodes error -result {cml_latch_1 has no drive A}

test arcs-7.7 {a one-dimensional constraint table has one index and one row of values} -body {
    liberty::constraint rise_constraint pulse_x {{4 20 80}} {7.5 9 30} 0
} -result [list "rise_constraint (pulse_x) \{" {  index_1 ("4.0000, 20.0000, 80.0000");} \
    {  values ("7.5000, 9.0000, 30.0000");} "\}"]

test arcs-7.8 {a search result off the axis fails the library} -setup {
    set folder [scratch]
    arcs::write_result [file join $folder off.txt] {related_slew_ps 4.35 constrained_slew_ps 19.2 value_ps 1.0}
} -body {
    liberty::searched [file join $folder off.txt] {4.3492 19.1023}
} -returnCodes error -match glob -result {*off.txt is not at the axis slew 19.1023 ps (constrained_slew_ps)}

test arcs-7.9 {a search result without a figure fails the library} -setup {
    set folder [scratch]
    arcs::write_result [file join $folder bare.txt] {related_slew_ps 4.3492}
} -body {
    liberty::searched [file join $folder bare.txt] {4.3492}
} -returnCodes error -match glob -result {*bare.txt has no value_ps}

test arcs-7.10 {the latch's and divider's outputs are the stored state, a pair cell's its inputs} -body {
    list [liberty::storage_functions cml_latch_1] [liberty::storage_functions cml_div2_1] [liberty::storage_functions cml_buf_1]
} -result {{IQ IQN} {IQ IQN} {A A_N}}

cleanupTests
