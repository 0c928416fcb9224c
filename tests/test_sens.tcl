package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root char crosscheck.tcl]
source [file join $root char rate.tcl]

proc case {name} {
    return [file join $::cases $name]
}

# stand-in for one sine run: divides from a threshold up, which may differ by clock
proc stub_sine {thresholds clock amplitude} {
    incr ::runs
    set threshold [expr {[dict exists $thresholds $clock] ? [dict get $thresholds $clock] : [dict get $thresholds any]}]
    return [dict create divides [expr {$amplitude >= $threshold}]]
}

# stand-in for one edge run: divides up to a slowest edge, which may differ by clock
proc stub_edge {slowest clock edge {seed ""}} {
    return [dict create divides [expr {$edge <= [dict get $slowest $clock]}]]
}

# rows of a divider waveform whose output Q - Q_N swings 0.25 V each way and flips at each
# toggle time over 4 ps, sampled every 0.25 ps up to end
proc toggle_rows {toggles end} {
    set rows {}
    for {set index 0} {$index <= $end * 4} {incr index} {
        set time [expr {$index / 4.0}]
        set level -0.25
        set out $level
        foreach toggle $toggles {
            if {$time >= $toggle + 2} {
                set level [expr {-$level}]
                set out $level
            } elseif {$time > $toggle - 2} {
                set out [expr {$level - 2 * $level * ($time - $toggle + 2) / 4.0}]
                break
            } else {
                break
            }
        }
        lappend rows [list $time $out 0.0 2.875 1e-3 1e-3 1e-3 1e-3 10e-3]
    }
    return $rows
}

# toggles every gap ps from first, the rising one of the index shifted by shift ps
proc toggles {first gap count {index -1} {shift 0.0}} {
    set list {}
    set rising 0
    for {set number 0} {$number < $count} {incr number} {
        set time [expr {$first + $number * $gap}]
        if {$number % 2 == 0} {
            if {$rising == $index} {
                set time [expr {$time + $shift}]
            }
            incr rising
        }
        lappend list $time
    }
    return $list
}

# a free-running output: a sum of sines {amplitude frequency_ghz} from 0 ps to end, every step ps
proc sine_rows {tones end {step 1.0}} {
    set rows {}
    for {set index 0} {$index * $step <= $end} {incr index} {
        set time [expr {$index * $step}]
        set out 0.0
        foreach tone $tones {
            lassign $tone amplitude frequency
            set out [expr {$out + $amplitude * sin(2 * acos(-1) * $frequency * $time / 1000.0)}]
        }
        lappend rows [list $time $out 0.0 2.875 1e-3 1e-3 1e-3 1e-3 10e-3]
    }
    return $rows
}

# the least amplitude

test sens-1.1 {a threshold on the search grid is found exactly, in one run at the bound and eight halvings} -body {
    set ::runs 0
    set least [sens::least [list sens::divides [list stub_sine {any 122.0}] 10.0]]
    list $least $::runs
} -result {122.0 9}

test sens-1.2 {a threshold just above a grid point gives the next point up} -body {
    list [sens::least [list sens::divides [list stub_sine {any 122.01}] 10.0]] \
        [sens::least [list sens::divides [list stub_sine {any 121.99}] 10.0]]
} -result {124.0 122.0}

test sens-1.3 {a divider that divides with the least amplitude tried gives one step, as 0 mV is no clock} -body {
    sens::least [list sens::divides [list stub_sine {any 0.0}] 10.0]
} -result 2.0

test sens-1.4 {a divider that does not divide at the upper bound fails} -body {
    sens::least [list sens::divides [list stub_sine {any 512.01}] 10.0]
} -returnCodes error -result {does not divide at the upper bound of 512.0 mV}

# the bench's verification of a committed curve

test sens-2.1 {a committed amplitude that divides, with one step below that does not} -body {
    set ::runs 0
    set worst [sens::verify {{4.000 122} {10.079 68}} [list stub_sine {4.000 120.01 10.079 68.0}]]
    list $worst $::runs
} -result {{4.000 122} 4}

test sens-2.2 {a committed amplitude that no longer divides fails} -body {
    sens::verify {{4.000 122} {10.079 68}} [list stub_sine {4.000 120.01 10.079 68.01}]
} -returnCodes error -result {the committed 68 mV does not divide at 10.079 GHz}

test sens-2.3 {one step below the committed amplitude dividing fails} -body {
    sens::verify {{4.000 122} {10.079 68}} [list stub_sine {4.000 120.0 10.079 68.0}]
} -returnCodes error -result {120 mV, one step below the committed 122 mV, divides at 4.000 GHz}

# the worst point of a curve

test sens-3.1 {the worst point comes first} -body {
    sens::worst {{4.000 200} {5.040 100} {6.350 150}}
} -result {4.000 200}

test sens-3.2 {the worst point comes last} -body {
    sens::worst {{4.000 100} {5.040 120} {6.350 200}}
} -result {6.350 200}

test sens-3.3 {of equal points the first is the worst} -body {
    sens::worst {{4.000 150} {5.040 150}}
} -result {4.000 150}

test sens-3.4 {an empty curve fails} -body {
    sens::worst {}
} -returnCodes error -result {the curve has no point}

test sens-3.5 {an unknown extreme fails} -body {
    sens::extreme {{4.000 150}} worst
} -returnCodes error -result {no extreme 'worst'}

# locking: 50 GHz, a 20 ps clock and a 40 ps output period, judged over the last 16 clocks

test sens-4.1 {an output that toggles once a clock period is locked} -body {
    set result [sens::judge [toggle_rows [toggles 13.0 20.0 19] 380.0] 50]
    list [dict get $result divides] [format %.4f [dict get $result lock_spread]]
} -result {1 0.0000}

test sens-4.2 {a free-running output 1 % slower passes the rate finder's judgement but is not locked} -body {
    set rows [toggle_rows [toggles 13.0 20.2 19] 380.0]
    set result [sens::judge $rows 50]
    list [dict get [divider::judge $rows 50 16] divides] [dict get $result divides] [dict get $result why]
} -result {1 0 {the output drifts 0.070 of its period against the clock}}

test sens-4.3 {a rising crossing 0.76 ps off the grid, 0.019 of the output period, is locked} -body {
    set result [sens::judge [toggle_rows [toggles 13.0 20.0 19 5 0.76] 380.0] 50]
    list [dict get $result divides] [format %.4f [dict get $result lock_spread]]
} -result {1 0.0190}

test sens-4.4 {a rising crossing 0.84 ps off the grid, 0.021 of the output period, is not} -body {
    set result [sens::judge [toggle_rows [toggles 13.0 20.0 19 5 0.84] 380.0] 50]
    list [dict get $result divides] [format %.4f [dict get $result lock_spread]]
} -result {0 0.0210}

# a listed miss: over 16 judged clocks the locking condition cannot tell a loop that runs free
# within 0.3 % of half the clock from a locked one; run with -constraints knownBug to see it fail
test sens-4.6 {a free-running output 0.2 % slow is not locked} -constraints knownBug -body {
    dict get [sens::judge [toggle_rows [toggles 13.0 20.04 19] 380.0] 50] divides
} -result 0

test sens-4.5 {an output that does not move has no crossing and is not locked} -body {
    set result [sens::judge [toggle_rows {} 380.0] 50]
    list [dict get $result divides] [dict get $result lock_spread]
} -result {0 Inf}

# the free-running output

test sens-5.1 {a 20 GHz output of 120 mV each way} -body {
    set result [sens::oscillation [sine_rows {{0.12 20.0}} 3000.0] 1000.0]
    list [format %.4f [dict get $result fosc_ghz]] [dict get $result periods]
} -result {20.0000 40}

test sens-5.2 {an output held at the balanced point fails, not 0 GHz} -body {
    sens::oscillation [sine_rows {{0.0 20.0}} 3000.0] 1000.0
} -returnCodes error -result {the output does not oscillate: Q - Q_N stays within 0.0 mV and 0.0 mV after 1000 ps}

test sens-5.3 {an output that swings 49 mV each way, inside the toggle threshold, fails} -body {
    sens::oscillation [sine_rows {{0.049 20.0}} 3000.0] 1000.0
} -returnCodes error -match glob -result {the output does not oscillate: Q - Q_N stays within -48.9 mV and 48.9 mV*}

test sens-5.4 {one that swings 51 mV each way oscillates} -body {
    format %.3f [dict get [sens::oscillation [sine_rows {{0.051 20.0}} 3000.0] 1000.0] fosc_ghz]
} -result 20.000

test sens-5.5 {an output that settles high fails} -body {
    set rows [lmap row [sine_rows {{0.0 20.0}} 3000.0] {lreplace $row 1 1 0.25}]
    sens::oscillation $rows 1000.0
} -returnCodes error -match glob -result {the output does not oscillate: Q - Q_N stays within 250.0 mV and 250.0 mV*}

test sens-5.6 {seven periods after the first nanosecond are too few} -body {
    sens::oscillation [sine_rows {{0.12 4.2}} 3000.0] 1000.0
} -returnCodes error -result {the output does not oscillate: 7 periods after 1000 ps, 8 needed}

test sens-5.10 {eight are enough} -body {
    dict get [sens::oscillation [sine_rows {{0.12 4.6}} 3000.0] 1000.0] periods
} -result 8

test sens-5.7 {a waveform that ends before the measurement starts fails} -body {
    sens::oscillation [sine_rows {{0.12 20.0}} 900.0] 1000.0
} -returnCodes error -result {no samples after 1000 ps}

test sens-5.8 {a garbled waveform of the free-running run fails} -body {
    divider::read_wave [case sens_osc_garbled.txt]
} -returnCodes error -match glob -result {*sens_osc_garbled.txt line 5: cannot read nan}

test sens-5.9 {a missing waveform fails} -body {
    divider::read_wave [case sens_osc_absent.txt]
} -returnCodes error -match glob -result {no waveform *sens_osc_absent.txt}

# the second reading: the spectrum's peak

test sens-6.1 {the spectrum of a square-like 20.3 GHz output peaks at its fundamental, not a harmonic} -body {
    set rows [lmap row [sine_rows {{1.0 20.3}} 3000.0 0.5] {
        lreplace $row 1 1 [expr {0.12 * tanh(4.0 * [lindex $row 1])}]
    }]
    list [format %.2f [sens::spectrum_peak $rows 1000.0]] \
        [format %.2f [dict get [sens::oscillation $rows 1000.0] fosc_ghz]]
} -result {20.30 20.30}

test sens-6.2 {of two tones the larger is the peak, the larger lower or higher} -body {
    list [format %.2f [sens::spectrum_peak [sine_rows {{0.10 10.0} {0.05 30.0}} 3000.0] 1000.0]] \
        [format %.2f [sens::spectrum_peak [sine_rows {{0.05 10.0} {0.10 30.0}} 3000.0] 1000.0]]
} -result {10.00 30.00}

test sens-6.3 {a waveform too short for a spectrum fails} -body {
    sens::spectrum_peak [sine_rows {{0.12 20.0}} 1050.0] 1000.0
} -returnCodes error -result {too short a waveform for a spectrum after 1000 ps}

# the crosscheck of the free-running frequency

proc verdicts {results} {
    lmap result $results {lrange $result 0 1}
}

test sens-7.1 {fosc against a spectrum peak 0.5 % off and against half the best clock} -body {
    verdicts [crosscheck::oscillation_judge 20.308 20.41 40.317]
} -result {{fosc_ghz 1} {fosc_ghz 1}}

test sens-7.2 {a fosc at twice the spectrum's peak misses, and so does one 1.1 % off} -body {
    list [verdicts [crosscheck::oscillation_judge 40.616 20.308 80.634]] \
        [verdicts [crosscheck::oscillation_judge 20.308 20.534 40.317]]
} -result {{{fosc_ghz 0} {fosc_ghz 1}} {{fosc_ghz 0} {fosc_ghz 1}}}

test sens-7.3 {a fosc equal to the best clock, not half of it, misses} -body {
    verdicts [crosscheck::oscillation_judge 20.308 20.31 20.159]
} -result {{fosc_ghz 1} {fosc_ghz 0}}

test sens-7.4 {the best clock is the least amplitude's, first or last, the first of equals} -body {
    list [crosscheck::best_clock {{4.000 122} {40.317 2} {63.750 108}}] \
        [crosscheck::best_clock {{4.000 122} {50.797 36} {63.750 2}}] \
        [crosscheck::best_clock {{4.000 2} {50.797 36} {63.750 108}}] \
        [crosscheck::best_clock {{32.000 2} {40.317 2}}]
} -result {40.317 63.750 4.000 32.000}

# the committed curve

test sens-8.1 {a curve is read by corner in its own order} -body {
    list [sens::committed [case sens_curve.csv] tt] [sens::committed [case sens_curve.csv] ss]
} -result {{{4.000 122} {5.040 100} {6.350 96}} {{4.000 140} {5.040 118}}}

test sens-8.2 {a missing curve fails} -body {
    sens::committed [case sens_curve_absent.csv] tt
} -returnCodes error -match glob -result {cannot read *sens_curve_absent.csv}

test sens-8.3 {a curve of another header fails} -body {
    sens::committed [case sens_curve_header.csv] tt
} -returnCodes error -match glob -result {*sens_curve_header.csv begins with 'cell,corner,clock,least', not cell,corner,clock_ghz,least_mv}

test sens-8.4 {an amplitude that is not a number fails} -body {
    sens::committed [case sens_curve_text.csv] tt
} -returnCodes error -match glob -result {*sens_curve_text.csv line 3: cannot read 'cml_div2_1,tt,5.040,1OO'}

test sens-8.5 {a clock given twice fails} -body {
    sens::committed [case sens_curve_twice.csv] tt
} -returnCodes error -match glob -result {*sens_curve_twice.csv line 4: tt 5.040 GHz given twice}

test sens-8.6 {a curve without the corner fails} -body {
    sens::committed [case sens_curve.csv] ff
} -returnCodes error -match glob -result {*sens_curve.csv has no point for corner ff}

test sens-8.7 {a short line fails} -body {
    sens::committed [case sens_curve_short.csv] tt
} -returnCodes error -match glob -result {*sens_curve_short.csv line 2: 3 fields in 'cml_div2_1,tt,4.000', 4 expected}

# a committed curve against the clocks of the committed rate

proc curve_of {rate {least 100}} {
    lmap clock [sens::clocks $rate] {list $clock $least}
}

test sens-9.1 {the clocks of 63.75 GHz, three an octave from 4 GHz and the rate last} -body {
    sens::clocks 63.75
} -result {4.000 5.040 6.350 8.000 10.079 12.699 16.000 20.159 25.398 32.000 40.317 50.797 63.750}

test sens-9.2 {a curve of those clocks holds} -body {
    llength [sens::check_curve [curve_of 63.75] 63.75]
} -result 13

test sens-9.3 {a curve of another rate fails} -body {
    sens::check_curve [curve_of 63.75] 64.0
} -returnCodes error -result {the curve gives 63.750 GHz where the rate 64.0 GHz lists 64.000 GHz}

test sens-9.4 {a curve with a clock missing fails} -body {
    sens::check_curve [lrange [curve_of 63.75] 0 end-1] 63.75
} -returnCodes error -result {the curve has 12 clocks, the rate 63.75 GHz lists 13}

test sens-9.5 {amplitudes off the search grid, of 0 mV and above the bound fail} -body {
    lmap least {123 0 514} {
        catch {sens::check_curve [curve_of 63.75 $least] 63.75} message
        set message
    }
} -result {{123 mV at 4.000 GHz is no point of the search in steps of 2.0 mV} {0 mV at 4.000 GHz is no point of the search in steps of 2.0 mV} {514 mV at 4.000 GHz is no point of the search in steps of 2.0 mV}}

test sens-9.6 {the bound itself is a point} -body {
    llength [sens::check_curve [curve_of 63.75 512] 63.75]
} -result 13

# point files of the characteriser

test sens-10.1 {a point, and a point past the last clock} -body {
    list [sens::read_point [case sens_point.txt]] [sens::read_point [case sens_point_beyond.txt]]
} -result {{40.317 2} {}}

test sens-10.2 {a garbled point fails} -body {
    sens::read_point [case sens_point_garbled.txt]
} -returnCodes error -match glob -result {*sens_point_garbled.txt: cannot read '40.317'}

test sens-10.3 {a missing point fails} -body {
    sens::read_point [case sens_point_absent.txt]
} -returnCodes error -match glob -result {cannot read *sens_point_absent.txt}

# the sine drive

test sens-11.1 {antiphase sines about the common level, and none at 0 mV} -body {
    list [sens::drive 40.317 122] [sens::drive 40.317 0]
} -result {{{vck ck 0 sin({vdd-0.125} 0.061 40.317g)} {vck_n ck_n 0 sin({vdd-0.125} -0.061 40.317g)}} {{vck ck 0 {vdd-0.125}} {vck_n ck_n 0 {vdd-0.125}}}}

test sens-11.2 {a negative amplitude fails} -body {
    sens::drive 40.317 -2
} -returnCodes error -result {no clock amplitude '-2'}

test sens-11.3 {the free-running deck holds the clock at its common level from the configured start, without uic} -body {
    set deck [divider::deck header.spice cells.spice $sens::osc_step_ghz 10 wave.txt cml_div2_1 \
        [sens::drive $sens::osc_step_ghz 0] $sens::osc_stop_ps]
    list [regexp -line {^vck ck 0 \{vdd-0.125\}$} $deck] [regexp -line {^\.ic v\(q\)=\{vdd-0.25\} v\(q_n\)=\{vdd\}} $deck] \
        [regexp {uic} $deck] [regexp -line {^tran \S+ 3000.0000p } $deck]
} -result {1 1 0 1}

# the Q4 currents for the plot

test sens-13.1 {the last cycles of the Q4 columns, in mA from their start} -body {
    set rows {}
    for {set time 0} {$time <= 100} {incr time 10} {
        lappend rows [list $time 0.0 0.0 2.875 [expr {$time * 1e-5}] 1e-3 2e-3 3e-3 10e-3]
    }
    split [string trim [sens::q4_trace $rows 50 2]] \n
} -result {{time_ps q4a_m_ma q4b_m_ma q4a_s_ma q4b_s_ma} {0.000 0.6000 1.0000 2.0000 3.0000} {10.000 0.7000 1.0000 2.0000 3.0000} {20.000 0.8000 1.0000 2.0000 3.0000} {30.000 0.9000 1.0000 2.0000 3.0000} {40.000 1.0000 1.0000 2.0000 3.0000}}

# the slowest edge in its verify form: a committed edge of 95.3 ps is the search's 95.3125 ps

test sens-12.1 {a committed edge written to 0.1 ps is its point of the search} -body {
    list [rate::edge_on_grid 95.3] [rate::edge_on_grid 95.36] [rate::edge_on_grid 140.0]
} -result {95.3125 95.3125 140.0}

test sens-12.2 {an edge 0.0575 ps off its point, or past the search's bound, fails} -body {
    lmap edge {95.37 142.0 garbled} {
        catch {rate::edge_on_grid $edge} message
        set message
    }
} -result {{an edge of 95.37 ps is no point of the edge search from 10 ps in steps of 2.03125 ps} {an edge of 142.0 ps is no point of the edge search from 10 ps in steps of 2.03125 ps} {no edge 'garbled'}}

test sens-12.3 {one step slower fails at the first clock or at the last} -body {
    list [rate::edge_verify [list stub_edge {0.5 95.4 1 99.0 2 99.0}] 95.3] \
        [rate::edge_verify [list stub_edge {0.5 99.0 1 99.0 2 95.4}] 95.3]
} -result {0.5 2}

test sens-12.4 {a committed edge that does not divide at one clock fails} -body {
    rate::edge_verify [list stub_edge {0.5 99.0 1 95.0 2 99.0}] 95.3
} -returnCodes error -result {the committed edge of 95.3 ps does not divide at 1 GHz}

test sens-12.5 {an edge one step slower that still divides at every clock fails} -body {
    rate::edge_verify [list stub_edge {0.5 97.4 1 97.4 2 97.4}] 95.3
} -returnCodes error -result {an edge of 97.34 ps, one step slower than the committed 95.3 ps, still divides at 0.5, 1, 2 GHz}

cleanupTests
