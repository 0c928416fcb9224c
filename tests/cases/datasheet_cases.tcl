# writes the datasheet cases of tests/test_datasheet.tcl and tests/test_divider.tcl from
# datasheet_good.csv, a whole datasheet: tclsh tests/cases/datasheet_cases.tcl
set cases [file normalize [file dirname [info script]]]

set handle [open [file join $cases datasheet_good.csv]]
set good [split [string trimright [read $handle] \n] \n]
close $handle

proc write_lines {name lines} {
    set handle [open [file join $::cases $name] w]
    puts -nonewline $handle [join $lines \n]
    if {[llength $lines] > 0} {
        puts $handle ""
    }
    close $handle
    puts "$name [llength $lines] lines"
}

# the index of the row of one figure
proc row {lines cell corner figure} {
    set index [lsearch -glob $lines "$cell,$corner,$figure,*"]
    if {$index < 0} {
        error "no row $cell $corner $figure"
    }
    return $index
}

proc with_value {lines cell corner figure value} {
    return [lreplace $lines [row $lines $cell $corner $figure] [row $lines $cell $corner $figure] \
        "$cell,$corner,$figure,$value"]
}

proc without {lines pattern} {
    return [lsearch -all -inline -not -glob $lines $pattern]
}

set header [lindex $good 0]
set body [lrange $good 1 end]

# valid: every cell's corners the other way round, and one corner alone
set swapped [list $header]
set cells {}
foreach line $body {
    set cell [lindex [split $line ,] 0]
    if {$cell ni $cells} { lappend cells $cell }
}
foreach cell $cells {
    lappend swapped {*}[lsearch -all -inline -glob $body "$cell,ss,*"]
    lappend swapped {*}[lsearch -all -inline -glob $body "$cell,tt,*"]
}
write_lines datasheet_ss_first.csv $swapped
write_lines datasheet_one_corner.csv [without $good *,ss,*]

# malformed
write_lines datasheet_empty.csv {}
write_lines datasheet_no_rows.csv [list $header]
write_lines datasheet_header.csv [concat [list cell,corner,name,value] $body]
set index [row $good cml_latch_1 tt swing_mv]
write_lines datasheet_field_count.csv [lreplace $good $index $index cml_latch_1,tt,249.3]
write_lines datasheet_comma.csv [with_value $good cml_buf_1 ss load "cml_buf_1 A, 20 fF"]
write_lines datasheet_not_number.csv [with_value $good cml_ef_1 ss delay_ps 3.96x]
write_lines datasheet_nan.csv [with_value $good cml_bias_1 tt vb_v nan]
write_lines datasheet_empty_field.csv [with_value $good cml_buf_1 tt supply_ma ""]
write_lines datasheet_no_load.csv [with_value $good cml_latch_1 ss load " "]
set index [row $good cml_buf_1 tt swing_mv]
write_lines datasheet_twice.csv [linsert $good $index cml_buf_1,tt,swing_mv,250.0]
write_lines datasheet_missing_figure.csv [without $good cml_ef_1,ss,rate_gbps,*]
set index [row $good cml_buf_1 tt area_um2]
write_lines datasheet_unknown_figure.csv [linsert $good [expr {$index + 1}] cml_buf_1,tt,note_ps,1.0]
write_lines datasheet_unknown_cell.csv [linsert $good 1 cml_xor2_1,tt,swing_mv,250.0]
write_lines datasheet_order.csv [concat [list $header] [lsearch -all -inline -glob $body cml_latch_1,*] \
    [lsearch -all -not -inline -glob $body cml_latch_1,*]]
set index [row $good cml_buf_1 tt area_um2]
write_lines datasheet_apart.csv [concat [lrange $good 0 [expr {$index - 1}]] [lsearch -all -inline -glob $body cml_buf_1,ss,*] \
    [list [lindex $good $index]] [lsearch -all -inline -not -glob [lrange $good [expr {$index + 1}] end] cml_buf_1,ss,*]]
write_lines datasheet_missing_corner.csv [without $good cml_ef_1,ss,*]
write_lines datasheet_kit_corner.csv [lmap line $good {string map {sg13g2_dfrbp_1,tt, sg13g2_dfrbp_1,ss,} $line}]
write_lines datasheet_no_kit.csv [without $good sg13g2_buf_1,*]
write_lines datasheet_loads_differ.csv [with_value $good cml_div2_1 ss load "cml_div2_1 CK + 35 fF"]
write_lines datasheet_no_delay4.csv [without $good cml_buf_4,tt,delay4_ps,*]
write_lines datasheet_no_drive.csv [without $good cml_buf_2,*]
write_lines datasheet_no_kit_drive.csv [without $good sg13g2_buf_4,*]
write_lines datasheet_drive_order.csv [concat [list $header] [lsearch -all -inline -glob $body cml_buf_1,*] \
    [lsearch -all -inline -glob $body cml_buf_4,*] [lsearch -all -inline -glob $body cml_buf_2,*] \
    [lsearch -all -not -inline -glob $body cml_buf_\[124\],*]]

# the divider's reader
set index [row $good cml_div2_1 ss rate_ghz]
write_lines divider_datasheet_short.csv [lreplace $good $index $index cml_div2_1,ss,40.625]
write_lines divider_datasheet_twice.csv [linsert $good $index cml_div2_1,ss,rate_ghz,41.250]
write_lines divider_datasheet_garbled.csv [with_value $good cml_buf_1 tt delay_ps 4.9.4]
write_lines divider_datasheet_no_ss.csv [without $good *,ss,*]
write_lines divider_datasheet_wide.csv [list \
    corner,vdd_v,temp_c,load,rate_ghz,fmax_ghz,supply_ma,power_mw_latch,pdp_fj,lowest_ghz,edge_ps,max_transition_ps \
    "tt,3.0,27,cml_div2_1 CK + 20 fF,53.125,55.688,10.14,15.20,136.5,0.500,125.8,83.9"]
