package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root char cells.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc rows {name} {
    return [divider::read_wave [case $name] [llength $cells::columns]]
}

proc scratch {} {
    set folder [file join $::root build tests cells_[pid]]
    file mkdir $folder
    return $folder
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc rounded {dict format} {
    dict map {key value} $dict {format $format $value}
}

# the rate judge: outputs of a 40 ps period, judged over the last 6 periods

test cells-1.1 {outputs that swing 200.5 mV and 201 mV pass} -body {
    rounded [cells::judge [case cells_rate_reaches.txt] 40.0] %.2f
} -result {passes 1.00 swing_mv 200.50}

test cells-1.2 {an output of 199.5 mV fails, whichever wire it is} -body {
    lmap name {cells_rate_below.txt cells_rate_below_n.txt} {
        rounded [cells::judge [case $name] 40.0] %.2f
    }
} -result {{passes 0.00 swing_mv 199.50} {passes 0.00 swing_mv 199.50}}

test cells-1.3 {one period whose high is 45 mV short of a 240 mV swing fails} -body {
    rounded [cells::judge [case cells_rate_weak_period.txt] 40.0] %.2f
} -result {passes 0.00 swing_mv 195.00}

test cells-1.4 {a missing waveform fails} -body {
    cells::judge [case cells_rate_absent.txt] 40.0
} -returnCodes error -match glob -result {no waveform *cells_rate_absent.txt}

test cells-1.5 {a waveform shorter than the judged periods fails} -body {
    cells::judge [case cells_rate_reaches.txt] 60.0
} -returnCodes error -result {the waveform ends at 300.0 ps, before 6 periods could be judged}

test cells-1.6 {a waveform of the wrong column count fails} -body {
    cells::judge [case divider_divides.txt] 40.0
} -returnCodes error -match glob -result {*divider_divides.txt: 9 columns, 8 expected}

# slow runs: edges every 250 ps, inputs of 10 ps from 20 % to 80 %, outputs of 12 ps, delays
# start + 10 - 25/3 ps, 20 fF on each output

test cells-2.1 {hand calculation: the 20 %, 50 % and 80 % points of 2.75 V to 3.0 V} -body {
    lmap value [cells::points 2.75 3.0] {format %.4f $value}
} -result {2.8000 2.8750 2.9500}

test cells-2.2 {delays of 3 + 10 - 25/3 ps rising and 6 + 10 - 25/3 ps falling give the falling one} -body {
    set figures [cells::slow_figures [rows cells_slow_rise_first.txt] 2.0 both out]
    rounded [dict get $figures delays] %.3f
} -result {rise 4.667 fall 7.667 both 7.667}

test cells-2.3 {with the delays the other way round the rising one is given} -body {
    set figures [cells::slow_figures [rows cells_slow_fall_first.txt] 2.0 both out]
    rounded [dict get $figures delays] %.3f
} -result {rise 7.667 fall 4.667 both 7.667}

test cells-2.4 {the smaller swing is given whichever wire has it} -body {
    lmap name {cells_slow_rise_first.txt cells_slow_fall_first.txt} {
        format %.2f [dict get [cells::slow_figures [rows $name] 2.0 both out] swing_mv]
    }
} -result {230.00 230.00}

test cells-2.5 {supply, transitions and capacitance against the case's own figures} -body {
    set figures [cells::slow_figures [rows cells_slow_rise_first.txt] 2.0 both out]
    lmap name {supply_ma input_slew_ps slew_ps input_ff} {format %.2f [dict get $figures $name]}
} -result {2.50 10.00 12.00 20.00}

test cells-2.6 {an output that stops at 40 % of its swing on one edge fails} -body {
    cells::slow_figures [rows cells_slow_stops.txt] 2.0 both out
} -returnCodes error -result {the output never reaches its 50 % point after the edge at 2250.0 ps}

test cells-2.7 {rising edges alone are timed when asked} -body {
    set rows [rows cells_slow_rise_first.txt]
    set edges [cells::edge_starts 2.0 1000 3750 rise]
    set samples [lmap edge [cells::edge_starts 2.0 1000 4000] {lindex $edge 0}]
    list [llength $edges] [lsort -unique [lmap edge $edges {lindex $edge 1}]] \
        [lmap item [cells::delays $rows 1 3 [lrange $edges 0 1] $samples 250] {
            format "%s %.3f" {*}$item
        }]
} -result {6 rise {{rise 4.667} {rise 4.667}}}

test cells-2.8 {the edges of a sine are not timed} -body {
    cells::edge_starts 25.0 0 1000
} -returnCodes error -result {the edges of a sine at 25.0 GHz are not timed}

test cells-2.9 {a wire that does not move fails} -body {
    cells::settled {{0 1.0} {10 1.0} {20 1.0}} 1 {0 10 20}
} -returnCodes error -result {column 1 does not move between its settled samples}

test cells-2.10 {the larger rise and fall are picked in either order} -body {
    list [cells::worst {{rise 4.0} {rise 5.0} {fall 3.0} {fall 2.0}}] \
        [cells::worst {{fall 2.0} {fall 3.0} {rise 5.0} {rise 4.0}}]
} -result {{rise 5.0 fall 3.0 both 5.0} {rise 5.0 fall 3.0 both 5.0}}

test cells-2.11 {a list with no falling edge fails} -body {
    cells::worst {{rise 4.0} {rise 5.0}}
} -returnCodes error -result {no fall edge was timed}

# drive and decks

test cells-3.1 {data at half a trapezoid clock already changes at its falling edges} -body {
    format %.4f [cells::data_delay 2.0 10.0]
} -result 0.0000

test cells-3.2 {data under a 36 GHz sine clock is delayed to its falling middle} -body {
    # the sine falls through its middle at half its period, 13.7931 ps; the 18.125 GHz trapezoid
    # rises through its middle at 27.5862 + 8.3333 = 35.9195 ps; (13.7931 - 35.9195) mod 27.5862
    # = 5.4598 ps, and its pulse starts at 27.5862 + 5.4598 ps
    set delay [cells::data_delay 36.25 10.0]
    list [format %.4f $delay] [lindex [cells::sources s 18.125 10.0 $delay] 0]
} -result {5.4598 {vs s 0 pulse({vdd-0.25} {vdd} 33.0460p 16.6667p 16.6667p 10.9195p 55.1724p)}}

test cells-3.3 {sources above the sine limit take the delay as their start} -body {
    cells::sources d 30.0 10.0 4.0
} -result {{vd d 0 sin({vdd-0.125} 0.125 30.0g 4.0000p)} {vd_n d_n 0 sin({vdd-0.125} -0.125 30.0g 4.0000p)}}

test cells-3.4 {every bench feeds the bias cell from a copy of VCC and the cell from its own supply} -body {
    set decks {}
    foreach {cell setup} {cml_buf_1 chain cml_buf_1 fanout cml_buf_2 chain cml_buf_4 fanout cml_ef_1 chain
            cml_latch_1 transparent cml_latch_1 clocked cml_div2_1 divider} {
        set deck [cells::deck header.spice cells.spice $cell $setup 2.0 4000 wave.txt]
        lappend decks [list [regexp -line {^ebias vccb 0 vcc 0 1$} $deck] [regexp -line {^xbias vb vccb 0 cml_bias_1$} $deck] \
            [regexp -line "^xdut .* vcc_dut 0 $cell\$" $deck] [regexp -line {^set num_threads=1$} $deck] \
            [regexp -nocase {\sm=} $deck]]
    }
    lsort -unique $decks
} -result {{1 1 1 1 0}}

test cells-3.5 {the stated load of the buffer is a second buffer and the wire on each output} -body {
    set deck [cells::deck header.spice cells.spice cml_buf_1 chain 2.0 4000 wave.txt]
    list [regexp -line {^xload load load_n z z_n vb vcc 0 cml_buf_1$} $deck] \
        [regexp -line "^cw out 0 ${divider::wire_ff}f\$" $deck] [regexp -line "^cw_n out_n 0 ${divider::wire_ff}f\$" $deck]
} -result {1 1 1}

test cells-3.6 {cml_ef_1 drives 50 fF and no cell} -body {
    set deck [cells::deck header.spice cells.spice cml_ef_1 chain 2.0 4000 wave.txt]
    list [regexp -line {^cout out 0 50.0f$} $deck] [regexp -line {^xload } $deck] \
        [regexp -line {^xdrive s s_n drive drive_n vb vcc 0 cml_buf_1$} $deck]
} -result {1 0 1}

test cells-3.7 {no bench for a cell that has none fails} -body {
    cells::circuit cml_fill_1 chain 2.0
} -returnCodes error -result {no bench chain for cml_fill_1}

test cells-3.8 {each drive is driven by one of its own kind and drives one, or four on the one sensed node} -body {
    lmap {cell setup} {cml_buf_2 chain cml_buf_4 fanout} {
        set deck [cells::deck header.spice cells.spice $cell $setup 2.0 4000 wave.txt]
        list [regexp -line "^xdrive s s_n in in_n vb vcc 0 $cell\$" $deck] \
            [regexp -all -line "^xload\\d? load load_n z(\\d?) z\\1_n vb vcc 0 $cell\$" $deck] \
            [regexp -all -line {^xload} $deck] [regexp -all -line "^cw out 0 ${divider::wire_ff}f\$" $deck] \
            [regexp -line {^vsense out load 0$} $deck]
    }
} -result {{1 1 1 1 1} {1 4 4 1 1}}

test cells-3.9 {cml_ef_1 and the latch have no fanout bench} -body {
    lmap cell {cml_ef_1 cml_latch_1} {
        catch {cells::circuit $cell fanout 2.0} message
        set message
    }
} -result {{no bench fanout for cml_ef_1} {no bench fanout for cml_latch_1}}

# figures, abstracts and logs

test cells-4.1 {area from the abstract} -body {
    write_file [file join [scratch] one.lef] "MACRO cml_buf_1\n  SIZE 19.200 BY 41.580 ;\nEND cml_buf_1\n"
    format %.3f [cells::area_um2 [file join [scratch] one.lef]]
} -result 798.336

test cells-4.2 {an abstract with two SIZE lines fails} -body {
    write_file [file join [scratch] two.lef] "  SIZE 19.200 BY 41.580 ;\n  SIZE 1 BY 1 ;\n"
    cells::area_um2 [file join [scratch] two.lef]
} -returnCodes error -match glob -result {*two.lef has no single SIZE line}

test cells-4.3 {a missing abstract fails} -body {
    cells::area_um2 [file join [scratch] absent.lef]
} -returnCodes error -match glob -result {cannot read *absent.lef}

test cells-4.4 {figures of a log, each given once} -body {
    cells::log_figures "vb_v = 1.14\nswing_mv = 250.1\n" {vb_v swing_mv}
} -result {vb_v 1.14 swing_mv 250.1}

test cells-4.5 {a figure missing from a log fails} -body {
    cells::log_figures "vb_v = 1.14\n" {vb_v swing_mv}
} -returnCodes error -result {the log gives swing_mv 0 times}

test cells-4.6 {a figure given twice fails} -body {
    cells::log_figures "vb_v = 1.14\nvb_v = 1.15\n" {vb_v}
} -returnCodes error -result {the log gives vb_v 2 times}

test cells-4.7 {a figure that is not a number fails} -body {
    cells::log_figures "vb_v = nan\n" {vb_v}
} -returnCodes error -result {the log gives vb_v as nan}

test cells-4.8 {rows of a cell, header first, and a value with a comma fails} -body {
    list [cells::csv cml_buf_1 tt {swing_mv 249.4 load {cml_buf_1 A + 20 fF}}] \
        [catch {cells::csv cml_buf_1 tt {load {a, b}}} message] $message
} -result {{cell,corner,figure,value
cml_buf_1,tt,swing_mv,249.4
cml_buf_1,tt,load,cml_buf_1 A + 20 fF
} 1 {cml_buf_1 tt load: 'a, b' does not fit one field}}

test cells-4.9 {an ngspice run on a missing netlist fails} -body {
    set folder [file join [scratch] missing]
    cells::run $folder [cells::bias_deck [file join $folder absent.spice] [file join $folder absent.spice]]
} -returnCodes error -match glob -result {ngspice failed in *missing: *}

test cells-4.10 {the bias cell at tt, from the extracted netlists, through the command} -body {
    set out [file join [scratch] bias.csv]
    exec [info nameofexecutable] [file join $root char cells.tcl] cml_bias_1 tt $out
    set handle [open $out]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    list [lindex $lines 0] [lmap line [lrange $lines 1 end] {join [lrange [split $line ,] 0 2] ,}]
} -result {cell,corner,figure,value {cml_bias_1,tt,vdd_v cml_bias_1,tt,temp_c cml_bias_1,tt,vb_v cml_bias_1,tt,supply_ma cml_bias_1,tt,swing_mv cml_bias_1,tt,area_um2}}

test cells-4.11 {an unknown cell is a failure of the command} -body {
    set status [catch {exec [info nameofexecutable] [file join $root char cells.tcl] cml_fill_1 tt [file join [scratch] fill.csv] 2>@1} output]
    list $status $output [file exists [file join [scratch] fill.csv]]
} -result {1 {cells: cml_fill_1 tt: no cell cml_fill_1 in the datasheet
child process exited abnormally} 0}

file delete -force [file join $root build tests cells_[pid]]
cleanupTests
