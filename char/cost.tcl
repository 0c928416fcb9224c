namespace eval cost {
    # kinds of job, in the order of the table
    variable kinds {
        point "table point"
        ck_point "CK table point"
        search "search run"
        limits "limits and pins"
        datasheet "rate and datasheet"
    }

    # jobs of each kind for the twelve cells of the plan, nine of them with arcs, at two corners
    #   point      11 drives of 30 points a corner: A of the three buffer drives and of cml_ef_1, D
    #              of the latch, A and B of cml_and2_1, and A and B of cml_xor2_1 in each state of
    #              the other input for its when-split arcs
    #   ck_point   CK of cml_latch_1, cml_div2_1 and cml_dff_1, 30 points a corner each
    #   search     setup and hold of the latch and of the flip-flop, 36 a corner each, and the least
    #              high and low pulse widths of the divider and of the flip-flop, 6 a corner each
    #              (the high pulse of CK is the low pulse of CK_N)
    #   limits     the fastest edge, 9 limits jobs and 9 pins jobs a corner
    #   datasheet  rate, reference, sensitivity curve, 15 sensitivity points and 12 cells jobs a
    #              corner, and the kit comparison once
    variable planned {
        point 660
        ck_point 180
        search 168
        limits 38
        datasheet 61
    }

    # the characterisation line: 20 minutes on 2 cores
    variable line_s 2400.0
}

# kind and core-seconds of one job's cost file
proc cost::read_record {path} {
    variable kinds
    if {![file isfile $path] || ![file readable $path]} {
        error "no cost file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set found [dict create]
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {![regexp {^(kind|core_seconds) = (\S+)$} $line -> key value]} {
            error "$path line $number: cannot read '$line'"
        }
        if {[dict exists $found $key]} {
            error "$path line $number: $key again"
        }
        dict set found $key $value
    }
    foreach key {kind core_seconds} {
        if {![dict exists $found $key]} {
            error "$path has no $key"
        }
    }
    set kind [dict get $found kind]
    set seconds [dict get $found core_seconds]
    if {![dict exists $kinds $kind]} {
        error "$path: unknown kind $kind"
    }
    if {![string is double -strict $seconds] || $seconds != $seconds || $seconds < 0 || $seconds == Inf} {
        error "$path: core_seconds $seconds is no time"
    }
    return [list $kind $seconds]
}

# jobs and core-seconds of each kind, from pairs of kind and core-seconds
proc cost::totals {records} {
    variable kinds
    set totals [dict create]
    foreach kind [dict keys $kinds] {
        dict set totals $kind {0 0.0}
    }
    foreach record $records {
        lassign $record kind seconds
        lassign [dict get $totals $kind] jobs sum
        dict set totals $kind [list [incr jobs] [expr {$sum + $seconds}]]
    }
    return $totals
}

proc cost::verdict {projected} {
    variable line_s
    return [expr {$projected <= $line_s ? "inside" : "over"}]
}

# the table's lines and the sum projected for twelve cells, empty when a kind has no job to
# take a mean from
proc cost::table {totals} {
    variable kinds
    variable planned
    variable line_s
    set format {%-20s %6s %10s %8s %8s %11s}
    set lines [list [format $format kind jobs core-s mean-s planned projected-s]]
    set all_jobs 0
    set all_seconds 0.0
    set all_planned 0
    set projected 0.0
    set lacking {}
    dict for {kind label} $kinds {
        lassign [dict get $totals $kind] jobs seconds
        set count [dict get $planned $kind]
        incr all_jobs $jobs
        set all_seconds [expr {$all_seconds + $seconds}]
        incr all_planned $count
        if {$jobs == 0} {
            lappend lacking $label
            lappend lines [format $format $label 0 0.00 - $count -]
            continue
        }
        set mean [expr {$seconds / $jobs}]
        set projected [expr {$projected + $mean * $count}]
        lappend lines [format $format $label $jobs [format %.2f $seconds] [format %.2f $mean] \
            $count [format %.1f [expr {$mean * $count}]]]
    }
    if {[llength $lacking] > 0} {
        lappend lines [format $format sum $all_jobs [format %.2f $all_seconds] "" $all_planned -] \
            "no projection for twelve cells: no [join $lacking {, no }] was recorded"
        return [list $lines ""]
    }
    lappend lines [format $format sum $all_jobs [format %.2f $all_seconds] "" $all_planned [format %.1f $projected]] \
        [format "projected for twelve cells: %.0f core-s, %s the line of %.0f core-s (20 min on 2 cores)" \
            $projected [verdict $projected] $line_s]
    return [list $lines $projected]
}

# tclsh char/cost.tcl COST...
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh char/cost.tcl COST..."
        exit 2
    }
    set records {}
    set missing {}
    foreach path $argv {
        if {![file exists $path]} {
            lappend missing $path
            continue
        }
        if {[catch {cost::read_record $path} record]} {
            puts stderr "cost: $record"
            exit 1
        }
        lappend records $record
    }
    lassign [cost::table [cost::totals $records]] lines projected
    puts "cost of the characterisation jobs in core-seconds (user and system CPU time)"
    foreach line $lines {
        puts $line
    }
    if {[llength $missing] > 0} {
        puts stderr "cost: [llength $missing] of [llength $argv] jobs left no cost file, the first [lindex $missing 0]"
        exit 1
    }
    if {$projected eq ""} {
        exit 1
    }
}
