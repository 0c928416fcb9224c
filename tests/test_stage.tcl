package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set script [file join $root char stagecheck.tcl]
source $script
source [file join $root char liberty.tcl]

proc case {name} {
    return [file join $::cases $name]
}

# the exit status and output of the check as make runs it
proc run_check {config args} {
    set status [catch {exec [info nameofexecutable] $::script $config {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status [string map [list $::cases/ ""] $output]]
}

# cells of each list

test stage-1.1 {the cells of a configuration's library} -body {
    stagecheck::config_cells [case stage_four.toml]
} -result {cml_buf_1 cml_ef_1 cml_latch_1 cml_div2_1}

test stage-1.2 {the cells of a Liberty file, a quoted name and a commented cell among them} -body {
    stagecheck::liberty_cells [case stage_four.lib]
} -result {cml_buf_1 cml_ef_1 cml_latch_1 cml_div2_1}

# equal and unequal lists

test stage-2.1 {equal lists pass} -body {
    run_check [case stage_four.toml] [case stage_four.lib]
} -result {0 {stagecheck: stage_four.lib holds exactly the 4 cells of stage_four.toml}}

test stage-2.2 {a cell missing from the configuration fails and is named} -body {
    run_check [case stage_three.toml] [case stage_four.lib]
} -result {1 {stagecheck: cml_div2_1 is in stage_four.lib but not in stage_three.toml}}

test stage-2.3 {a cell missing from the Liberty fails and is named} -body {
    run_check [case stage_four.toml] [case stage_three.lib]
} -result {1 {stagecheck: cml_div2_1 is in stage_four.toml but not in stage_three.lib}}

test stage-2.4 {every Liberty is compared, and the second one's miss fails} -body {
    stagecheck::check [case stage_four.toml] [list [case stage_four.lib] [case stage_three.lib]]
} -match glob -result {{cml_div2_1 is in */stage_four.toml but not in */stage_three.lib}}

# configurations that cannot be read

test stage-3.1 {an unquoted name in the cells line fails} -body {
    stagecheck::config_cells [case stage_unquoted.toml]
} -returnCodes error -match glob -result {*stage_unquoted.toml: cannot read the cells line 'cells = \["cml_buf_1", cml_ef_1, *'}

test stage-3.2 {a cells line that is not closed fails} -body {
    stagecheck::config_cells [case stage_unclosed.toml]
} -returnCodes error -match glob -result {*stage_unclosed.toml: cannot read the cells line*}

test stage-3.3 {a cells array over two lines fails} -body {
    stagecheck::config_cells [case stage_split.toml]
} -returnCodes error -match glob -result {*stage_split.toml: cannot read the line "cml_latch_1", "cml_div2_1"\]}

test stage-3.4 {a library without cells fails, even with cells in another table} -body {
    stagecheck::config_cells [case stage_no_cells.toml]
} -returnCodes error -match glob -result {*stage_no_cells.toml gives no cells in \[library\]}

test stage-3.5 {an empty cells list fails} -body {
    stagecheck::config_cells [case stage_empty.toml]
} -returnCodes error -match glob -result {*stage_empty.toml lists no cell in \[library\]}

test stage-3.6 {a cell listed twice fails} -body {
    stagecheck::config_cells [case stage_twice.toml]
} -returnCodes error -match glob -result {*stage_twice.toml lists cml_ef_1 twice}

test stage-3.7 {a missing configuration fails the check} -body {
    run_check [case stage_none.toml] [case stage_four.lib]
} -result {1 {stagecheck: cannot read stage_none.toml}}

# Liberty files that cannot be read

test stage-4.1 {a missing Liberty fails the check} -body {
    run_check [case stage_four.toml] [case stage_none.lib]
} -result {1 {stagecheck: can't read the Liberty file stage_none.lib}}

test stage-4.2 {a group that is not closed fails} -body {
    stagecheck::liberty_cells [case stage_open.lib]
} -returnCodes error -match glob -result {*stage_open.lib: library (escml_tt) from line 2 is not closed at the end of the file}

test stage-4.3 {a cell group with two names fails} -body {
    stagecheck::liberty_cells [case stage_cell.lib]
} -returnCodes error -match glob -result {*stage_cell.lib:30: a cell group with 2 names}

test stage-4.4 {a cell after the library group fails} -body {
    stagecheck::liberty_cells [case stage_after.lib]
} -returnCodes error -match glob -result {*stage_after.lib:34: text after the library group}

test stage-4.6 {a cell given twice fails} -body {
    stagecheck::liberty_cells [case stage_twice.lib]
} -returnCodes error -match glob -result {*stage_twice.lib:24: cml_ef_1 again}

test stage-4.5 {a file that is no library fails} -body {
    stagecheck::liberty_cells [case stage_four.toml]
} -returnCodes error -match glob -result {*stage_four.toml:1: expected the library group, found 'include'}

# the stage Liberty that char/liberty.tcl writes

test stage-5.1 {the sequential stage's configuration lists the stage cells of char/liberty.tcl} -body {
    set listed [stagecheck::config_cells [file join $root signoff escml_stage.toml]]
    list [lsort $listed] [expr {[lsort $listed] eq [lsort $liberty::stage_cells]}]
} -result {{cml_buf_1 cml_div2_1 cml_ef_1 cml_latch_1} 1}

# every cell of the library stands in with a group and template of its own
proc stand_in_groups {} {
    set groups [dict create]
    foreach cell $liberty::cells {
        dict set groups $cell [list [list "  lu_table_template (delay_$cell) \{" "  \}"] \
            [list "  cell ($cell) \{" "    area : [string length $cell].0000;" "  \}"]]
    }
    return $groups
}

# the lines from a cell's group to its closing brace
proc group_of {text cell} {
    set lines [split $text \n]
    set first [lsearch -exact $lines "  cell ($cell) \{"]
    set last [lsearch -exact -start $first $lines "  \}"]
    return [join [lrange $lines $first $last] \n]
}

test stage-5.2 {the stage library holds the same cell groups as the whole, and only the stage cells} -body {
    set corner {name tt vdd 3.0 temp 27}
    set groups [stand_in_groups]
    set whole [liberty::library $corner 1.15 $groups $liberty::cells {"/* whole */"}]
    set stage [liberty::library $corner 1.15 $groups $liberty::stage_cells {"/* stage */"}]
    set path [file join [temporaryDirectory] stage_[pid].lib]
    set handle [open $path w]
    puts -nonewline $handle $stage
    close $handle
    set held [stagecheck::liberty_cells $path]
    file delete $path
    list $held [lmap cell $held {expr {[group_of $stage $cell] eq [group_of $whole $cell]}}] \
        [regexp {delay_cml_buf_2|delay_cml_bias_1} $stage] \
        [expr {[string range $stage [string first library $stage] [string first "  lu_table" $stage]] eq \
            [string range $whole [string first library $whole] [string first "  lu_table" $whole]]}]
} -result {{cml_buf_1 cml_ef_1 cml_latch_1 cml_div2_1} {1 1 1 1} 0 1}

test stage-5.3 {a stage cell that is not in the library fails} -body {
    liberty::library {name tt vdd 3.0 temp 27} 1.15 [stand_in_groups] {cml_buf_1 cml_dff_1} {}
} -returnCodes error -result {cml_dff_1 is not a cell of the library}

cleanupTests
