package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root char bench.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc judged {name clock} {
    return [divider::judge [divider::read_wave [case $name]] $clock]
}

proc scratch {} {
    set folder [file join $::root build tests divider_[pid]]
    file mkdir $folder
    return $folder
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# stand-ins for one ngspice run: divides up to fmax with edges up to 90 ps, and the Q4
# ratio drops under the floor above knee
proc stub_run {fmax knee clock edge {seed ""}} {
    set divides [expr {$clock <= $fmax && $edge <= 90.0}]
    set ratio [expr {$clock <= $knee ? 0.5 : 0.05}]
    return [dict create divides $divides why "" toggles 6 q4_min_ratio $ratio supply_ma 10.0]
}

proc stub_fails_at {bad fmax clock edge {seed ""}} {
    set divides [expr {$clock != $bad && $clock <= $fmax}]
    return [dict create divides $divides why "" toggles 6 q4_min_ratio 0.5 supply_ma 10.0]
}

# one mismatch sample whose Q4 ratio drops above 40 GHz
proc stub_sample {fmax knee weak clock edge {seed ""}} {
    if {$seed eq $weak && $clock > 40.0} {
        return [dict create divides 1 why "" toggles 6 q4_min_ratio 0.05 supply_ma 10.0]
    }
    return [stub_run $fmax $knee $clock $edge]
}

proc below {limit value} {
    return [expr {$value <= $limit}]
}

set tt {name tt process tt vdd 3.0 temp 27}
set ss {name ss process ss vdd 2.85 temp 85 hbt wcs res wcs cap wcs}

# division

test divider-1.1 {an output that toggles once a clock period divides} -body {
    dict get [judged divider_divides.txt 50] divides
} -result 1

test divider-1.2 {a toggle missing mid-way fails} -body {
    set result [judged divider_skips.txt 50]
    list [dict get $result divides] [dict get $result why]
} -result {0 {toggles 40.0 ps apart at 151.0 ps, the clock period is 20.0 ps}}

test divider-1.3 {an output that follows the clock fails} -body {
    set result [judged divider_follows.txt 50]
    list [dict get $result divides] [dict get $result toggles]
} -result {0 12}

# at 50 GHz: halves of 16 and 24 ps are within half a period of 20 ps, and each output period is
# 40 ps; halves of 8 and 32 ps are not; toggles 25 ps apart give an output period of 50 ps, 25 %
# over 40 ps

test divider-1.6 {a skewed duty cycle of 16 ps and 24 ps halves still divides} -body {
    dict get [judged divider_skewed.txt 50] divides
} -result 1

test divider-1.7 {halves of 8 ps and 32 ps do not} -body {
    dict get [judged divider_split.txt 50] divides
} -result 0

test divider-1.8 {an output period of 50 ps at a 20 ps clock does not divide} -body {
    dict get [judged divider_slow_period.txt 50] divides
} -result 0

test divider-1.4 {a toggle missing in the last judged cycle fails} -body {
    dict get [judged divider_skips_last.txt 50] divides
} -result 0

test divider-1.5 {a waveform shorter than the judged cycles fails} -body {
    judged divider_divides.txt 5
} -returnCodes error -match glob -result {the waveform ends at 200.0 ps, before 6 cycles could be judged}

# Q4 current

test divider-2.1 {Q4 just above 10 % of its mean} -body {
    # q4b_m is 0.101 mA for 8 ps and 1.899 mA for 8 ps of each 20 ps, with 2 ps ramps, so
    # its mean is (0.101 + 1.899) / 2 = 1.000 mA and 0.101 / 1.000 = 0.101
    set result [judged divider_q4_above.txt 50]
    list [format %.4f [dict get $result q4_min_ratio]] [rate::passes [list apply {{result clock edge {seed ""}} {set result}} $result] rate 50]
} -result {0.1010 1}

test divider-2.2 {Q4 just below 10 % of its mean} -body {
    # q4a_s: 0.099 mA and 1.901 mA, mean 1.000 mA, so 0.099
    set result [judged divider_q4_below.txt 50]
    list [format %.4f [dict get $result q4_min_ratio]] [rate::passes [list apply {{result clock edge {seed ""}} {set result}} $result] rate 50]
} -result {0.0990 0}

test divider-2.3 {the least Q4 is picked in the first or the last of the four columns} -body {
    # 0.3 mA and 1.7 mA give 0.3, against 0.6 mA and 1.4 mA in the other column
    lmap name {divider_q4_low_first.txt divider_q4_low_last.txt} {
        format %.4f [dict get [judged $name 50] q4_min_ratio]
    }
} -result {0.3000 0.3000}

test divider-2.4 {means are taken over the judged cycles when no sample falls on their start} -body {
    # a constant 10 mA supply and constant Q4 currents, the last sample at 200.5 ps
    set result [judged divider_supply_unaligned.txt 50]
    list [format %.4f [dict get $result supply_ma]] [format %.4f [dict get $result q4_min_ratio]]
} -result {10.0000 1.0000}

# inputs that can't be read

test divider-3.1 {a missing waveform fails} -body {
    divider::read_wave [case divider_wave_absent.txt]
} -returnCodes error -match glob -result {no waveform *divider_wave_absent.txt}

test divider-3.2 {a value that is not a number fails} -body {
    divider::read_wave [case divider_wave_text.txt]
} -returnCodes error -match glob -result {*divider_wave_text.txt line 4: cannot read 1.000000e-1x}

test divider-3.3 {a short row fails} -body {
    divider::read_wave [case divider_wave_short_row.txt]
} -returnCodes error -match glob -result {*divider_wave_short_row.txt line 4: 8 values, 9 expected}

test divider-3.4 {a file of the wrong column count fails} -body {
    divider::read_wave [case divider_wave_columns.txt]
} -returnCodes error -match glob -result {*divider_wave_columns.txt: 8 columns, 9 expected}

test divider-3.5 {a header alone fails} -body {
    divider::read_wave [case divider_wave_header_only.txt]
} -returnCodes error -match glob -result {*divider_wave_header_only.txt holds no waveform}

test divider-3.6 {a -nan in the output fails} -body {
    # glibc, and so ngspice's wrdata, prints a negative NaN as -nan
    divider::read_wave [case divider_wave_nan.txt]
} -returnCodes error -match glob -result {*divider_wave_nan.txt line 102: cannot read -nan}

test divider-3.7 {an ngspice run on a missing netlist fails, with no waveform left from before} -body {
    set folder [file join [scratch] missing]
    file mkdir $folder
    file copy -force [case divider_divides.txt] [file join $folder wave.txt]
    write_file [file join $folder header.spice] [divider::header $tt]
    divider::simulate $folder [file join $folder header.spice] [file join $folder absent.spice] 50 10
} -returnCodes error -match glob -result {ngspice failed at 50 GHz in *missing: *}

test divider-3.8 {an ngspice run on an unknown model fails} -body {
    set folder [file join [scratch] nokit]
    file mkdir $folder
    write_file [file join $folder header.spice] [divider::header $tt]
    divider::simulate $folder [file join $folder header.spice] [case divider_nokit.spice] 50 10
} -returnCodes error -match glob -result {ngspice failed at 50 GHz in *nokit: *}

test divider-3.9 {a deck runs ngspice on one thread} -body {
    set deck [divider::deck header.spice cells.spice 50 10 wave.txt]
    list [regexp -line {^set num_threads=1$} $deck] [regexp -nocase {\sm=} $deck]
} -result {1 0}

# corners and the datasheet

test divider-4.1 {each corner reads its own rate back, whichever comes first} -body {
    set fast [rate::characterise $tt {stub_run 61.3 61.3}]
    set slow [rate::characterise $ss {stub_run 47.9 47.9}]
    set folder [scratch]
    write_file [file join $folder fast_first.csv] [rate::csv [list $fast $slow]]
    write_file [file join $folder fast_last.csv] [rate::csv [list $slow $fast]]
    set rates {}
    foreach name {fast_first.csv fast_last.csv} {
        foreach corner {tt ss} {
            lappend rates [dict get [divider::committed [file join $folder $name] $corner] rate_ghz]
        }
    }
    set rates
} -result {61.250 47.500 61.250 47.500}

test divider-4.2 {the least edge is picked in every position} -body {
    list [divider::slowest_edge {45.5 90.0 140.0}] [divider::slowest_edge {90.0 45.5 140.0}] \
        [divider::slowest_edge {140.0 90.0 45.5}]
} -result {45.5 45.5 45.5}

test divider-4.3 {no edge fails} -body {
    divider::slowest_edge {}
} -returnCodes error -result {no edge was found}

test divider-4.4 {a missing datasheet fails} -body {
    divider::committed [case divider_datasheet_absent.csv] tt
} -returnCodes error -match glob -result {cannot read *divider_datasheet_absent.csv}

test divider-4.5 {a corner absent from a well-formed datasheet fails} -body {
    set path [file join [scratch] datasheet.csv]
    write_file $path [rate::csv [list [rate::characterise $tt {stub_run 61.3 61.3}]]]
    list [catch {divider::committed $path ss} message] $message \
        [catch {divider::committed [case divider_datasheet_no_ss.csv] ss} message] $message
} -match glob -result {1 {*datasheet.csv has no row of cml_div2_1 for corner ss} 1 {*divider_datasheet_no_ss.csv has no row of cml_div2_1 for corner ss}}

test divider-4.6 {a figure given twice fails} -body {
    divider::committed [case divider_datasheet_twice.csv] tt
} -returnCodes error -match glob -result {*divider_datasheet_twice.csv line 213: cml_div2_1 ss rate_ghz given twice}

test divider-4.7 {a short row fails even for another corner} -body {
    divider::committed [case divider_datasheet_short.csv] tt
} -returnCodes error -match glob -result {*divider_datasheet_short.csv line 212: 3 fields in 'cml_div2_1,ss,40.625', 4 expected}

test divider-4.8 {a garbled figure of another cell fails} -body {
    divider::committed [case divider_datasheet_garbled.csv] tt
} -returnCodes error -match glob -result {*divider_datasheet_garbled.csv line 9: delay_ps '4.9.4' is not a number}

test divider-4.9 {a datasheet in the wide form of one row a corner fails} -body {
    divider::committed [case divider_datasheet_wide.csv] tt
} -returnCodes error -match glob -result {*divider_datasheet_wide.csv begins with 'corner,vdd_v,*', not cell,corner,figure,value}

test divider-4.10 {the whole datasheet gives the divider's figures of a corner alone} -body {
    set figures [divider::committed [case datasheet_good.csv] ss]
    list [dict get $figures rate_ghz] [dict get $figures max_transition_ps] [dict get $figures load] \
        [dict get $figures swing_mv] [dict size $figures]
} -result {40.625 74.4 {cml_div2_1 CK + 20 fF} 231.0 25}

test divider-4.11 {the rate finder's rows are one a figure, and a value with a comma fails} -body {
    set row [rate::characterise $tt {stub_run 61.3 61.3}]
    set lines [split [string trim [rate::csv [list $row]]] \n]
    dict set row load "a, b"
    list [lindex $lines 0] [llength $lines] [lindex $lines 4] [catch {rate::csv [list $row]} message] $message
} -result {cell,corner,figure,value 12 cml_div2_1,tt,rate_ghz,61.250 1 {load 'a, b' does not fit one field}}

# searches

test divider-5.1 {the bisection ends within (high - low) / 2^steps below the threshold} -body {
    set edge [divider::bisect 0 1 10 {below 0.3}]
    list [expr {$edge <= 0.3}] [expr {0.3 - $edge < 1.0 / 1024}]
} -result {1 1}

test divider-5.2 {a test that fails at the lower bound fails the bisection} -body {
    divider::bisect 0.5 1 10 {below 0.3}
} -returnCodes error -result {fails at the lower bound 0.5}

test divider-5.3 {a test that passes at the upper bound fails the bisection} -body {
    divider::bisect 0 0.2 10 {below 0.3}
} -returnCodes error -result {passes at the upper bound 0.2}

test divider-5.4 {a Q4 floor that bites below the divide limit gives a rate under fmax} -body {
    # rate steps are 80 / 2^7 = 0.625 GHz from 20 GHz, fmax steps 55 / 2^7 from the rate
    set row [rate::characterise $tt {stub_run 61.3 45.2}]
    set rate [dict get $row rate_ghz]
    set fmax [dict get $row fmax_ghz]
    list $rate [expr {$rate < $fmax}] [expr {$fmax <= 61.3 && 61.3 - $fmax < 55.0 / 128}]
} -result {45.000 1 1}

test divider-5.5 {one mismatch sample that fails the Q4 floor lowers the rate alone} -body {
    set row [rate::characterise $tt {stub_sample 61.3 61.3 107}]
    set fmax [dict get $row fmax_ghz]
    list [dict get $row rate_ghz] [expr {$fmax <= 61.3 && 61.3 - $fmax < 60.0 / 128}]
} -result {40.000 1}

test divider-6.1 {one failing clock mid-list is counted once} -body {
    set result [bench::sweep [divider::clocks 0.5 40] {stub_fails_at 4.0 100}]
    list [llength [dict get $result failures]] [dict get $result failures] [dict get $result lowest]
} -result {1 4.000 0.500}

test divider-6.2 {a failing first clock leaves the next as the lowest} -body {
    set result [bench::sweep [divider::clocks 0.5 40] {stub_fails_at 0.5 100}]
    list [llength [dict get $result failures]] [dict get $result lowest]
} -result {1 0.630}

test divider-6.3 {fmax falls back to the highest listed clock that divides when the rate fails} -body {
    set clocks [divider::clocks 0.5 40]
    set run {stub_fails_at none 35}
    set failures [dict get [bench::sweep $clocks $run] failures]
    list $failures [bench::fmax $clocks $failures 40.000 $run]
} -result {40.000 32.000}

test divider-6.4 {fmax is searched from the rate up when the rate divides} -body {
    set clocks [divider::clocks 0.5 40]
    set run {stub_fails_at none 61.3}
    set fmax [bench::fmax $clocks [dict get [bench::sweep $clocks $run] failures] 40.000 $run]
    expr {$fmax <= 61.3 && 61.3 - $fmax < 60.0 / 128}
} -result 1

# power-delay product

test divider-7.1 {hand calculation: 10 mA at 3.0 V and 50 GHz is 150 fJ a latch} -body {
    # 10 mA x 3.0 V / 2 = 15 mW a latch, times 1 / (2 x 50 GHz) = 10 ps, is 150 fJ. The whole
    # divider's power or a full clock period would each give 300 fJ.
    format %.3f [divider::pdp_fj 10.0 3.0 50.0]
} -result 150.000

test divider-7.2 {the same 150 fJ from a constant 10 mA supply waveform} -body {
    set result [judged divider_divides.txt 50]
    list [format %.3f [dict get $result supply_ma]] [format %.3f [divider::pdp_fj [dict get $result supply_ma] 3.0 50.0]]
} -result {10.000 150.000}

test divider-7.3 {the datasheet row gives 15 mW and 150 fJ a latch at 50 GHz} -body {
    # the stub divides up to exactly 50 GHz, which both searches reach
    set row [rate::characterise $tt {stub_run 50.0 50.0}]
    lmap field {fmax_ghz supply_ma power_mw_latch pdp_fj} { dict get $row $field }
} -result {50.000 10.00 15.00 150.0}

# clock list and drive

test divider-8.1 {clocks from 0.5 GHz step by at most a third of an octave and end at the high end} -body {
    set list [divider::clocks 0.5 40]
    set steps [lmap lower [lrange $list 0 end-1] upper [lrange $list 1 end] {
        expr {$upper > $lower && $upper / $lower <= 2 ** (1 / 3.0) * 1.001}
    }]
    list [lindex $list 0] [lrange $list end-1 end] [lsort -unique $steps]
} -result {0.500 {32.000 40.000} 1}

test divider-8.2 {a high end on the list is given once} -body {
    set list [divider::clocks 0.5 32]
    list [lindex $list end] [llength [lsearch -all $list 32.000]]
} -result {32.000 1}

test divider-8.3 {a low end at or below zero, or a high end under the low end, fails} -body {
    lmap range {{0 10} {-1 10} {10 5}} {
        list [catch {divider::clocks {*}$range} message] $message
    }
} -result {{1 {no clock list from 0 GHz to 10 GHz}} {1 {no clock list from -1 GHz to 10 GHz}} {1 {no clock list from 10 GHz to 5 GHz}}}

test divider-8.4 {a trapezoid at 20 GHz, sines above} -body {
    # a 10 ps 20 % to 80 % edge is a 16.667 ps ramp, leaving 8.333 ps flat in each 25 ps half
    list [lindex [divider::drive 20 10] 0] [string match {vck ck 0 sin(*} [lindex [divider::drive 20.5 10] 0]]
} -result {{vck ck 0 pulse({vdd-0.25} {vdd} 25.0000p 16.6667p 16.6667p 8.3333p 50.0000p)} 1}

test divider-8.5 {an edge too slow for a flat top fails} -body {
    divider::drive 20 20
} -returnCodes error -result {a 20 ps edge leaves no flat top at 20 GHz}

# corners

test divider-9.1 {the corners of the specification} -body {
    set corners [divider::corners [file join $root signoff escml.limits.toml]]
    list [lsort [dict keys $corners]] \
        [lmap key {vdd temp} { dict get $corners tt $key }] \
        [lmap key {vdd temp hbt} { dict get $corners ss $key }]
} -result {{ss tt} {3.0 27} {2.85 85 wcs}}

test divider-9.2 {a limits file without a corner fails} -body {
    divider::corners [case divider_no_corner.toml]
} -returnCodes error -match glob -result {*divider_no_corner.toml has no corner}

test divider-9.3 {a corner without a supply fails} -body {
    divider::corners [case divider_corner_no_vdd.toml]
} -returnCodes error -match glob -result {*divider_corner_no_vdd.toml: a corner has no vdd}

# slew

test divider-10.1 {hand calculation: a 100 ps ramp is 60 ps from 20 % to 80 %, rise the slower} -body {
    # rise 100 ps and fall 50 ps, so 60 ps against 30 ps
    format %.3f [divider::slew_ps [divider::read_wave [case divider_slew_rise_slow.txt]] 3 5]
} -result 60.000

test divider-10.2 {fall the slower} -body {
    format %.3f [divider::slew_ps [divider::read_wave [case divider_slew_fall_slow.txt]] 3 5]
} -result 60.000

test divider-10.3 {a fall with no sample between its ends is still measured} -body {
    # samples at 905 ps and 1005 ps only, where the fall is a straight line
    format %.3f [divider::slew_ps [divider::read_wave [case divider_slew_fall_coarse.txt]] 3 5]
} -result 60.000

test divider-10.4 {an output that does not move fails} -body {
    divider::slew_ps [divider::read_wave [case divider_divides.txt]] 4 50
} -returnCodes error -result {the output does not move}

# the stated wire load, written once in the configuration

test divider-11.1 {the deck's wire load is the configuration's divider_cw_ff} -body {
    set deck [divider::deck header.spice cells.spice 10 10 wave.txt]
    list [divider::setting [file join $root signoff escml.toml] divider_cw_ff] \
        [regexp -line {^cwire q 0 20f$} $deck] [regexp -line {^cwire_n q_n 0 20f$} $deck]
} -result {20 1 1}

test divider-11.2 {a key given twice in [vars] fails} -body {
    divider::setting [case divider_vars_twice.toml] divider_cw_ff
} -returnCodes error -match glob -result {*gives divider_cw_ff twice}

test divider-11.3 {a key outside [vars] is not read} -body {
    divider::setting [case divider_vars_none.toml] divider_cw_ff
} -returnCodes error -match glob -result {*has no divider_cw_ff in \[vars\]}

test divider-11.5 {a line of [vars] that is no key = value fails} -body {
    divider::setting [case divider_vars_garbled.toml] divider_cw_ff
} -returnCodes error -match glob -result {*cannot read the line this line is no key}

test divider-11.4 {no stated wire load, no deck} -body {
    set saved $divider::wire_ff
    set divider::wire_ff ""
    set status [catch {divider::deck header.spice cells.spice 10 10 wave.txt} message]
    set divider::wire_ff $saved
    list $status $message
} -result {1 {no stated wire load: divider_cw_ff is ''}}

file delete -force [file join $root build tests divider_[pid]]
cleanupTests
