package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] char emitter_current.tcl]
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

# rating from the kit's PCell

test emitter-1.1 {hand calculation: Nx=2 at 1.25 mA per emitter and VCE 0.65 V} -body {
    # rating = 3 mA x (0.5 + 0.5 x (0.65 - 0.5) / 1.5) = 3 mA x 0.55 = 1.65 mA, above 1.25 mA
    set rating [emitter_current::read_rating [emitter_current::pcell_path]]
    set limit [emitter_current::rating_ma $rating 0.65]
    list [format %.6f $limit] [expr {1.25 <= $limit}]
} -result {1.650000 1}

test emitter-1.2 {half the rating below 0.5 V, full above 2 V} -body {
    set rating [emitter_current::read_rating [emitter_current::pcell_path]]
    list [format %.6f [emitter_current::rating_ma $rating 0.3]] [format %.6f [emitter_current::rating_ma $rating 2.5]]
} -result {1.500000 3.000000}

test emitter-1.3 {a PCell without Icmax fails} -body {
    join [run_check -pcell [case emitter_pcell_no_icmax.py] [case emitter_under.txt]]
} -match glob -result {2 *no Icmax parameter*}

test emitter-1.4 {a missing PCell fails} -body {
    join [run_check -pcell [case emitter_pcell_absent.py] [case emitter_under.txt]]
} -match glob -result {2 *can't read the npn13G2 PCell*}

# limits

test emitter-2.1 {just under the rating passes} -body {
    join [run_check [case emitter_under.txt]]
} -match glob -result {0 buf_q1 *1.6499 mA at VCE  0.650 V, rating  1.6500 mA  ok *}

test emitter-2.2 {just over the rating fails} -body {
    join [run_check [case emitter_over.txt]]
} -match glob -result {1 buf_q1 *1.6501 mA at VCE  0.650 V, rating  1.6500 mA  over *1 over their rating*}

test emitter-2.3 {the device over its rating is found when it comes first} -body {
    lassign [run_check [case emitter_worst_first.txt]] code output
    list $code [regexp -all -line {^buf_q1 .* over } $output] [regexp -all -line { ok } $output] [string match {*1 over their rating*} $output]
} -result {1 1 2 1}

test emitter-2.4 {the device over its rating is found when it comes last} -body {
    lassign [run_check [case emitter_worst_last.txt]] code output
    list $code [regexp -all -line {^buf_q1 .* over } $output] [regexp -all -line { ok } $output] [string match {*1 over their rating*} $output]
} -result {1 1 2 1}

test emitter-2.5 {every run of a device in one log is judged} -body {
    lassign [run_check [case emitter_twice.txt]] code output
    list $code [regexp -all -line {^buf_q1 .* ok } $output] [regexp -all -line {^buf_q1 .* over } $output]
} -result {1 1 1}

test emitter-2.6 {the latch's, its load's and the follower's devices are read, and their other figures passed over} -body {
    lassign [run_check [case emitter_latch_ef.txt]] code output
    list $code [regexp -all -line { ok } $output] [regexp -line {^latch_q4a +1\.6051 mA at VCE  0\.990 V, rating  1\.9900 mA  ok } $output] \
        [regexp -all -line {^(latch_qh1|qload_qt|cross_q3b|ef_q1) } $output]
} -result {0 5 1 4}

test emitter-2.7 {the node listing's inner nets that signoff extract names emitter_ are passed over} -body {
    lassign [run_check [case emitter_node_listing.txt]] code output
    list $code [regexp -all -line {^buf_q1 .* ok } $output] [regexp -all -line {xbuf2} $output]
} -result {0 1 0}

# inputs that can't be read

test emitter-3.1 {a missing log fails} -body {
    join [run_check [case emitter_absent.txt]]
} -match glob -result {2 *can't read *emitter_absent.txt}

test emitter-3.2 {a garbled line fails} -body {
    join [run_check [case emitter_garbled.txt]]
} -match glob -result {2 *emitter_garbled.txt:3 can't be read: emitter_ic_buf_qt_ma = 1.2.5}

test emitter-3.3 {a current that is not a number fails} -body {
    join [run_check [case emitter_nan.txt]]
} -match glob -result {2 *can't be read: emitter_ic_buf_q1_ma = nan}

test emitter-3.4 {a current without its VCE fails} -body {
    join [run_check [case emitter_unpaired.txt]]
} -match glob -result {2 *gives buf_qt 1 currents and 0 voltages}

test emitter-3.5 {a log without figures fails} -body {
    join [run_check [case emitter_none.txt]]
} -match glob -result {2 *has no emitter_ic or emitter_vce figures}

test emitter-3.6 {no log given fails} -body {
    join [run_check]
} -match glob -result {2 usage:*}

# the synthesiser's sizing figure

test emitter-4.1 {a device at the template's emitter_ma passes} -body {
    join [run_check -template [case emitter_template_at.tcl] [case emitter_under.txt]]
} -match glob -result {0 buf_q1 *1.6499 mA*  ok *}

test emitter-4.2 {a device just above the template's emitter_ma fails though under its rating} -body {
    join [run_check -template [case emitter_template_below.tcl] [case emitter_under.txt]]
} -match glob -result {1 buf_q1 *1.6499 mA*  wide *above the template's emitter_ma of 1.6498 mA*}

test emitter-4.3 {a template without emitter_ma fails} -body {
    join [run_check -template [case emitter_template_garbled.tcl] [case emitter_under.txt]]
} -match glob -result {2 *no emitter_ma in the template*}

cleanupTests
