#!/usr/bin/env tclsh

namespace eval coupling {
    # the divider's four collector nets
    variable collectors {Q Q_N qs qs_n}

    variable limit_field {:pair coupling limit:}
}

proc coupling::fail {message} {
    return -code error -errorcode {COUPLING} $message
}

# farads of a SPICE number, with or without a scale suffix
proc coupling::farads {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set word [string tolower $word]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa]?)$} $word -> number suffix]} {
        return ""
    }
    set value [expr {double($number)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales $suffix]}]
    }
    return $value
}

# rounded to 1e-6 fF, so that sums of many pieces compare as written
proc coupling::femto {farads} {
    return [expr {round($farads * 1e21) / 1e6}]
}

# the net that a node belongs to: with parasitics = "rc" the pieces of NET are NET__<k>
proc coupling::net_of {node} {
    set cut [string first __ $node]
    if {$cut > 0} {
        set node [string range $node 0 [expr {$cut - 1}]]
    }
    return $node
}

# logical lines of a SPICE file as {line_number text}, continuations joined and comments dropped
proc coupling::spice_lines {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "can't read the netlist $path"
    }
    set channel [open $path r]
    set physical [split [read $channel] \n]
    close $channel

    set lines {}
    set line_number 0
    foreach text $physical {
        incr line_number
        set text [string trim $text]
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }
        if {[string index $text 0] eq "+"} {
            if {[llength $lines] == 0} {
                fail "[file tail $path]:$line_number continues no line"
            }
            lassign [lindex $lines end] first joined
            lset lines end [list $first "$joined [string range $text 1 end]"]
            continue
        }
        lappend lines [list $line_number $text]
    }
    return $lines
}

# the wiring of one extracted cell: cell, path, names {net spelling}, totals {net farads} and
# couplings {"net net" farads}, with nets in lower case as ngspice reads them
proc coupling::read_netlist {path} {
    set file [file tail $path]
    set cell ""
    set inside 0
    set ended 0
    set names [dict create]
    set totals [dict create]
    set couplings [dict create]
    set count 0

    foreach item [spice_lines $path] {
        lassign $item line_number text
        set at "$file:$line_number"
        set words [regexp -all -inline {\S+} $text]
        set first [string tolower [lindex $words 0]]

        if {$first eq ".subckt"} {
            if {$cell ne ""} {
                fail "$at: a second .subckt, [lindex $words 1], after $cell; subcircuit instances are not read"
            }
            if {[llength $words] < 2} {
                fail "$at: a .subckt without a name"
            }
            set cell [lindex $words 1]
            set inside 1
            foreach port [lrange $words 2 end] {
                if {[string first = $port] >= 0} {
                    break
                }
                set net [string tolower $port]
                if {![dict exists $names $net]} {
                    dict set names $net $port
                    dict set totals $net 0.0
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            if {!$inside} {
                fail "$at: .ends without .subckt"
            }
            set inside 0
            set ended 1
            continue
        }
        if {$first in {.include .inc .lib}} {
            fail "$at: $first is not followed, so its capacitance would be missed"
        }
        if {[string index $first 0] ne "c"} {
            continue
        }

        if {!$inside} {
            fail "$at: a capacitor outside the .subckt: $text"
        }
        if {[llength $words] != 4} {
            fail "$at: can't read the capacitor '$text'"
        }
        lassign $words name a b word
        set value [farads $word]
        if {$value eq "" || $value < 0} {
            fail "$at: can't read the capacitor '$text'"
        }
        incr count

        set ends {}
        foreach node [list $a $b] {
            set spelling [net_of $node]
            set net [string tolower $spelling]
            if {![dict exists $names $net]} {
                dict set names $net $spelling
                dict set totals $net 0.0
            }
            lappend ends $net
        }
        # two pieces of one net are not a load
        if {[lindex $ends 0] eq [lindex $ends 1]} {
            continue
        }
        foreach net $ends {
            dict set totals $net [expr {[dict get $totals $net] + $value}]
        }
        set key [lsort $ends]
        if {![dict exists $couplings $key]} {
            dict set couplings $key 0.0
        }
        dict set couplings $key [expr {[dict get $couplings $key] + $value}]
    }

    if {$cell eq ""} {
        fail "$file has no .subckt"
    }
    if {!$ended} {
        fail "$file: .subckt $cell has no .ends"
    }
    if {$count == 0} {
        fail "$file: .subckt $cell holds no capacitor"
    }
    return [dict create cell $cell path $path names $names totals $totals couplings $couplings]
}

proc coupling::between {netlist first second} {
    set key [lsort [list $first $second]]
    if {[dict exists $netlist couplings $key]} {
        return [dict get $netlist couplings $key]
    }
    return 0.0
}

proc coupling::sorted_nets {netlist} {
    return [lsort -dictionary [dict keys [dict get $netlist totals]]]
}

# differential pairs as {true complement cc_ff cg_ff cg_complement_ff}, sorted by the true net
proc coupling::pairs {netlist} {
    set totals [dict get $netlist totals]
    set names [dict get $netlist names]
    set result {}
    foreach complement [sorted_nets $netlist] {
        if {![regexp {^(.+)_n$} $complement -> true] || ![dict exists $totals $true]} {
            continue
        }
        set cc [between $netlist $true $complement]
        lappend result [list [dict get $names $true] [dict get $names $complement] [femto $cc] \
            [femto [expr {[dict get $totals $true] - $cc}]] \
            [femto [expr {[dict get $totals $complement] - $cc}]]]
    }
    return [lsort -dictionary -index 0 $result]
}

# every net as {net total_ff cg_ff cc_ff load_ff}, the last three "-" on a net without complement
proc coupling::nets {netlist} {
    set totals [dict get $netlist totals]
    set figures [dict create]
    foreach pair [pairs $netlist] {
        lassign $pair true complement cc cg cg_complement
        dict set figures [string tolower $true] [list $cg $cc]
        dict set figures [string tolower $complement] [list $cg_complement $cc]
    }
    set rows {}
    foreach net [sorted_nets $netlist] {
        set row [list [dict get $netlist names $net] [femto [dict get $totals $net]]]
        if {[dict exists $figures $net]} {
            lassign [dict get $figures $net] cg cc
            lappend row $cg $cc [expr {$cg + 2 * $cc}]
        } else {
            lappend row - - -
        }
        lappend rows $row
    }
    return $rows
}

proc coupling::read_limit {path} {
    variable limit_field
    if {![file isfile $path] || ![file readable $path]} {
        fail "can't read $path for its limit"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set found {}
    set line_number 0
    foreach line $lines {
        incr line_number
        if {[string first $limit_field [string trim $line]] != 0} {
            continue
        }
        set number {(?:[0-9]+\.?[0-9]*|\.[0-9]+)}
        if {![regexp "^\\s*$limit_field\\s+($number)\\s+fF\\s*\$" $line -> value]} {
            fail "[file tail $path]:$line_number can't be read: [string trim $line]"
        }
        lappend found [list $line_number [expr {double($value)}]]
    }
    if {[llength $found] == 0} {
        fail "[file tail $path] has no line '$limit_field N fF'"
    }
    if {[llength $found] > 1} {
        fail "[file tail $path] gives the limit on lines [join [lmap item $found {lindex $item 0}] {, }]"
    }
    return [lindex $found 0 1]
}

# netlists sorted by cell, each cell once
proc coupling::read_all {paths} {
    set netlists [dict create]
    foreach path $paths {
        set netlist [read_netlist $path]
        set cell [dict get $netlist cell]
        if {[dict exists $netlists $cell]} {
            fail "$cell is in both [dict get $netlists $cell path] and $path"
        }
        dict set netlists $cell $netlist
    }
    set sorted {}
    foreach cell [lsort -dictionary [dict keys $netlists]] {
        lappend sorted [dict get $netlists $cell]
    }
    return $sorted
}

# table lines of the listing
proc coupling::listing {paths} {
    set lines {}
    foreach netlist [read_all $paths] {
        set rows [nets $netlist]
        set width [tcl::mathfunc::max 3 {*}[lmap row $rows {string length [lindex $row 0]}]]
        lappend lines "[dict get $netlist cell] ([dict get $netlist path])"
        lappend lines [format "  %-*s %9s %9s %9s %9s" $width net total_ff cg_ff cc_ff cg_2cc_ff]
        foreach row $rows {
            lassign $row net total cg cc load
            lappend lines [format "  %-*s %9s %9s %9s %9s" $width $net [decimals $total] \
                [decimals $cg] [decimals $cc] [decimals $load]]
        }
    }
    return $lines
}

proc coupling::decimals {value} {
    if {$value eq "-"} {
        return -
    }
    return [format %.3f $value]
}

# the cells whose pairs may stay above the limit for now: the rows plan:coupling:CELL of the
# pending list, each with its reason
proc coupling::read_pending {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "can't read the pending list $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set open [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![string match plan:coupling* $line]} continue
        if {![regexp {^plan:coupling:([A-Za-z_][A-Za-z0-9_]*)\s+(\S.*)$} $line -> cell reason]} {
            fail "[file tail $path] line $number: cannot read '$line'"
        }
        if {[dict exists $open $cell]} {
            fail "[file tail $path] line $number: plan:coupling:$cell again"
        }
        dict set open $cell $reason
    }
    return $open
}

# {lines over} of the check: the pairs, the largest Cc, and the pairs above the limit. A pair
# above it in a cell of the pending rows is listed as open and not counted, and a pending row
# whose cell has no pair above the limit is counted, since it must be removed
proc coupling::check {limit paths {pending {}}} {
    set lines {}
    set over {}
    set open {}
    set largest {}
    foreach netlist [read_all $paths] {
        set cell [dict get $netlist cell]
        set found [pairs $netlist]
        if {[llength $found] == 0} {
            lappend lines [format "%-12s no pair" $cell]
            continue
        }
        foreach pair $found {
            lassign $pair true complement cc cg cg_complement
            set verdict ok
            if {$cc > $limit && [dict exists $pending $cell]} {
                set verdict "over, pending"
                lappend open $cell
            } elseif {$cc > $limit} {
                set verdict over
                lappend over "$cell $true/$complement"
            }
            lappend lines [format "%-12s %-18s Cc %7.3f fF  Cg %7.3f %7.3f fF  Cg + 2 Cc %7.3f %7.3f fF  %s" \
                $cell $true/$complement $cc $cg $cg_complement \
                [expr {$cg + 2 * $cc}] [expr {$cg_complement + 2 * $cc}] $verdict]
            if {$largest eq "" || $cc > [lindex $largest 0]} {
                set largest [list $cc $cell $true/$complement]
            }
        }
    }
    if {$largest eq ""} {
        fail "no differential pair in [llength $paths] netlists"
    }
    lassign $largest cc cell pair
    lappend lines [format "largest Cc %.3f fF, %s %s, limit %s fF" $cc $cell $pair $limit]
    if {[llength $over] > 0} {
        lappend lines "Cc above $limit fF: [join $over {, }]"
    }
    set stale {}
    dict for {cell reason} $pending {
        if {$cell ni $open} {
            lappend stale $cell
            lappend lines "pending row plan:coupling:$cell: no pair of $cell is above $limit fF among these netlists, so the row must go"
        }
    }
    foreach cell [lsort -unique $open] {
        lappend lines "open, on the pending list: plan:coupling:$cell"
    }
    return [list $lines [expr {[llength $over] + [llength $stale]}]]
}

# {lines largest_ff} of the collector nets' Cg + 2 Cc
proc coupling::budget {path} {
    variable collectors
    set netlist [read_netlist $path]
    set rows [dict create]
    foreach row [nets $netlist] {
        dict set rows [string tolower [lindex $row 0]] $row
    }
    set lines {}
    set largest {}
    foreach name $collectors {
        set net [string tolower $name]
        if {![dict exists $rows $net]} {
            fail "[dict get $netlist cell] has no net $name"
        }
        lassign [dict get $rows $net] spelling total cg cc load
        if {$load eq "-"} {
            fail "[dict get $netlist cell]: $name has no complement"
        }
        lappend lines [format "%-6s Cg %7.3f fF  Cc %7.3f fF  Cg + 2 Cc %7.3f fF" $spelling $cg $cc $load]
        if {$largest eq "" || $load > [lindex $largest 0]} {
            set largest [list $load $spelling]
        }
    }
    lappend lines [format "largest Cg + 2 Cc %.3f fF, %s of %s" {*}$largest [dict get $netlist cell]]
    return [list $lines [lindex $largest 0]]
}

proc coupling::main {arguments} {
    set usage [join {
        "usage: tclsh char/coupling.tcl list FILE ..."
        "       tclsh char/coupling.tcl check LIMIT_FF FILE ..."
        "       tclsh char/coupling.tcl check -template RST ?-pending LIST? FILE ..."
        "       tclsh char/coupling.tcl budget FILE"
    } \n]
    set mode [lindex $arguments 0]
    set arguments [lrange $arguments 1 end]

    if {$mode eq "list" && [llength $arguments] > 0} {
        puts [join [listing $arguments] \n]
        return 0
    }
    if {$mode eq "budget" && [llength $arguments] == 1} {
        puts [join [lindex [budget [lindex $arguments 0]] 0] \n]
        return 0
    }
    set pending {}
    if {$mode eq "check" && [lindex $arguments 0] eq "-template" && [llength $arguments] > 2} {
        set limit [read_limit [lindex $arguments 1]]
        set arguments [lrange $arguments 2 end]
        if {[lindex $arguments 0] eq "-pending"} {
            if {[llength $arguments] < 3} {
                puts stderr $usage
                return 2
            }
            set pending [read_pending [lindex $arguments 1]]
            set arguments [lrange $arguments 2 end]
        }
    } elseif {$mode eq "check" && [llength $arguments] > 1} {
        set limit [lindex $arguments 0]
        if {![string is double -strict $limit] || $limit < 0} {
            fail "the limit '$limit' is not a capacitance in fF"
        }
        set arguments [lrange $arguments 1 end]
    } else {
        puts stderr $usage
        return 2
    }
    lassign [check $limit $arguments $pending] lines over
    puts [join $lines \n]
    return [expr {$over > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {coupling::main $::argv} status]} {
        puts stderr "coupling: $status"
        exit 2
    }
    exit $status
}
