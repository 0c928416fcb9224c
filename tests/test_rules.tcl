package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. synth rules.tcl]

set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set kit_deck [file join $kit libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
set kit_lef [file join $kit libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set kit_spec [file join $kit libs.doc doc SG13G2_os_process_spec.pdf]

# kit copies stay out of the repository
set temp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $temp escml_test_rules_[pid]]
file delete -force $work
file mkdir $work
set spec_text [file join $work spec.txt]
exec pdftotext -layout -enc UTF-8 $kit_spec $spec_text

proc slurp {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# copy of a kit file with exactly one change
proc edited {from name pattern replacement} {
    set text [slurp $from]
    set count [regsub -all -line -- $pattern $text $replacement text]
    if {$count != 1} {
        error "pattern $pattern matched $count times in $from"
    }
    set path [file join $::work $name]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    return $path
}

# normal load

test rules-1.1 {kit values from deck, LEF and spec} -body {
    set values [rules::load]
    list [rules::get M1_b] [rules::get pitch_Metal2] [rules::get JMAXCNT] [rules::get IMRPPD] \
        [dict get $values M1_b] [dict get $values IMRPPD]
} -result {0.18 0.48 0.3 1.2 0.18 1.2}

test rules-1.2 {the rest of the named values} -body {
    rules::load
    lmap name {M1_a V1_a V1_c1 Cnt_a Rppd_a npn_ring grid pitch_Metal1 width_Metal2 jdc_Metal1 jdc_Metal2
            jdc_Via1 IMAXM1 JMAXM1 JMAXM2 JMAXVIA1 IMRHIGH RSRPPD TC1NRPPD rsil_contact_limited} {
        rules::get $name
    }
} -result {0.16 0.19 0.05 0.16 0.5 1.08 0.005 0.42 0.20 1 2 0.4 0.36 1 2 0.4 0.6 260 170 1}

test rules-1.3 {spec as text gives the same values as the PDF} -body {
    set from_pdf [rules::load]
    set from_text [rules::load -spec $spec_text]
    expr {$from_pdf eq $from_text}
} -result 1

# names that are not loaded

test rules-2.1 {rule removed from a deck copy} -body {
    set deck [edited $kit_deck deck_no_m1b.json {^\s*"M1_b": 0\.18,\n} {}]
    rules::load -deck $deck -spec $spec_text
    rules::get M1_b
} -returnCodes error -result "rule M1_b is not in [file join $work deck_no_m1b.json]"

test rules-2.2 {non-numeric deck entry is not a rule} -body {
    rules::load -spec $spec_text
    rules::get LBE_h
} -returnCodes error -result "rule LBE_h is not in $kit_deck"

test rules-2.3 {a LEF name missing names the LEF} -body {
    rules::load -spec $spec_text
    rules::get jdc_Cont
} -returnCodes error -result "rule jdc_Cont is not in $kit_lef"

test rules-2.4 {a spec name missing names the spec} -body {
    rules::load -spec $spec_text
    rules::get RSRHIGH
} -returnCodes error -result "rule RSRHIGH is not in $spec_text"

test rules-2.5 {get before load} -setup {
    set child [interp create]
} -body {
    $child eval [list source [file join $here .. synth rules.tcl]]
    $child eval {rules::get M1_b}
} -cleanup {
    interp delete $child
} -returnCodes error -result "rule M1_b was asked for before rules::load"

test rules-2.6 {failed load leaves no values behind} -body {
    rules::load -spec $spec_text
    catch {rules::load -deck [file join $cases rules_garbled_deck.json] -spec $spec_text}
    rules::get M1_b
} -returnCodes error -result "rule M1_b is not in [file join $cases rules_garbled_deck.json]"

# kit and PDK_ROOT

test rules-3.1 {unknown kit} -body {
    rules::load -kit nokit
} -returnCodes error -match glob -result {kit nokit is not supported*}

test rules-3.2 {PDK_ROOT unset} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    rules::load
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {PDK_ROOT is not set*}

test rules-3.3 {kit folder missing under PDK_ROOT} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $work empty_root]
    file mkdir $env(PDK_ROOT)
} -body {
    rules::load
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result "kit ihp-sg13g2 has no folder [file join $work empty_root ihp-sg13g2]"

test rules-3.4 {unknown option} -body {
    rules::load -dek x
} -returnCodes error -match glob -result {unknown option -dek*}

# deck

test rules-4.1 {garbled deck} -body {
    rules::load -deck [file join $cases rules_garbled_deck.json] -spec $spec_text
} -returnCodes error -result "cannot parse [file join $cases rules_garbled_deck.json] as one JSON object"

test rules-4.2 {deck with a second object after the first} -body {
    rules::load -deck [file join $cases rules_deck_twice.json] -spec $spec_text
} -returnCodes error -result "cannot parse [file join $cases rules_deck_twice.json] as one JSON object"

test rules-4.3 {deck with a repeated rule} -body {
    rules::load -deck [file join $cases rules_deck_repeated.json] -spec $spec_text
} -returnCodes error -result "key M1_b appears twice in [file join $cases rules_deck_repeated.json]"

test rules-4.4 {deck without drc_rules} -body {
    rules::load -deck [file join $cases rules_deck_no_rules.json] -spec $spec_text
} -returnCodes error -result "[file join $cases rules_deck_no_rules.json] has no drc_rules object"

test rules-4.5 {deck file missing} -body {
    rules::load -deck [file join $work none.json] -spec $spec_text
} -returnCodes error -result "cannot read [file join $work none.json], no such file"

test rules-4.6 {deck minimum width against the LEF width} -body {
    set deck [edited $kit_deck deck_m1a.json {("M1_a": )0\.16} {\10.17}]
    rules::load -deck $deck -spec $spec_text
} -returnCodes error -result "width_Metal1 = 0.16 in $kit_lef disagrees with M1_a = 0.17 in [file join $work deck_m1a.json]"

# technology LEF

test rules-5.1 {LEF without layers} -body {
    rules::load -lef [file join $cases rules_no_layers.lef] -spec $spec_text
} -returnCodes error -result "[file join $cases rules_no_layers.lef] has no routing and cut layers"

test rules-5.2 {LEF Via1 current density above the spec} -body {
    set lef [edited $kit_lef via1_high.lef \
        {(LAYER Via1\n  TYPE\tCUT ;\n  RESISTANCE 20 ;\n  DCCURRENTDENSITY AVERAGE )0\.4} {\10.5}]
    rules::load -lef $lef -spec $spec_text
} -returnCodes error -result "jdc_Via1 = 0.5 in [file join $work via1_high.lef] disagrees with JMAXVIA1 = 0.4 in $spec_text"

test rules-5.3 {LEF Metal1 current density below the spec} -body {
    set lef [edited $kit_lef metal1_low.lef {(DCCURRENTDENSITY AVERAGE )1 ;} {\10.9 ;}]
    rules::load -lef $lef -spec $spec_text
} -returnCodes error -result "jdc_Metal1 = 0.9 in [file join $work metal1_low.lef] disagrees with JMAXM1 = 1 in $spec_text"

test rules-5.4 {LEF Via1 without a current density} -body {
    set lef [edited $kit_lef via1_none.lef \
        {(LAYER Via1\n  TYPE\tCUT ;\n  RESISTANCE 20 ;\n)  DCCURRENTDENSITY AVERAGE 0\.4 ;\n} {\1}]
    rules::load -lef $lef -spec $spec_text
} -returnCodes error -match glob -result "rule jdc_Via1 is not in [file join $work via1_none.lef]*JMAXVIA1*"

test rules-5.5 {LEF file missing} -body {
    rules::load -lef [file join $work none.lef] -spec $spec_text
} -returnCodes error -result "cannot read [file join $work none.lef], no such file"

# process specification

test rules-6.1 {spec without the Rppd current line} -body {
    set spec [edited $spec_text no_imrppd.txt {^.*IMRPPD.*\n} {}]
    rules::load -spec $spec
} -returnCodes error -result "IMRPPD is not in section Rppd of [file join $work no_imrppd.txt]"

test rules-6.2 {spec text without the tables} -body {
    rules::load -spec [file join $cases rules_no_tables.txt]
} -returnCodes error -result "IMAXM1 is not in section Maximum Current Densities of [file join $cases rules_no_tables.txt]"

test rules-6.3 {spec without the Rsil contact sentence} -body {
    set spec [edited $spec_text no_rsil_note.txt {is limited by contacts, please refer chapter 2\.9} {see below}]
    rules::load -spec $spec
} -returnCodes error -match glob -result "section Rsil of [file join $work no_rsil_note.txt] *rsil_contact_limited*"

test rules-6.4 {spec current in another unit} -body {
    set spec [edited $spec_text imrppd_unit.txt {(IMRPPD\s+)mA/\S+} {\1mA/mm}]
    rules::load -spec $spec
} -returnCodes error -match glob -result "IMRPPD in [file join $work imrppd_unit.txt] has unit 'mA/mm'*"

test rules-6.5 {spec figure that is not a number} -body {
    set spec [edited $spec_text jmaxcnt_text.txt {(JMAXCNT\s+mA/Cnt\s+)0\.3} {\1n/a}]
    rules::load -spec $spec
} -returnCodes error -match glob -result "cannot read the value of JMAXCNT in [file join $work jmaxcnt_text.txt]*"

test rules-6.6 {spec target outside its min and max} -body {
    set spec [edited $spec_text rsrppd_order.txt {(RSRPPD\s+\S+\s+)235} {\1270}]
    rules::load -spec $spec
} -returnCodes error -match glob -result "cannot read the value of RSRPPD in [file join $work rsrppd_order.txt]*"

test rules-6.7 {garbled PDF} -body {
    rules::load -spec [file join $cases rules_garbled.pdf]
} -returnCodes error -match glob -result "pdftotext could not read [file join $cases rules_garbled.pdf]*"

test rules-6.8 {pdftotext missing} -setup {
    set saved $env(PATH)
    set env(PATH) [file join $work no_tools]
    file mkdir $env(PATH)
    array unset ::auto_execs
} -body {
    rules::load
} -cleanup {
    set env(PATH) $saved
    array unset ::auto_execs
} -returnCodes error -match glob -result "cannot run pdftotext on $kit_spec*"

test rules-6.9 {spec file missing} -body {
    rules::load -spec [file join $work none.pdf]
} -returnCodes error -result "cannot read [file join $work none.pdf], no such file"

file delete -force $work
cleanupTests
