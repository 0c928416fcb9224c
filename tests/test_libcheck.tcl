package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set script [file join $root char libcheck.tcl]
source $script

proc case {name} {
    return [file join $::cases $name]
}

test libcheck-1.1 {hand VB at 27 C: 0.898 V times 1 + 491.34 / 1765.65} -body {
    # RA = 260 x 1.64 / 1.012 + 2 x 35 = 491.34 ohm, RB = 260 x 6.6 / 1.012 + 70 = 1765.65 ohm,
    # VBE = 0.89 V + 8 mV, so VB = 0.898 x 1.27828 = 1.14790 V
    format %.4f [libcheck::vb_hand 27]
} -result 1.1479

test libcheck-1.2 {hand VB at 85 C: 0.853 V times 1 + 492.20 / 1780.79} -body {
    # bodies x 1.011206 and heads x 0.9449 at 58 K above 27 C
    format %.4f [libcheck::vb_hand 85]
} -result 1.0888

test libcheck-1.3 {VBE between the table's points, and none outside it} -body {
    list [format %.4f [libcheck::vbe 56]] [catch {libcheck::vbe 90} message] $message
} -result {0.8675 1 {no VBE at 90 C}}

test libcheck-2.1 {a figure just inside its share passes and one just past fails} -body {
    # 25 % of the larger, 1.0: 0.7501 lies 0.2499 off, 0.7499 lies 0.2501 off
    list [libcheck::near 1.0 0.7501 0.25] [libcheck::near 1.0 0.7499 0.25] \
        [libcheck::near 0.7501 1.0 0.25] [libcheck::near 0.7499 1.0 0.25]
} -result {1 0 1 0}

test libcheck-2.2 {twice the figure fails, and so does its sign turned} -body {
    list [libcheck::near 0.70 0.35 0.25 0.05] [libcheck::near 0.70 -0.54 0.25 0.05] [libcheck::near 0.70 0.69 0.25 0.05]
} -result {0 0 1}

test libcheck-2.3 {the floor lets a figure near zero pass} -body {
    list [libcheck::near 0.02 -0.02 0.25 0.05] [libcheck::near 0.05 -0.02 0.25 0.05]
} -result {1 0}

test libcheck-3.1 {a pin's energy is read from its table} -body {
    set library [kit::read_liberty [case libcheck_small.lib] {cml_buf_1}]
    list [libcheck::pin_energy $library cml_buf_1 A rise_power] [libcheck::pin_energy $library cml_buf_1 A fall_power]
} -result {0.34843 -0.26758}

test libcheck-3.2 {a pin without internal power fails} -body {
    set library [kit::read_liberty [case libcheck_small.lib] {cml_buf_1}]
    libcheck::pin_energy $library cml_buf_1 A_N rise_power
} -returnCodes error -match glob -result {*has 0 internal_power groups, not one}

test libcheck-3.3 {a library without VB in its voltage map fails} -body {
    libcheck::check {name tt vdd 3.0 temp 27} [case libcheck_small.lib]
} -returnCodes error -match glob -result {*libcheck_small.lib gives no voltage_map of VB}

# the divider's rate against its pulse width limits

test libcheck-4.1 {a pulse width just inside half the period passes and one just past fails} -body {
    # 50 GHz: a half period of 10 ps
    libcheck::story 50 {high 9.999 low 10.001}
} -result {{high pulse width 9.999 ps, half period 10.000 ps at the committed 50 GHz, ok} {low pulse width 10.001 ps, half period 10.000 ps at the committed 50 GHz, miss}}

test libcheck-4.2 {the longer pulse is judged whichever level it is} -body {
    list [lmap line [libcheck::story 50 {high 12 low 4}] {lindex $line end}] \
        [lmap line [libcheck::story 50 {high 4 low 12}] {lindex $line end}]
} -result {{miss ok} {ok miss}}

test libcheck-4.3 {a rate that is no number fails} -body {
    libcheck::story {} {high 4 low 4}
} -returnCodes error -result {no committed rate ''}

test libcheck-4.4 {a library without the divider's pulse width group fails} -body {
    libcheck::pulse_widths [kit::read_liberty [case libcheck_no_pulse.lib] {cml_div2_1}] 4
} -returnCodes error -result {cml_div2_1 CK has no min_pulse_width timing group}

test libcheck-4.5 {the pulse widths are the entries at the slew, rise for high and fall for low} -body {
    libcheck::pulse_widths [kit::read_liberty [case libcheck_pulse.lib] {cml_div2_1}] 4
} -result {high 7.5 low 6.5}

test libcheck-4.6 {between two slews the widths are interpolated, and below the first extended} -body {
    # 12 ps: halfway from 4 ps (7.5, 6.5) to 20 ps (9.0, 8.0); 2 ps: an eighth of that below 4 ps
    set library [kit::read_liberty [case libcheck_pulse.lib] {cml_div2_1}]
    lmap slew {12 2} {lmap {level width} [libcheck::pulse_widths $library $slew] {format %.4f $width}}
} -result {{8.2500 7.2500} {7.3125 6.3125}}

test libcheck-4.7 {a sine's 20 % to 80 % time is 0.2048 of its period} -body {
    # 2 asin(0.6) / 2 pi = 1.28700 / 6.28319 = 0.204833; at 50 GHz, of 20 ps, 4.09666 ps
    format %.4f [libcheck::sine_slew 50]
} -result 4.0967

# the divider's rise from its start state against a second run

test libcheck-5.1 {within 0.5 ps below 10 ps, and within 5 % above, on either side} -body {
    list [libcheck::arc_within 8.49 8.0] [libcheck::arc_within 8.51 8.0] [libcheck::arc_within 7.51 8.0] [libcheck::arc_within 7.49 8.0] \
        [libcheck::arc_within 20.99 20.0] [libcheck::arc_within 21.01 20.0] [libcheck::arc_within 19.01 20.0] [libcheck::arc_within 18.99 20.0]
} -result {1 0 1 0 1 0 1 0}

test libcheck-5.2 {a doubled delay fails} -body {
    libcheck::arc_within 25.6 12.8
} -result 0

test libcheck-5.3 {the rise entry is read from the rising_edge arc of CK, between grid points} -body {
    format %.3f [libcheck::rise_entry [kit::read_liberty [case libcheck_pulse.lib] {cml_div2_1}] 10 20]
} -result 11.000

cleanupTests
