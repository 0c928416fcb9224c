package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root char datasheet.tcl]
set cases [file join $here cases]
set work [file join $root build tests datasheet_[pid]]
file delete -force $work
file mkdir $work
source $script

proc case {name} {
    return [file join $::cases $name]
}

proc slurp {path} {
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# exit code, output and the page written, or "none"
proc render {input {name page.rst}} {
    set out [file join $::work $name]
    set status [catch {exec [info nameofexecutable] $::script $input $out 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    set page none
    if {[file exists $out]} {
        set page [slurp $out]
    }
    return [list $code $output $page]
}

# the list-table that follows a heading, or a later one, as a list of rows, each a list of cells
proc table {page heading {skip 0}} {
    set lines [split $page \n]
    set start [lsearch -exact $lines $heading]
    if {$start < 0} {
        error "no heading $heading"
    }
    set rows {}
    set inside 0
    foreach line [lrange $lines $start+1 end] {
        if {[string match ".. list-table::" $line]} {
            set inside 1
        } elseif {$inside && [regexp {^   \* -(?: (.*))?$} $line -> cell]} {
            lappend rows [list $cell]
        } elseif {$inside && [regexp {^     -(?: (.*))?$} $line -> cell]} {
            lset rows end [concat [lindex $rows end] [list $cell]]
        } elseif {$inside && [llength $rows] > 0 && $line eq ""} {
            if {$skip == 0} break
            incr skip -1
            set rows {}
            set inside 0
        }
    }
    return $rows
}

# the rows of a table by their first cell
proc by_label {rows} {
    set result [dict create]
    foreach row $rows {
        dict set result [lindex $row 0] [lrange $row 1 end]
    }
    return $result
}

proc fails {name message} {
    set out [file join $::work page.rst]
    file delete -force $out
    lassign [render [case $name]] code output page
    list $code [string match "datasheet: *$message*" $output] $page [glob -nocomplain -directory $::work *.part]
}

# rendering

test datasheet-1.1 {the summary gives every cell at both corners, in the library's order} -body {
    lassign [render [case datasheet_good.csv]] code output page
    set rows [table $page Summary]
    list $code $output [lindex $rows 0] [lmap row [lrange $rows 1 end] {lrange $row 0 1}] [lindex $rows 1] [lindex $rows 5] \
        [lindex $rows 11]
} -result {0 {} {Cell Corner {Swing (mV)} {Supply (mA)} {Delay (ps)} {Delay, four inputs (ps)} {Maximum rate} {Stated load}} {{cml_buf_1 tt} {cml_buf_1 ss} {cml_buf_2 tt} {cml_buf_2 ss} {cml_buf_4 tt} {cml_buf_4 ss} {cml_latch_1 tt} {cml_latch_1 ss} {cml_ef_1 tt} {cml_ef_1 ss} {cml_bias_1 tt} {cml_bias_1 ss} {cml_div2_1 tt} {cml_div2_1 ss}} {cml_buf_1 tt 249.4 2.501 4.94 11.02 {62.500 Gb/s} {``cml_buf_1 A + 20 fF``}} {cml_buf_4 tt 250.5 9.998 4.21 10.91 {82.500 Gb/s} {``cml_buf_4 A + 20 fF``}} {cml_bias_1 tt 250.1 1.816 {} {} {} {}}}

test datasheet-1.2 {the divider's row takes its rate, supply current and load from the rate finder} -body {
    lassign [render [case datasheet_good.csv]] code output page
    lindex [table $page Summary] end
} -result {cml_div2_1 ss 231.0 8.77 15.75 {} {40.625 GHz} {``cml_div2_1 CK + 20 fF``}}

test datasheet-1.3 {every figure of the file appears unchanged in its row and column} -body {
    lassign [render [case datasheet_good.csv]] code output page
    set data [datasheet::read_csv [case datasheet_good.csv]]
    set wrong {}
    set count 0
    foreach cell $cells::order {
        set rows [by_label [table $page $cell]]
        set figures [dict get $cells::figures $cell]
        if {$cell eq "cml_div2_1"} {
            set rows [dict merge $rows [by_label [table $page "Divider figures"]]]
            set figures [concat $figures [lsearch -all -inline -not -exact $rate::fields load]]
        }
        foreach figure $figures {
            set values [dict get $rows [datasheet::label $cell $figure]]
            foreach corner {tt ss} value $values {
                incr count
                if {$value ne [dict get $data $cell $corner $figure]} {
                    lappend wrong "$cell $corner $figure"
                }
            }
        }
    }
    list $code $count $wrong
} -result {0 220 {}}

test datasheet-1.4 {with ss first, ss is the first column} -body {
    lassign [render [case datasheet_ss_first.csv]] code output page
    list $code [lindex [table $page cml_buf_1] 0] [lindex [table $page Summary] 1]
} -result {0 {Figure ss tt} {cml_buf_1 ss 232.4 2.193 5.91 13.40 {43.750 Gb/s} {``cml_buf_1 A + 20 fF``}}}

test datasheet-1.5 {one corner gives one column} -body {
    lassign [render [case datasheet_one_corner.csv]] code output page
    list $code [lindex [table $page "Divider figures"] 0] [llength [table $page Summary]]
} -result {0 {Figure tt} 8}

test datasheet-1.6 {the first lines name the generator, the file and the programs that make it} -body {
    lassign [render [case datasheet_good.csv]] code output page
    set head [join [lrange [split $page \n] 0 2] " "]
    list [string match ".. Generated by char/datasheet.tcl from doc/datasheet.csv,*" $head] \
        [string match "*char/rate.tcl, char/cells.tcl * char/kit.tcl (make char)*extracted layout*" $head]
} -result {1 1}

test datasheet-1.7 {the same file under another name gives the same bytes} -body {
    file copy -force [case datasheet_good.csv] [file join $work other.csv]
    set first [lindex [render [case datasheet_good.csv] first.rst] 2]
    set second [lindex [render [file join $work other.csv] second.rst] 2]
    list [expr {$first eq $second}] [string match {*datasheet_good*} $first]
} -result {1 0}

test datasheet-1.8 {the conditions are stated from the characteriser's own settings} -body {
    lassign [render [case datasheet_good.csv]] code output page
    set text [string map {\n " "} $page]
    lmap pattern [list \
        {*cml_bias_1 is fed from a voltage-controlled copy of that source*} \
        {*plus a wire capacitance of 20 fF on each output wire*} \
        {*drives 50 fF on each output and no cell*} \
        {*a trapezoid with 10 ps edges from 20 % to 80 %, and above it a sine of 250 mV peak to peak*} \
        {*a 1010 pattern at 4 Gb/s (a 2 GHz clock*} \
        {*over the last 6 periods of a run*} \
        {*swing by at least 200 mV*} \
        {*bisection in 7 steps from 10 to 170 Gb/s for cml_buf_1, 10 to 170 Gb/s for cml_buf_2, 10 to 170 Gb/s for cml_buf_4, 10 to 170 Gb/s for cml_ef_1, 10 to 90 GHz for cml_latch_1*} \
        {*must pass at its lower end and fail at its upper end*} \
        {*a four-input load, which is the inputs of 4 cells of their own kind on the same output node plus the same 20 fF on each output wire*}] {string match $pattern $text}
} -result {1 1 1 1 1 1 1 1 1 1}

test datasheet-1.9 {the divider's drive, criterion and the paper's Table III are stated} -body {
    lassign [render [case datasheet_good.csv]] code output page
    set text [string map {\n " "} $page]
    lmap pattern [list \
        {*trapezoid of the 250 mV swing with 10 ps edges from 20 % to 80 %*} \
        {*Above 20 GHz each wire carries a sine of 250 mV peak to peak*} \
        {*stays at or above 10 % of its mean*} \
        "*An Ultra Low-Power (\u2264 13.6 mW/latch) Static Frequency Divider in an InP/InGaAs DHBT Technology*" \
        {*90.5 fJ per latch at 60.0 GHz*(Table III)*} \
        {*two thirds of the slowest dividing edge*} \
        {*stated load (``cml_div2_1 CK + 20 fF``)*}] {string match $pattern $text}
} -result {1 1 1 1 1 1 1}

test datasheet-1.10 {hand check: the kit comparison, with VCC times the supply current as CML power} -body {
    # cml_buf_1 tt: 2.501 mA x 3.0 V = 7.503 mW; cml_buf_2: 5.001 mA, 15.003 mW; cml_buf_4: 9.998 mA,
    # 29.994 mW; cml_div2_1 tt: 10.14 mA x 3.0 V = 30.42 mW
    lassign [render [case datasheet_good.csv]] code output page
    set heading "Comparison with the kit's standard cells"
    set buffer [by_label [table $page $heading]]
    set flop [by_label [table $page $heading 1]]
    list [dict get $buffer Figure] [dict get $buffer "Delay at the stated load (ps)"] [dict get $buffer "Static power (mW)"] \
        [dict get $buffer "Area (um2)"] [dict get $flop "Highest toggle clock (GHz)"] [dict get $flop "Static power (mW)"]
} -result {{cml_buf_1 sg13g2_buf_1 cml_buf_2 sg13g2_buf_2 cml_buf_4 sg13g2_buf_4} {4.94 163.034 4.48 141.27 4.21 157.8} {7.50 1.10317e-07 15.00 1.81545e-07 29.99 3.37354e-07} {798.3 7.2576 1556.8 9.072 2993.8 14.5152} {53.125 2.16054} {30.42 5.6701e-07}}

test datasheet-1.11 {each drive beside the kit's at its own transition and loads} -body {
    lassign [render [case datasheet_good.csv]] code output page
    set buffer [by_label [table $page "Comparison with the kit's standard cells"]]
    lmap label {"Input transition, 20 % to 80 % (ps)" "Stated load (fF)" "Four-input load (fF)"
            "Delay at the four-input load (ps)" "Energy of one rising and one falling output (fJ)" "Maximum rate (Gb/s)"} {
        dict get $buffer $label
    }
} -result {{10.19 10.19 9.61 9.61 9.52 9.52} {41.8 41.8 63.6 63.6 106.5 106.5} {107.2 107.2 187.3 187.3 351.3 351.3} {11.02 330.51 10.96 293.4 10.91 318.6} {{} 72.4043 {} 110.9 {} 198.5} {62.500 {} 76.250 {} 82.500 {}}}

# malformed files write nothing

test datasheet-2.1 {a header of other columns fails} -body {
    fails datasheet_header.csv "begins with 'cell,corner,name,value', not cell,corner,figure,value"
} -result {1 1 none {}}

test datasheet-2.2 {a row with one field too few fails} -body {
    fails datasheet_field_count.csv "line 115: 3 fields, 4 expected"
} -result {1 1 none {}}

test datasheet-2.3 {a load with a comma in it fails} -body {
    fails datasheet_comma.csv "line 22: 5 fields, 4 expected"
} -result {1 1 none {}}

test datasheet-2.4 {a word where a number belongs fails} -body {
    fails datasheet_not_number.csv "line 165: delay_ps '3.96x' is not a number"
} -result {1 1 none {}}

test datasheet-2.5 {nan where a number belongs fails} -body {
    fails datasheet_nan.csv "line 174: vb_v 'nan' is not a number"
} -result {1 1 none {}}

test datasheet-2.6 {an empty field where a number belongs fails} -body {
    fails datasheet_empty_field.csv "line 8: supply_ma '' is not a number"
} -result {1 1 none {}}

test datasheet-2.7 {a blank load fails} -body {
    fails datasheet_no_load.csv "line 129: no load"
} -result {1 1 none {}}

test datasheet-2.8 {a header without rows fails} -body {
    fails datasheet_no_rows.csv "has no rows"
} -result {1 1 none {}}

test datasheet-2.9 {an empty file fails} -body {
    fails datasheet_empty.csv "is empty"
} -result {1 1 none {}}

test datasheet-2.10 {a missing file fails} -body {
    fails datasheet_absent.csv "cannot read"
} -result {1 1 none {}}

test datasheet-2.11 {a figure given twice fails} -body {
    fails datasheet_twice.csv "line 8: cml_buf_1 tt swing_mv again"
} -result {1 1 none {}}

test datasheet-2.12 {a missing figure fails} -body {
    fails datasheet_missing_figure.csv "cml_ef_1 ss has no rate_gbps"
} -result {1 1 none {}}

test datasheet-2.13 {an unknown figure fails} -body {
    fails datasheet_unknown_figure.csv "cml_buf_1 tt has an unknown figure note_ps"
} -result {1 1 none {}}

test datasheet-2.14 {an unknown cell fails} -body {
    fails datasheet_unknown_cell.csv "line 2: no cell 'cml_xor2_1' in the datasheet"
} -result {1 1 none {}}

test datasheet-2.15 {cells out of the library's order fail} -body {
    fails datasheet_order.csv "line 36: cml_buf_1 after cml_latch_1"
} -result {1 1 none {}}

test datasheet-2.16 {the rows of one cell and corner apart fail} -body {
    fails datasheet_apart.csv "line 37: the rows of cml_buf_1 tt are not together"
} -result {1 1 none {}}

test datasheet-2.17 {a cell without a corner that the others have fails} -body {
    fails datasheet_missing_corner.csv "gives cml_ef_1 at tt, cml_buf_1 at tt, ss"
} -result {1 1 none {}}

test datasheet-2.18 {a kit cell at another corner fails} -body {
    fails datasheet_kit_corner.csv "gives sg13g2_dfrbp_1 at ss, not at tt alone"
} -result {1 1 none {}}

test datasheet-2.19 {a datasheet without the kit's buffer fails} -body {
    fails datasheet_no_kit.csv "has no rows of sg13g2_buf_1"
} -result {1 1 none {}}

test datasheet-2.20 {corners on different loads fail} -body {
    fails datasheet_loads_differ.csv "cml_div2_1 has the load 'cml_div2_1 CK + 35 fF' at ss"
} -result {1 1 none {}}

test datasheet-2.21 {a failure removes an earlier page} -body {
    set out [file join $work page.rst]
    render [case datasheet_good.csv]
    set before [file exists $out]
    lassign [render [case datasheet_not_number.csv]] code output page
    list $before $code $page
} -result {1 1 none}

test datasheet-2.22 {a wrong argument count is a usage error} -body {
    set status [catch {exec [info nameofexecutable] $script [case datasheet_good.csv] 2>@1} output options]
    list $status [lindex [dict get $options -errorcode] 2] [string match "usage: *" $output]
} -result {1 2 1}

test datasheet-2.23 {a figure without a label fails} -body {
    datasheet::label cml_buf_1 note_ps
} -returnCodes error -result {no label for the figure note_ps}

test datasheet-2.24 {a drive without its delay into four inputs fails} -body {
    fails datasheet_no_delay4.csv "cml_buf_4 tt has no delay4_ps"
} -result {1 1 none {}}

test datasheet-2.25 {a datasheet without a drive, or without the kit's buffer of a drive, fails} -body {
    list [fails datasheet_no_drive.csv "has no rows of cml_buf_2"] [fails datasheet_no_kit_drive.csv "has no rows of sg13g2_buf_4"]
} -result {{1 1 none {}} {1 1 none {}}}

test datasheet-2.26 {drives out of the library's order fail} -body {
    fails datasheet_drive_order.csv "line 74: cml_buf_2 after cml_buf_4"
} -result {1 1 none {}}

file delete -force $work
cleanupTests
