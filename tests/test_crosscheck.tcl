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

# the delay into four inputs of each drive, cml_buf_2 and cml_buf_4 at tt

set drive_figures {
    cml_buf_2 {delay_rise_ps 3.75 delay_fall_ps 3.94 delay4_rise_ps 8.95 delay4_fall_ps 5.64 load_ff 53.1 load4_ff 147.2}
    cml_buf_4 {delay_rise_ps 3.49 delay_fall_ps 3.73 delay4_rise_ps 8.95 delay4_fall_ps 5.49 load_ff 96.5 load4_ff 311.3}
}

# a datasheet table of both drives at tt from {cell figures ...}
proc drive_table {figures} {
    set table [dict create]
    dict for {cell values} $figures {
        dict set table $cell tt $values
    }
    return $table
}

# figures of one drive whose delays rise by step from 4 ps between the two loads
proc stepped {load_ff load4_ff step} {
    set delay4 [expr {4.0 + $step}]
    return [list delay_rise_ps 4.0 delay_fall_ps 4.0 delay4_rise_ps $delay4 delay4_fall_ps $delay4 \
        load_ff $load_ff load4_ff $load4_ff]
}

test crosscheck-4.1 {hand calculation: both drives against ln 2 x 100/N ohm x the added load} -body {
    # cml_buf_2: (8.95 + 5.64 - 3.75 - 3.94) / 2 = 3.45 ps against 0.6931 x 50 x 94.1 fF = 3.261 ps;
    # cml_buf_4: (8.95 + 5.49 - 3.49 - 3.73) / 2 = 3.61 ps against 0.6931 x 25 x 214.8 fF = 3.722 ps
    crosscheck::drive_checks [drive_table $drive_figures]
} -result {{1 {cml_buf_2 tt delay4_ps less delay_ps, mean of rise and fall, 3.450 ps against 3.261 from ln 2 x 50 ohm x 94.1 fF, ratio 1.058, limit 25 %: ok}} {1 {cml_buf_4 tt delay4_ps less delay_ps, mean of rise and fall, 3.610 ps against 3.722 from ln 2 x 25 ohm x 214.8 fF, ratio 0.970, limit 25 %: ok}}}

test crosscheck-4.2 {each drive just inside and just past the limit, above and below} -body {
    # ln 2 x 50 ohm x 100 fF = 3.4657 ps and ln 2 x 25 ohm x 200 fF the same
    set expected [expr {log(2) * 5.0}]
    lmap share {0.2499 -0.2499 0.2501 -0.2501} {
        set step [expr {$expected * (1 + $share)}]
        lmap check [crosscheck::drive_checks [drive_table [list cml_buf_2 [stepped 50.0 150.0 $step] \
            cml_buf_4 [stepped 100.0 300.0 $step]]]] {lindex $check 0}
    }
} -result {{1 1} {1 1} {0 0} {0 0}}

test crosscheck-4.3 {one drive judged on the other's figures fails, in both orders, and is named} -body {
    # cml_buf_2 on cml_buf_4's: 3.61 ps against 7.444 ps, 0.485; cml_buf_4 on cml_buf_2's: 3.45 ps
    # against 1.631 ps, 2.116
    set two [dict get $drive_figures cml_buf_2]
    set four [dict get $drive_figures cml_buf_4]
    lmap figures [list [list cml_buf_2 $four cml_buf_4 $four] [list cml_buf_2 $two cml_buf_4 $two]] {
        lmap check [crosscheck::drive_checks [drive_table $figures]] {
            lassign $check ok line
            regexp {^(\S+) .*ratio ([0-9.]+)} $line -> cell ratio
            list $ok $cell $ratio
        }
    }
} -result {{{0 cml_buf_2 0.485} {1 cml_buf_4 0.970}} {{1 cml_buf_2 1.058} {0 cml_buf_4 2.116}}}

test crosscheck-4.4 {a doubled delay step or a doubled added load fails} -body {
    # cml_buf_2 steps by 6.90 ps, twice 3.45; cml_buf_4 adds 429.6 fF, twice 214.8
    set two [dict get $drive_figures cml_buf_2]
    set four [dict get $drive_figures cml_buf_4]
    list [lmap check [crosscheck::drive_checks [drive_table [list cml_buf_2 [dict replace $two delay4_rise_ps 12.40 delay4_fall_ps 9.09] \
            cml_buf_4 [dict replace $four load4_ff 526.1]]]] {lindex $check 0}]
} -result {{0 0}}

test crosscheck-4.5 {a missing, garbled or nan figure fails its drive and names it} -body {
    set two [dict get $drive_figures cml_buf_2]
    set four [dict get $drive_figures cml_buf_4]
    list [crosscheck::drive_checks [drive_table [list cml_buf_2 $two cml_buf_4 [dict remove $four delay4_fall_ps]]]] \
        [crosscheck::drive_checks [drive_table [list cml_buf_2 [dict replace $two load4_ff 14x7.2] cml_buf_4 $four]]] \
        [lindex [crosscheck::drive_checks [drive_table [list cml_buf_2 [dict replace $two load_ff nan] cml_buf_4 $four]]] 0] \
        [lindex [crosscheck::drive_checks [drive_table [list cml_buf_2 $two]]] 1]
} -match glob -result {{{1 *} {0 {cml_buf_4 tt: the datasheet has no delay4_fall_ps of cml_buf_4 at tt}}} {{0 {cml_buf_2 tt: the datasheet gives load4_ff of cml_buf_2 at tt as '14x7.2'}} {1 *}} {0 {cml_buf_2 tt: the datasheet gives load_ff of cml_buf_2 at tt as 'nan'}} {0 {cml_buf_4 tt: the datasheet has no delay_rise_ps of cml_buf_4 at tt}}}

test crosscheck-4.6 {a delay into four inputs no longer than into one fails} -body {
    crosscheck::drive_checks [drive_table [list cml_buf_2 [stepped 50.0 150.0 0.0] cml_buf_4 [stepped 100.0 300.0 -0.5]]]
} -match glob -result {{0 {cml_buf_2 tt: cannot compare 0.0 with 3.4657*}} {0 {cml_buf_4 tt: cannot compare -0.5 with 3.4657*}}}

test crosscheck-4.7 {a datasheet without a drive's delay into four inputs fails the command} -body {
    set status [catch {exec [info nameofexecutable] [file join $root char crosscheck.tcl] [case datasheet_no_delay4.csv] 2>@1} output]
    list $status [string match "crosscheck: *cml_buf_4 tt has no delay4_ps*" $output]
} -result {1 1}

cleanupTests
