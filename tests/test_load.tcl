package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root block checks.tcl]
set cases [file join $here cases]
set work [file join $root build tests load_[pid]]
file delete -force $work
file mkdir $work
source $script

proc case {name} {
    return [file join $::cases $name]
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc loads {name} {
    return [block::divider_loads [case $name]]
}

# Q to CK nets

test load-1.1 {the larger of two Q to CK nets comes first in the file and is listed first, other nets are not} -body {
    loads block_load_largest_first.txt
} -result {{quarter_n 7.1 {{u_div2 CK_N cml_div2_1} {u_div1 Q_N cml_div2_1}}} {quarter 6.3 {{u_div2 CK cml_div2_1} {u_div1 Q cml_div2_1}}}}

test load-1.2 {the larger of two Q to CK nets comes last in the file and is listed first} -body {
    loads block_load_largest_last.txt
} -result {{quarter_n 7.1 {{u_div2 CK_N cml_div2_1} {u_div1 Q_N cml_div2_1}}} {quarter 6.3 {{u_div2 CK cml_div2_1} {u_div1 Q cml_div2_1}}}}

test load-1.3 {the same total in PF is 1000 times the one in FF} -body {
    list [lindex [loads block_load_ff.txt] 0 1] [lindex [loads block_load_pf.txt] 0 1]
} -result {6.42 6420.0}

# stated load against the largest net

test load-2.1 {a stated load just above the largest net passes} -body {
    block::check_load [loads block_load_largest_first.txt] 7.1001
} -result {largest Q to CK net quarter_n loads the divider with 7.10 fF (Cg + 2 Cc) of the stated 7.1001 fF}

# 0.0071 pF times 1000 is 7.1000000000000005 in doubles, so this fails unless the load is rounded

test load-2.2 {a stated load equal to the largest net passes} -body {
    block::check_load [loads block_load_largest_last.txt] 7.1
} -result {largest Q to CK net quarter_n loads the divider with 7.10 fF (Cg + 2 Cc) of the stated 7.1 fF}

test load-2.3 {a stated load just below the largest net fails and names it} -body {
    block::check_load [loads block_load_largest_first.txt] 7.0999
} -returnCodes error -result {the routed net quarter_n from a divider's Q to a CK loads it with 7.10 fF (Cg + 2 Cc), above the divider's stated wire load of 7.0999 fF: raise divider_cw_ff and find the rate again}

test load-2.4 {the largest net is named when it comes last in the file} -body {
    block::check_load [loads block_load_largest_last.txt] 7.0999
} -returnCodes error -match glob -result {the routed net quarter_n from a divider's Q to a CK loads it with 7.10 fF (Cg + 2 Cc), above *}

test load-2.5 {a block without a Q to CK net fails the check} -body {
    set loads [loads block_load_unclocked.txt]
    list $loads [catch {block::check_load $loads 20} message] $message
} -result {{} 1 {the block has no net from a divider's Q or Q_N to a CK or CK_N, so the stated load is not checked}}

test load-2.6 {a stated load that is not a positive decimal fails} -body {
    set loads [loads block_load_ff.txt]
    lmap stated {{} 20fF NaN Inf 0x14 020 0 -20} {
        list [catch {block::check_load $loads $stated}] $stated
    }
} -result {{1 {}} {1 20fF} {1 NaN} {1 Inf} {1 0x14} {1 020} {1 0} {1 -20}}

test load-2.7 {the message of a stated load that is not a number} -body {
    block::check_load [loads block_load_ff.txt] NaN
} -returnCodes error -result {the divider's stated wire load 'NaN' is not a capacitance}

# inputs that can't be read

test load-3.1 {a missing SPEF fails} -body {
    loads block_load_absent.txt
} -returnCodes error -match glob -result {can't read the SPEF file *block_load_absent.txt}

test load-3.2 {a SPEF without *C_UNIT fails} -body {
    loads block_load_no_unit.txt
} -returnCodes error -match glob -result {*block_load_no_unit.txt has no *C_UNIT}

test load-3.3 {an unknown capacitance unit fails} -body {
    loads block_load_unit.txt
} -returnCodes error -match glob -result {*block_load_unit.txt line 7: can't read the capacitance unit '*C_UNIT 1 XF'}

test load-3.4 {a capacitance unit of zero fails} -body {
    loads block_load_zero_unit.txt
} -returnCodes error -match glob -result {*block_load_zero_unit.txt line 7: can't read the capacitance unit '*C_UNIT 0 PF'}

test load-3.5 {a *D_NET without its total fails} -body {
    loads block_load_net.txt
} -returnCodes error -match glob -result {*block_load_net.txt line 10: can't read the net '*D_NET half'}

test load-3.6 {a *D_NET whose total is not a number fails} -body {
    loads block_load_nan.txt
} -returnCodes error -match glob -result {*block_load_nan.txt line 10: can't read the net '*D_NET half nan'}

test load-3.7 {a pin without its delimiter fails} -body {
    loads block_load_pin.txt
} -returnCodes error -match glob -result {*block_load_pin.txt line 12: can't read the pin '*I u_div0Q O *D cml_div2_1'}

test load-3.8 {a pin line broken in two fails} -body {
    loads block_load_broken_pin.txt
} -returnCodes error -match glob -result {*block_load_broken_pin.txt line 13: can't read the pin '*D cml_div2_1'}

test load-3.9 {a SPEF without *D_NET fails} -body {
    loads block_load_empty.txt
} -returnCodes error -match glob -result {*block_load_empty.txt has no *D_NET}

test load-3.10 {a net given twice fails} -body {
    loads block_load_twice.txt
} -returnCodes error -match glob -result {*block_load_twice.txt line 21: net half again, first on line 10}

test load-3.11 {a reduced net fails} -body {
    loads block_load_reduced.txt
} -returnCodes error -match glob -result {*block_load_reduced.txt line 10: can't read the reduced net '*R_NET half 6.42'}

# extraction of one straight wire

# Metal4 of the kit's technology LEF: PITCH and WIDTH in um, CPERSQDIST in pF/um2, EDGECAPACITANCE
# in pF/um
proc metal4 {path} {
    if {![regexp {\nLAYER Metal4\n(.*?)\nEND Metal4} [slurp $path] -> layer]} {
        error "no Metal4 in $path"
    }
    set values [dict create]
    foreach {key pattern} {
        pitch {^\s*PITCH\s+(\S+)\s*;}
        width {^\s*WIDTH\s+(\S+)\s*;}
        area {^\s*CAPACITANCE\s+CPERSQDIST\s+(\S+)\s*;}
        edge {^\s*EDGECAPACITANCE\s+(\S+)\s*;}
    } {
        if {![regexp -line $pattern $layer -> value] || ![string is double -strict $value]} {
            error "no Metal4 $key in $path"
        }
        dict set values $key $value
    }
    return $values
}

# Metal3 rectangles of a pin, as {x1 y1 x2 y2}
proc pin_rects {path pin} {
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

# The first divider's Q and the second's CK are joined by one vertical Metal4 wire of 100 um with
# Via3 at both ends, on a track where both pins' Metal3 straps overlap most. By hand this is
# L x (W x CPERSQDIST + 2 x EDGECAPACITANCE) of the LEF, 9.18 fF.
#
# OpenRCX takes its figures from the rules' field-solver patterns, not from the LEF. For a Metal4
# wire over substrate without a neighbour they give 2 x 0.0377 fF/um, so this wire came out 7.56 fF
# (ratio 0.82, OpenROAD 26Q2), while quarter_n of cml_demo, with its neighbours, vias and Metal3
# stubs, came out 6.46 fF for 60.48 um of Metal4 and 0.96 um of Metal3 (1.15 of its 5.64 fF from the LEF,
# make block of 2026-12-23). The band of 0.75 to 1.25 holds both, and a factor of 2 either way
# (0.41 or 1.65 here) falls outside it.

test load-4.1 {one 100 um Metal4 wire from a divider's Q to a CK against the hand calculation} -body {
    foreach name {PDK_ROOT FLOW_HOME} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    if {[auto_execok openroad] eq ""} {
        error "openroad is not on the PATH"
    }
    set tech [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
    set rules [file join $::env(FLOW_HOME) platforms ihp-sg13g2 IHP_rcx_patterns.rules]
    set site [file join $root build lef escml_site.lef]
    set cell [file join $root build lef cml_div2_1.lef]
    foreach path [list $tech $rules $site $cell] {
        if {![file isfile $path]} {
            error "missing $path"
        }
    }

    set metal [metal4 $tech]
    set length 100.0
    set best 0.0
    foreach q [pin_rects $cell Q] {
        foreach ck [pin_rects $cell CK] {
            set overlap [expr {min([lindex $q 2], [lindex $ck 2]) - max([lindex $q 0], [lindex $ck 0])}]
            if {$overlap > $best} {
                set best $overlap
                set pair [list $q $ck]
            }
        }
    }
    if {$best < 1.0} {
        error "the Q and CK straps of cml_div2_1 do not overlap in x"
    }
    lassign $pair q ck
    set middle [expr {(max([lindex $q 0], [lindex $ck 0]) + min([lindex $q 2], [lindex $ck 2])) / 2.0}]
    set pitch [dict get $metal pitch]
    set x [expr {round(round($middle / $pitch) * $pitch * 1000)}]
    set bottom [expr {round(([lindex $q 1] + [lindex $q 3]) * 500)}]
    set top [expr {$bottom + round($length * 1000)}]
    set second [expr {$top - round(([lindex $ck 1] + [lindex $ck 3]) * 500)}]

    set def [file join $work wire.def]
    set channel [open $def w]
    puts $channel [join [list \
        {VERSION 5.8 ;} {DIVIDERCHAR "/" ;} {BUSBITCHARS "[]" ;} {DESIGN load_wire ;} \
        {UNITS DISTANCE MICRONS 1000 ;} "DIEAREA ( 0 0 ) ( 80000 [expr {$second + 45000}] ) ;" \
        {COMPONENTS 2 ;} \
        {- u_first cml_div2_1 + PLACED ( 0 0 ) N ;} \
        "- u_second cml_div2_1 + PLACED ( 0 $second ) N ;" \
        {END COMPONENTS} {NETS 1 ;} \
        {- wire ( u_first Q ) ( u_second CK )} \
        "  + ROUTED Metal3 ( $x $bottom ) Via3_XY" \
        "    NEW Metal4 ( $x $bottom ) ( * $top ) Via3_XY ;" \
        {END NETS} {END DESIGN}] \n]
    close $channel

    set spef [file join $work wire.spef]
    set extract [file join $work extract.tcl]
    set channel [open $extract w]
    foreach path [list $tech $site $cell] {
        puts $channel [list read_lef $path]
    }
    puts $channel [list read_def $def]
    puts $channel {define_process_corner -ext_model_index 0 typical}
    puts $channel [list extract_parasitics -ext_model_file $rules]
    puts $channel [list write_spef $spef]
    close $channel
    exec openroad -exit -no_init $extract >& [file join $work openroad.txt]

    set loads [block::divider_loads $spef]
    if {[llength $loads] != 1} {
        error "[llength $loads] Q to CK nets in $spef"
    }
    lassign [lindex $loads 0] net extracted pins
    set hand [expr {$length * ([dict get $metal width] * [dict get $metal area] + 2 * [dict get $metal edge]) * 1000}]
    set ratio [expr {$extracted / $hand}]
    if {$ratio < 0.75 || $ratio > 1.25} {
        error [format "%s carries %.3f fF extracted against %.3f fF from the LEF, a ratio of %.3f" $net $extracted $hand $ratio]
    }
    list $net [lsort $pins]
} -result {wire {{u_first Q cml_div2_1} {u_second CK cml_div2_1}}}

file delete -force $work
cleanupTests
