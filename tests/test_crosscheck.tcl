package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root char crosscheck.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc verdicts {results} {
    lmap result $results {lrange $result 0 1}
}

# the figures of cml_buf_1 at tt and second values that agree with them
set figures {swing_mv 249.4 supply_ma 2.501 delay_ps 4.94 rate_gbps 62.500}
set second {tail_ma 2.5012 supply_ma 2.501 rise_ps 4.87 fall_ps 4.63 f3db_ghz 23.16}

# comparisons

test crosscheck-1.1 {each tolerance: just inside and just past it, above and below} -body {
    set result {}
    dict for {figure tolerance} $crosscheck::tolerances {
        set verdicts {}
        foreach share [list [expr {$tolerance - 1e-4}] [expr {$tolerance + 1e-4}]] {
            foreach sign {1 -1} {
                lappend verdicts [dict get [crosscheck::compare [expr {100.0 * (1 + $sign * $share)}] 100.0 $tolerance] ok]
            }
        }
        lappend result $figure $verdicts
    }
    set result
} -result {swing_mv {1 1 0 0} supply_ma {1 1 0 0} delay_ps {1 1 0 0} rate_gbps {1 1 0 0}}

test crosscheck-1.2 {every tolerance rejects a figure twice or half its second value} -body {
    lsort -unique [lmap tolerance [dict values $crosscheck::tolerances] {
        list [dict get [crosscheck::compare 2.0 1.0 $tolerance] ok] [dict get [crosscheck::compare 0.5 1.0 $tolerance] ok]
    }]
} -result {{0 0}}

test crosscheck-1.3 {a second value of zero cannot be compared} -body {
    crosscheck::compare 249.4 0.0 0.1
} -returnCodes error -result {cannot compare 249.4 with 0.0}

# hand calculations

test crosscheck-2.1 {hand calculation: a 20 GHz pole and 200 mV of a 250 mV swing give 57.19 Gb/s} -body {
    # atanh(0.8) = 1.0986, pi x 20 / 1.0986 = 57.19
    format %.2f [crosscheck::rate_gbps 20.0 250.0 200.0]
} -result 57.19

test crosscheck-2.2 {a swing no larger than the criterion has no rate} -body {
    crosscheck::rate_gbps 20.0 200.0 200.0
} -returnCodes error -result {no single-pole rate for a 200.0 mV swing against 200.0 mV}

test crosscheck-2.3 {hand calculation: the load resistor at tt, 27 C and at ss, 85 C} -body {
    # tt: 260 x 0.89 / 3.012 = 76.826 plus 2 x 35 / 3 = 23.333, 100.159 ohm; ss: 286 x 0.89 / 3.012
    # = 84.509 x (1 + 170e-6 x 58 + 0.4e-6 x 58^2) = 85.456, plus 23.333 x (1 - 950e-6 x 58)
    # = 22.048, 107.503 ohm
    lassign [pulldown::size cml_buf_1 XRL1] width length
    list [format %g $width] [format %g $length] [format %.3f [pulldown::resistance 27 $width $length 260.0]] \
        [format %.3f [pulldown::resistance 85 $width $length 286.0]]
} -result {3e-06 8.9e-07 100.159 107.503}

test crosscheck-2.4 {the sheet resistance of each section} -body {
    lmap section {res_typ res_wcs RES_WCS} {crosscheck::sheet [case cells_corner_res.lib] $section}
} -result {260.0 286.0 286.0}

test crosscheck-2.5 {a section that gives it twice, garbled or not at all fails} -body {
    lmap section {res_twice res_garbled res_bcs} {
        catch {crosscheck::sheet [case cells_corner_res.lib] $section} message
        string map [list $cases/ ""] $message
    }
} -result {{cells_corner_res.lib gives rsh_rppd in res_twice 2 times} {cells_corner_res.lib gives rsh_rppd in res_garbled as 2x6.0} {cells_corner_res.lib gives rsh_rppd in res_bcs 0 times}}

test crosscheck-2.6 {a missing corner library or schematic resistor fails} -body {
    list [catch {crosscheck::sheet [case cells_absent.lib] res_typ} message] [string match "cannot read *" $message] \
        [catch {pulldown::size cml_buf_1 XRL9} message] [string match "no rppd XRL9 *" $message]
} -result {1 1 1 1}

# judgement

test crosscheck-3.1 {second values that agree give four lines, all ok} -body {
    set results [crosscheck::judge $figures $second 100.159]
    list [verdicts $results] [lindex $results 0 2]
} -result {{{swing_mv 1} {supply_ma 1} {delay_ps 1} {rate_gbps 1}} {swing_mv 249.4 against 250.5 from RL x tail current (100.16 ohm x 2.5012 mA, operating point), ratio 0.996, limit 10 %: ok}}

test crosscheck-3.2 {a swing of twice RL times the tail current is a miss} -body {
    # the rate is judged on the swing too: 200 mV of 498.8 mV predicts 150.6 Gb/s
    verdicts [crosscheck::judge [dict replace $figures swing_mv 498.8] $second 100.159]
} -result {{swing_mv 0} {supply_ma 1} {delay_ps 1} {rate_gbps 0}}

test crosscheck-3.3 {the larger of the rising and falling zero-crossing delays is compared} -body {
    # 4.94 against 4.11 is 1.202, a miss; against the larger 4.87 it is 1.014
    list [verdicts [crosscheck::judge $figures [dict replace $second rise_ps 4.11 fall_ps 4.11] 100.159]] \
        [verdicts [crosscheck::judge $figures [dict replace $second rise_ps 4.11 fall_ps 4.87] 100.159]]
} -result {{{swing_mv 1} {supply_ma 1} {delay_ps 0} {rate_gbps 1}} {{swing_mv 1} {supply_ma 1} {delay_ps 1} {rate_gbps 1}}}

test crosscheck-3.4 {a rate from half the bandwidth is a miss, as is a supply current 6 % off} -body {
    verdicts [crosscheck::judge $figures [dict replace $second f3db_ghz 11.58 supply_ma 2.36] 100.159]
} -result {{swing_mv 1} {supply_ma 0} {delay_ps 1} {rate_gbps 0}}

test crosscheck-3.5 {a missing datasheet fails the command} -body {
    set status [catch {exec [info nameofexecutable] [file join $root char crosscheck.tcl] [case datasheet_absent.csv] 2>@1} output]
    list $status [string match "crosscheck: cannot read *datasheet_absent.csv*" $output]
} -result {1 1}

test crosscheck-3.6 {a malformed datasheet fails the command} -body {
    set status [catch {exec [info nameofexecutable] [file join $root char crosscheck.tcl] [case datasheet_nan.csv] 2>@1} output]
    list $status [string match "crosscheck: *vb_v 'nan' is not a number*" $output]
} -result {1 1}

cleanupTests
