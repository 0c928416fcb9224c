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

# 1 where a figure is within tolerance of its expected value
proc near {values expected tolerance} {
    lmap value $values want $expected {expr {abs($value - $want) < $tolerance}}
}

set stack_levels {
    vdd 3.0
    buf_y_drop 0.25 buf_y_n_drop 0.1 buf_com 1.0 buf_tail 0.6 buf_re 0.3
    buf_q1_ma 1.0 buf_q2_ma 1.0 buf_qd_ma 2.0 buf_qt_ma 2.0
    bias_vb 1.2 bias_fc 2.0 bias_d 1.5 bias_mc 0.7 bias_m 0.8
    bias_qc_ma 0.5 bias_qf_ma 0.5 bias_qd_ma 0.5 bias_qm_ma 0.5
    latch_q_drop 0.25 latch_q_n_drop 0.1 latch_vbe 0.9 latch_dc 1.4 latch_hc 1.4 latch_tail_drop 1.7 latch_re 0.3
    latch_q4a_ma 1.5 latch_q4b_ma 1.6 latch_slope 0
    latch_q1_ma 2.0 latch_q2_ma 2.0 latch_qh1_ma 2.0 latch_qh2_ma 2.0 latch_q3a_ma 2.0 latch_q3b_ma 2.0 latch_qt_ma 2.0
    ef_vbe 0.9 ef_q1_ma 1.4 ef_q2_ma 1.3
    div_q_drop 0.25 div_q_n_drop 0.1 div_qs_drop 0.25 div_qs_n_drop 0.1 div_vbe 0.9
    div_m_dc 1.4 div_m_hc 1.4 div_s_dc 1.4 div_s_hc 1.4 div_tail_drop 1.7 div_re 0.3
    div_m_q4a_ma 1.5 div_m_q4b_ma 1.5 div_m_q1_ma 2.0 div_m_q2_ma 2.0 div_m_qh1_ma 2.0 div_m_qh2_ma 2.0
    div_m_q3a_ma 2.0 div_m_q3b_ma 2.0 div_m_qt_ma 2.0
    div_s_q4a_ma 1.5 div_s_q4b_ma 1.5 div_s_q1_ma 2.0 div_s_q2_ma 2.0 div_s_qh1_ma 2.0 div_s_qh2_ma 2.0
    div_s_q3a_ma 2.0 div_s_q3b_ma 2.0 div_s_qt_ma 2.0
}

# only buf_qt and bias_qf conduct, and the same buffer tail in xqload
set stack_two_on [dict merge $stack_levels {
    buf_q1_ma 0 buf_q2_ma 0 buf_qd_ma 0
    bias_qc_ma 0 bias_qd_ma 0 bias_qm_ma 0
    latch_q4a_ma 0 latch_q4b_ma 0
    latch_q1_ma 0 latch_q2_ma 0 latch_qh1_ma 0 latch_qh2_ma 0 latch_q3a_ma 0 latch_q3b_ma 0 latch_qt_ma 0
    ef_q1_ma 0 ef_q2_ma 0
    div_m_q4a_ma 0 div_m_q4b_ma 0 div_m_q1_ma 0 div_m_q2_ma 0 div_m_qh1_ma 0 div_m_qh2_ma 0
    div_m_q3a_ma 0 div_m_q3b_ma 0 div_m_qt_ma 0
    div_s_q4a_ma 0 div_s_q4b_ma 0 div_s_q1_ma 0 div_s_q2_ma 0 div_s_qh1_ma 0 div_s_qh2_ma 0
    div_s_q3a_ma 0 div_s_q3b_ma 0 div_s_qt_ma 0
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
    # the latch and follower stubs have an XQ1 of their own, which stays
    set text [slurp [case bench_stack.spice]]
    if {![regexp -indices {\.subckt cml_buf_1 .*?\.ends cml_buf_1} $text buffer]
            || [regsub -all -line {^XQ1 .*$} [string range $text {*}$buffer] {} body] != 1} {
        error "no single XQ1 line in the cml_buf_1 stub of bench_stack.spice"
    }
    set text [string replace $text {*}$buffer $body]
    set stub [file join $work bench_stack_no_q1.spice]
    spit $stub $text
    set run [simulate stack $stub $stack_levels]
    list [string match {*@q.xbuf.xq1.qnpn13g2*} [dict get $run errors]] [printed $run emitter_ic_buf_q1_ma] [printed $run emitter_ic_load_q1_ma]
} -result {1 {} {}}

# the latch, its crossing twin and the follower in stack.sp

test stack-5.1 {hand calculation: every device of the latch, the follower and xqload has Nx=2} -body {
    stack {latch_q1_ma 2.5 latch_q4a_ma 1.7 ef_q1_ma 1.7} \
        emitter_ic_latch_q1_ma emitter_ic_latch_q4a_ma emitter_ic_ef_q1_ma emitter_ic_cross_qt_ma emitter_ic_qload_qt_ma
} -result {1.250 0.850 0.850 1.000 1.000}

test stack-5.2 {largest VCE on the latch's data pair} -body {
    # q_n peaks at 2.9 V over DC at 0.5 V, q stays at 2.75 V
    stack {latch_dc 0.5} vce_max_v vce_latch_q1_v vce_latch_q2_v vce_cross_q1_v
} -result {2.400 2.400 2.250 2.400}

test stack-5.3 {largest VCE on the follower} -body {
    # y at 2.75 - 1.5 V and y_n down to 2.55 - 1.5 V, against xbuf's 1.9 V
    stack {ef_vbe 1.5} vce_max_v vce_ef_q1_v vce_ef_q2_v
} -result {1.950 1.750 1.950}

# the stub's tail sits 2.0 V or 1.7 V below CK: 2.75 V low in xlatch, 2.875 V in xcross
test stack-5.4 {largest VBC on the latch's tail, crossing tail by hand} -body {
    measure stack [case bench_stack.spice] [dict merge $stack_two_on {buf_tail 1.0 latch_qt_ma 2.0 latch_tail_drop 2.0}] \
        vbc_max_v vbc_latch_qt_v vbc_cross_qt_v
} -result {0.450 0.450 0.325}

test stack-5.5 {largest VBC on the buffer's tail over the latch's} -body {
    measure stack [case bench_stack.spice] [dict merge $stack_two_on {buf_tail 1.0 latch_qt_ma 2.0 latch_tail_drop 1.7}] \
        vbc_max_v vbc_latch_qt_v vbc_cross_qt_v
} -result {0.200 0.150 0.025}

# follower currents of 1.5 mA and 1.6 mA with the base at VCC, less 2 mA/V below it:
# the clock's mean is 125 mV below VCC, so the means are 0.25 mA lower
test stack-6.1 {mean pull-down currents} -body {
    stack {latch_slope 2} pulldown_latch_r4a_ma pulldown_latch_r4b_ma pulldown_cross_r4a_ma pulldown_cross_r4b_ma \
        pulldown_ef_r1_ma pulldown_ef_r2_ma
} -result {1.250 1.350 1.250 1.350 1.400 1.300}

test stack-6.2 {pull-down currents while the base is high} -body {
    # the edges' last 10 mV and the follower's load current on them move these by under 5 uA
    set high [stack {latch_slope 2} pulldown_latch_r4a_high_ma pulldown_latch_r4b_high_ma pulldown_ef_r1_high_ma pulldown_ef_r2_high_ma]
    near $high {1.5 1.6 1.4 1.3} 0.005
} -result {1 1 1 1}

test stack-6.3 {a follower without its device fails} -body {
    set text [slurp [case bench_stack.spice]]
    if {[regsub -all -line {^XQ4A .*$} $text {} text] != 1} {
        error "no single XQ4A line in bench_stack.spice"
    }
    set stub [file join $work bench_stack_no_q4a.spice]
    spit $stub $text
    set run [simulate stack $stub $stack_levels]
    list [string match {*@q.xlatch.xq4a.qnpn13g2*} [dict get $run errors]] [printed $run pulldown_latch_r4a_ma] \
        [printed $run pulldown_cross_r4a_ma] [printed $run pulldown_latch_r4a_high_ma]
} -result {1 {} {} {}}

# the divider in stack.sp

test stack-7.1 {hand calculation: the divider's devices have Nx=2, master and slave apart} -body {
    stack {div_m_q1_ma 2.5 div_s_q4b_ma 1.7} emitter_ic_div_m_q1_ma emitter_ic_div_s_q4b_ma emitter_ic_div_s_q1_ma
} -result {1.250 0.850 1.000}

test stack-7.2 {largest VCE on the slave's data pair} -body {
    # qs_n at 2.9 V over the slave's DC at 0.5 V, against 1.9 V in xbuf
    stack {div_s_dc 0.5} vce_max_v vce_div_s_q1_v vce_div_s_q2_v vce_div_m_q1_v
} -result {2.400 2.400 2.250 1.500}

test stack-7.3 {largest VCE on xbuf over the slave's data pair} -body {
    stack {div_s_dc 1.05} vce_max_v vce_div_s_q1_v vce_buf_q1_v
} -result {1.900 1.850 1.900}

# the slave's XQ1 has its base on Q and its collector on QS_N, and xbuf's tail gives 0.2 V
test stack-7.4 {largest VBC on the slave's data pair} -body {
    measure stack [case bench_stack.spice] [dict merge $stack_two_on {buf_tail 1.0 div_s_q1_ma 2.0 div_q_drop 0.05 div_qs_n_drop 0.35}] \
        vbc_max_v vbc_div_s_q1_v
} -result {0.300 0.300}

test stack-7.5 {largest VBC on xbuf's tail over the slave's data pair} -body {
    measure stack [case bench_stack.spice] [dict merge $stack_two_on {buf_tail 1.0 div_s_q1_ma 2.0 div_q_drop 0.05 div_qs_n_drop 0.2}] \
        vbc_max_v vbc_div_s_q1_v
} -result {0.200 0.150}

test stack-7.6 {a divider without the master's XQ4A fails} -body {
    set text [slurp [case bench_stack.spice]]
    if {[regsub -all -line {^XM_XQ4A .*$} $text {} text] != 1} {
        error "no single XM_XQ4A line in bench_stack.spice"
    }
    set stub [file join $work bench_stack_no_div_q4a.spice]
    spit $stub $text
    set run [simulate stack $stub $stack_levels]
    list [string match {*@q.xdiv.xm_xq4a.qnpn13g2*} [dict get $run errors]] [printed $run emitter_ic_div_m_q4a_ma] \
        [printed $run emitter_vce_div_m_q4a_v] [printed $run vbc_div_m_q4a_v]
} -result {1 {} {} {}}

# swing.sp

set swing_levels {
    vdd 3.0 buf_y_drop 0.3 buf_y_n_drop 0.25 bias_vb 1.1
    latch_q_drop 0.4 latch_q_n_drop 0.4 ef_vbe 0.9 ef_y_drop 0.4 ef_y_n_drop 0.4
    div_q_drop 0.4 div_q_n_drop 0.4
}

proc swing {changes {wires {buf_y buf_y_n}}} {
    measure swing [case bench_cells.spice] [dict merge $::swing_levels $changes] {*}[lmap wire $wires {string cat $wire _mv}] min_mv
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

test swing-1.3 {min_mv is latch_q_n when it swings less than latch_q and the buffer} -body {
    swing {latch_q_drop 0.24 latch_q_n_drop 0.23} {latch_q latch_q_n}
} -result {240.000 230.000 230.000}

test swing-1.4 {min_mv is latch_q when it swings less than latch_q_n and the buffer} -body {
    swing {latch_q_drop 0.23 latch_q_n_drop 0.24} {latch_q latch_q_n}
} -result {230.000 240.000 230.000}

test swing-1.5 {min_mv is ef_y_n when it swings less than ef_y and the buffer} -body {
    swing {ef_y_drop 0.22 ef_y_n_drop 0.21} {ef_y ef_y_n}
} -result {220.000 210.000 210.000}

test swing-1.6 {min_mv is ef_y when it swings less than ef_y_n and the buffer} -body {
    swing {ef_y_drop 0.21 ef_y_n_drop 0.22} {ef_y ef_y_n}
} -result {210.000 220.000 210.000}

test swing-1.7 {min_mv is div_q_n when it swings less than div_q and the buffer} -body {
    swing {div_q_drop 0.22 div_q_n_drop 0.21} {div_q div_q_n}
} -result {220.000 210.000 210.000}

test swing-1.8 {min_mv is div_q when it swings less than div_q_n and the buffer} -body {
    swing {div_q_drop 0.21 div_q_n_drop 0.22} {div_q div_q_n}
} -result {210.000 220.000 210.000}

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

# ef.sp

# the stub's RC of 10 ps lags a step of A - A_N from -250 mV to 250 mV
set ef_levels {
    vdd 3.0 buf_y_drop 0.25 buf_y_n_drop 0.25 bias_vb 1.1
    ef_tau 10p ef_offset 0 ef_y_gain 0.5 ef_y_n_gain 0.5
}

proc ef {changes args} {
    measure ef [case bench_ef.spice] [dict merge $::ef_levels $changes] {*}$args
}

test ef-1.1 {hand calculation: 10 ps ln 2 each way, and 0.5 of 500 mV} -body {
    set figures [ef {} delay_rise_ps delay_fall_ps delay_ps swing_mv]
    concat [near [lrange $figures 0 2] {6.9315 6.9315 6.9315} 0.005] [near [lindex $figures 3] 250 0.1]
} -result {1 1 1 1}

test ef-1.2 {delay_ps is the rise when it is slower} -body {
    # crossing at +125 mV: rise 10 ps ln 4, fall 10 ps ln 4/3
    near [ef {ef_offset 0.125} delay_rise_ps delay_fall_ps delay_ps] {13.8629 2.8768 13.8629} 0.005
} -result {1 1 1}

test ef-1.3 {delay_ps is the fall when it is slower} -body {
    near [ef {ef_offset -0.125} delay_rise_ps delay_fall_ps delay_ps] {2.8768 13.8629 13.8629} 0.005
} -result {1 1 1}

test ef-2.1 {swing_mv is y_n when it swings less} -body {
    near [ef {ef_y_n_gain 0.44} y_mv y_n_mv swing_mv] {250 220 220} 0.1
} -result {1 1 1}

test ef-2.2 {swing_mv is y when it swings less} -body {
    near [ef {ef_y_gain 0.44} y_mv y_n_mv swing_mv] {220 250 220} 0.1
} -result {1 1 1}

test ef-2.3 {1 mV under ef_swing on either wire reads under it, 1 mV over reads over it} -body {
    set limit [spec_min ef_swing]
    set verdicts {}
    foreach {changes offset} [list \
            [list ef_y_gain [expr {($limit - 1) / 500.0}]] -1 \
            [list ef_y_n_gain [expr {($limit - 1) / 500.0}]] -1 \
            [list ef_y_gain [expr {($limit + 1) / 500.0}] ef_y_n_gain [expr {($limit + 1) / 500.0}]] 1] {
        set swing [ef $changes swing_mv]
        lappend verdicts [expr {($swing > $limit) == ($offset > 0) && abs($swing - ($limit + $offset)) < 0.5}]
    }
    set verdicts
} -result {1 1 1}

test ef-3.1 {a follower that never drives Y_N fails with no delay and no swing} -body {
    set run [simulate ef [case bench_ef_no_y_n.spice] $ef_levels]
    list [string match {*measure*out_rise*} [dict get $run errors]] [printed $run delay_ps] [printed $run y_n_mv] [printed $run swing_mv]
} -result {1 {} 0 0}

file delete -force $work
cleanupTests
