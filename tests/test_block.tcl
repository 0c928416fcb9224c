package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root block checks.tcl]
set cases [file join $here cases]
set work [file join $root build tests block_[pid]]
file delete -force $work
file mkdir $work
source $script
source [file join $root synth template.tcl]

set drivers {cml_bias_1 cml_mirror_1}
set fillers {cml_fill_1 cml_fill_2 cml_fill_4}

proc case {name} {
    return [file join $::cases $name]
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# exit code, standard output and standard error of the script
proc run_checks {args} {
    set errors [file join $::work stderr.txt]
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2> $errors} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output [string trim [slurp $errors]]]
}

proc block_spans {placement {landings block_landings.csv}} {
    return [block::spans [case $placement] [case $landings] $::fillers]
}

# currents of each row's spans, VCC first
proc row_currents {spans} {
    set currents [dict create]
    foreach span $spans {
        dict lappend currents [lindex $span 0] [lindex $span 4]
    }
    return $currents
}

# VB of each row

test block-1.1 {three rows with one bias cell each, fillers between, pass} -body {
    block::check_vb [case block_rows.txt] $drivers
} -result {{row ROW_0: VB vb0, driver ub0 (cml_bias_1 at 0.000), 7 cells from 0.000 to 120.000} {row ROW_1: VB vb1, driver ub1 (cml_bias_1 at 0.480), 5 cells from 0.000 to 120.000} {row ROW_2: VB vb2, driver ub2 (cml_bias_1 at 37.920), 7 cells from 0.000 to 120.000}}

test block-1.2 {two bias cells in one row fail and are named} -body {
    block::check_vb [case block_two_drivers.txt] $drivers
} -returnCodes error -result {row ROW_1: 2 drivers, ub1 (cml_bias_1 at 0.000), ub2 (cml_bias_1 at 23.520)}

test block-1.3 {a row without a driver fails} -body {
    block::check_vb [case block_no_driver.txt] $drivers
} -returnCodes error -result {row ROW_1: no driver (cml_bias_1 or cml_mirror_1)}

test block-1.4 {a gap of one site between two cells fails with its x range} -body {
    block::check_vb [case block_gap.txt] $drivers
} -returnCodes error -result {row ROW_0: gap of 0.480 um from 23.520 to 24.000, between ub0 and ua0}

test block-1.5 {a row whose VB is on two nets fails and names both} -body {
    block::check_vb [case block_two_nets.txt] $drivers
} -returnCodes error -result {row ROW_0: VB on 2 nets, vb0 on 2 cells from 0.000 to 42.720, vb0b on 4 cells from 42.720 to 66.240}

test block-1.6 {a VB net on two rows fails in both} -body {
    block::check_vb [case block_shared_net.txt] $drivers
} -returnCodes error -result "row ROW_0: VB net vb0 is also on row ROW_1\nrow ROW_1: VB net vb0 is also on row ROW_0"

test block-1.7 {an overlap, an open VB pin and a row without a driver are all listed} -body {
    block::check_vb [case block_faults.txt] $drivers
} -returnCodes error -result "row ROW_0: ua1 overlaps ua0 from 42.240 to 42.720\nrow ROW_0: no VB net on ua0 at 23.520\nrow ROW_1: no driver (cml_bias_1 or cml_mirror_1)"

# rail spans

# ROW_1 is FS, which keeps x. Its VEE stacks at 9.000 to 10.000 and 29.000 to 30.000 bound the span
# from 10.000 to 29.000. ub1 (cml_bias_1 at 0.480): XQM.E (10.830 to 11.730) is centred at 11.760 and
# XRB.2 (21.680 to 22.390) at 22.515. ud0 (cml_div2_1 at 24.000): XM/XR4B.1 (2.500 to 3.625) is
# centred at 27.0625, and its next VEE landing, XM/XR4A.2, at 38.3325 beyond the stack. The filler uf2
# has none. 0.5210 + 0.0360 + 0.2450 = 0.8020 mA.

test block-2.1 {hand calculation: a VEE span holds a bias cell's two landings and the divider's first} -body {
    set span [lsearch -inline -glob [block_spans block_rows.txt] {ROW_1 VEE 10.000 29.000 *}]
    lset span 4 [format %.4f [lindex $span 4]]
} -result {ROW_1 VEE 10.000 29.000 0.8020}

# ua0 lies at 1.920 in every row. In the cell XRL1.1 (1.2340 mA) is centred at 1.965, XRL2.1
# (1.2310 mA) at 4.075 and XRE.2 at 13.465. N and FS put them at 3.885, 5.995 (both left of the VCC
# stack at 18.000) and 15.385 (right of the VEE stack at 11.000). FN and S put them at
# 1.920 + 19.200 - 1.965 = 19.155 (right of the VCC stack), 17.045 (left) and 7.655 (left of the
# VEE stack). Mirroring without x would give 17.235 and 15.125, both left.

test block-2.2 {FN and S mirror a cell's landings in x, N and FS keep them} -body {
    row_currents [block_spans block_orients.txt]
} -result {ROW_N {2.465 0.0 0.0 1.235} ROW_FS {2.465 0.0 0.0 1.235} ROW_FN {1.231 1.234 1.235 0.0} ROW_S {1.231 1.234 1.235 0.0}}

test block-2.3 {a landing centred on a stack feeds no span, one that only touches a stack does} -body {
    block_spans block_on_stack.txt
} -result {{ROW_0 VCC 0.000 2.500 1.234} {ROW_0 VCC 3.000 19.200 1.231} {ROW_0 VEE 0.000 12.000 0.0} {ROW_0 VEE 15.000 19.200 0.0}}

# 0.2 + 0.9 + 1.3 + 0.6 adds up to 3.0000000000000004 in doubles

test block-2.4 {a span at exactly the rail rating passes} -body {
    list $::template::rail_ma [block::check_spans [block_spans block_limit.txt block_at_limit.csv] $::template::rail_ma]
} -result {3.0 {{row ROW_0: largest VCC span from 0.000 to 37.400 carries 3.0000 mA of 3.0 mA} {row ROW_0: largest VEE span from 0.000 to 37.400 carries 2.9000 mA of 3.0 mA}}}

test block-2.5 {a span 0.1 uA past the rail rating fails and is named} -body {
    block::check_spans [block_spans block_limit.txt block_past_limit.csv] $::template::rail_ma
} -returnCodes error -result {row ROW_0: VCC span from 0.000 to 37.400 carries 3.0001 mA, above 3.0 mA}

test block-2.6 {the largest span is found when it comes last} -body {
    block::check_spans [block_spans block_largest_last.txt] $::template::rail_ma
} -result {{row ROW_0: largest VCC span from 19.500 to 38.400 carries 2.8000 mA of 3.0 mA} {row ROW_0: largest VEE span from 19.500 to 38.400 carries 2.8000 mA of 3.0 mA}}

test block-2.7 {the largest span is found when it comes first} -body {
    block::check_spans [block_spans block_largest_first.txt] $::template::rail_ma
} -result {{row ROW_0: largest VCC span from 0.000 to 18.900 carries 2.8000 mA of 3.0 mA} {row ROW_0: largest VEE span from 0.000 to 18.900 carries 2.8000 mA of 3.0 mA}}

test block-2.8 {the three rows pass, with one report line for each row and rail} -body {
    set spans [block_spans block_rows.txt]
    list [llength $spans] [llength [block::check_spans $spans $::template::rail_ma]]
} -result {39 6}

# A cell adds its worst state to a span, its own landings summed state by state. In block_states
# ua0 (N) has its VCC landings at 1.965 and 4.075 and ua1 (FN at 19.200) at 38.400 - 1.965 =
# 36.435 and 34.325, all in the VCC span from 0 to 40. Per buffer the loads add up to 1.5 (tt/1),
# 1.4 (tt/2) and 1.3 (ss/1), so the span carries 1.5 + 1.5 = 3.0 mA, where adding each landing's
# largest figure would give 2 x 2.9 = 5.8. The VEE span holds both tails (1.5 each at worst) and
# the bias cell's XQM.E at 38.400 + 11.280 = 49.680, right of the stack.

test block-2.13 {a cell's landings are summed state by state, its worst state counted} -body {
    row_currents [block_spans block_states.txt block_states.csv]
} -result {ROW_0 {3.0 0.5 3.0 0.6}}

test block-2.14 {a landing sampled in fewer states than the others of its cell fails} -body {
    block_spans block_states.txt block_state_missing.csv
} -returnCodes error -match glob -result {*block_state_missing.csv: cml_buf_1 XRL2.1 is sampled in states {tt/1}, XRL1.1 in {tt/1 tt/2}}

test block-2.15 {a landing given twice in one state fails} -body {
    block_spans block_states.txt block_state_twice.csv
} -returnCodes error -match glob -result {*block_state_twice.csv line 3: cml_buf_1 XRL1.1 is given twice in state tt/1}

test block-2.16 {a landing placed otherwise in another state fails} -body {
    block_spans block_states.txt block_state_moved.csv
} -returnCodes error -match glob -result {*block_state_moved.csv line 3: cml_buf_1 XRL1.1 is placed otherwise than on its first line}

# The divider's own landings (block_div2_landings.csv, from char/landings.tcl at 3.15 V and 85 C)
# with stacks 2.210 um wide centred at p/2 + k p. XM/XQ4B.C is centred at 25.520 and XM/XRL2.1 at
# 30.935. At p = 9.16 the span from 2.5 p + 1.105 = 24.005 to 3.5 p - 1.105 = 30.955 holds both,
# and in state tt/1 they carry 1.4712 + 2.5655 = 4.0367 mA (tt/4 gives 1.3124 + 2.5692 = 3.8816,
# the two largest figures would add up to 4.0404). At p = 9.15 the span ends at 30.920 and
# XM/XRL2.1 lands on the next stack.

test block-2.17 {a stack pitch just too wide for the divider's row fails and names the span} -body {
    block::check_spans [block_spans block_pitch_wide.txt block_div2_landings.csv] $::template::rail_ma
} -returnCodes error -result {row ROW_0: VCC span from 24.005 to 30.955 carries 4.0367 mA, above 3.0 mA}

test block-2.18 {a stack pitch just inside passes the divider's row} -body {
    block::check_spans [block_spans block_pitch_inside.txt block_div2_landings.csv] $::template::rail_ma
} -result {{row ROW_0: largest VCC span from 69.730 to 75.840 carries 2.5697 mA of 3.0 mA} {row ROW_0: largest VEE span from 23.980 to 30.920 carries 2.5921 mA of 3.0 mA}}

# The sweep (review row 27): a made-up cml_pair_1, 19.2 um wide, with two VEE landings that conduct
# together, centred at 2.9 and 5.9 um (block_sweep_close.csv). Stacks 2.21 um wide at a 7.2 um
# pitch leave spans 4.99 um long, from 4.705 to 9.695 um past each multiple of the pitch. The
# cell sits a pitch plus k sites from the row's start, so unturned both centres fall in one span
# when 0.48 k lies between 1.805 and 3.795 um (k = 4 to 7), and turned (FN, centres at 13.3 and
# 16.3 um) when 0.48 k + 6.1 um, less a pitch where it passes one, lies between 4.705 and
# 6.695 um (k = 0, 1, 13 and 14).

proc sweep {landings widths} {
    block::sweep [case $landings] $widths 7.2 2.21 0.48 $::template::rail_ma
}

test block-2.30 {two landings that conduct together fail the sweep at exactly the offsets that put them in one span} -body {
    sweep block_sweep_close.csv {cml_pair_1 19.2}
} -returnCodes error -result [join {
    {cml_pair_1 at offset 0.000 um of the 7.200 um stack pitch, FN: VEE span from 11.905 to 16.895 um right of the cell's left edge carries 4.0000 mA, above 3.0 mA}
    {cml_pair_1 at offset 0.480 um of the 7.200 um stack pitch, FN: VEE span from 11.425 to 16.415 um right of the cell's left edge carries 4.0000 mA, above 3.0 mA}
    {cml_pair_1 at offset 1.920 um of the 7.200 um stack pitch, N: VEE span from 2.785 to 7.775 um right of the cell's left edge carries 4.0000 mA, above 3.0 mA}
    {cml_pair_1 at offset 2.400 um of the 7.200 um stack pitch, N: VEE span from 2.305 to 7.295 um right of the cell's left edge carries 4.0000 mA, above 3.0 mA}
    {cml_pair_1 at offset 2.880 um of the 7.200 um stack pitch, N: VEE span from 1.825 to 6.815 um right of the cell's left edge carries 4.0000 mA, above 3.0 mA}
    {cml_pair_1 at offset 3.360 um of the 7.200 um stack pitch, N: VEE span from 1.345 to 6.335 um right of the cell's left edge carries 4.0000 mA, above 3.0 mA}
    {cml_pair_1 at offset 6.240 um of the 7.200 um stack pitch, FN: VEE span from 12.865 to 17.855 um right of the cell's left edge carries 4.0000 mA, above 3.0 mA}
    {cml_pair_1 at offset 6.720 um of the 7.200 um stack pitch, FN: VEE span from 12.385 to 17.375 um right of the cell's left edge carries 4.0000 mA, above 3.0 mA}
} \n]

test block-2.31 {the same landings drawn 12 um apart pass the sweep at every offset} -body {
    sweep block_sweep_apart.csv {cml_pair_1 19.2}
} -result {{cml_pair_1: 15 offsets of the 7.200 um stack pitch, N and FN, largest VEE span 2.0000 mA of 3.0 mA at offset 0.000 um N}}

test block-2.32 {landings at 3.15 V and 85 C adding up to just past 3.0 mA in one span fail, and at 3.0 mA pass} -body {
    set past [catch {sweep block_sweep_past.csv {cml_pair_1 19.2}} message]
    list $past [lindex [split $message \n] 0] [sweep block_sweep_at.csv {cml_pair_1 19.2}]
} -result {1 {cml_pair_1 at offset 0.000 um of the 7.200 um stack pitch, FN: VEE span from 11.905 to 16.895 um right of the cell's left edge carries 3.0001 mA, above 3.0 mA} {{cml_pair_1: 15 offsets of the 7.200 um stack pitch, N and FN, largest VEE span 3.0000 mA of 3.0 mA at offset 0.000 um FN}}}

test block-2.33 {the largest span is found with the larger landing first or last} -body {
    list [sweep block_sweep_order.csv {cml_pair_1 19.2}] [sweep block_sweep_order_swapped.csv {cml_pair_1 19.2}]
} -result {{{cml_pair_1: 15 offsets of the 7.200 um stack pitch, N and FN, largest VEE span 2.6000 mA of 3.0 mA at offset 0.000 um FN}} {{cml_pair_1: 15 offsets of the 7.200 um stack pitch, N and FN, largest VEE span 2.6000 mA of 3.0 mA at offset 0.000 um N}}}

# block_buf4_landings.csv holds the cml_buf_4 rows of build/block/landings.csv, written by
# char/landings.tcl (make block of 2026-12-24): its four Y loads, four Y_N loads and four emitter
# resistors, each slice's about 17.5 um from the next
test block-2.34 {cml_buf_4 passes the sweep through every offset of the stack pitch, both ways} -body {
    sweep block_buf4_landings.csv {cml_buf_4 72.0}
} -result {{cml_buf_4: 15 offsets of the 7.200 um stack pitch, N and FN, largest VEE span 2.5878 mA of 3.0 mA at offset 0.000 um N}}

test block-2.35 {a sweep with stacks as wide as the pitch, a garbled site, no cells or a cell without landings fails} -body {
    set result {}
    foreach arguments [list [list 7.2 7.2 0.48] [list 7.2 2.21 x] ] {
        catch {block::sweep [case block_sweep_apart.csv] {cml_pair_1 19.2} {*}$arguments 3.0} message
        lappend result $message
    }
    catch {sweep block_sweep_apart.csv {}} message
    lappend result $message
    catch {sweep block_sweep_apart.csv {cml_buf_4 72.0}} message
    lappend result [string map [list $::cases/ {}] $message]
} -result {{stacks of 7.200 um leave no span at a pitch of 7.200 um} {the sweep's site 'x' is not a length} {no cells to sweep} {cml_buf_4 has no landings in block_sweep_apart.csv}}

test block-2.9 {a row rail without a stack fails} -body {
    block_spans block_no_stack.txt
} -returnCodes error -result {row ROW_0: no VEE stack}

test block-2.10 {a filler without landings fails unless it is landless} -body {
    block::spans [case block_on_stack.txt] [case block_landings.csv] {}
    block::spans [case block_orients.txt] [case block_landings.csv] {}
} -returnCodes error -match glob -result {row ROW_N: cml_fill_4 has no landings in *block_landings.csv (uf0, uf1)*}

test block-2.11 {a landing beyond its cell's width fails} -body {
    block::spans [case block_on_stack.txt] [case block_wide_landing.csv] {}
} -returnCodes error -result {row ROW_0: ua0 (cml_buf_1) has its landing XRE.2 from 18.565 to 20.365, outside its width of 19.200}

test block-2.12 {no spans to check fail} -body {
    block::check_spans {} $::template::rail_ma
} -returnCodes error -result {no spans to check}

# inputs that can't be read

test block-3.1 {a missing placement fails} -body {
    block::check_vb [case block_absent.txt] $drivers
} -returnCodes error -match glob -result {can't read the placement file *block_absent.txt}

test block-3.2 {an empty placement fails} -body {
    block::check_vb [case block_empty.txt] $drivers
} -returnCodes error -match glob -result {*block_empty.txt has no rows}

test block-3.3 {an unknown keyword fails} -body {
    block::check_vb [case block_keyword.txt] $drivers
} -returnCodes error -match glob -result {*block_keyword.txt line 3: unknown keyword 'rows'}

test block-3.4 {an instance with a field too few fails} -body {
    block::check_vb [case block_fields.txt] $drivers
} -returnCodes error -match glob -result {*block_fields.txt line 2: inst has 6 fields, 7 expected}

test block-3.5 {a garbled number fails} -body {
    block::check_vb [case block_number.txt] $drivers
} -returnCodes error -match glob -result {*block_number.txt line 2: x of ua0 '0.0.00' is not a number}

test block-3.6 {an instance name given twice fails} -body {
    block::check_vb [case block_duplicate.txt] $drivers
} -returnCodes error -match glob -result {*block_duplicate.txt line 3: instance ua0 again, first on line 2}

test block-3.7 {a row name given twice fails} -body {
    block::check_vb [case block_duplicate_row.txt] $drivers
} -returnCodes error -match glob -result {*block_duplicate_row.txt line 2: row ROW_0 again, first on line 1}

test block-3.8 {an instance in an unknown row fails} -body {
    block::check_vb [case block_unknown_row.txt] $drivers
} -returnCodes error -match glob -result {*block_unknown_row.txt line 3: ua1 is in row ROW_1, which is not in the file}

test block-3.9 {a stack in an unknown row fails} -body {
    block_spans block_stack_row.txt
} -returnCodes error -match glob -result {*block_stack_row.txt line 3: a stack in row ROW_1, which is not in the file}

test block-3.10 {a stack on a net other than VCC or VEE fails} -body {
    block_spans block_stack_net.txt
} -returnCodes error -match glob -result {*block_stack_net.txt line 3: a stack on VB, not on VCC or VEE}

test block-3.11 {an unknown orient fails} -body {
    block::check_vb [case block_orient.txt] $drivers
} -returnCodes error -match glob -result {*block_orient.txt line 2: ua0 has orient 'R90', not one of N FS FN S}

test block-3.12 {a missing landings file fails} -body {
    block_spans block_on_stack.txt block_absent.csv
} -returnCodes error -match glob -result {can't read the landings file *block_absent.csv}

test block-3.13 {a landings file with another header fails} -body {
    block_spans block_on_stack.txt block_header.csv
} -returnCodes error -match glob -result {*block_header.csv line 1: the header is not cell,rail,x1_um,x2_um,terminal,state,current_ma}

test block-3.14 {a negative current fails} -body {
    block_spans block_on_stack.txt block_negative.csv
} -returnCodes error -match glob -result {*block_negative.csv line 3: current_ma -1.2350 is negative}

test block-3.15 {a current that is not a number fails} -body {
    block_spans block_on_stack.txt block_nan.csv
} -returnCodes error -match glob -result {*block_nan.csv line 2: current_ma 'nan' is not a number}

test block-3.16 {a landing with a field too few fails} -body {
    block_spans block_on_stack.txt block_landing_fields.csv
} -returnCodes error -match glob -result {*block_landing_fields.csv line 2: 6 fields, 7 expected}

test block-3.17 {a landings file with a header alone fails} -body {
    block_spans block_on_stack.txt block_no_landings.csv
} -returnCodes error -match glob -result {*block_no_landings.csv has no landings}

# the script

test block-4.1 {the script passes the three rows and prints a line for each row and each rail} -body {
    lassign [run_checks [case block_rows.txt] [case block_landings.csv]] code output errors
    list $code [llength [split $output \n]] [regexp -all -line {^row ROW_\d: VB } $output] $errors
} -result {0 9 3 {}}

test block-4.2 {a gap makes the script exit 1 with the fault on standard error} -body {
    lassign [run_checks [case block_gap.txt] [case block_landings.csv]] code output errors
    list $code [string match {*row ROW_0: gap of 0.480 um from 23.520 to 24.000, between ub0 and ua0*} $errors] \
        [string match {*row ROW_0: no VCC stack*} $errors] [string match {*gap*} $output]
} -result {1 1 1 0}

test block-4.3 {a missing landings file makes the script exit 1} -body {
    lassign [run_checks [case block_rows.txt] [case block_absent.csv]] code output errors
    list $code [string match {can't read the landings file *block_absent.csv} $errors]
} -result {1 1}

test block-4.4 {a wrong argument count is a usage error} -body {
    lassign [run_checks [case block_rows.txt]] code output errors
    list $code [string match {usage: *} $errors]
} -result {2 1}

# divider loads with the coupling to the complement counted twice

proc couplings {name} {
    return [lmap item [block::divider_couplings [case $name]] {lrange $item 0 3}]
}

# quarter_n has Cg = 4.0 + 5.0 + 1.0 = 10.0 fF and Cc = 5.0001 fF to quarter, so OpenSTA reads
# Cg + Cc = 15.0001 fF, but the divider drives Cg + 2 Cc = 20.0002 fF when both swing

test block-5.1 {a coupling that takes Cg + 2 Cc just past the stated load stops the build, where Cg + Cc is below it} -body {
    set found [couplings block_coupling_past.txt]
    lassign [lindex $found 0] net ground coupling
    list $found [expr {$ground + $coupling}] \
        [catch {block::check_load [block::divider_loads [case block_coupling_past.txt]] 20} message] $message
} -result {{{quarter_n 10.0 5.0001 quarter} {quarter 8.0 5.0001 quarter_n}} 15.0001 1 {the routed net quarter_n from a divider's Q to a CK loads it with 20.00 fF (Cg + 2 Cc), above the divider's stated wire load of 20 fF: raise divider_cw_ff and find the rate again}}

test block-5.2 {a coupling that leaves Cg + 2 Cc just inside the stated load passes} -body {
    set loads [block::divider_loads [case block_coupling_inside.txt]]
    list [lmap load $loads {lrange $load 0 1}] [block::check_load $loads 20]
} -result {{{quarter_n 19.9998} {quarter 17.9998}} {largest Q to CK net quarter_n loads the divider with 20.00 fF (Cg + 2 Cc) of the stated 20 fF}}

# half has Cg 4.0 and Cc 1.6 (total 5.6, Cg + 2 Cc 7.2), quarter Cg 6.0 and Cc 0.5 (total 6.5,
# Cg + 2 Cc 7.0): by the total quarter would be the largest

test block-5.3 {the largest Cg + 2 Cc is picked when its pair comes first} -body {
    set loads [block::divider_loads [case block_coupling_first.txt]]
    list [lmap load $loads {lrange $load 0 1}] [catch {block::check_load $loads 7.1} message] $message
} -result {{{half 7.2} {quarter 7.0} {quarter_n 6.5} {half_n 6.2}} 1 {the routed net half from a divider's Q to a CK loads it with 7.20 fF (Cg + 2 Cc), above the divider's stated wire load of 7.1 fF: raise divider_cw_ff and find the rate again}}

test block-5.4 {the largest Cg + 2 Cc is picked when its pair comes last} -body {
    set loads [block::divider_loads [case block_coupling_last.txt]]
    list [lmap load $loads {lrange $load 0 1}] [catch {block::check_load $loads 7.1} message] $message
} -result {{{half 7.2} {quarter 7.0} {quarter_n 6.5} {half_n 6.2}} 1 {the routed net half from a divider's Q to a CK loads it with 7.20 fF (Cg + 2 Cc), above the divider's stated wire load of 7.1 fF: raise divider_cw_ff and find the rate again}}

test block-5.5 {a capacitance that is not a number fails} -body {
    couplings block_coupling_cap.txt
} -returnCodes error -match glob -result {*block_coupling_cap.txt line 29: can't read the capacitance '2 \*34:Q 0.00x25'}

test block-5.6 {a coupling to a node on no net fails} -body {
    couplings block_coupling_node.txt
} -returnCodes error -match glob -result {*block_coupling_node.txt line 32: the node \*77:3 of a coupling is on no net}

test block-5.7 {a coupling that the two nets give with two values fails} -body {
    couplings block_coupling_values.txt
} -returnCodes error -match glob -result {*block_coupling_values.txt line 45: the coupling of quarter:6 and quarter_n:6 is 0.0006 here and 0.0005 on line 31}

test block-5.8 {a total that leaves out the coupling fails} -body {
    couplings block_coupling_total.txt
} -returnCodes error -match glob -result {*block_coupling_total.txt line 23: the capacitances of quarter add up to 0.0065, not to its total 0.006}

# Two dividers, the first's Q and Q_N wired to the second's CK and CK_N by vertical Metal4 wires
# of 100 um side by side, extracted by OpenRCX with the flow's rules and threshold. On adjacent
# tracks of the flow's 0.48 um pitch OpenRCX gave Cg 7.74 fF and Cc 7.55 fF (OpenROAD 26Q2):
# 15.29 fF as OpenSTA counts it and 22.84 fF for the divider. Two tracks apart the rules give no
# coupling, and the neighbour's share is in Cg (9.72 fF).

proc metal3_rects {path pin} {
    if {![regexp "\n\\s*PIN $pin\n(.*?)\n\\s*END $pin\n" [slurp $path] -> body]} {
        error "no pin $pin in $path"
    }
    set rects {}
    set layer ""
    foreach line [split $body \n] {
        regexp {LAYER\s+(\S+)} $line -> layer
        if {$layer eq "Metal3" && [regexp {RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list $x1 $y1 $x2 $y2]
        }
    }
    return $rects
}

# the centre line of the pin's strap that covers x, or "" where none does
proc strap_at {rects x} {
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x1 + 0.3 <= $x && $x + 0.3 <= $x2 && $y2 - $y1 < 0.5} {
            return [expr {($y1 + $y2) / 2.0}]
        }
    }
    return ""
}

proc extract_pair {tracks} {
    foreach name {PDK_ROOT FLOW_HOME} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set tech [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
    set rules [file join $::env(FLOW_HOME) platforms ihp-sg13g2 IHP_rcx_patterns.rules]
    set site [file join $::root build lef escml_site.lef]
    set cell [file join $::root build lef cml_div2_1.lef]
    foreach path [list $tech $rules $site $cell] {
        if {![file isfile $path]} {
            error "missing $path"
        }
    }

    # the first track from the left where every strap lies under both wires
    set pitch 0.48
    set length 100.0
    set rects [dict create]
    foreach pin {Q Q_N CK CK_N} {
        dict set rects $pin [metal3_rects $cell $pin]
    }
    set found ""
    for {set index 1} {$index < 200 && $found eq ""} {incr index} {
        set x [expr {$index * $pitch}]
        set x_n [expr {$x + $tracks * $pitch}]
        set ys [list [strap_at [dict get $rects Q] $x] [strap_at [dict get $rects CK] $x] \
            [strap_at [dict get $rects Q_N] $x_n] [strap_at [dict get $rects CK_N] $x_n]]
        if {"" ni $ys} {
            set found [list $x $x_n {*}$ys]
        }
    }
    if {$found eq ""} {
        error "no track where the Q, Q_N, CK and CK_N straps of cml_div2_1 all lie"
    }
    lassign [lmap value $found {expr {round($value * 1000)}}] x x_n q ck q_n ck_n
    set second [expr {$q + round($length * 1000) - $ck}]

    set def [file join $::work pair_$tracks.def]
    set channel [open $def w]
    puts $channel [join [list \
        {VERSION 5.8 ;} {DIVIDERCHAR "/" ;} {BUSBITCHARS "[]" ;} {DESIGN coupled_pair ;} \
        {UNITS DISTANCE MICRONS 1000 ;} "DIEAREA ( 0 0 ) ( 80000 [expr {$second + 45000}] ) ;" \
        {COMPONENTS 2 ;} \
        {- u_first cml_div2_1 + PLACED ( 0 0 ) N ;} \
        "- u_second cml_div2_1 + PLACED ( 0 $second ) N ;" \
        {END COMPONENTS} {NETS 2 ;} \
        {- wire ( u_first Q ) ( u_second CK )} \
        "  + ROUTED Metal3 ( $x $q ) Via3_XY" \
        "    NEW Metal4 ( $x $q ) ( * [expr {$second + $ck}] ) Via3_XY ;" \
        {- wire_n ( u_first Q_N ) ( u_second CK_N )} \
        "  + ROUTED Metal3 ( $x_n $q_n ) Via3_XY" \
        "    NEW Metal4 ( $x_n $q_n ) ( * [expr {$second + $ck_n}] ) Via3_XY ;" \
        {END NETS} {END DESIGN}] \n]
    close $channel

    set spef [file join $::work pair_$tracks.spef]
    set script [file join $::work pair_$tracks.tcl]
    set channel [open $script w]
    foreach path [list $tech $site $cell] {
        puts $channel [list read_lef $path]
    }
    puts $channel [list read_def $def]
    puts $channel {define_process_corner -ext_model_index 0 typical}
    puts $channel [list extract_parasitics -ext_model_file $rules -coupling_threshold 0]
    puts $channel [list write_spef $spef]
    close $channel
    exec openroad -exit -no_init $script >& [file join $::work pair_$tracks.txt]
    return [block::divider_couplings $spef]
}

test block-5.9 {OpenRCX's coupling of wires on adjacent tracks is read, and counted twice it passes 20 fF where OpenSTA's count does not} -body {
    set found [extract_pair 1]
    if {[llength $found] != 2} {
        error "[llength $found] Q to CK nets"
    }
    lassign [lindex $found 0] net ground coupling complement
    list [lsort [list $net $complement]] [expr {$coupling > 1.0}] [expr {$ground + $coupling < 20}] [expr {$ground + 2 * $coupling > 20}]
} -result {{wire wire_n} 1 1 1}

test block-5.10 {two tracks apart the installed rules give no coupling} -body {
    lmap item [extract_pair 2] {list [lindex $item 0] [lindex $item 2]}
} -result {{wire 0.0} {wire_n 0.0}}

# the timing report of a corner

test block-6.1 {a report within every limit passes, with the least margins and the setup slack} -body {
    block::check_timing [case sta_pass.txt]
} -result {{ss: slowest divider clock edge u_div2/CK_N 26.73 ps of 74.40 ps} {ss: largest divider load u_div1/Q_N 41.06 fF of 53.70 fF} {ss: setup slack of u_retime 0.000 ps from D_N on clock eighth, 18.641 ps borrowed of 98.943 ps, 80.302 ps before it closes} {ss: build/block/cml_demo.spef annotates 22 nets}}

test block-6.2 {a divider clock slew just past max_transition fails and names the pin} -body {
    block::check_timing [case sta_slew_past.txt]
} -returnCodes error -result {ss: slew of u_div1/CK is 74.41 ps, past its max_transition of 74.40 ps}

test block-6.3 {a divider clock slew just inside max_transition passes} -body {
    lindex [block::check_timing [case sta_slew_inside.txt]] 0
} -result {ss: slowest divider clock edge u_div1/CK 74.39 ps of 74.40 ps}

test block-6.4 {a divider output load just past max_capacitance fails and names the pin} -body {
    block::check_timing [case sta_load_past.txt]
} -returnCodes error -result {ss: load of u_div1/Q_N is 53.71 fF, past its max_capacitance of 53.70 fF}

test block-6.5 {a divider output load just inside max_capacitance passes} -body {
    lindex [block::check_timing [case sta_load_inside.txt]] 1
} -result {ss: largest divider load u_div1/Q_N 53.69 fF of 53.70 fF}

test block-6.6 {a missing SPEF fails} -body {
    block::check_timing [case sta_spef_missing.txt]
} -returnCodes error -result {ss: the SPEF build/block/cml_demo.spef is missing, so the divider nets carry no wire load}

test block-6.7 {a SPEF that leaves drivers unannotated fails} -body {
    block::check_timing [case sta_spef_unannotated.txt]
} -returnCodes error -result {ss: the SPEF build/block/cml_demo.spef annotates 20 nets and leaves 2 drivers unannotated and 0 in part}

test block-6.8 {a garbled number fails} -body {
    block::check_timing [case sta_garbled.txt]
} -returnCodes error -match glob -result {*sta_garbled.txt line 11: '26.7.1' is not a number}

test block-6.9 {a report without the setup line fails} -body {
    block::check_timing [case sta_no_setup.txt]
} -returnCodes error -match glob -result {*sta_no_setup.txt has no setup}

test block-6.10 {a divider clock pin without max_transition fails} -body {
    block::check_timing [case sta_no_limit.txt]
} -returnCodes error -result {ss: u_div0/CK_N has no max_transition}

test block-6.11 {a report that leaves out one divider output fails} -body {
    block::check_timing [case sta_no_pin.txt]
} -returnCodes error -match glob -result {*sta_no_pin.txt has no load of u_div2/Q_N}

test block-6.12 {a pin given twice fails} -body {
    block::check_timing [case sta_twice.txt]
} -returnCodes error -match glob -result {*sta_twice.txt line 9: slew of u_div0/CK_N again}

test block-6.13 {a missing report fails} -body {
    block::check_timing [case sta_absent.txt]
} -returnCodes error -match glob -result {can't read the timing file *sta_absent.txt}

test block-6.14 {the slowest clock pin and the heaviest output are found when they come first} -body {
    lrange [block::check_timing [case sta_worst_first.txt]] 0 1
} -result {{ss: slowest divider clock edge u_div0/CK 30.00 ps of 74.40 ps} {ss: largest divider load u_div0/Q 45.00 fF of 53.70 fF}}

test block-6.15 {the slowest clock pin and the heaviest output are found when they come last} -body {
    lrange [block::check_timing [case sta_worst_last.txt]] 0 1
} -result {{ss: slowest divider clock edge u_div2/CK_N 30.00 ps of 74.40 ps} {ss: largest divider load u_div2/Q_N 45.00 fF of 53.70 fF}}

test block-6.16 {a datasheet figure is read once, and one given twice or garbled fails} -body {
    list [block::datasheet_figure [case sta_datasheet.csv] cml_ef_1 ss load_ff] \
        [catch {block::datasheet_figure [case sta_datasheet_twice.csv] cml_ef_1 tt load_ff} twice] $twice \
        [catch {block::datasheet_figure [case sta_datasheet_garbled.csv] cml_ef_1 tt load_ff} garbled] $garbled
} -match glob -result {50.0 1 {*sta_datasheet_twice.csv gives load_ff of cml_ef_1 at tt 2 times} 1 {*sta_datasheet_garbled.csv: load_ff of cml_ef_1 at tt is '5O.0', not a positive number}}

# OpenSTA against ngspice

source [file join $root block stacheck.tcl]

test block-7.1 {a delay ratio just past the upper bound fails} -body {
    stacheck::compare rise 11.0011 10.0
} -returnCodes error -result {rise: OpenSTA 11.00 ps, ngspice 10.00 ps, ratio 1.100, outside 0.9 to 1.1}

test block-7.2 {a delay ratio just inside the upper bound passes} -body {
    stacheck::compare rise 10.9989 10.0
} -result {rise: OpenSTA 11.00 ps, ngspice 10.00 ps, ratio 1.100, within 0.9 to 1.1}

test block-7.3 {a delay ratio just past the lower bound fails} -body {
    stacheck::compare fall 8.9989 10.0
} -returnCodes error -result {fall: OpenSTA 9.00 ps, ngspice 10.00 ps, ratio 0.900, outside 0.9 to 1.1}

test block-7.4 {a delay ratio just inside the lower bound passes} -body {
    stacheck::compare fall 9.0011 10.0
} -result {fall: OpenSTA 9.00 ps, ngspice 10.00 ps, ratio 0.900, within 0.9 to 1.1}

test block-7.5 {a factor of 2 either way fails, and so does a delay that is not one} -body {
    lmap pair {{20.0 10.0} {5.0 10.0} {nan 10.0} {10.0 0} {10.0 -1}} {
        catch {stacheck::compare rise {*}$pair}
    }
} -result {1 1 1 1 1}

# Q from 2.75 V to 3.0 V and back in 10 ps ramps, with its 50 % points 12 ps after the first
# rising CK and 13 ps after the second
proc divider_wave {rise_ps fall_ps} {
    lassign [stacheck::edges 10.0] first fall second end
    set rows {}
    for {set time 0} {$time <= ceil($end)} {incr time} {
        set q 2.75
        set up [expr {$first + $rise_ps}]
        set down [expr {$fall_ps eq "" ? Inf : $second + $fall_ps}]
        if {$time >= $up + 5} {
            set q 3.0
        } elseif {$time > $up - 5} {
            set q [expr {2.75 + 0.25 * ($time - $up + 5) / 10.0}]
        }
        if {$time >= $down + 5} {
            set q 2.75
        } elseif {$time > $down - 5} {
            set q [expr {3.0 - 0.25 * ($time - $down + 5) / 10.0}]
        }
        lappend rows [list $time 2.875 $q [expr {5.75 - $q}]]
    }
    return $rows
}

test block-7.6 {the delays of Q at the two rising CK edges} -body {
    lmap value [stacheck::delays [divider_wave 12.0 13.0] 10.0] {format %.4f $value}
} -result {12.0000 13.0000}

test block-7.7 {a Q that stays high at the second rising CK fails} -body {
    stacheck::delays [divider_wave 12.0 ""] 10.0
} -returnCodes error -result {the output moves 0.00 mV, no edge}

test block-7.8 {the arc of a report is read once the report has passed} -body {
    set arc [stacheck::read_arc [case sta_pass.txt]]
    list [dict get $arc from] [dict get $arc ck_slew_ps] [dict get $arc rise_ps] [catch {stacheck::read_arc [case sta_load_past.txt]}]
} -result {u_div0/CK 11.840 18.080 1}

file delete -force $work
cleanupTests
