package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set script [file join $root char coupling.tcl]
source $script

proc case {name} {
    return [file join $::cases $name]
}

proc cases {args} {
    return [lmap name $args {case $name}]
}

# net figures rounded to 3 decimals, as {net total cg cc load}
proc figures {name} {
    lmap row [coupling::nets [coupling::read_netlist [case $name]]] {
        lmap value $row {
            if {[string is double -strict $value]} {
                format %.3f $value
            } else {
                set value
            }
        }
    }
}

proc run_script {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# figures

test coupling-1.1 {3 fF to VEE and 2 fF to the complement give Cg 3, Cc 2 and Cg + 2 Cc 7} -body {
    figures coupling_hand.spice
} -result {{A 5.000 3.000 2.000 7.000} {A_N 3.000 1.000 2.000 5.000} {VEE 4.000 - - -}}

test coupling-1.2 {capacitors as parasitics = "c" writes them, in each number form} -body {
    figures coupling_c.spice
} -result {{CK 10.959 1.000 9.959 20.918} {CK_N 11.459 1.500 9.959 21.418}\
    {dc_n 1.000 - - -} {Q 6.600 4.100 2.500 9.100} {Q_N 6.000 3.500 2.500 8.500}\
    {qs 8.124 0.100 8.024 16.147} {qs_n 8.024 0.000 8.024 16.047} {VB 18.555 - - -}\
    {VCC 0.000 - - -} {VEE 32.555 - - -} {xm_ckl 1.020 1.000 0.020 1.041}\
    {XM_CKL_N 2.020 2.000 0.020 2.041}}

test coupling-1.3 {the pieces NET__k of parasitics = "rc" add up into NET} -body {
    figures coupling_rc.spice
} -result {{Q 7.750 4.250 3.500 11.250} {Q_N 5.000 1.500 3.500 8.500}\
    {qs 5.250 2.250 3.000 8.250} {qs_n 3.250 0.250 3.000 6.250} {VCC 0.500 - - -}\
    {VEE 7.250 - - -}}

test coupling-1.4 {pairs are found whatever the case of their names} -body {
    lmap pair [coupling::pairs [coupling::read_netlist [case coupling_c.spice]]] {
        join [lrange $pair 0 1] /
    }
} -result {CK/CK_N Q/Q_N qs/qs_n xm_ckl/XM_CKL_N}

test coupling-1.5 {continuation lines are joined to their element} -body {
    figures coupling_continued.spice
} -result {{A 5.000 3.000 2.000 7.000} {A_N 3.000 1.000 2.000 5.000} {VEE 4.000 - - -}}

# input that cannot be read

test coupling-2.1 {a missing netlist fails} -body {
    coupling::read_netlist [case coupling_absent.spice]
} -returnCodes error -match glob -result {can't read the netlist *coupling_absent.spice}

test coupling-2.2 {a capacitor with a garbled value fails} -body {
    coupling::read_netlist [case coupling_garbled.spice]
} -returnCodes error -result {coupling_garbled.spice:4: can't read the capacitor 'Cw1 A VEE 3e-1.5'}

test coupling-2.3 {a capacitor without its value fails} -body {
    coupling::read_netlist [case coupling_fields.spice]
} -returnCodes error -result {coupling_fields.spice:4: can't read the capacitor 'Cw1 A VEE'}

test coupling-2.4 {a negative capacitor fails} -body {
    coupling::read_netlist [case coupling_negative.spice]
} -returnCodes error -result {coupling_negative.spice:4: can't read the capacitor 'Cw1 A VEE -3e-15'}

test coupling-2.5 {a netlist without a capacitor fails} -body {
    coupling::read_netlist [case coupling_no_caps.spice]
} -returnCodes error -result {coupling_no_caps.spice: .subckt coupling_no_caps holds no capacitor}

test coupling-2.6 {capacitors without a .subckt fail} -body {
    coupling::read_netlist [case coupling_no_subckt.spice]
} -returnCodes error -result {coupling_no_subckt.spice:2: a capacitor outside the .subckt: Cw0 A A_N 2e-15}

test coupling-2.7 {a second subcircuit fails, since its instances are not read} -body {
    coupling::read_netlist [case coupling_two_subckts.spice]
} -returnCodes error -result {coupling_two_subckts.spice:5: a second .subckt, coupling_two_subckts, after coupling_half; subcircuit instances are not read}

test coupling-2.8 {a .subckt without .ends fails} -body {
    coupling::read_netlist [case coupling_no_ends.spice]
} -returnCodes error -result {coupling_no_ends.spice: .subckt coupling_no_ends has no .ends}

test coupling-2.9 {an included file fails} -body {
    coupling::read_netlist [case coupling_include.spice]
} -returnCodes error -result {coupling_include.spice:3: .include is not followed, so its capacitance would be missed}

test coupling-2.10 {an empty file fails} -setup {
    set path [file join [temporaryDirectory] coupling_empty_[pid].spice]
    close [open $path w]
} -body {
    coupling::read_netlist $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {coupling_empty_*.spice has no .subckt}

# the check

test coupling-3.1 {a coupling just above the limit fails, naming cell, pair and value} -body {
    lassign [coupling::check 2.0 [cases coupling_above.spice]] lines over
    list $over [lindex $lines end-1] [lindex $lines end]
} -result {1 {largest Cc 2.001 fF, coupling_above Y/Y_N, limit 2.0 fF} {Cc above 2.0 fF: coupling_above Y/Y_N}}

test coupling-3.2 {a coupling just below the limit passes} -body {
    coupling::check 2.0 [cases coupling_below.spice]
} -result {{{coupling_below Y/Y_N              Cc   1.999 fF  Cg   3.000   3.000 fF  Cg + 2 Cc   6.998   6.998 fF  ok} {largest Cc 1.999 fF, coupling_below Y/Y_N, limit 2.0 fF}} 0}

test coupling-3.3 {the largest coupling is found when it comes first} -body {
    lindex [coupling::check 5 [cases coupling_first_larger.spice]] 0 end
} -result {largest Cc 3.000 fF, coupling_first_larger A/A_N, limit 5 fF}

test coupling-3.4 {the largest coupling is found when it comes last} -body {
    lindex [coupling::check 5 [cases coupling_last_larger.spice]] 0 end
} -result {largest Cc 3.500 fF, coupling_last_larger B/B_N, limit 5 fF}

test coupling-3.5 {cells are sorted, so the order of the files does not matter} -body {
    set forward [coupling::check 5 [cases coupling_first_larger.spice coupling_last_larger.spice]]
    set backward [coupling::check 5 [cases coupling_last_larger.spice coupling_first_larger.spice]]
    list [expr {$forward eq $backward}] [lindex $forward 0 end]
} -result {1 {largest Cc 3.500 fF, coupling_last_larger B/B_N, limit 5 fF}}

test coupling-3.6 {every pair above the limit is named} -body {
    lassign [coupling::check 2.5 [cases coupling_first_larger.spice coupling_last_larger.spice]] lines over
    list $over [lindex $lines end]
} -result {2 {Cc above 2.5 fF: coupling_first_larger A/A_N, coupling_last_larger B/B_N}}

# pending rows plan:coupling:CELL

test coupling-3.9 {a pair above the limit in a cell of a pending row is open, not counted} -body {
    lassign [coupling::check 2.0 [cases coupling_above.spice] [coupling::read_pending [case coupling_pending_above.txt]]] lines over
    list $over [lindex $lines 0] [lindex $lines end]
} -result {0 {coupling_above Y/Y_N              Cc   2.001 fF  Cg   3.000   3.000 fF  Cg + 2 Cc   7.002   7.002 fF  over, pending} {open, on the pending list: plan:coupling:coupling_above}}

test coupling-3.10 {a pending row whose cell keeps the limit must go, and counts} -body {
    lassign [coupling::check 2.0 [cases coupling_below.spice] [coupling::read_pending [case coupling_pending_below.txt]]] lines over
    list $over [lindex $lines end]
} -result {1 {pending row plan:coupling:coupling_below: no pair of coupling_below is above 2.0 fF among these netlists, so the row must go}}

test coupling-3.11 {a pending row for one cell leaves another cell's pair above the limit counted} -body {
    set pending [coupling::read_pending [case coupling_pending_above.txt]]
    lassign [coupling::check 1.5 [cases coupling_above.spice coupling_below.spice] $pending] lines over
    list $over [lindex $lines end-1]
} -result {1 {Cc above 1.5 fF: coupling_below Y/Y_N}}

test coupling-3.12 {a pending list that is missing, garbled or names a cell twice fails} -body {
    set result {}
    foreach name {coupling_pending_none.txt coupling_pending_garbled.txt coupling_pending_twice.txt} {
        catch {coupling::read_pending [case $name]} message
        lappend result $message
    }
    set result
} -match glob -result {{can't read the pending list */coupling_pending_none.txt} {coupling_pending_garbled.txt line 1: cannot read 'plan:coupling:  no cell named'} {coupling_pending_twice.txt line 2: plan:coupling:coupling_above again}}

test coupling-3.7 {netlists without any pair fail} -body {
    coupling::check 2.0 [cases coupling_no_pair.spice]
} -returnCodes error -result {no differential pair in 1 netlists}

test coupling-3.8 {a cell given twice fails} -body {
    coupling::check 2.0 [cases coupling_below.spice coupling_below.spice]
} -returnCodes error -match glob -result {coupling_below is in both *coupling_below.spice and *coupling_below.spice}

# the limit in the row template

test coupling-4.1 {the limit is read from its field} -body {
    coupling::read_limit [case coupling_limit.rst]
} -result 2.0

test coupling-4.2 {a template without the field fails} -body {
    coupling::read_limit [case coupling_limit_none.rst]
} -returnCodes error -result {coupling_limit_none.rst has no line ':pair coupling limit: N fF'}

test coupling-4.3 {a limit in another unit fails} -body {
    coupling::read_limit [case coupling_limit_garbled.rst]
} -returnCodes error -result {coupling_limit_garbled.rst:4 can't be read: :pair coupling limit: 2.0 pF}

test coupling-4.4 {a limit given twice fails} -body {
    coupling::read_limit [case coupling_limit_twice.rst]
} -returnCodes error -result {coupling_limit_twice.rst gives the limit on lines 4, 6}

test coupling-4.5 {a missing template fails} -body {
    coupling::read_limit [case coupling_limit_absent.rst]
} -returnCodes error -match glob -result {can't read *coupling_limit_absent.rst for its limit}

# the divider's collector budget

test coupling-5.1 {the largest collector load is found on Q} -body {
    coupling::budget [case coupling_budget_q.spice]
} -result {{{Q      Cg   6.000 fF  Cc   4.000 fF  Cg + 2 Cc  14.000 fF} {Q_N    Cg   5.000 fF  Cc   4.000 fF  Cg + 2 Cc  13.000 fF} {qs     Cg   5.000 fF  Cc   3.000 fF  Cg + 2 Cc  11.000 fF} {qs_n   Cg   6.000 fF  Cc   3.000 fF  Cg + 2 Cc  12.000 fF} {largest Cg + 2 Cc 14.000 fF, Q of coupling_budget_q}} 14.0}

test coupling-5.2 {the largest collector load is found on qs_n} -body {
    lindex [coupling::budget [case coupling_budget_qs_n.spice]] 0 end
} -result {largest Cg + 2 Cc 14.000 fF, qs_n of coupling_budget_qs_n}

test coupling-5.3 {a collector net that the netlist lacks fails} -body {
    coupling::budget [case coupling_hand.spice]
} -returnCodes error -result {coupling_hand has no net Q}

test coupling-5.4 {a collector net without its complement fails} -body {
    coupling::budget [case coupling_budget_no_q_n.spice]
} -returnCodes error -result {coupling_budget_no_q_n: Q has no complement}

# the command line

test coupling-6.1 {the listing of one netlist} -body {
    lassign [run_script list [case coupling_hand.spice]] code output
    list $code [lrange [split $output \n] 1 end]
} -result {0 {{  net  total_ff     cg_ff     cc_ff cg_2cc_ff} {  A       5.000     3.000     2.000     7.000} {  A_N     3.000     1.000     2.000     5.000} {  VEE     4.000         -         -         -}}}

test coupling-6.2 {a check above its limit exits with 1} -body {
    lindex [run_script check 2.0 [case coupling_above.spice]] 0
} -result 1

test coupling-6.3 {a check below its limit exits with 0} -body {
    lindex [run_script check 2.0 [case coupling_below.spice]] 0
} -result 0

test coupling-6.4 {a check with the limit from the template} -body {
    run_script check -template [case coupling_limit.rst] [case coupling_above.spice]
} -match glob -result {1 {*largest Cc 2.001 fF, coupling_above Y/Y_N, limit 2.0 fF
Cc above 2.0 fF: coupling_above Y/Y_N}}

test coupling-6.5 {a check on a missing netlist exits with 2} -body {
    run_script check 2.0 [case coupling_absent.spice]
} -match glob -result {2 {coupling: can't read the netlist *coupling_absent.spice}}

test coupling-6.6 {a limit that is not a number exits with 2} -body {
    run_script check 2fF [case coupling_below.spice]
} -result {2 {coupling: the limit '2fF' is not a capacitance in fF}}

test coupling-6.7 {a garbled capacitor stops the listing} -body {
    run_script list [case coupling_hand.spice] [case coupling_garbled.spice]
} -result {2 {coupling: coupling_garbled.spice:4: can't read the capacitor 'Cw1 A VEE 3e-1.5'}}

test coupling-6.8 {the budget's command prints the four nets and the largest} -body {
    lassign [run_script budget [case coupling_budget_qs_n.spice]] code output
    list $code [llength [split $output \n]] [lindex [split $output \n] end]
} -result {0 5 {largest Cg + 2 Cc 14.000 fF, qs_n of coupling_budget_qs_n}}

test coupling-6.9 {a mode without files gives the usage} -body {
    lindex [run_script check 2.0] 0
} -result 2

cleanupTests
