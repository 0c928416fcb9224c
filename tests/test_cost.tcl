package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set script [file join $root char cost.tcl]
source $script

proc case {name} {
    return [file join $::cases $name]
}

# one of each kind, two points and two datasheet jobs
set small [lmap name {point_a point_b ck search pins rate cells} {case cost_$name.cost}]

proc run_table {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status [string map [list $::cases/ ""] $output]]
}

# reading a job's cost

test cost-1.1 {a cost file gives its kind and core-seconds} -body {
    cost::read_record [case cost_ck.cost]
} -result {ck_point 6.000}

test cost-1.2 {a time with a unit fails} -body {
    cost::read_record [case cost_garbled.cost]
} -returnCodes error -match glob -result {*cost_garbled.cost line 2: cannot read 'core_seconds = 1.5 s'}

test cost-1.3 {a file without its time fails} -body {
    cost::read_record [case cost_no_time.cost]
} -returnCodes error -match glob -result {*cost_no_time.cost has no core_seconds}

test cost-1.4 {a kind given twice fails} -body {
    cost::read_record [case cost_twice.cost]
} -returnCodes error -match glob -result {*cost_twice.cost line 3: kind again}

test cost-1.5 {an unknown kind fails} -body {
    cost::read_record [case cost_unknown.cost]
} -returnCodes error -match glob -result {*cost_unknown.cost: unknown kind liberty}

test cost-1.6 {a negative time fails} -body {
    cost::read_record [case cost_negative.cost]
} -returnCodes error -match glob -result {*cost_negative.cost: core_seconds -0.010 is no time}

test cost-1.7 {an empty file fails} -body {
    cost::read_record [case cost_empty.cost]
} -returnCodes error -match glob -result {*cost_empty.cost has no kind}

test cost-1.8 {a missing file fails} -body {
    cost::read_record [case cost_none.cost]
} -returnCodes error -match glob -result {no cost file */cost_none.cost}

# sums by kind and the projection for twelve cells

test cost-2.1 {jobs and core-seconds by kind} -body {
    cost::totals [lmap path $small {cost::read_record $path}]
} -result {point {2 4.0} ck_point {1 6.0} search {1 4.25} limits {1 0.5} datasheet {2 12.0}}

test cost-2.2 {the table by hand: means 2, 6, 4.25, 0.5 and 6 core-s times 660, 180, 168, 38 and 61 jobs} -body {
    # 26.75 core-s in all, projected 1320 + 1080 + 714 + 19 + 366 = 3499 core-s
    lassign [cost::table [cost::totals [lmap path $small {cost::read_record $path}]]] lines projected
    list $projected [join $lines \n]
} -result {3499.0 {kind                   jobs     core-s   mean-s  planned projected-s
table point               2       4.00     2.00      660      1320.0
CK table point            1       6.00     6.00      180      1080.0
search run                1       4.25     4.25      168       714.0
limits and pins           1       0.50     0.50       38        19.0
rate and datasheet        2      12.00     6.00       61       366.0
sum                       7      26.75              1107      3499.0
projected for twelve cells: 3499 core-s, over the line of 2400 core-s (20 min on 2 cores)}}

test cost-2.3 {a projection at the line is inside and one just past it is over} -body {
    list [cost::verdict 2400.0] [cost::verdict 2400.001] [cost::verdict 2399.999]
} -result {inside over inside}

test cost-2.4 {the planned jobs follow from the drives, searches and datasheet jobs of the twelve cells} -body {
    list [dict get $cost::planned point] [expr {11 * 30 * 2}] [dict get $cost::planned ck_point] [expr {3 * 30 * 2}] \
        [dict get $cost::planned search] [expr {(36 + 36 + 6 + 6) * 2}] [dict get $cost::planned limits] [expr {(10 + 9) * 2}] \
        [dict get $cost::planned datasheet] [expr {(3 + 15 + 12) * 2 + 1}]
} -result {660 660 180 180 168 168 38 38 61 61}

test cost-2.5 {a kind without a job leaves no projection} -body {
    lassign [cost::table [cost::totals [lmap path [lrange $small 0 2] {cost::read_record $path}]]] lines projected
    list $projected [lindex $lines end]
} -result {{} {no projection for twelve cells: no search run, no limits and pins, no rate and datasheet was recorded}}

# the command as make char runs it

test cost-3.1 {the whole table prints and passes} -body {
    lassign [run_table {*}$small] status output
    list $status [lindex [split $output \n] 0] [lindex [split $output \n] end]
} -result {0 {cost of the characterisation jobs in core-seconds (user and system CPU time)} {projected for twelve cells: 3499 core-s, over the line of 2400 core-s (20 min on 2 cores)}}

test cost-3.2 {a job without its cost file fails after the table} -body {
    lassign [run_table {*}$small [case cost_none.cost]] status output
    list $status [lindex [split $output \n] end]
} -result {1 {cost: 1 of 8 jobs left no cost file, the first cost_none.cost}}

test cost-3.3 {a garbled cost file fails} -body {
    run_table {*}$small [case cost_garbled.cost]
} -result {1 {cost: cost_garbled.cost line 2: cannot read 'core_seconds = 1.5 s'}}

test cost-3.4 {a kind without a job fails} -body {
    lassign [run_table [case cost_point_a.cost]] status output
    list $status [lindex [split $output \n] end]
} -result {1 {no projection for twelve cells: no CK table point, no search run, no limits and pins, no rate and datasheet was recorded}}

# the recorder

proc record {folder args} {
    set here [pwd]
    cd $folder
    set status [catch {exec bash [file join $::root char cost.sh] {*}$args 2>@1} output]
    cd $here
    return $status
}

test cost-4.1 {the recorder writes the CPU time of a busy job and about none for a sleeping one} -body {
    set folder [file join [temporaryDirectory] cost_[pid]]
    file mkdir $folder
    record $folder search build/char/busy.txt sh -c {i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done}
    record $folder datasheet build/doc/sleep.csv sleep 0.5
    lassign [cost::read_record [file join $folder build char cost char busy.txt.cost]] busy_kind busy
    lassign [cost::read_record [file join $folder build char cost doc sleep.csv.cost]] sleep_kind sleep
    file delete -force $folder
    list $busy_kind [expr {$busy > 0.05}] $sleep_kind [expr {$sleep < 0.05}]
} -result {search 1 datasheet 1}

test cost-4.2 {a job that fails keeps its status and leaves no cost file} -body {
    set folder [file join [temporaryDirectory] cost_[pid]]
    file mkdir $folder
    set status [record $folder point build/char/failed.txt sh -c {exit 3}]
    set left [glob -nocomplain -directory [file join $folder build char cost char] *]
    file delete -force $folder
    list $status $left $::errorCode
} -match glob -result {1 {} {CHILDSTATUS * 3}}

cleanupTests
