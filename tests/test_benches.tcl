package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set work [file join $root build tests benches_[pid]]
file delete -force $work
file mkdir $work

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the bench's lines follow the wrapper's title, parameters and stubs, as under sign-off
proc simulate {bench stub parameters} {
    set lines [split [slurp [file join $::root benches $bench.sp]] \n]
    set deck [list "* $bench on stub cells"]
    dict for {name value} $parameters {
        lappend deck ".param $name=$value"
    }
    lappend deck ".include $stub" {*}[lrange $lines 1 end]
    set path [file join $::work $bench.cir]
    spit $path [join $deck \n]

    set status [catch {exec ngspice -b $path 2>@1} output options]
    set errors [regexp -all -inline -line {^Error.*$} $output]
    if {$status} {
        lappend errors "exit [lindex [dict get $options -errorcode] end]"
    }
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (.*)$} $output] {
        dict set figures $name [string trim $value]
    }
    return [dict create errors $errors figures $figures output $output]
}

# figures of a run that must succeed, to three decimals
proc measure {bench stub parameters args} {
    set run [simulate $bench $stub $parameters]
    if {[llength [dict get $run errors]]} {
        error "run failed: [join [dict get $run errors] {; }]\n[dict get $run output]"
    }
    set values {}
    foreach name $args {
        if {![dict exists $run figures $name] || ![string is double -strict [dict get $run figures $name]]} {
            error "no number for $name\n[dict get $run output]"
        }
        lappend values [format %.3f [dict get $run figures $name]]
    }
    return $values
}

proc case {name} {
    return [file join $::cases $name]
}

# a number printed under name, or nothing
proc printed {run name} {
    set value [expr {[dict exists $run figures $name] ? [dict get $run figures $name] : ""}]
    return [expr {[string is double -strict $value] ? $value : ""}]
}

set stack_levels {
    vdd 3.0
    buf_y_drop 0.25 buf_y_n_drop 0.1 buf_com 1.0 buf_tail 0.6 buf_re 0.3
    buf_q1_ma 1.0 buf_q2_ma 1.0 buf_qd_ma 2.0 buf_qt_ma 2.0
    bias_vb 1.2 bias_fc 2.0 bias_d 1.5 bias_mc 0.7 bias_m 0.8
    bias_qc_ma 0.5 bias_qf_ma 0.5 bias_qd_ma 0.5 bias_qm_ma 0.5
}

# only buf_qt and bias_qf conduct
set stack_two_on [dict merge $stack_levels {
    buf_q1_ma 0 buf_q2_ma 0 buf_qd_ma 0
    bias_qc_ma 0 bias_qd_ma 0 bias_qm_ma 0
}]

proc stack {changes args} {
    measure stack [case bench_stack.spice] [dict merge $::stack_levels $changes] {*}$args
}

proc stack_vbc {changes} {
    measure stack [case bench_stack.spice] [dict merge $::stack_two_on $changes] vbc_max_v
}

# stack.sp

test stack-1.1 {hand calculation: 2.5 mA in an Nx=2 device and 1.7 mA in an Nx=1 device} -body {
    stack {buf_q1_ma 2.5 bias_qf_ma 1.7} emitter_ic_buf_q1_ma emitter_ic_bias_qf_ma
} -result {1.250 1.700}

test stack-2.1 {largest VCE on xbuf} -body {
    # y_n sits 0.1 V below a_n and z_n 0.2 V, so VCE of q1 peaks at 1.9 V in xbuf, 1.8 V in xload
    stack {buf_y_n_drop 0.1} vce_max_v emitter_vce_buf_q1_v emitter_vce_load_q1_v
} -result {1.900 1.900 1.800}

test stack-2.2 {largest VCE on xload} -body {
    stack {buf_y_n_drop -0.1} vce_max_v emitter_vce_buf_q1_v emitter_vce_load_q1_v
} -result {2.200 2.100 2.200}

# VBC 0.3 V against 0.2 V, the on current is 0.0625 mA per emitter
test stack-3.1 {Nx=2 device just above the on current, larger VBC counts} -body {
    stack_vbc {buf_tail 0.9 bias_fc 1.3 buf_qt_ma 0.126 bias_qf_ma 1.0}
} -result 0.300

test stack-3.2 {Nx=2 device just below the on current, larger VBC ignored} -body {
    stack_vbc {buf_tail 0.9 bias_fc 1.3 buf_qt_ma 0.124 bias_qf_ma 1.0}
} -result 0.200

test stack-3.3 {Nx=1 device just above the on current, larger VBC counts} -body {
    stack_vbc {buf_tail 1.0 bias_fc 1.2 buf_qt_ma 1.0 bias_qf_ma 0.063}
} -result 0.300

test stack-3.4 {Nx=1 device just below the on current, larger VBC ignored} -body {
    stack_vbc {buf_tail 1.0 bias_fc 1.2 buf_qt_ma 1.0 bias_qf_ma 0.062}
} -result 0.200

test stack-4.1 {a cell without XQ1 fails} -body {
    set text [slurp [case bench_stack.spice]]
    if {[regsub -all -line {^XQ1 .*$} $text {} text] != 1} {
        error "no single XQ1 line in bench_stack.spice"
    }
    set stub [file join $work bench_stack_no_q1.spice]
    spit $stub $text
    set run [simulate stack $stub $stack_levels]
    list [string match {*@q.xbuf.xq1.qnpn13g2*} [dict get $run errors]] [printed $run emitter_ic_buf_q1_ma] [printed $run emitter_ic_load_q1_ma]
} -result {1 {} {}}

# swing.sp

set swing_levels {vdd 3.0 buf_y_drop 0.3 buf_y_n_drop 0.25 bias_vb 1.1}

proc swing {changes} {
    measure swing [case bench_cells.spice] [dict merge $::swing_levels $changes] buf_y_mv buf_y_n_mv min_mv
}

# the specification's row
proc spec_min {row} {
    foreach block [lrange [split [string map {{[[spec]]} \x01} [slurp [file join $::root signoff escml.limits.toml]]] \x01] 1 end] {
        if {[regexp -line "^name = \"$row\"\$" $block] && [regexp -line {^min = ([-0-9.eE+]+)$} $block -> limit]} {
            return $limit
        }
    }
    error "no min for spec row $row"
}

test swing-1.1 {min_mv is buf_y_n when it swings less} -body {
    swing {buf_y_drop 0.3 buf_y_n_drop 0.25}
} -result {300.000 250.000 250.000}

test swing-1.2 {min_mv is buf_y when it swings less} -body {
    swing {buf_y_drop 0.25 buf_y_n_drop 0.3}
} -result {250.000 300.000 250.000}

test swing-2.1 {a cell that never drives Y_N fails with no swing on buf_y_n} -body {
    set run [simulate swing [case bench_cells_no_y_n.spice] $swing_levels]
    list [string match {*v(buf_y_n)*} [dict get $run errors]] [printed $run buf_y_n_mv] [printed $run min_mv]
} -result {1 0 0}

test swing-3.1 {1 mV under swing_min on either wire reads under it} -body {
    set limit [spec_min swing_min]
    set drop [expr {($limit - 1) / 1000.0}]
    set under {}
    foreach changes [list [list buf_y_drop $drop] [list buf_y_n_drop $drop]] {
        set min [lindex [swing $changes] end]
        lappend under [expr {$min < $limit && abs($min - ($limit - 1)) < 0.5}]
    }
    set under
} -result {1 1}

test swing-3.2 {1 mV over swing_min reads over it} -body {
    set limit [spec_min swing_min]
    set drop [expr {($limit + 1) / 1000.0}]
    set min [lindex [swing [list buf_y_drop $drop buf_y_n_drop $drop]] end]
    expr {$min > $limit && abs($min - ($limit + 1)) < 0.5}
} -result 1

# bias.sp

test bias-1.1 {swing_mv is VCC - V(Y_N) and vb_v is VB} -body {
    measure bias [case bench_cells.spice] {vdd 3.0 buf_y_drop 0.31 buf_y_n_drop 0.27 bias_vb 1.05} swing_mv vb_v
} -result {270.000 1.050}

test bias-2.1 {a garbled cell file fails} -body {
    set run [simulate bias [case bench_garbled.spice] {vdd 3.0 buf_y_drop 0.31 buf_y_n_drop 0.27 bias_vb 1.05}]
    list [expr {[llength [dict get $run errors]] > 0}] [printed $run swing_mv]
} -result {1 {}}

file delete -force $work
cleanupTests
