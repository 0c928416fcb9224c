package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root char pulldown.tcl]
set cases [file join $here cases]
source $script

proc run_check {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

proc case {name} {
    return [file join $::cases $name]
}

# hand calculation

test pulldown-1.1 {hand calculation: 1591.39 ohm at 85 C, 1.4619 mA with the base at 3.15 V, 1.3833 mA 125 mV below} -body {
    list [format %.2f [pulldown::resistance 85 1.9e-6 11.32e-6]] [format %.4f [pulldown::expected_ma 3.15 85 0 1.9e-6 11.32e-6]] \
        [format %.4f [pulldown::expected_ma 3.15 85 0.125 1.9e-6 11.32e-6]]
} -result {1591.39 1.4619 1.3833}

test pulldown-1.3 {the pull-downs' w and l are read from the schematics} -body {
    list [pulldown::size cml_latch_1 XR4B] [pulldown::size cml_ef_1 XR1]
} -result {{1.9e-6 1.132e-5} {1.9e-6 1.132e-5}}

test pulldown-1.4 {a resistor missing from its schematic fails} -body {
    pulldown::size cml_ef_1 XR9
} -returnCodes error -match glob -result {no rppd XR9 with w and l in *cml_ef_1.spice}

test pulldown-1.2 {the hand resistance agrees with the kit's rppd model at 85 C within 0.05 %} -body {
    set work [file join $root build tests pulldown_[pid]]
    file delete -force $work
    file mkdir $work
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set channel [open [file join $work .spiceinit] w]
    puts $channel "osdi [file join $models osdi r3_cmc.osdi]"
    close $channel
    set channel [open [file join $work rppd.sp] w]
    puts $channel [join [list "* follower pull-down alone" \
        ".lib [file join $models models cornerRES.lib] res_typ" ".temp 85" \
        "vtop top 0 1" "xr top 0 0 rppd w=1.9e-6 l=11.32e-6 b=0" \
        ".control" "set num_threads=1" "op" "let r = -1 / i(vtop)" {echo "r = $&r"} ".endc" ".end"] \n]
    close $channel
    set output [exec sh -c "cd [list $work] && ngspice -b rppd.sp 2>&1"]
    file delete -force $work
    if {![regexp -line {^r = ([0-9.eE+-]+)$} $output -> simulated]} {
        error "no resistance from ngspice\n$output"
    }
    expr {abs($simulated / [pulldown::resistance 85 1.9e-6 11.32e-6] - 1) < 5e-4}
} -result 1

# tolerance

test pulldown-2.1 {every figure within 10 %, two of them just inside it, passes} -body {
    lassign [run_check [case pulldown_within.txt]] code output
    list $code [regexp -all -line { ok } $output] [regexp -line {^latch_r4a .* \+10\.0 %  ok } $output] \
        [regexp -line {^ef_r2_high .* -10\.0 %  ok } $output]
} -result {0 10 1 1}

test pulldown-2.2 {a mean just over 10 % above the hand figure fails and names its device} -body {
    lassign [run_check [case pulldown_over.txt]] code output
    list $code [regexp -all -line { off } $output] [regexp -line {^latch_r4a +cml_latch_1 XR4A +1\.5218 mA.* off } $output] \
        [string match {*1 pull-down currents more than 10 % from the hand calculation*} $output]
} -result {1 1 1 1}

test pulldown-2.3 {a high current just over 10 % below the hand figure fails and names its device} -body {
    lassign [run_check [case pulldown_under.txt]] code output
    list $code [regexp -all -line { off } $output] [regexp -line {^ef_r2_high +cml_ef_1 XR2 +1\.3156 mA.* off } $output]
} -result {1 1 1}

test pulldown-2.4 {a log at another point is passed over, and the one at the point is judged} -body {
    lassign [run_check [case pulldown_other_point.txt] [case pulldown_over.txt]] code output
    list $code [regexp -all -line {pulldown_other_point} $output] [regexp -all -line { off } $output]
} -result {1 0 1}

# inputs that can't be read

test pulldown-3.1 {a missing figure fails and names its device} -body {
    join [run_check [case pulldown_missing.txt]]
} -match glob -result {2 *pulldown_missing.txt has no pulldown_ef_r1_high_ma for cml_ef_1 XR1}

test pulldown-3.2 {a garbled line fails} -body {
    join [run_check [case pulldown_garbled.txt]]
} -match glob -result {2 *pulldown_garbled.txt:15 can't be read: pulldown_latch_r4b_ma = 1.36.6}

test pulldown-3.3 {a title line without the temperature fails} -body {
    join [run_check [case pulldown_garbled_title.txt]]
} -match glob -result {2 *pulldown_garbled_title.txt:5 gives no corner, supply and temperature: *}

test pulldown-3.4 {a missing log fails} -body {
    join [run_check [case pulldown_absent.txt]]
} -match glob -result {2 *can't read *pulldown_absent.txt}

test pulldown-3.5 {logs without the point fail} -body {
    join [run_check [case pulldown_other_point.txt]]
} -match glob -result {2 *no run at tt, 3.15 V, 85 C among 1 logs}

test pulldown-3.6 {no log given fails} -body {
    join [run_check]
} -match glob -result {2 usage:*}

cleanupTests
