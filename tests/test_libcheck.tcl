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

cleanupTests
