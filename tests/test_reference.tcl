package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root char bench.tcl]
source [file join $root synth netlist.tcl]

set work [file join $root build tests reference_[pid]]
file delete -force $work
file mkdir $work

proc case {name} {
    return [file join $::cases $name]
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# stand-in for one ngspice run: divides up to limit, at a supply of supply_ma; every clock run
# is noted in ::clocks
proc stub_run {limit supply clock edge {seed ""}} {
    lappend ::clocks [format %.6f $clock]
    set divides [expr {$clock <= $limit}]
    return [dict create divides $divides why [expr {$divides ? "" : "2 toggles in 6 cycles"}] toggles 6 \
        q4_min_ratio 0.5 supply_ma $supply]
}

# tt as committed: rate 53.125 GHz, so fmax steps of 46.875 / 128 = 0.3662109375 GHz; 55.688 is
# the seventh point (55.6884765625) and 82.788 the eighty-first (82.7880859375)
set committed {rate_ghz 53.125 fmax_ghz 55.688 ref_fmax_ghz 82.788 ref_supply_ma 10.13}
set tt_step 0.3662109375

proc verify {extracted reference {figures ""}} {
    set ::clocks {}
    return [reference::verify [expr {$figures eq "" ? $::committed : $figures}] $extracted $reference]
}

# the X lines of a netlist's subcircuit as name {model size nodes}, with lengths in um, names
# and nodes in lower case
proc devices {path cell} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set devices [dict create]
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} { set inside [expr {[lindex $words 1] eq $cell}] }
        if {$first eq ".ends"} { set inside 0 }
        if {!$inside || [string index $first 0] ne "x"} continue
        set params {}
        while {[string first = [lindex $words end]] > 0} {
            lassign [split [lindex $words end] =] key value
            dict set params [string tolower $key] $value
            set words [lrange $words 0 end-1]
        }
        set model [lindex $words end]
        set nodes [string tolower [lrange $words 1 end-1]]
        dict set devices $first [list $model [size $model $params] $nodes]
    }
    return $devices
}

proc size {model params} {
    if {$model eq "npn13G2"} {
        return "Nx=[dict get $params nx]"
    }
    if {$model eq "rppd"} {
        return [format "w=%.3f l=%.3f b=%s" [netlist::length_um x 0 w [dict get $params w]] \
            [netlist::length_um x 0 l [dict get $params l]] [dict get $params b]]
    }
    return ""
}

# the flattened cml_div2_1 schematic in the same form, XM/XQ1 as xm_xq1, XM/DC as xm_dc, and VB
# as the reference's own bias node
proc schematic_devices {} {
    set flat [netlist::read [file join $::root cells cml_div2_1.spice] cml_div2_1]
    set devices [dict create]
    dict for {name device} [dict get $flat devices] {
        set model [dict get $device model]
        if {$model eq "npn13G2"} {
            set params [dict create nx [dict get $device nx]]
        } else {
            set params [dict create w [dict get $device w]u l [dict get $device l]u b 0]
        }
        set nodes [lmap node [dict get $device nodes] {
            expr {$node eq "VB" ? "vb_schematic" : [string tolower [string map {/ _} $node]]}
        }]
        dict set devices [string tolower [string map {/ _} $name]] [list $model [size $model $params] $nodes]
    }
    return $devices
}

proc sorted {devices} {
    return [lsort [lmap {name device} $devices {list $name {*}[lrange $device 0 1]}]]
}

# ratios

test reference-1.1 {the probe's 55.7 GHz and 81.9 GHz give a ratio of 0.680, not 1.47} -body {
    set ratio [reference::ratio 55.7 81.9]
    list [format %.3f $ratio] [expr {abs($ratio - 0.680) <= 0.005}]
} -result {0.680 1}

test reference-1.2 {8.77 mA against the 10 mA of ideal sources gives 0.877, not 1.140} -body {
    # design review row 16: at ss, 2 x 2.5 mA tails and 4 x 1.25 mA followers as ideal sources
    format %.3f [reference::ratio 8.77 10.0]
} -result 0.877

test reference-1.3 {the bench puts the extracted divider over the reference in both ratios} -body {
    # extracted 8.77 mA, reference 10.13 mA: 0.866; fmax 55.688 over 82.788: 0.673
    set figures [verify {stub_run 55.7 8.77} {stub_run 82.8 10.13}]
    list [format %.3f [dict get $figures fmax_ratio]] [format %.3f [dict get $figures power_ratio]] \
        [dict get $figures supply_ma] [dict get $figures ref_supply_ma] [dict get $figures power_clock_ghz]
} -result {0.673 0.866 8.77 10.13 53.125}

test reference-1.4 {a ratio of zero, a negative or a non-number fails} -body {
    lmap pair {{55.7 0} {0 81.9} {-55.7 81.9} {55.7 abc}} {
        list [catch {reference::ratio {*}$pair} message] $message
    }
} -result {{1 {no ratio of 55.7 to 0}} {1 {no ratio of 0 to 81.9}} {1 {no ratio of -55.7 to 81.9}} {1 {no ratio of 55.7 to abc}}}

# the committed boundaries

test reference-2.1 {each committed fmax divides and one step above it fails: passes} -body {
    # divides up to just under the next step of each
    set figures [verify [list stub_run [expr {55.6884765625 + $tt_step - 0.001}] 10.0] \
        [list stub_run [expr {82.7880859375 + $tt_step - 0.001}] 10.0]]
    list [dict get $figures fmax_ghz] [dict get $figures ref_fmax_ghz] [llength $::clocks]
} -result {55.688 82.788 6}

test reference-2.2 {the runs are at the search's own clocks, not at the values written to 1 MHz} -body {
    verify {stub_run 55.7 10.0} {stub_run 82.8 10.0}
    set ::clocks
} -result {55.688477 56.054688 82.788086 83.154297 53.125000 53.125000}

test reference-2.3 {an extracted divider that still divides one step above its fmax fails} -body {
    verify [list stub_run [expr {55.6884765625 + $tt_step}] 10.0] {stub_run 82.8 10.0}
} -returnCodes error -result {the extracted divider still divides at 56.055 GHz, one step above its committed 55.688 GHz}

test reference-2.4 {a reference that still divides one step above its fmax fails} -body {
    verify {stub_run 55.7 10.0} [list stub_run [expr {82.7880859375 + $tt_step}] 10.0]
} -returnCodes error -result {the reference still divides at 83.154 GHz, one step above its committed 82.788 GHz}

test reference-2.5 {a reference that fails at its committed fmax fails} -body {
    verify {stub_run 55.7 10.0} {stub_run 82.787 10.0}
} -returnCodes error -result {the reference does not divide at its committed 82.788 GHz: 2 toggles in 6 cycles}

test reference-2.6 {an extracted divider that fails at its committed fmax fails, and a failing reference is named too} -body {
    verify {stub_run 55.6 10.0} {stub_run 90.0 10.0}
} -returnCodes error -result {the extracted divider does not divide at its committed 55.688 GHz: 2 toggles in 6 cycles; the reference still divides at 83.154 GHz, one step above its committed 82.788 GHz}

test reference-2.7 {no supply is run once a boundary fails} -body {
    catch {verify {stub_run 55.6 10.0} {stub_run 82.8 10.0}}
    lsearch -all -inline $::clocks 53.125000
} -result {}

# a committed fmax off the search's grid: 1 MHz rounding is within 0.001 GHz

test reference-3.1 {an fmax 0.0009 GHz off its grid point holds} -body {
    format %.6f [reference::on_grid 53.125 [expr {55.6884765625 + 0.0009}] fmax]
} -result 55.688477

test reference-3.2 {an fmax 0.0011 GHz off its grid point fails} -body {
    reference::on_grid 53.125 [expr {55.6884765625 + 0.0011}] fmax
} -returnCodes error -result {fmax 55.6895765625 GHz is no point of the fmax search from the rate 53.125 GHz in steps of 0.3662 GHz}

test reference-3.3 {an fmax below the rate or at the search's upper bound fails} -body {
    lmap fmax [list [expr {53.125 - $tt_step}] 100.0] {
        catch {reference::on_grid 53.125 $fmax fmax}
    }
} -result {1 1}

test reference-3.4 {the rate itself and the last point under the upper bound hold} -body {
    lmap fmax [list 53.125 [expr {100.0 - $tt_step}]] {
        format %.4f [reference::on_grid 53.125 $fmax fmax]
    }
} -result {53.1250 99.6338}

test reference-3.5 {a reference fmax off the grid fails before the reference is run} -body {
    set figures [dict replace $committed ref_fmax_ghz 82.5]
    list [catch {verify {stub_run 55.7 10.0} {stub_run 82.8 10.0} $figures} message] $message [llength $::clocks]
} -result {1 {the reference 82.5 GHz is no point of the fmax search from the rate 53.125 GHz in steps of 0.3662 GHz} 2}

test reference-3.6 {a rate at or above the search's upper bound, or at zero, has no step} -body {
    lmap rate {100.0 0} { list [catch {reference::step $rate} message] $message }
} -result {{1 {no fmax search above a rate of 100.0 GHz}} {1 {no fmax search above a rate of 0 GHz}}}

# the characteriser

test reference-4.1 {the reference's fmax is the last grid point that divides, its supply is at the rate} -body {
    set ::clocks {}
    set row [reference::characterise 53.125 {stub_run 82.9 10.13}]
    list [dict get $row ref_fmax_ghz] [dict get $row ref_supply_ma] [lindex $::clocks end]
} -result {82.788 10.13 53.125000}

test reference-4.2 {the characteriser's rows read back, and the bench passes on them with the same runs} -body {
    # ss steps are 59.375 / 128 = 0.4638671875 GHz from 40.625 GHz, so 42.480 is the fourth point
    set row [reference::characterise 40.625 {stub_run 60.56 8.77}]
    set path [file join $work datasheet.csv]
    write_file $path "cell,corner,figure,value\ncml_div2_1,ss,rate_ghz,40.625\ncml_div2_1,ss,fmax_ghz,42.480\n"
    set handle [open $path a]
    puts -nonewline $handle [join [lrange [split [reference::csv ss $row] \n] 1 end] \n]
    close $handle
    set figures [reference::committed $path ss]
    set result [verify {stub_run 42.5 8.77} {stub_run 60.56 8.77} $figures]
    list [dict get $figures ref_fmax_ghz] [dict get $result fmax_ghz] [format %.4f [dict get $result fmax_ratio]]
} -result {60.107 42.480 0.7067}

test reference-4.3 {a reference that does not divide at the rate fails the search} -body {
    reference::characterise 53.125 {stub_run 50.0 10.13}
} -returnCodes error -result {fails at the lower bound 53.125}

# the committed rows

test reference-5.1 {the committed rows of a corner} -body {
    set figures [reference::committed [case reference_datasheet.csv] ss]
    lmap figure {rate_ghz fmax_ghz ref_fmax_ghz ref_supply_ma} { dict get $figures $figure }
} -result {40.625 42.480 60.107 8.77}

test reference-5.2 {a missing reference fmax fails} -body {
    reference::committed [case reference_datasheet_no_fmax.csv] tt
} -returnCodes error -match glob -result {*reference_datasheet_no_fmax.csv has no ref_fmax_ghz of cml_div2_1 for corner tt}

test reference-5.3 {a missing reference supply fails} -body {
    reference::committed [case reference_datasheet_no_supply.csv] ss
} -returnCodes error -match glob -result {*reference_datasheet_no_supply.csv has no ref_supply_ma of cml_div2_1 for corner ss}

test reference-5.4 {a garbled reference fmax fails, whichever corner is asked for} -body {
    reference::committed [case reference_datasheet_garbled.csv] tt
} -returnCodes error -match glob -result {*reference_datasheet_garbled.csv line 162: ref_fmax_ghz '60.1.07' is not a number}

test reference-5.5 {a reference row with a field too few fails} -body {
    reference::committed [case reference_datasheet_short.csv] ss
} -returnCodes error -match glob -result {*reference_datasheet_short.csv line 161: 3 fields in 'cml_div2_1,tt,ref_supply_ma', 4 expected}

# the reference schematic

test reference-6.1 {the reference has the flattened cml_div2_1's 28 devices, models and sizes} -body {
    set reference [devices $reference::schematic div2_reference]
    set kit [dict filter $reference script {name device} { expr {[lindex $device 0] in {npn13G2 rppd}} }]
    set schematic [schematic_devices]
    list [dict size $kit] [dict size $schematic] [expr {[sorted $kit] eq [sorted $schematic]}]
} -result {28 28 1}

test reference-6.2 {the reference is wired as the cml_div2_1 schematic, its tails on its own bias} -body {
    set reference [devices $reference::schematic div2_reference]
    set differ {}
    dict for {name device} [schematic_devices] {
        if {![dict exists $reference $name] || [lindex [dict get $reference $name] 2] ne [lindex $device 2]} {
            lappend differ $name
        }
    }
    set differ
} -result {}

test reference-6.3 {besides the kit's devices, the bias cell and its supply alone} -body {
    set reference [devices $reference::schematic div2_reference]
    set others [dict filter $reference script {name device} { expr {[lindex $device 0] ni {npn13G2 rppd}} }]
    set text [divider::slurp $reference::schematic]
    list $others [regexp -all -nocase -line {^\s*e\S*\s.*$} $text]
} -result {{xbias {cml_bias_1_schematic {} {vb_schematic vcc_bias vee}}} 1}

test reference-6.4 {no m= anywhere in the reference} -body {
    regexp -nocase {\mm\s*=} [divider::slurp $reference::schematic]
} -result 0

test reference-6.5 {the schematic bias is renamed, once} -body {
    set text [reference::bias_text]
    list [regexp -all -nocase -line {^\.subckt cml_bias_1_schematic VB VCC VEE$} $text] \
        [regexp -all -nocase -line {^\.ends cml_bias_1_schematic$} $text] \
        [regexp -nocase -line {^\s*\.(?:subckt|ends)\s+cml_bias_1\M} $text]
} -result {1 1 0}

test reference-6.6 {a bias file without cml_bias_1, or with two, fails} -body {
    set saved $reference::bias
    set results {}
    foreach name {reference_bias_none.spice reference_bias_twice.spice} {
        set reference::bias [case $name]
        lappend results [list [catch {reference::bias_text} message] [file tail $message]]
    }
    set reference::bias $saved
    set results
} -result {{1 {reference_bias_none.spice holds no single .subckt cml_bias_1}} {1 {reference_bias_twice.spice holds no single .subckt cml_bias_1}}}

test reference-6.8 {the reference's deck is the extracted divider's with the one instance changed} -body {
    set extracted [split [divider::deck header.spice cells.spice 50 10 wave.txt cml_div2_1] \n]
    set own [split [divider::deck header.spice cells.spice 50 10 wave.txt div2_reference] \n]
    set differ [lmap one $extracted other $own { expr {$one eq $other ? [continue] : [list $one $other]} }]
    list $differ [llength [lsearch -all -regexp $own {^\.ic .*v\(xdut\.qs\)=}]] \
        [llength [regexp -all -inline {@q\.xdut\.x[ms]_xq4[ab]\.qnpn13g2} [join $own \n]]]
} -result {{{{xdut ck ck_n q q_n vb vcc_dut 0 cml_div2_1} {xdut ck ck_n q q_n vb vcc_dut 0 div2_reference}}} 1 8}

test reference-6.9 {a buffer under test keeps the load divider's probes and no start state of its own} -body {
    set deck [divider::deck header.spice cells.spice 50 10 wave.txt cml_buf_1]
    list [llength [regexp -all -inline {@q\.xload\.x[ms]_xq4[ab]\.qnpn13g2} $deck]] \
        [llength [regexp -all -inline {@q\.xdut\.} $deck]] [llength [regexp -all -inline {v\(xdut\.qs\)} $deck]]
} -result {8 0 0}

test reference-6.7 {the divider deck runs the reference unchanged: it divides at 40 GHz, Q4 probed} -body {
    # the schematic cells stand in for the extracted load and bias
    set folder [file join $work run]
    file mkdir $folder
    set base [file join $folder cells.spice]
    write_file $base [join [lmap cell {cml_bias_1 cml_latch_1 cml_div2_1} {
        divider::slurp [file join $root cells $cell.spice]
    }] \n]
    set netlist [reference::netlist [file join $folder reference_cells.spice] $base]
    set header [divider::header_file $folder {name tt process tt vdd 3.0 temp 27}]
    set result [reference::simulate $folder $header $netlist div2_reference 40 10]
    list [dict get $result divides] [expr {[dict get $result q4_min_ratio] > 0.1}] \
        [expr {abs([dict get $result supply_ma] - 10.1) < 0.5}]
} -result {1 1 1}

file delete -force $work
cleanupTests
