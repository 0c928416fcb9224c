set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root synth netlist.tcl]
source [file join $root char divider.tcl]

namespace eval landings {
    # the worst case for which the DC wires are sized
    variable vdd 3.15
    variable temp 85

    # input pairs: true input, complement, half period in holds and the true input's level at
    # the start
    variable stimuli {
        cml_bias_1 {}
        cml_buf_1 {{A A_N 1 low}}
        cml_buf_2 {{A A_N 1 low}}
        cml_buf_4 {{A A_N 1 low}}
        cml_ef_1 {{A A_N 1 low}}
        cml_latch_1 {{CK CK_N 1 high} {D D_N 2 low}}
        cml_div2_1 {{CK CK_N 1 low}}
    }
    # holds simulated
    variable holds {cml_bias_1 1 cml_buf_1 4 cml_buf_2 4 cml_buf_4 4 cml_ef_1 4 cml_latch_1 8 cml_div2_1 12}

    # a hold settles the circuit but is a fifth of the npn13G2's thermal time constant (about
    # 5 ns), so self-heating is left part way; a run with 25 ns holds gave figures within
    # 0.002 mA of these
    variable hold_ps 1000.0
    variable edge_ps 20.0
    variable print_ps 10.0

    # ngspice stops with a time step too small where the end of a run falls on its own grid of
    # steps, which start from round times, so the run ends off that grid
    variable end_ps 4.95
    # the divider's step limit; with 5 ps to 20 ps some runs stop at an edge with a time step
    # too small, in the bias cell or a clock follower
    variable max_step_ps 2.0

    # each sample is taken print_ps before the next edge, and compared with one taken a fifth of
    # the hold earlier; a current that still moves by more than settle_ma is not settled
    variable settle_share 0.2
    variable settle_ma 0.001

    # current against the rail's direction that is still read as none (mA)
    variable reverse_ma 1e-4

    variable bias_cell cml_bias_1
    variable rails {VCC VEE}
    variable terminals {npn13G2 {C B E} rppd {1 2} rsil {1 2}}
    variable columns {cell rail x1_um x2_um terminal current_ma corner}
    variable state_columns {cell rail x1_um x2_um terminal state current_ma}
}

# landing lines of a synthesiser report, in order
proc landings::read_report {path} {
    variable rails
    if {![file readable $path]} {
        error "cannot read the report $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set number {[0-9]+(?:\.[0-9]+)?}
    set pattern "^landing\\s+(\\S+)\\s+($number)\\s+($number)\\s+(\\S+)\\.(\\w+)\$"
    set list {}
    set seen {}
    set count 0
    foreach line $lines {
        incr count
        set line [string trim $line]
        if {[lindex [regexp -inline {^\S+} $line] 0] ne "landing"} continue
        set at "[file tail $path] line $count"
        if {![regexp $pattern $line -> rail x1 x2 device terminal] || $rail ni $rails || !($x1 < $x2)} {
            error "$at: cannot read '$line'"
        }
        if {"$device.$terminal" in $seen} {
            error "$at: $device.$terminal lands twice"
        }
        lappend seen $device.$terminal
        lappend list [dict create rail $rail x1 $x1 x2 $x2 device $device terminal $terminal at $at]
    }
    if {[llength $list] == 0} {
        error "[file tail $path] has no landing lines"
    }
    return $list
}

# each landing with the index of its terminal among its device's nodes; every terminal of a
# device on a rail must land
proc landings::resolve {landings netlist} {
    variable terminals
    variable rails
    set devices [dict get $netlist devices]
    set result {}
    foreach landing $landings {
        set device [dict get $landing device]
        set terminal [dict get $landing terminal]
        set at [dict get $landing at]
        if {![dict exists $devices $device]} {
            error "$at: [dict get $netlist cell] has no device $device"
        }
        set model [dict get $devices $device model]
        set index [lsearch -exact [dict get $terminals $model] $terminal]
        if {$index < 0} {
            error "$at: $device ($model) has no terminal $terminal"
        }
        set net [lindex [dict get $devices $device nodes] $index]
        if {$net ne [dict get $landing rail]} {
            error "$at: $device.$terminal is on $net, not on [dict get $landing rail]"
        }
        dict set landing node $index
        lappend result $landing
    }

    set landed [lmap landing $result {format %s.%s [dict get $landing device] [dict get $landing terminal]}]
    dict for {name device} $devices {
        foreach terminal [dict get $terminals [dict get $device model]] net [dict get $device nodes] {
            if {$terminal ne "" && $net in $rails && "$name.$terminal" ni $landed} {
                error "$name.$terminal is on $net but has no landing"
            }
        }
    }
    return $result
}

# the corners of a limits file, with the model sections and figures read as words and numbers
proc landings::corners {path} {
    set corners [divider::corners $path]
    dict for {name corner} $corners {
        foreach key {process hbt res cap} {
            if {[dict exists $corner $key] && ![regexp {^\w+$} [dict get $corner $key]]} {
                error "$path: corner $name has $key = [dict get $corner $key]"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "$path: corner $name has $key = [dict get $corner $key]"
            }
        }
    }
    return $corners
}

# a configuration and the files that it includes, whose paths are from the project's root
proc landings::sources {path} {
    set root [file dirname [file dirname [file normalize $path]]]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set paths [list $path]
    foreach line [split $text \n] {
        set line [string trim [regsub {(?:^|\s)#.*$} $line ""]]
        if {[string match {\[*} $line]} break
        if {![regexp {^include\s*=\s*(.+)$} $line -> value]} continue
        set quoted {"([^"]+)"}
        set list "^\\\[\\s*${quoted}(?:\\s*,\\s*${quoted})*\\s*\\\]\$"
        if {[regexp "^${quoted}\$" $value -> single]} {
            set names [list $single]
        } elseif {[regexp $list $value]} {
            set names [lmap {whole name} [regexp -all -inline $quoted $value] {set name}]
        } else {
            error "$path: cannot read the line $line"
        }
        foreach name $names {
            lappend paths [file join $root $name]
        }
    }
    return $paths
}

# one [[cell]] table of the configuration or a file that it includes, its values as written
proc landings::cell_table {path cell} {
    set tables {}
    foreach source [sources $path] {
        lappend tables {*}[divider::tables $source {[[cell]]} 1]
    }
    set found {}
    foreach table $tables {
        if {[dict exists $table name] && [dict get $table name] eq "\"$cell\""} {
            lappend found $table
        }
    }
    if {[llength $found] != 1} {
        error "$path has [llength $found] \[\[cell\]\] tables for $cell"
    }
    return [lindex $found 0]
}

# an inline table of strings, {A = "x", B = "y"}, or with pairs set of two-string lists,
# {A = ["x", "y"]}
proc landings::inline {text {pairs 0}} {
    set string {"([-+*/(). \w]*)"}
    set value [expr {$pairs ? "\\\[\\s*$string\\s*,\\s*$string\\s*\\\]" : $string}]
    set item "(\\w+)\\s*=\\s*$value"
    set body [string trim $text]
    if {![regexp "^\\{\\s*(?:$item\\s*(?:,\\s*$item\\s*)*)?\\}\$" $body]} {
        error "cannot read the table $text"
    }
    set result {}
    set matches [regexp -all -inline $item $body]
    if {$pairs} {
        foreach {whole key low high} $matches {
            dict set result $key [list $low $high]
        }
    } else {
        foreach {whole key value} $matches {
            dict set result $key $value
        }
    }
    return $result
}

# input sources, start state and sample times of one cell, from its levels and start in the
# configuration
proc landings::stimulus {config cell ports} {
    variable stimuli
    variable holds
    variable hold_ps
    variable edge_ps
    variable print_ps
    variable end_ps
    variable settle_share
    if {![dict exists $stimuli $cell]} {
        error "no stimulus for $cell"
    }
    set table [cell_table $config $cell]
    set levels [expr {[dict exists $table levels] ? [inline [dict get $table levels] 1] : {}}]
    set start [expr {[dict exists $table start] ? [inline [dict get $table start]] : {}}]

    set sources {}
    foreach pair [dict get $stimuli $cell] {
        lassign $pair input complement multiple first
        set length [expr {$multiple * $hold_ps}]
        set timing [format "%.4fp %.4fp %.4fp %.4fp %.4fp" $length $edge_ps $edge_ps [expr {$length - $edge_ps}] [expr {2 * $length}]]
        foreach name [list $input $complement] starts [list $first [expr {$first eq "low" ? "high" : "low"}]] {
            if {$name ni $ports} {
                error "$cell has no input $name"
            }
            if {![dict exists $levels $name]} {
                error "$config gives no levels for $name of $cell"
            }
            lassign [dict get $levels $name] low high
            set from [expr {$starts eq "low" ? $low : $high}]
            set to [expr {$starts eq "low" ? $high : $low}]
            lappend sources [list $name "pulse({$from} {$to} $timing)"]
        }
    }

    set count [dict get $holds $cell]
    set times {}
    set checks {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend times [expr {$index * $hold_ps - $print_ps}]
        lappend checks [expr {$index * $hold_ps - $print_ps - $settle_share * $hold_ps}]
    }
    return [dict create sources $sources start $start stop_ps [expr {$count * $hold_ps - $end_ps}] \
        times $times checks $checks]
}

# whether the deck holds a bias cell: for every cell but the bias cell itself that has a
# device on VB
proc landings::biased {cell netlist} {
    variable bias_cell
    if {$cell eq $bias_cell} {
        return 0
    }
    dict for {name device} [dict get $netlist devices] {
        if {"VB" in [dict get $device nodes]} {
            return 1
        }
    }
    return 0
}

proc landings::node {net} {
    switch -- $net {
        VCC { return vcc }
        VEE { return 0 }
    }
    return [string tolower [string map {/ _} $net]]
}

# the cell's devices flat, each landing terminal joined to its rail through its own 0 V source
proc landings::deck {cell netlist landings stimulus header bias wave} {
    variable max_step_ps
    variable print_ps
    variable bias_cell

    set nets {}
    dict for {name device} [dict get $netlist devices] {
        foreach net [dict get $device nodes] {
            if {$net ni $nets} { lappend nets $net }
        }
    }
    set nodes [lmap net $nets {node $net}]
    if {[llength [lsort -unique $nodes]] != [llength $nodes]} {
        error "$cell: two nets map to one ngspice node"
    }
    foreach node $nodes {
        if {[regexp {^landing[0-9]+$} $node] || $node eq "bias"} {
            error "$cell: the net $node has the name of a node of the deck"
        }
    }
    set instances [lmap name [dict keys [dict get $netlist devices]] {string tolower [string map {/ _} $name]}]
    if {[llength [lsort -unique [concat $instances xbias]]] != [llength $instances] + 1} {
        error "$cell: two devices map to one ngspice instance"
    }

    set lines [list "* landing currents of $cell" [string trimright $header] "vcc vcc 0 {vdd}"]
    set biased [biased $cell $netlist]
    if {$biased} {
        lappend lines ".include $bias" "xbias bias vcc 0 $bias_cell" "vbias bias vb 0"
    }
    foreach source [dict get $stimulus sources] {
        lassign $source name value
        lappend lines "vin_[node $name] [node $name] 0 $value"
    }

    # the + node on the VCC side, so that current drawn from VCC and current sunk into VEE both
    # read positive
    set taps {}
    set probes {}
    foreach landing $landings {
        set tap "landing[llength $probes]"
        dict set taps [dict get $landing device] [dict get $landing node] $tap
        if {[dict get $landing rail] eq "VCC"} {
            lappend lines "v$tap vcc $tap 0"
        } else {
            lappend lines "v$tap $tap 0 0"
        }
        lappend probes "i(v$tap)"
    }

    dict for {name device} [dict get $netlist devices] {
        set pins {}
        set index 0
        foreach net [dict get $device nodes] {
            lappend pins [expr {[dict exists $taps $name $index] ? [dict get $taps $name $index] : [node $net]}]
            incr index
        }
        set instance [lindex $instances [lsearch -exact [dict keys [dict get $netlist devices]] $name]]
        if {[dict get $device model] eq "npn13G2"} {
            lappend lines "$instance [join $pins] npn13G2 Nx=[dict get $device nx]"
        } else {
            lappend lines "$instance [join $pins] [dict get $device model] w=[dict get $device w]u l=[dict get $device l]u b=0"
        }
    }

    set start [dict get $stimulus start]
    if {[dict size $start]} {
        set values {}
        dict for {net value} $start {
            if {$net ni $nets} {
                error "$cell has no net $net to start from"
            }
            lappend values "v([node $net])={$value}"
        }
        lappend lines ".ic [join $values]"
    }

    set saved $probes
    if {$biased} {
        lappend saved "i(vbias)" "v(vb)"
    }
    lappend lines ".option method=gear" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save [join $saved]" \
        [format "tran %.4fp %.4fp 0 %.4fp" $print_ps [dict get $stimulus stop_ps] $max_step_ps] \
        "wrdata $wave [join $saved]" ".endc" ".end"
    return [join $lines \n]\n
}

# every column after time, interpolated at each of times (ps, in order)
proc landings::sample {rows times} {
    set result {}
    set index 1
    set last [expr {[llength $rows] - 1}]
    foreach time $times {
        if {$time < [lindex $rows 0 0] || $time > [lindex $rows end 0]} {
            error "no sample at [format %.4g $time] ps, the waveform runs from [lindex $rows 0 0] ps to [lindex $rows end 0] ps"
        }
        while {$index < $last && [lindex $rows $index 0] < $time} { incr index }
        set before [lindex $rows [expr {$index - 1}]]
        set after [lindex $rows $index]
        set span [expr {[lindex $after 0] - [lindex $before 0]}]
        set share [expr {$span > 0 ? ($time - [lindex $before 0]) / $span : 1.0}]
        lappend result [lmap a [lrange $before 1 end] b [lrange $after 1 end] {expr {$a + $share * ($b - $a)}}]
    }
    return $result
}

# count columns of the samples from first on, each as a list over the samples, scaled
proc landings::series {samples first count scale} {
    set result {}
    for {set index $first} {$index < $first + $count} {incr index} {
        lappend result [lmap values $samples {expr {[lindex $values $index] * $scale}}]
    }
    return $result
}

# each landing's samples at the end of every hold against those a fifth of a hold earlier
proc landings::settled {names currents earlier} {
    variable settle_ma
    foreach name $names late $currents early $earlier {
        set hold 0
        foreach a $late b $early {
            incr hold
            if {abs($a - $b) > $settle_ma} {
                error [format "%s moves from %.4f mA to %.4f mA late in hold %d, so it has not settled" $name $b $a $hold]
            }
        }
    }
}

# one ngspice run of one cell at one corner: the landings, the current of each landing (mA) at
# the end of every hold, and where the cell is biased the voltage of VB (V) and the current
# into it (mA)
proc landings::run {root build cell corner} {
    variable vdd
    variable temp
    variable bias_cell

    set netlist::library [list [file join $root cells]]
    set netlist [netlist::read [file join $root cells $cell.spice] $cell]
    set landings [resolve [read_report [file join $build synth $cell.txt]] $netlist]
    set stimulus [stimulus [file join $root signoff escml.toml] $cell [dict get $netlist ports]]
    dict set corner vdd $vdd
    dict set corner temp $temp

    set folder [file join $build landings ${cell}_[dict get $corner name]]
    file mkdir $folder
    if {![info exists ::env(SPICE_USERINIT_DIR)]} {
        divider::spiceinit $folder
    }
    set wave [file join $folder wave.txt]
    file delete -force $wave
    set text [deck $cell $netlist $landings $stimulus [divider::header $corner] \
        [file join $root cells $bias_cell.spice] wave.txt]
    set handle [open [file join $folder run.sp] w]
    puts -nonewline $handle $text
    close $handle

    set failed [catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"} message]
    set output ""
    set log [file join $folder run.log]
    if {[file readable $log]} {
        set handle [open $log]
        set output [read $handle]
        close $handle
    }
    if {[regexp {Timestep too small[^\n]*} $output line] || [regexp -nocase -line {^.*error.*$} $output line]} {
        error "ngspice failed on $cell at [dict get $corner name] in $folder: [string trim $line]"
    }
    if {$failed} {
        error "ngspice failed on $cell at [dict get $corner name] in $folder: $message"
    }

    set count [llength $landings]
    set biased [biased $cell $netlist]
    set rows [divider::read_wave $wave [expr {$count + 2 * $biased + 1}]]
    set samples [sample $rows [dict get $stimulus times]]
    set currents [series $samples 0 $count 1000.0]
    set earlier [series [sample $rows [dict get $stimulus checks]] 0 $count 1000.0]
    set names [lmap landing $landings {format "%s %s.%s at %s" $cell [dict get $landing device] [dict get $landing terminal] [dict get $corner name]}]
    settled $names $currents $earlier

    set result [dict create landings $landings currents $currents times [dict get $stimulus times]]
    if {$biased} {
        dict set result bias_ma [lindex [series $samples $count 1 1000.0] 0]
        dict set result vb [lindex [series $samples [expr {$count + 1}] 1 1.0] 0]
    }
    return $result
}

# the largest sample of one landing over the corners, figures being {corner samples ...} in
# corner order; a tie keeps the earlier corner. The rating is for current in one direction, so
# a landing whose current runs against its rail fails
proc landings::largest {name figures} {
    variable reverse_ma
    set best ""
    foreach {corner samples} $figures {
        if {[llength $samples] == 0} {
            error "$name has no samples at $corner"
        }
        foreach value $samples {
            if {$value < -$reverse_ma} {
                error [format "%s carries %.4g mA against its rail at %s" $name $value $corner]
            }
            if {$best eq "" || $value > [lindex $best 0]} {
                set best [list $value $corner]
            }
        }
    }
    if {$best eq ""} {
        error "$name has no corner"
    }
    return [list [expr {max(0.0, [lindex $best 0])}] [lindex $best 1]]
}

# two CSVs of some cells over the corners of a limits file: every landing's current in every
# sampled state (corner/sample), which the block's rail check sums state by state, and the
# largest of each landing
proc landings::table {root build cells limits} {
    variable columns
    variable state_columns
    set corners [corners $limits]
    set lines [list [join $columns ,]]
    set states [list [join $state_columns ,]]
    foreach cell $cells {
        set figures {}
        set landings {}
        dict for {name corner} $corners {
            set result [run $root $build $cell $corner]
            set landings [dict get $result landings]
            set index 0
            foreach samples [dict get $result currents] {
                dict lappend figures $index $name $samples
                incr index
            }
        }
        set index 0
        foreach landing $landings {
            set terminal [dict get $landing device].[dict get $landing terminal]
            set place [list $cell [dict get $landing rail] [dict get $landing x1] [dict get $landing x2] $terminal]
            lassign [largest "$cell $terminal" [dict get $figures $index]] current worst
            lappend lines [join [concat $place [list [format %.4f $current] $worst]] ,]
            foreach {corner samples} [dict get $figures $index] {
                set sample 0
                foreach value $samples {
                    incr sample
                    lappend states [join [concat $place [list $corner/$sample [format %.4f [expr {max(0.0, $value)}]]]] ,]
                }
            }
            incr index
        }
    }
    return [list [join $states \n]\n [join $lines \n]\n]
}

# tclsh char/landings.tcl STATES.csv LARGEST.csv CELL ...; ESCML_BUILD=DIR reads the reports from
# DIR/synth and runs in DIR/landings instead of build/
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh char/landings.tcl STATES.csv LARGEST.csv CELL ..."
        exit 2
    }
    set build [file join $root build]
    if {[info exists env(ESCML_BUILD)] && $env(ESCML_BUILD) ne ""} {
        set build [file normalize $env(ESCML_BUILD)]
    }
    set cells [lrange $argv 2 end]
    if {[catch {landings::table $root $build $cells [file join $root signoff escml.limits.toml]} texts]} {
        puts stderr "landings: $texts"
        exit 1
    }
    foreach out [lrange $argv 0 1] text $texts {
        set handle [open $out w]
        puts -nonewline $handle $text
        close $handle
    }
    puts "landings: [expr {[llength [split [string trim [lindex $texts 1]] \n]] - 1}] landings of [llength $cells] cells in [lindex $argv 1], each state in [lindex $argv 0]"
}
