package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set script [file join $root char between.tcl]
source $script

# between_ef_tt.lib holds cml_ef_1 of the tt Liberty before its load index changed, and
# between_ef_tt_A.txt the runs of `tclsh char/between.tcl point cml_ef_1/tt/A` at its midpoints
set old_library [file join $cases between_ef_tt.lib]
set old_runs [file join $cases between_ef_tt_A.txt]

set temp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
configure -tmpdir [file join $temp between_[pid]]
file mkdir [temporaryDirectory]

proc scratch {name text} {
    set path [file join [temporaryDirectory] $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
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

# the old runs with one figure changed
proc edited {name figure value} {
    set figures [arcs::read_result $::old_runs]
    if {$value eq ""} {
        dict unset figures $figure
    } else {
        dict set figures $figure $value
    }
    set path [file join [temporaryDirectory] $name cml_ef_1 tt A.txt]
    arcs::write_result $path $figures
    return $path
}

# the check with cml_ef_1 as the only timed cell
proc check_ef {runs {pending {}}} {
    set saved $arcs::timed
    set arcs::timed [dict create cml_ef_1 [dict get $saved cml_ef_1]]
    try {
        return [between::check [dict create tt $::old_library] [dict create cml_ef_1/tt/A $runs] $pending]
    } finally {
        set arcs::timed $saved
    }
}

# the bound: 5 % or 2 ps, whichever is more, either side
test between-1.1 {2 ps at a small figure, just inside and just past} -body {
    list [between::within 42.0 40.0] [between::within 42.001 40.0] [between::within 38.0 40.0] [between::within 37.999 40.0]
} -result {1 0 1 0}

test between-1.2 {5 % at a large figure, just inside and just past} -body {
    list [between::within 63.0 60.0] [between::within 63.01 60.0] [between::within 57.0 60.0] [between::within 56.99 60.0]
} -result {1 0 1 0}

# midpoints
test between-2.1 {the middle of every interval of both indices} -body {
    between::midpoints {1 3 7} {10 20 40}
} -result {{m0_0 2.0 15.0} {m0_1 2.0 30.0} {m1_0 5.0 15.0} {m1_1 5.0 30.0}}

test between-2.2 {an index of one point fails} -body {
    between::midpoints {1} {10 20}
} -returnCodes error -match glob -result {*fewer than two points*}

test between-2.3 {the committed index of cml_ef_1 before the change} -body {
    set library [kit::read_liberty $old_library cml_ef_1]
    lassign [between::axes $library cml_ef_1] slews loads
    set last [lindex [between::midpoints $slews $loads] end]
    lmap value $last {expr {[string is double $value] ? [format %.2f $value] : $value}}
} -result {m3_3 47.92 313.48}

# the fault of the old load index: the falling transition of Y at the last load interval
test between-3.1 {the old table misses between its last two load points} -body {
    set library [kit::read_liberty $old_library cml_ef_1]
    set rows [between::compare $library tt cml_ef_1 A [arcs::read_result $old_runs]]
    set misses [lsearch -all -inline -index end $rows miss]
    set found [lsearch -all -inline -index 5 [lsearch -all -inline -index 4 [lsearch -all -inline -index 3 \
        [lsearch -all -inline -index 2 $misses Y] A] fall_transition] m3_3]
    lassign [lindex $found 0] - - - - - - - - stated simulated
    list [llength $rows] [expr {[llength $misses] > 0}] [format "%.2f %.2f" $stated $simulated]
} -result {256 1 {58.87 52.90}}

test between-3.2 {every miss of the old table lies between the last two load points} -body {
    set library [kit::read_liberty $old_library cml_ef_1]
    set rows [between::compare $library tt cml_ef_1 A [arcs::read_result $old_runs]]
    lsort -unique [lmap row [lsearch -all -inline -index end $rows miss] {string range [lindex $row 5] end-1 end}]
} -result {_3}

test between-3.3 {the check fails on the old table without a pending row} -body {
    lassign [check_ef $old_runs] lines failed
    list [expr {$failed > 0}] [llength [lsearch -all -glob $lines "  MISS *"]]
} -result {1 8}

test between-3.4 {with a pending row the misses are open and nothing fails} -body {
    lassign [check_ef $old_runs [dict create cml_ef_1 reason]] lines failed
    list $failed [llength [lsearch -all -glob $lines "  open (plan:between:cml_ef_1) *"]]
} -result {0 8}

test between-3.5 {a pending row of a cell whose tables hold fails} -body {
    set runs [file join [temporaryDirectory] held cml_ef_1 tt A.txt]
    set library [kit::read_liberty $old_library cml_ef_1]
    # every run set to the table's own value
    set figures [arcs::read_result $old_runs]
    foreach row [between::compare $library tt cml_ef_1 A $figures] {
        lassign $row - - pin related kind name - - stated
        if {$related ne "A"} continue
        set suffix [dict get {cell_rise rise_delay rise_transition rise_slew cell_fall fall_delay fall_transition fall_slew} $kind]
        dict set figures ${name}_${pin}_${suffix}_ps [format %.4f $stated]
    }
    arcs::write_result $runs $figures
    lassign [check_ef $runs [dict create cml_ef_1 reason]] lines failed
    list $failed [llength [lsearch -all -glob $lines "*is pending but*"]]
} -result {1 1}

test between-3.6 {a pending row of a cell without arcs fails} -body {
    set saved $arcs::timed
    lassign [check_ef $old_runs [dict create cml_ef_1 reason cml_bias_1 reason]] lines failed
    list $failed [llength [lsearch -all -glob $lines "*names a cell without arcs*"]]
} -result {1 1}

# the worst of the rows, in both orders
test between-4.1 {the worst row, larger first and larger last} -body {
    set small {cml_ef_1 tt Y A cell_rise m0_0 1 1 10.0 10.5 ok}
    set large {cml_ef_1 tt Y A cell_rise m0_1 1 1 10.0 11.5 ok}
    list [lindex [between::worst [list $large $small]] 0 5] [lindex [between::worst [list $small $large]] 0 5] \
        [format %.2f [lindex [between::worst [list $small $large]] 1]]
} -result {m0_1 m0_1 0.75}

test between-4.2 {the bound of the worst is 5 % where that is more than 2 ps} -body {
    set small {cml_ef_1 tt Y A cell_rise m0_0 1 1 100.0 104.0 ok}
    set large {cml_ef_1 tt Y A cell_rise m0_1 1 1 10.0 11.9 ok}
    lindex [between::worst [list $small $large]] 0 5
} -result {m0_1}

# missing and garbled input
test between-5.1 {a run off the table's midpoint fails} -body {
    check_ef [edited off m3_3_load_ff 300.0]
} -returnCodes error -match glob -result {*m3_3: the run is not at the table's midpoint*}

test between-5.2 {a run without one figure fails} -body {
    check_ef [edited short m2_1_Y_N_fall_slew_ps ""]
} -returnCodes error -match glob -result {*m2_1: the run has no Y_N_fall_slew_ps*}

test between-5.3 {runs that miss a midpoint fail} -body {
    set figures [arcs::read_result $old_runs]
    foreach key [dict keys $figures m1_2_*] {
        dict unset figures $key
    }
    set path [file join [temporaryDirectory] fewer cml_ef_1 tt A.txt]
    arcs::write_result $path $figures
    check_ef $path
} -returnCodes error -match glob -result {*the runs are of the midpoints*}

test between-5.4 {a garbled run file fails} -body {
    check_ef [scratch garbled/cml_ef_1/tt/A.txt "m0_0_slew_ps = 6.3256\nm0_0_load_ff is 4.9784\n"]
} -returnCodes error -match glob -result {*line 2: cannot read*}

test between-5.5 {a missing run file fails} -body {
    check_ef [file join [temporaryDirectory] none cml_ef_1 tt A.txt]
} -returnCodes error -match glob -result {*}

test between-5.6 {a figure without a midpoint name fails} -body {
    check_ef [scratch unnamed/cml_ef_1/tt/A.txt "[divider::slurp $old_runs]slew_ps = 1.0\n"]
} -returnCodes error -match glob -result {*no midpoint in the figure name slew_ps*}

test between-5.7 {a drive without runs fails} -body {
    set saved $arcs::timed
    set arcs::timed [dict create cml_ef_1 [dict get $saved cml_ef_1]]
    try {
        between::check [dict create tt $old_library] [dict create] {}
    } finally {
        set arcs::timed $saved
    }
} -returnCodes error -result {no runs of cml_ef_1/tt/A}

test between-5.8 {runs of a drive that no table has fail} -body {
    set saved $arcs::timed
    set arcs::timed [dict create cml_ef_1 [dict get $saved cml_ef_1]]
    try {
        between::check [dict create tt $old_library] [dict create cml_ef_1/tt/A $old_runs cml_ef_1/ss/A $old_runs] {}
    } finally {
        set arcs::timed $saved
    }
} -returnCodes error -result {runs of cml_ef_1/ss/A, which no table has}

# the pending list
test between-6.1 {pending rows are read} -body {
    between::read_pending [scratch pending/ok "plan:check:other  a row\nplan:between:cml_ef_1  its fall transition\n"]
} -result {cml_ef_1 {its fall transition}}

test between-6.2 {a garbled pending row fails} -body {
    between::read_pending [scratch pending/garbled "plan:between:cml_ef_1\n"]
} -returnCodes error -match glob -result {*line 1: cannot read*}

test between-6.3 {a pending row twice fails} -body {
    between::read_pending [scratch pending/twice "plan:between:cml_ef_1 a\nplan:between:cml_ef_1 b\n"]
} -returnCodes error -match glob -result {*line 2: plan:between:cml_ef_1 again*}

test between-6.4 {a missing pending list fails} -body {
    between::read_pending [file join [temporaryDirectory] pending none]
} -returnCodes error -match glob -result {can't read the pending list*}

# the command
test between-7.1 {a missing Liberty file fails the command} -body {
    lindex [run_script check [file join [temporaryDirectory] none_tt.lib] $old_runs] 0
} -result 1

test between-7.2 {a result path without cell, corner and drive fails the command} -body {
    scratch loose.txt "m0_0_slew_ps = 1\n"
    set here [pwd]
    cd [temporaryDirectory]
    try {
        run_script check $old_library loose.txt
    } finally {
        cd $here
    }
} -result {1 {between: no cell, corner and drive in loose.txt}}

test between-7.3 {the check without any Liberty file fails} -body {
    lindex [run_script check $old_runs] 0
} -result 1

foreach path [glob -nocomplain -directory [temporaryDirectory] *] {
    file delete -force $path
}
cleanupTests
file delete -force [temporaryDirectory]
