package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root char kit.tcl]
set cases [file join $here cases]
set work [file join $root build tests kit_[pid]]
file delete -force $work
file mkdir $work

proc case {name} {
    return [file join $::cases $name]
}

# exit code, messages, and the figures written as a dict of "cell figure" -> value, or "none"
proc run_kit {liberty slew load {out kit.csv} {options {}}} {
    set out [file join $::work $out]
    set arguments [list $out --slew-ps $slew --load-ff $load {*}$options]
    if {$liberty ne ""} {
        lappend arguments --liberty $liberty
    }
    set status [catch {exec [info nameofexecutable] $::script {*}$arguments 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    set figures none
    if {[file exists $out]} {
        set channel [open $out]
        set lines [split [string trimright [read $channel] \n] \n]
        close $channel
        if {[lindex $lines 0] ne "cell,corner,figure,value"} {
            error "header of $out: [lindex $lines 0]"
        }
        set figures [dict create]
        foreach line [lrange $lines 1 end] {
            lassign [split $line ,] cell corner figure value
            if {$corner ne "tt"} {
                error "corner of $out: $line"
            }
            dict set figures "$cell $figure" $value
        }
    }
    return [list $code $output $figures]
}

# figures of a run on a small case, each within the 6 digits written of the hand figure
proc figures_near {liberty slew load expected {options {}}} {
    lassign [run_kit [case $liberty] $slew $load kit.csv $options] code output figures
    if {$code != 0} {
        return "exit $code: $output"
    }
    set wrong {}
    foreach {key value} $expected {
        if {![dict exists $figures $key]} {
            lappend wrong "$key missing"
        } elseif {abs([dict get $figures $key] - $value) > 1e-5 * abs($value)} {
            lappend wrong "$key [dict get $figures $key], $value expected"
        }
    }
    return $wrong
}

# exit code, whether the message matches, and what is left of the output
proc fails {liberty slew load message {options {}}} {
    set out [file join $::work failed.csv]
    set channel [open $out w]
    puts $channel "an earlier run"
    close $channel
    lassign [run_kit $liberty $slew $load failed.csv $options] code output figures
    list $code [string match "kit: $message" $output] [glob -nocomplain -directory $::work failed.csv*]
}

# table lookup, kit_small.lib: delay_3x3 and power_3x3 index 0.01, 0.03, 0.05 ns and pF

test kit-1.1 {between indices: 20 ps and 20 fF are the middle of the first cell of each table} -body {
    # cell_rise (0.10 + 0.20 + 0.14 + 0.26) / 4, rise_transition (0.05 + 0.15 + 0.06 + 0.16) / 4
    figures_near kit_small.lib 20 20 {{sg13g2_buf_1 delay_ps} 175 {sg13g2_buf_1 slew_ps} 105}
} -result {}

test kit-1.2 {at an index: 30 ps and 30 fF give the table entries themselves} -body {
    figures_near kit_small.lib 30 30 {{sg13g2_buf_1 delay_ps} 260 {sg13g2_buf_1 slew_ps} 160}
} -result {}

test kit-1.3 {past the last slew index the last segment is extended: 70 ps is twice 0.03 to 0.05 ns} -body {
    # cell_rise at 20 fF is 0.20 at 0.03 ns and 0.25 at 0.05 ns, so -0.20 + 2 x 0.25 = 0.30 ns;
    # rise_transition 0.11 and 0.13, so 0.15 ns
    figures_near kit_small.lib 70 20 {{sg13g2_buf_1 delay_ps} 300 {sg13g2_buf_1 slew_ps} 150}
} -result {}

test kit-1.4 {past the last load index: 60 fF is 1.5 segments from 0.03 pF} -body {
    # cell_rise at 0.02 ns: 0.23 at 0.03 pF and 0.45 at 0.05 pF, so 0.23 + 1.5 x 0.22 = 0.56 ns
    figures_near kit_small.lib 20 60 {{sg13g2_buf_1 delay_ps} 560}
} -result {}

test kit-1.5 {below the first slew index the first segment is extended: 5 ps} -body {
    # cell_rise at 0.01 pF: 0.10 - 0.25 x (0.14 - 0.10) = 0.09 ns
    figures_near kit_small.lib 5 10 {{sg13g2_buf_1 delay_ps} 90}
} -result {}

# the larger of rise and fall

test kit-2.1 {rise slower than fall: the rise tables give delay, slew and setup} -body {
    figures_near kit_small.lib 20 20 {{sg13g2_buf_1 delay_ps} 175 {sg13g2_buf_1 slew_ps} 105
        {sg13g2_dfrbp_1 delay_ps} 400 {sg13g2_dfrbp_1 setup_ps} 125}
} -result {}

test kit-2.2 {the same tables with rise and fall swapped give the same figures} -body {
    figures_near kit_fall_slow.lib 20 20 {{sg13g2_buf_1 delay_ps} 175 {sg13g2_buf_1 slew_ps} 105
        {sg13g2_dfrbp_1 delay_ps} 400 {sg13g2_dfrbp_1 setup_ps} 125 {sg13g2_dfrbp_1 toggle_ghz} 1.9047619}
} -result {}

test kit-2.3 {the wider of the high and low pulse widths governs, in both orders} -body {
    # kit_pulse.lib: high 0.45 to 0.40 ns and low 0.40 to 0.45 ns over 0.01 to 0.05 ns, so at 20 ps
    # the high pulse is the wider (0.4375 ns) and at 40 ps the low one; either way 1 / 0.875 ns
    list [figures_near kit_pulse.lib 20 20 {{sg13g2_dfrbp_1 toggle_ghz} 1.1428571}] \
        [figures_near kit_pulse.lib 40 20 {{sg13g2_dfrbp_1 toggle_ghz} 1.1428571}]
} -result {{} {}}

# the buffer's figures

test kit-3.1 {buffer energy, power, leakage, area and conditions against a hand calculation} -body {
    # internal 0.006 + 0.002 pJ, load 20 fF x 1.2 V x 1.2 V = 28.8 fJ, so 36.8 fJ a rise and fall;
    # 36.8 fJ x 0.5e9 /s = 0.0184 mW, and 100000 pW of leakage is 0.0001 mW
    figures_near kit_small.lib 20 20 {{sg13g2_buf_1 energy_fj} 36.8 {sg13g2_buf_1 power_mw_1ghz} 0.0185
        {sg13g2_buf_1 leakage_mw} 0.0001 {sg13g2_buf_1 area_um2} 7.5 {sg13g2_buf_1 vdd_v} 1.2
        {sg13g2_buf_1 temp_c} 25}
} -result {}

# the toggle flip-flop, kit_small.lib at 20 ps and 20 fF: Q_N carries 20 fF and D's 1 fF

test kit-4.1 {period is clock to Q_N plus setup: 400 ps + 125 ps} -body {
    # cell_rise 0.20 + 0.5 x 0.40 = 0.40 ns; Q_N slew 0.06 ns from the load-first template;
    # setup_rising rise_constraint at (0.06, 0.02): 0.105 and 0.145, so 0.125 ns; 2 x 0.25 ns of
    # pulse width is shorter than 0.525 ns
    figures_near kit_small.lib 20 20 {{sg13g2_dfrbp_1 toggle_ghz} 1.9047619 {sg13g2_dfrbp_1 delay_ps} 400
        {sg13g2_dfrbp_1 setup_ps} 125 {sg13g2_dfrbp_1 area_um2} 50 {sg13g2_dfrbp_1 leakage_mw} 0.002}
} -result {}

test kit-4.2 {toggle power: clock in the two toggle states, Q, Q_N, D in the clock's low half, loads, leakage} -body {
    # a cycle: clock (0.001 + 0.002 + 0.003 + 0.004) / 2, Q (0.006 + 0.004) / 2,
    # Q_N (0.010 + 0.006) / 2, D (0.0008 + 0.0004) / 2 (it moves 400 ps after the edge, in the low
    # half of 525 ps), 18.6 fJ in all; loads (20 + 21) fF x 1.44 V2 / 2 = 29.52 fJ;
    # 48.12 fJ / 0.525 ns = 0.0916571 mW, and 0.002 mW of leakage
    figures_near kit_small.lib 20 20 {{sg13g2_dfrbp_1 power_mw} 0.0936571}
} -result {}

test kit-4.3 {the pulse width governs: 2 x 0.4375 ns, and D moves in the clock's high half} -body {
    # D moves 400 ps after the edge, within the 437.5 ps high half, so its "CLK" group counts:
    # (0.010 + 0.010) / 2, and 28 fJ + 29.52 fJ in 0.875 ns is 0.0657371 mW, with leakage
    figures_near kit_pulse.lib 20 20 {{sg13g2_dfrbp_1 toggle_ghz} 1.1428571 {sg13g2_dfrbp_1 delay_ps} 400
        {sg13g2_dfrbp_1 setup_ps} 125 {sg13g2_dfrbp_1 power_mw} 0.0677371}
} -result {}

test kit-4.4 {just inside the pulse width: delay plus setup 499.7 ps, the period is 500 ps} -body {
    # 17.7 fF: Q_N load 0.0187 pF, delay 0.377 ns, slew 0.0554 ns, setup 0.1227 ns
    figures_near kit_small.lib 20 17.7 {{sg13g2_dfrbp_1 toggle_ghz} 2.0 {sg13g2_dfrbp_1 delay_ps} 377
        {sg13g2_dfrbp_1 setup_ps} 122.7}
} -result {}

test kit-4.5 {just past the pulse width: delay plus setup 500.8 ps is the period} -body {
    figures_near kit_small.lib 20 17.8 {{sg13g2_dfrbp_1 toggle_ghz} 1.9968051 {sg13g2_dfrbp_1 delay_ps} 378
        {sg13g2_dfrbp_1 setup_ps} 122.8}
} -result {}

test kit-4.6 {a clock to Q_N just above the 395 ps hold time toggles} -body {
    figures_near kit_race.lib 20 19.6 {{sg13g2_dfrbp_1 delay_ps} 396 {sg13g2_dfrbp_1 toggle_ghz} 1.9208605}
} -result {}

test kit-4.7 {a clock to Q_N just below the 395 ps hold time races, and fails} -body {
    fails [case kit_race.lib] 20 19.4 "*kit_race.lib: sg13g2_dfrbp_1 as a toggle races: clock to Q_N 394.00 ps\
        is shorter than the hold time of D, 395.00 ps"
} -result {1 1 {}}

# inputs that can't be read

test kit-5.1 {a missing cell fails and leaves no output} -body {
    fails [case kit_no_flop.lib] 20 20 "*kit_no_flop.lib: no cell sg13g2_dfrbp_1"
} -result {1 1 {}}

test kit-5.2 {a missing table fails and names its group's line} -body {
    fails [case kit_no_cell_fall.lib] 20 20 "*kit_no_cell_fall.lib:68: timing () has 0 cell_fall groups, not one"
} -result {1 1 {}}

test kit-5.3 {a missing pin fails} -body {
    fails [case kit_no_q_n.lib] 20 20 "*kit_no_q_n.lib:124: cell (sg13g2_dfrbp_1) has 0 pins with function IQN, not one"
} -result {1 1 {}}

test kit-5.4 {a garbled file fails at its line} -body {
    fails [case kit_garbled.lib] 20 20 "*kit_garbled.lib:64: expected ';' after the value of area, found 'cell_leakage_power'"
} -result {1 1 {}}

test kit-5.5 {a file cut off inside a group fails} -body {
    fails [case kit_unclosed.lib] 20 20 "*kit_unclosed.lib: rise_constraint (constraint_2x2) from line 270 is not closed at the end of the file"
} -result {1 1 {}}

test kit-5.6 {a table value that is not a number fails at its line} -body {
    fails [case kit_not_number.lib] 20 20 "*kit_not_number.lib:73: values: '0.2x6' is not a number"
} -result {1 1 {}}

test kit-5.7 {a table row of the wrong length fails} -body {
    fails [case kit_short_row.lib] 20 20 "*kit_short_row.lib:80: values: a row of 2 numbers, 3 expected"
} -result {1 1 {}}

test kit-5.8 {a library without time_unit fails} -body {
    fails [case kit_no_time_unit.lib] 20 20 "*kit_no_time_unit.lib:2: library (kit_no_time_unit) has no time_unit"
} -result {1 1 {}}

test kit-5.9 {a when condition that can't be read fails} -body {
    fails [case kit_when_garbled.lib] 20 20 "*kit_when_garbled.lib:237: internal_power (): can't read when \"(!D ^ RESET_B * Q * !Q_N)\""
} -result {1 1 {}}

test kit-5.10 {a missing Liberty file fails} -body {
    fails [case kit_absent.lib] 20 20 "can't read the Liberty file *kit_absent.lib"
} -result {1 1 {}}

test kit-5.11 {a slew that is not a number fails} -body {
    fails [case kit_small.lib] 10p 20 "--slew-ps '10p' is not a positive number"
} -result {1 1 {}}

test kit-5.12 {a zero load fails} -body {
    fails [case kit_small.lib] 20 0 "--load-ff '0' is not a positive number"
} -result {1 1 {}}

test kit-5.13 {no load given fails} -body {
    set status [catch {exec [info nameofexecutable] $::script [file join $::work usage.csv] --slew-ps 10 2>@1} output]
    list $status [string match "kit: usage: *" $output] [glob -nocomplain -directory $::work usage.csv*]
} -result {1 1 {}}

# drives: kit_drives.lib gives sg13g2_buf_2 and sg13g2_buf_4 half and a quarter of the timing
# of sg13g2_buf_1 with rise and fall swapped, so their fall is the slower

set drives {--load4-ff 40 --slew-ps-2 30 --load-ff-2 30 --load4-ff-2 50 --slew-ps-4 20 --load-ff-4 20 --load4-ff-4 40}

test kit-7.1 {each drive at its own transition and loads against a hand calculation} -body {
    # buf_1 at 20 ps: cell_rise 0.23 and 0.45 ns at 30 and 50 fF, so 0.34 ns at 40 fF;
    # buf_2 at 30 ps, 30 fF: cell_fall 0.13 ns, fall_transition 0.08 ns; at 50 fF cell_fall 0.25 ns;
    # energy 0.008 + 0.002 pJ and 30 fF x 1.44 V2, 53.2 fJ; buf_4 at 20 ps: a quarter of buf_1's
    # 175 and 340 ps, and a quarter of its rise_transition, 105 ps
    figures_near kit_drives.lib 20 20 {{sg13g2_buf_1 delay_ps} 175 {sg13g2_buf_1 delay4_ps} 340
        {sg13g2_buf_2 delay_ps} 130 {sg13g2_buf_2 delay4_ps} 250 {sg13g2_buf_2 slew_ps} 80
        {sg13g2_buf_2 energy_fj} 53.2 {sg13g2_buf_2 area_um2} 10 {sg13g2_buf_2 leakage_mw} 0.0002
        {sg13g2_buf_4 delay_ps} 43.75 {sg13g2_buf_4 delay4_ps} 85 {sg13g2_buf_4 slew_ps} 26.25
        {sg13g2_buf_4 area_um2} 15 {sg13g2_buf_4 leakage_mw} 0.0004} $drives
} -result {}

test kit-7.2 {the first drive and the flip-flop give the same rows with or without the other drives} -body {
    set alone [lindex [run_kit [case kit_drives.lib] 20 20] 2]
    set all [lindex [run_kit [case kit_drives.lib] 20 20 kit.csv $drives] 2]
    set changed {}
    dict for {key value} $alone {
        if {[dict get $all $key] ne $value} {
            lappend changed $key
        }
    }
    list [dict size $alone] [lsort [lmap key [dict keys $all] {expr {[dict exists $alone $key] ? [continue] : $key}}]] $changed
} -result {16 {{sg13g2_buf_1 delay4_ps} {sg13g2_buf_2 area_um2} {sg13g2_buf_2 delay4_ps} {sg13g2_buf_2 delay_ps} {sg13g2_buf_2 energy_fj} {sg13g2_buf_2 leakage_mw} {sg13g2_buf_2 power_mw_1ghz} {sg13g2_buf_2 slew_ps} {sg13g2_buf_2 temp_c} {sg13g2_buf_2 vdd_v} {sg13g2_buf_4 area_um2} {sg13g2_buf_4 delay4_ps} {sg13g2_buf_4 delay_ps} {sg13g2_buf_4 energy_fj} {sg13g2_buf_4 leakage_mw} {sg13g2_buf_4 power_mw_1ghz} {sg13g2_buf_4 slew_ps} {sg13g2_buf_4 temp_c} {sg13g2_buf_4 vdd_v}} {}}

test kit-7.3 {the conditions of drives 2 and 4 swapped give each buffer the other's} -body {
    # buf_2 at 20 ps and 20 fF is twice buf_4's 43.75 ps; buf_4 at 30 ps and 30 fF half buf_2's 130 ps
    figures_near kit_drives.lib 20 20 {{sg13g2_buf_2 delay_ps} 87.5 {sg13g2_buf_4 delay_ps} 65} \
        {--slew-ps-2 20 --load-ff-2 20 --slew-ps-4 30 --load-ff-4 30}
} -result {}

test kit-7.4 {a drive whose buffer the Liberty lacks fails} -body {
    fails [case kit_small.lib] 20 20 "*kit_small.lib: no cell sg13g2_buf_4" {--slew-ps-4 20 --load-ff-4 20}
} -result {1 1 {}}

test kit-7.5 {a drive without its load, a four-input load alone and an unknown drive are usage errors} -body {
    lmap options {{--slew-ps-2 20} {--load4-ff-4 40} {--slew-ps-3 20 --load-ff-3 20}} {
        fails [case kit_drives.lib] 20 20 "usage: *" $options
    }
} -result {{1 1 {}} {1 1 {}} {1 1 {}}}

test kit-7.6 {a four-input load that is not a positive number fails} -body {
    list [fails [case kit_drives.lib] 20 20 "--load4-ff-2 '4O' is not a positive number" {--slew-ps-2 20 --load-ff-2 20 --load4-ff-2 4O}] \
        [fails [case kit_drives.lib] 20 20 "--load4-ff '-40' is not a positive number" {--load4-ff -40}]
} -result {{1 1 {}} {1 1 {}}}

# the kit's own file

test kit-6.1 {sg13g2_buf_1 at the first slew and second load index of the kit's typical Liberty} -body {
    # sg13g2_stdcell_typ_1p20V_25C.lib, cell (sg13g2_buf_1):
    #   line 8082:  area : 7.2576;
    #   line 8106:  "0.0497009, 0.115315, 0.158891, 0.230819, 0.350969, 0.551218, 0.884669", \  (cell_rise)
    #   line 8132:  "0.0526983, 0.107891, 0.142774, 0.200168, 0.296146, 0.455843, 0.722237", \  (cell_fall)
    # index_1 0.0186 ns and index_2 0.0234 pF, so the delay is the larger, 0.115315 ns
    set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    lassign [run_kit $liberty 18.6 23.4] code output figures
    list $code $output [dict get $figures {sg13g2_buf_1 delay_ps}] [dict get $figures {sg13g2_buf_1 area_um2}] \
        [dict get $figures {sg13g2_buf_1 vdd_v}] [dict get $figures {sg13g2_buf_1 temp_c}] [dict size $figures]
} -result {0 {} 115.315 7.2576 1.2 25 16}

test kit-6.2 {sg13g2_buf_2 and sg13g2_buf_4 at the first slew and second and third load index} -body {
    # cell (sg13g2_buf_2), index_2 0.001, 0.0468, 0.078 pF:
    #   line 8334:  "0.0560683, 0.126202, 0.169967, ...  (cell_rise)
    #   line 8360:  "0.0610477, 0.122568, 0.157706, ...  (cell_fall)
    # cell (sg13g2_buf_4), index_2 0.001, 0.0936, 0.156 pF:
    #   line 8448:  "0.0708627, 0.146472, 0.190494, ...  (cell_rise)
    #   line 8474:  "0.0624446, 0.126646, 0.162059, ...  (cell_fall)
    set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    lassign [run_kit $liberty 18.6 23.4 kit.csv {--slew-ps-2 18.6 --load-ff-2 46.8 --load4-ff-2 78
        --slew-ps-4 18.6 --load-ff-4 93.6 --load4-ff-4 156}] code output figures
    list $code $output {*}[lmap key {{sg13g2_buf_2 delay_ps} {sg13g2_buf_2 delay4_ps} {sg13g2_buf_2 area_um2}
        {sg13g2_buf_4 delay_ps} {sg13g2_buf_4 delay4_ps} {sg13g2_buf_4 area_um2}} {dict get $figures $key}]
} -result {0 {} 126.202 169.967 9.072 146.472 190.494 14.5152}

file delete -force $work
cleanupTests
