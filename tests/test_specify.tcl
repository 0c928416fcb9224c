package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set script [file join $root char specify.tcl]
source $script

proc case {name} {
    return [file join $::cases $name]
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc small {} {
    return [kit::read_liberty [case specify_small.lib] {cml_buf_1}]
}

# the generator on a folder of models; exit code, message and the models written
proc generate {lib models} {
    set folder [file join $::root build tests specify_[pid]]
    file delete -force $folder
    file mkdir [file join $folder in]
    foreach model $models {
        file copy [case $model] [file join $folder in cml_buf_1.v]
    }
    set status [catch {exec [info nameofexecutable] $::script $lib [file join $folder in] [file join $folder out] 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output [lsort [glob -nocomplain -tails -directory [file join $folder out] *.v]]]
}

test specify-1.1 {each path takes the table at the geometric means of its transitions and loads, in ps} -body {
    # the middle row (10 ps, the geometric mean of 5 and 20 ps) at 10 fF, the geometric mean of 2
    # and 50 fF, 8/10.5 of the way from 2 to 12.5 fF: 4.0 + 0.7619 x 2.1 = 5.6 ps rising and 4.5 + 0.7619 x 2.1 = 6.1 ps falling
    lmap arc [specify::arcs [small] cml_buf_1] {
        lassign $arc input output rise fall
        list $input $output [format %.4f $rise] [format %.4f $fall]
    }
} -result {{A Y 5.6000 6.1000}}

test specify-1.2 {the model's block is filled from the arcs, rise first} -body {
    specify::model [slurp [case specify_buf.v]] [specify::arcs [small] cml_buf_1] buf
} -result "`timescale 1ps / 1fs
module cml_buf_1 (A, Y);
  input A;
  output Y;

  assign Y = A;
  // delays from the typical corner's Liberty, written by char/specify.tcl (make char)
  specify
    (A => Y) = (5.600, 6.100);
  endspecify
endmodule
"

test specify-1.3 {a Liberty arc with no specify path fails} -body {
    specify::model [slurp [case specify_no_path.v]] [specify::arcs [small] cml_buf_1] buf
} -returnCodes error -result {buf: the Liberty arc (A => Y) has no specify path}

test specify-1.4 {a specify path with no Liberty arc fails} -body {
    specify::model [slurp [case specify_extra_path.v]] [specify::arcs [small] cml_buf_1] buf
} -returnCodes error -result {buf: the specify path (A_N => Y) has no Liberty arc}

test specify-1.5 {a path of a cell that Liberty does not hold fails} -body {
    specify::model [slurp [case specify_buf.v]] {} latch
} -returnCodes error -result {latch: the specify path (A => Y) has no Liberty arc}

test specify-1.6 {a model with no path of a cell with no arc is left as it is} -body {
    set text [slurp [case specify_no_path.v]]
    expr {[specify::model $text {} latch] eq $text}
} -result 1

test specify-1.7 {a specify statement that cannot be read fails} -body {
    specify::paths [slurp [case specify_garbled.v]]
} -returnCodes error -result {cannot read the specify statement '(A => ) = (0, 0)'}

test specify-1.8 {a filled model filled again comes out the same} -body {
    set arcs [specify::arcs [small] cml_buf_1]
    set once [specify::model [slurp [case specify_buf.v]] $arcs buf]
    expr {[specify::model $once $arcs buf] eq $once}
} -result 1

test specify-1.9 {a table between points on both axes} -body {
    # 10 ps and 10 fF, the geometric means of 4 to 25 ps and 2 to 50 fF: 6/11 of the way from 4 to
    # 15 ps and 8/10.5 from 2 to 12.5 fF, so 1 + 6/11 x 3 + 8/10.5 x 1 + (6/11)(8/10.5) x 2 ps
    set table [dict create variables {input_net_transition total_output_net_capacitance} \
        indices {{4 15 25} {2 12.5 50}} values {{1 2 3} {4 7 6} {7 8 9}} where "table 3x3"]
    format %.4f [specify::typical $table]
} -result 4.2294

test specify-1.10 {a table of other variables fails} -body {
    specify::typical [dict create variables {related_pin_transition constrained_pin_transition} \
        indices {{5 10 20} {5 10 20}} values {{1 2 3} {4 5 6} {7 8 9}} where "check 3x3"]
} -returnCodes error -result {check 3x3 is not a delay table by input transition and load}

test specify-2.1 {the command writes the filled model} -body {
    lassign [generate [case specify_small.lib] {specify_buf.v}] status output written
    list $status $output $written
} -result {0 {} cml_buf_1.v}

test specify-2.2 {the command fails and writes nothing when an arc has no path} -body {
    lassign [generate [case specify_small.lib] {specify_no_path.v}] status output written
    list $status $output $written
} -match glob -result {1 {specify: *cml_buf_1.v: the Liberty arc (A => Y) has no specify path} {}}

test specify-2.3 {a missing Liberty file fails} -body {
    lassign [generate [case specify_absent.lib] {specify_buf.v}] status output written
    list $status $output $written
} -match glob -result {1 {specify: can't read the Liberty file *specify_absent.lib} {}}

# the latch: an edge path and a timing check

proc latch {} {
    return [kit::read_liberty [case specify_latch.lib] {cml_latch_1}]
}

test specify-3.1 {an edge arc is read with its edge, and a combinational one with none} -body {
    lmap arc [specify::arcs [latch] cml_latch_1] {
        lassign $arc input output rise fall edge
        list $input $output [format %.1f $rise] [format %.1f $fall] $edge
    }
} -result {{D Q 9.0 9.5 {}} {CK Q 11.0 12.0 posedge}}

test specify-3.2 {setup and hold are the larger of rise and fall at the middle of their tables} -body {
    # setup: 2.5 and 3.5; hold: -1.25 and -0.75
    specify::checks [latch] cml_latch_1
} -result {{negedge CK D 3.5 -0.75}}

test specify-3.3 {the model's edge path keeps its data source, and $setuphold is filled} -body {
    set library [latch]
    specify::model [slurp [case specify_latch.v]] [specify::arcs $library cml_latch_1] latch [specify::checks $library cml_latch_1]
} -result "`timescale 1ps / 1fs
module cml_latch_1 (D, CK, Q);
  input D;
  input CK;
  output reg Q;

  always @(*)
    if (CK) Q = D;
  // delays from the typical corner's Liberty, written by char/specify.tcl (make char)
  specify
    (D => Q) = (9.000, 9.500);
    (posedge CK => (Q : D)) = (11.000, 12.000);
    \$setuphold(negedge CK, D, 3.500, -0.750);
  endspecify
endmodule
"

test specify-3.4 {a path without the edge of its Liberty arc fails} -body {
    set library [latch]
    specify::model [slurp [case specify_latch_no_edge.v]] [specify::arcs $library cml_latch_1] latch [specify::checks $library cml_latch_1]
} -returnCodes error -result {latch: the specify path (CK => Q) has another edge than the Liberty arc (posedge)}

test specify-3.5 {a Liberty setup and hold with no $setuphold fails} -body {
    set library [latch]
    specify::model [slurp [case specify_latch_no_check.v]] [specify::arcs $library cml_latch_1] latch [specify::checks $library cml_latch_1]
} -returnCodes error -result {latch: the Liberty setup and hold of D against negedge CK have no $setuphold}

test specify-3.6 {a $setuphold with no Liberty setup and hold fails} -body {
    set library [latch]
    specify::model [slurp [case specify_latch.v]] [specify::arcs $library cml_latch_1] latch {}
} -returnCodes error -result {latch: the $setuphold of D against negedge CK has no Liberty setup and hold}

cleanupTests
