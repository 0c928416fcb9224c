package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root char constraint.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc wave {name} {
    return [divider::read_wave [case $name] 3]
}

# rows of Q and Q_N: settled at 2.75 V and 3.0 V to 10 ps, then straight to the given ends at 20 ps
proc ending {q q_n} {
    return [list {0 2.75 3.0} {10 2.75 3.0} [list 20 $q $q_n] [list 30 $q $q_n]]
}

# stand-ins for one run: a boundary above or below which it passes, one with a passing island
# below its boundary, and one that never changes
proc above {boundary gap} {
    return [expr {$gap >= $boundary}]
}

proc below {boundary gap} {
    return [expr {$gap <= $boundary}]
}

proc always {outcome gap} {
    return $outcome
}

proc island {boundary from to gap} {
    return [expr {$gap >= $boundary || ($gap >= $from && $gap <= $to)}]
}

# stand-ins for the slew axis and a run's folder, so that a whole job runs without ngspice
proc stub_job {} {
    rename constraint::slews real_slews
    proc constraint::slews {corner} {
        return {5.0000 20.0000 80.0000}
    }
    rename arcs::prepare real_prepare
    proc arcs::prepare {folder corner cell} {
        return {header.spice cells.spice {xdut ck ck_n q q_n vb vcc vee cml_div2_1}}
    }
}

proc unstub_job {} {
    rename constraint::slews {}
    rename real_slews constraint::slews
    rename arcs::prepare {}
    rename real_prepare arcs::prepare
}

# setup: the latch took the new data

test constraint-1.1 {a capture: Q and Q_N cross over and end at each other's level} -body {
    constraint::captures [wave constraint_capture.txt] 10 60
} -result 1

test constraint-1.2 {a capture that fails: Q moves 100 mV and falls back} -body {
    constraint::captures [wave constraint_no_capture.txt] 10 60
} -result 0

test constraint-1.3 {an end 29 % of the swing short of the new level captures, 31 % does not} -body {
    # 30 % of 250 mV is 75 mV
    list [constraint::captures [ending 2.9275 2.8225] 5 30] [constraint::captures [ending 2.9225 2.8225] 5 30]
} -result {1 0}

test constraint-1.4 {both wires must end at their new levels, Q_N as well as Q} -body {
    list [constraint::captures [ending 3.0 2.8225] 5 30] [constraint::captures [ending 3.0 2.8275] 5 30]
} -result {1 0}

test constraint-1.5 {the levels come from the pair in either state} -body {
    # Q high and Q_N low before the edges: the new levels are the other way round
    set rows [list {0 3.0 2.75} {10 3.0 2.75} {20 2.76 2.99} {30 2.76 2.99}]
    list [constraint::captures $rows 5 30] [constraint::captures [ending 2.76 2.99] 5 30]
} -result {1 0}

test constraint-1.6 {a pair 99 mV apart before the edges has not settled and fails} -body {
    constraint::captures [list {0 2.75 2.849} {10 2.75 2.849} {20 2.849 2.75}] 5 20
} -returnCodes error -result {Q and Q_N lie 99.0 mV apart at 5.0 ps, not settled}

test constraint-1.7 {a pair 101 mV apart before the edges is judged} -body {
    constraint::captures [list {0 2.75 2.851} {10 2.75 2.851} {20 2.851 2.75}] 5 20
} -result 1

test constraint-1.8 {an end after the waveform fails} -body {
    constraint::captures [wave constraint_capture.txt] 10 61
} -returnCodes error -result {61.000 ps lies outside the waveform, 0.000 ps to 60.000 ps}

# hold: the latch kept its data and neither wire passed the midpoint

test constraint-2.1 {an output that passes its midpoint and comes back does not hold} -body {
    constraint::holds [wave constraint_hold_back.txt] 10 60
} -result 0

test constraint-2.2 {an output that stays below its midpoint holds} -body {
    constraint::holds [wave constraint_hold_below.txt] 10 60
} -result 1

test constraint-2.3 {Q_N passing its midpoint alone is enough to fail} -body {
    set rows [list {0 2.75 3.0} {10 2.75 3.0} {15 2.76 2.87} {20 2.75 3.0} {30 2.75 3.0}]
    constraint::holds $rows 5 30
} -result 0

test constraint-2.4 {a hold that ends 29 % of the swing from the old level holds, 31 % does not} -body {
    list [constraint::holds [ending 2.8225 3.0] 5 30] [constraint::holds [ending 2.8275 3.0] 5 30]
} -result {1 0}

test constraint-2.5 {a captured latch does not hold} -body {
    constraint::holds [wave constraint_capture.txt] 10 60
} -result 0

test constraint-2.6 {a window with no samples fails} -body {
    constraint::passes [wave constraint_capture.txt] {middle 2.875} 1 10.2 10.8
} -returnCodes error -result {no samples between 10.2 ps and 10.8 ps}

# pulse width: Q toggles once and stays

test constraint-3.1 {a pulse high that toggles Q} -body {
    constraint::toggled [wave constraint_capture.txt] 10 10 60 high
} -result 1

test constraint-3.2 {a pulse high that does not toggle Q} -body {
    constraint::toggled [wave constraint_no_capture.txt] 10 10 60 high
} -result 0

test constraint-3.3 {Q that ends high after passing its midpoint three times did not toggle once} -body {
    constraint::toggled [wave constraint_toggle_glitch.txt] 10 10 60 high
} -result 0

test constraint-3.4 {a pulse low that toggles Q back low} -body {
    constraint::toggled [wave constraint_toggle_back.txt] 5 40 60 low
} -result 1

test constraint-3.5 {a pulse low that leaves Q high} -body {
    constraint::toggled [wave constraint_toggle_back.txt] 5 40 44 low
} -result 0

test constraint-3.6 {a pulse low before Q has toggled high fails the run} -body {
    constraint::toggled [wave constraint_no_capture.txt] 10 40 60 low
} -returnCodes error -result {Q has not toggled high by 40.0 ps, before the low pulse}

# searches

test constraint-4.1 {a search on a known boundary lands within one step on the passing side} -body {
    # walk 30, 20 and 10 pass and 0 fails; 7 halvings of 10 ps leave 0.078 ps
    set steps [constraint::steps 10]
    set found [constraint::search 40 -40 8 $steps {above 3.7}]
    set passing [dict get $found passing]
    list $steps [dict get $found runs] [expr {$passing >= 3.7}] [expr {$passing - 3.7 < 10.0 / 2 ** $steps}] \
        [expr {abs($passing - [dict get $found failing]) == 10.0 / 2 ** $steps}]
} -result {7 13 1 1 1}

test constraint-4.2 {a passing end below the failing end is searched the same way} -body {
    # passes from 0 up to 2.5 and fails above it
    set found [constraint::search 0 10 4 6 {below 2.5}]
    list [expr {[dict get $found passing] <= 2.5}] [expr {2.5 - [dict get $found passing] < 2.5 / 64}]
} -result {1 1}

test constraint-4.3 {a passing island at the midpoint of the bracket does not catch the search} -body {
    # a plain bisection from 40 and -40 would try 0 first and end at -1
    set found [constraint::search 40 -40 8 7 {island 15 -1 1}]
    set passing [dict get $found passing]
    list [expr {$passing >= 15 && $passing - 15 < 0.1}] [dict get $found runs]
} -result {1 12}

test constraint-4.4 {a boundary within the last walk step is found from the failing end} -body {
    set found [constraint::search 40 -40 8 7 {above -35}]
    list [expr {[dict get $found passing] >= -35 && [dict get $found passing] + 35 < 0.1}] [dict get $found runs]
} -result {1 16}

test constraint-4.5 {a search that passes at both ends finds no boundary and fails} -body {
    constraint::search 40 -40 8 7 {always 1}
} -returnCodes error -result {passes at -40.0000 ps, the end of the bracket that must fail}

test constraint-4.6 {a search that fails at both ends finds no boundary and fails} -body {
    constraint::search 40 -40 8 7 {always 0}
} -returnCodes error -result {fails at 40.0000 ps, the end of the bracket that must pass}

test constraint-4.7 {steps bring a bracket to 0.1 ps or under, and no further} -body {
    list [constraint::steps 0.1] [constraint::steps 0.2] [constraint::steps 0.2001] [constraint::steps 9.3122]
} -result {0 1 2 7}

# jobs, with stand-ins for the runs

test constraint-5.1 {a setup job brackets from the two ramps and reports the passing end} -setup {
    stub_job
    rename constraint::latch real_latch
    proc constraint::latch {job kind edge gap} {
        expr {$gap >= -1.23}
    }
} -body {
    # ramps of 8.3333 ps and 33.3333 ps, so a bracket of 20.8333 ps + 30 ps either side; the walk
    # passes at 38.125, 25.4167, 12.7083 and 0 ps and fails at -12.7083 ps, and 7 halvings of
    # 12.7083 ps follow: 2 + 5 + 7 runs
    set figures [constraint::latch_job /nowhere {name tt} setup rise 0 1]
    set value [dict get $figures value_ps]
    list [dict get $figures related_slew_ps] [dict get $figures constrained_slew_ps] \
        [dict get $figures start_passing_ps] [dict get $figures start_failing_ps] [dict get $figures walk] \
        [dict get $figures steps] [dict get $figures runs] \
        [expr {$value >= -1.23 && $value - [dict get $figures failing_ps] <= 0.1}]
} -cleanup {
    rename constraint::latch {}
    rename real_latch constraint::latch
    unstub_job
} -result {5.0000 20.0000 50.8333 -50.8333 8 7 14 1}

test constraint-5.2 {a point off the axis fails} -setup {
    stub_job
} -body {
    constraint::latch_job /nowhere {name tt} hold rise 3 0
} -cleanup {
    unstub_job
} -returnCodes error -result {no constraint point 3_0}

test constraint-5.3 {a divider that toggles at the shortest pulse is reported, with no figure} -setup {
    stub_job
    rename constraint::pulse real_pulse
    proc constraint::pulse {job level width} {
        return 1
    }
} -body {
    constraint::pulse_job /nowhere {name tt} high 0
} -cleanup {
    rename constraint::pulse {}
    rename real_pulse constraint::pulse
    unstub_job
} -returnCodes error -result {cml_div2_1 toggles at every width down to 0.8333 ps, a pulse that reaches 10 % of the swing}

test constraint-5.4 {a divider that never toggles fails at the long end} -setup {
    stub_job
    rename constraint::pulse real_pulse
    proc constraint::pulse {job level width} {
        return 0
    }
} -body {
    constraint::pulse_job /nowhere {name tt} low 2
} -cleanup {
    rename constraint::pulse {}
    rename real_pulse constraint::pulse
    unstub_job
} -returnCodes error -result {fails at 163.3333 ps, the end of the bracket that must pass}

test constraint-5.5 {an unknown corner, edge or pulse level is refused} -body {
    list [catch {constraint::main setup nokit/rise/0_0 /nowhere/out.txt} one] $one \
        [catch {constraint::main hold tt/up/0_0 /nowhere/out.txt} two] $two \
        [catch {constraint::main pulse tt/rise/0 /nowhere/out.txt} three] $three
} -result {1 {no corner 'nokit'} 1 {no edge 'up'} 1 {no pulse level 'rise'}}

# waveforms and sources

test constraint-6.1 {a missing waveform fails} -body {
    constraint::captures [wave constraint_absent.txt] 10 60
} -returnCodes error -match glob -result {no waveform *constraint_absent.txt}

test constraint-6.2 {a garbled waveform fails} -body {
    constraint::holds [wave constraint_garbled.txt] 0 2
} -returnCodes error -match glob -result {*constraint_garbled.txt line 3: cannot read 3.0x}

test constraint-6.3 {a short pulse with slow edges: the two ramps add up to a 40 % plateau} -body {
    # ramps of 10 ps about 100 ps and 104 ps: 95 ps to 105 ps up and 99 ps to 109 ps down
    constraint::shares 0 {{100 rise 10} {104 fall 10}}
} -result {{0.0000 0.0} {95.0000 0.0} {99.0000 0.4} {105.0000 0.4} {109.0000 0.0}}

test constraint-6.4 {shares are clipped to 0..1} -body {
    constraint::shares 1 {{100 rise 10}}
} -result {{0.0000 1.0} {95.0000 1.0} {105.0000 1.0}}

test constraint-6.5 {a ramp that begins at 0 ps fails} -body {
    constraint::shares 0 {{5 rise 10}}
} -returnCodes error -result {a ramp begins at 0.0000 ps, not after 0 ps}

test constraint-6.6 {a pair's sources: the pin and its complement in antiphase} -body {
    constraint::sources CK 1 {{100 fall 10}}
} -result {{vck ck 0 pwl(0.0000p {vdd-0.000000} 95.0000p {vdd-0.000000} 105.0000p {vdd-0.250000})} {vck_n ck_n 0 pwl(0.0000p {vdd-0.250000} 95.0000p {vdd-0.250000} 105.0000p {vdd-0.000000})}}

test constraint-6.7 {the divider's deck starts with Q low and loads Q and Q_N with 2 fF} -body {
    set deck [constraint::deck "title" h.spice c.spice "xdut ck ck_n q q_n vb vcc vee cml_div2_1" cml_div2_1 {} 300]
    list [regexp -line {^\.ic v\(q\)=\{vdd-0.25\} v\(q_n\)=\{vdd\} } $deck] [regexp -all -line {^c\S+ q(_n)? 0 2f$} $deck]
} -result {1 2}

cleanupTests
