namespace eval kit {
    # the buffer of each drive. The first drive's transition and load also time the flip-flop
    variable buffers {1 sg13g2_buf_1 2 sg13g2_buf_2 4 sg13g2_buf_4}
    variable flop sg13g2_dfrbp_1
    variable liberty_name sg13g2_stdcell_typ_1p20V_25C.lib
    variable corner tt

    # the buffer's output runs a 1010 pattern at 1 Gb/s, so it makes 0.5e9 rise and fall pairs a second
    variable pairs_per_second 0.5e9

    variable number_pattern {^[+-]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$}
    variable token_pattern {/\*(?:[^*]|\*+[^*/])*\*+/|"[^"]*"|[(){}:;,]|\\|[^\s(){}:;,"\\]+|\S}
    variable prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0 k 1e3}

    # parser state, for one file at a time
    variable path ""
    variable words {}
    variable offsets {}
    variable newlines {}
    variable next 0
    # the cells passed over, as {name count_of_arguments line}
    variable skipped {}
}

proc kit::fail {message} {
    return -code error -errorcode {KIT} $message
}

# reading

proc kit::line_of {offset} {
    variable newlines
    return [expr {[lsearch -bisect -integer -sorted $newlines [expr {$offset - 1}]] + 2}]
}

proc kit::parse_error {message} {
    variable path
    variable offsets
    variable next
    set offset [lindex $offsets $next]
    if {$offset eq ""} {
        fail "$path: $message at the end of the file"
    }
    fail "$path:[line_of $offset]: $message"
}

proc kit::peek {} {
    variable words
    variable next
    return [lindex $words $next]
}

proc kit::take {} {
    variable words
    variable next
    set word [lindex $words $next]
    incr next
    return $word
}

proc kit::shown {word} {
    if {$word eq ""} {
        return "the end of the file"
    }
    return '$word'
}

proc kit::expect {punctuation context} {
    set word [peek]
    if {$word ne $punctuation} {
        parse_error "expected '$punctuation' $context, found [shown $word]"
    }
    take
}

proc kit::is_name {word} {
    return [expr {$word ne "" && ![string match {[(){}:;,\"\\]*} $word]}]
}

# a word or a string, without its quotes
proc kit::value {context} {
    set word [peek]
    if {[string index $word 0] eq "\""} {
        if {[string length $word] < 2 || [string index $word end] ne "\""} {
            parse_error "unterminated string $context"
        }
        take
        return [string range $word 1 end-1]
    }
    if {![is_name $word]} {
        parse_error "expected a value $context, found [shown $word]"
    }
    return [take]
}

# one attribute or group; a group is a dict of type, args, path, line, attributes (each a
# dict of name, values and line) and groups
proc kit::statement {wanted depth} {
    variable path
    variable offsets
    variable next
    set line [line_of [lindex $offsets $next]]
    set name [peek]
    if {![is_name $name]} {
        parse_error "expected an attribute or a group, found [shown $name]"
    }
    take

    # simple attribute
    if {[peek] eq ":"} {
        take
        set value [value "for $name"]
        expect ";" "after the value of $name"
        return [list attribute [dict create name $name values [list $value] line $line]]
    }

    # complex attribute or group
    expect "(" "or ':' after $name"
    set args {}
    if {[peek] eq ")"} {
        take
    } else {
        while 1 {
            lappend args [value "in the arguments of $name"]
            if {[peek] ne ","} break
            take
        }
        expect ")" "or ',' in the arguments of $name"
    }
    if {[peek] eq ";"} {
        take
        return [list attribute [dict create name $name values $args line $line]]
    }
    if {[peek] ne "\{"} {
        parse_error "expected '\{' or ';' after $name ([join $args {, }]), found [shown [peek]]"
    }
    take

    # cells not asked for are passed over by their braces alone
    if {$depth == 1 && $name eq "cell" && [lindex $args 0] ni $wanted} {
        variable skipped
        lappend skipped [list [lindex $args 0] [llength $args] $line]
        skip_group "$name ([join $args {, }])" $line
        return {skipped {}}
    }

    set attributes {}
    set groups {}
    while {[peek] ne "\}"} {
        if {[peek] eq ""} {
            parse_error "$name ([join $args {, }]) from line $line is not closed"
        }
        lassign [statement $wanted [expr {$depth + 1}]] kind item
        if {$kind eq "attribute"} {
            lappend attributes $item
        } elseif {$kind eq "group"} {
            lappend groups $item
        }
    }
    take
    return [list group [dict create type $name args $args path $path line $line \
        attributes $attributes groups $groups]]
}

proc kit::skip_group {name line} {
    variable words
    variable next
    set depth 1
    set count [llength $words]
    while {$next < $count} {
        set word [lindex $words $next]
        incr next
        if {$word eq "\{"} {
            incr depth
        } elseif {$word eq "\}"} {
            incr depth -1
            if {$depth == 0} {
                return
            }
        }
    }
    parse_error "$name from line $line is not closed"
}

# the library group of a Liberty file, with only the cells asked for
proc kit::read_liberty {file cells} {
    variable path
    variable words
    variable offsets
    variable newlines
    variable next
    variable token_pattern
    variable skipped

    if {![file isfile $file] || ![file readable $file]} {
        fail "can't read the Liberty file $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel

    set path $file
    set skipped {}
    set newlines [lmap pair [regexp -all -indices -inline \n $text] {lindex $pair 0}]
    set words {}
    set offsets {}
    foreach pair [regexp -all -indices -inline $token_pattern $text] {
        lassign $pair first last
        set word [string range $text $first $last]
        # comments and line continuations
        if {$word eq "\\" || [string match {/\**} $word]} {
            continue
        }
        lappend words $word
        lappend offsets $first
    }
    set next 0

    if {[peek] ne "library"} {
        parse_error "expected the library group, found [shown [peek]]"
    }
    lassign [statement $cells 0] kind library
    if {$kind ne "group"} {
        set next 0
        parse_error "the library is not a group"
    }
    if {[peek] ne ""} {
        parse_error "text after the library group"
    }
    set words {}
    set offsets {}
    return $library
}

# the names of a Liberty file's cells, in order
proc kit::cell_names {file} {
    variable skipped
    read_liberty $file {}
    set names {}
    foreach cell $skipped {
        lassign $cell name count line
        if {$count != 1} {
            fail "$file:$line: a cell group with $count names"
        }
        if {$name in $names} {
            fail "$file:$line: $name again"
        }
        lappend names $name
    }
    return $names
}

# the tree

proc kit::at {group {line ""}} {
    if {$line eq ""} {
        set line [dict get $group line]
    }
    return "[dict get $group path]:$line"
}

proc kit::named {group} {
    return "[dict get $group type] ([join [dict get $group args] {, }])"
}

proc kit::children {group type {name ""}} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type && ($name eq "" || [lindex [dict get $child args] 0] eq $name)} {
            lappend found $child
        }
    }
    return $found
}

proc kit::only_child {group type {name ""}} {
    set found [children $group $type $name]
    if {[llength $found] != 1} {
        fail "[at $group]: [named $group] has [llength $found] [string trim "$type $name"] groups, not one"
    }
    return [lindex $found 0]
}

# every attribute of that name, each {values line}
proc kit::attributes {group name} {
    set found {}
    foreach attribute [dict get $group attributes] {
        if {[dict get $attribute name] eq $name} {
            lappend found [list [dict get $attribute values] [dict get $attribute line]]
        }
    }
    return $found
}

proc kit::has {group name} {
    return [expr {[llength [attributes $group $name]] > 0}]
}

# {values line} of an attribute given exactly once
proc kit::attribute {group name} {
    set found [attributes $group $name]
    if {[llength $found] == 0} {
        fail "[at $group]: [named $group] has no $name"
    }
    if {[llength $found] > 1} {
        fail "[at $group]: [named $group] has $name [llength $found] times"
    }
    return [lindex $found 0]
}

proc kit::text {group name} {
    return [lindex [attribute $group $name] 0 0]
}

proc kit::number {group name} {
    lassign [attribute $group $name] values line
    return [to_number [lindex $values 0] "[at $group $line]: $name"]
}

proc kit::to_number {text context} {
    variable number_pattern
    set text [string trim $text]
    if {![regexp $number_pattern $text]} {
        fail "$context: '$text' is not a number"
    }
    return [expr {double($text)}]
}

proc kit::numbers {text context} {
    return [lmap item [split $text ,] {to_number $item $context}]
}

# units

# SI value of a unit such as 1ns, 1pW or the pair (1,pf)
proc kit::unit {library name base} {
    variable prefixes
    lassign [attribute $library $name] values line
    set text [join $values ""]
    if {![regexp {^([0-9.eE+-]*)([a-z]?)([A-Za-z]+)$} $text -> scale prefix symbol]
        || [string tolower $symbol] ne [string tolower $base]
        || ![dict exists $prefixes $prefix]} {
        fail "[at $library $line]: $name ([join $values ,]) is not a unit of $base"
    }
    if {$scale eq ""} {
        set scale 1
    }
    return [expr {[to_number $scale "[at $library $line]: $name"] * [dict get $prefixes $prefix]}]
}

# time, capacitance, voltage, leakage power and internal energy in SI units per library unit;
# the internal energy tables carry no unit of their own, so theirs is capacitive_load_unit
# times voltage_unit squared (1 pF x 1 V x 1 V = 1 pJ in the kit)
proc kit::units {library} {
    set voltage [unit $library voltage_unit V]
    set capacitance [unit $library capacitive_load_unit F]
    return [dict create \
        time [unit $library time_unit s] \
        capacitance $capacitance \
        voltage $voltage \
        leakage [unit $library leakage_power_unit W] \
        energy [expr {$capacitance * $voltage * $voltage}]]
}

# tables

# a table group with its template: variables, indices and rows of values
proc kit::table {library group} {
    set template_name [lindex [dict get $group args] 0]
    set variables {}
    set indices {}
    if {$template_name ne "scalar"} {
        set templates {}
        foreach child [dict get $library groups] {
            if {[string match *_template [dict get $child type]] && [lindex [dict get $child args] 0] eq $template_name} {
                lappend templates $child
            }
        }
        if {[llength $templates] != 1} {
            fail "[at $group]: [named $group] uses the template $template_name, which the library gives\
                [llength $templates] times"
        }
        set template [lindex $templates 0]
        foreach axis {1 2 3} {
            if {![has $template variable_$axis]} {
                break
            }
            if {$axis == 3} {
                fail "[at $group]: [named $group] has three variables"
            }
            lappend variables [text $template variable_$axis]
            set source $group
            if {![has $group index_$axis]} {
                set source $template
            }
            lassign [attribute $source index_$axis] values line
            set index [numbers [join $values ,] "[at $source $line]: index_$axis"]
            foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
                if {!($high > $low)} {
                    fail "[at $source $line]: index_$axis does not rise: [join $values ,]"
                }
            }
            lappend indices $index
        }
    }

    lassign [attribute $group values] rows line
    set context "[at $group $line]: values"
    set table [lmap row $rows {numbers $row $context}]
    switch [llength $indices] {
        0 {set shape {1 1}}
        1 {set shape [list 1 [llength [lindex $indices 0]]]}
        2 {set shape [lmap index $indices {llength $index}]}
    }
    if {[llength $table] != [lindex $shape 0]} {
        fail "$context: [llength $table] rows, [lindex $shape 0] expected"
    }
    foreach row $table {
        if {[llength $row] != [lindex $shape 1]} {
            fail "$context: a row of [llength $row] numbers, [lindex $shape 1] expected"
        }
    }
    return [dict create variables $variables indices $indices values $table where "[at $group]: [named $group]"]
}

# the segment that serves x and the fraction along it; past either end the end segment is
# extended linearly, as OpenSTA's table lookup does
proc kit::segment {index x} {
    set count [llength $index]
    if {$count == 1} {
        return {0 0.0}
    }
    set i [lsearch -bisect -real -sorted $index $x]
    if {$i < 0} {
        set i 0
    } elseif {$i > $count - 2} {
        set i [expr {$count - 2}]
    }
    set low [lindex $index $i]
    set high [lindex $index $i+1]
    return [list $i [expr {($x - $low) / ($high - $low)}]]
}

# a table's value at a point, a dict from variable name to value in library units
proc kit::lookup {table point} {
    set values [dict get $table values]
    set at {}
    foreach variable [dict get $table variables] index [dict get $table indices] {
        if {![dict exists $point $variable]} {
            fail "[dict get $table where] depends on $variable, which is not known here"
        }
        lappend at [segment $index [dict get $point $variable]]
    }
    if {[llength $at] == 0} {
        return [lindex $values 0 0]
    }
    if {[llength $at] == 1} {
        set at [list {0 0.0} [lindex $at 0]]
    }
    lassign [lindex $at 0] i t
    lassign [lindex $at 1] j u
    set i1 [expr {min($i + 1, [llength $values] - 1)}]
    set j1 [expr {min($j + 1, [llength [lindex $values 0]] - 1)}]
    return [expr {(1 - $t) * (1 - $u) * [lindex $values $i $j] + $t * (1 - $u) * [lindex $values $i1 $j]
        + (1 - $t) * $u * [lindex $values $i $j1] + $t * $u * [lindex $values $i1 $j1]}]
}

proc kit::value_of {library group name point} {
    return [lookup [table $library [only_child $group $name]] $point]
}

proc kit::larger {library group names point} {
    return [tcl::mathfunc::max {*}[lmap name $names {value_of $library $group $name $point}]]
}

# cells, pins and arcs

proc kit::cell {library name} {
    set found [children $library cell $name]
    if {[llength $found] == 0} {
        fail "[dict get $library path]: no cell $name"
    }
    if {[llength $found] > 1} {
        fail "[dict get $library path]: cell $name is given [llength $found] times"
    }
    return [lindex $found 0]
}

# the one pin of a cell with that attribute value
proc kit::pin_by {cell attribute value} {
    set found {}
    foreach pin [children $cell pin] {
        if {[has $pin $attribute] && [text $pin $attribute] eq $value} {
            lappend found $pin
        }
    }
    if {[llength $found] != 1} {
        fail "[at $cell]: [named $cell] has [llength $found] pins with $attribute $value, not one"
    }
    return [lindex $found 0]
}

proc kit::pin_name {pin} {
    return [lindex [dict get $pin args] 0]
}

# the timing groups of a pin from a related pin, of one timing type
proc kit::arcs {pin related type} {
    set found {}
    foreach timing [children $pin timing] {
        set kind combinational
        if {[has $timing timing_type]} {
            set kind [text $timing timing_type]
        }
        set from [pin_name $pin]
        if {[has $timing related_pin]} {
            set from [text $timing related_pin]
        }
        if {$kind eq $type && $from eq $related} {
            lappend found $timing
        }
    }
    return $found
}

proc kit::arc {pin related type} {
    set found [arcs $pin $related $type]
    if {[llength $found] != 1} {
        fail "[at $pin]: [named $pin] has [llength $found] $type arcs from $related, not one"
    }
    return [lindex $found 0]
}

# true if a when condition holds at the given pin levels
proc kit::holds {condition levels context} {
    set expression ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $condition] {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $levels $token]} {
                fail "$context: when \"$condition\" names $token, whose level is not known here"
            }
            append expression [dict get $levels $token]
        } elseif {$token in {0 1 ! ( )}} {
            append expression $token
        } elseif {$token in {* &}} {
            append expression " && "
        } elseif {$token in {+ |}} {
            append expression " || "
        } else {
            fail "$context: can't read when \"$condition\""
        }
    }
    if {[catch {expr $expression} result]} {
        fail "$context: can't read when \"$condition\""
    }
    return [expr {$result ? 1 : 0}]
}

proc kit::levels_text {levels} {
    if {[dict size $levels] == 0} {
        return "any level"
    }
    return [join [lmap {name level} $levels {expr {$level ? $name : "!$name"}}] " "]
}

# the internal_power group of a pin for a related pin ("" for the pin's own) at the given
# levels: the one whose when holds, or else the one without a when
proc kit::power_group {pin related levels} {
    set matched {}
    set plain {}
    foreach group [children $pin internal_power] {
        set from ""
        if {[has $group related_pin]} {
            set from [text $group related_pin]
        }
        if {$from ne $related} {
            continue
        }
        if {![has $group when]} {
            lappend plain $group
        } elseif {[holds [text $group when] $levels "[at $group]: [named $group]"]} {
            lappend matched $group
        }
    }
    if {[llength $matched] > 1} {
        fail "[at $pin]: [named $pin] has [llength $matched] internal_power groups that hold at [levels_text $levels]"
    }
    if {[llength $matched] == 1} {
        return [lindex $matched 0]
    }
    if {[llength $plain] != 1} {
        set from [expr {$related eq "" ? "of its own" : "from $related"}]
        fail "[at $pin]: [named $pin] has no internal_power $from at [levels_text $levels]"
    }
    return [lindex $plain 0]
}

# internal energy of one transition, in library units
proc kit::energy {library pin related levels table point} {
    return [value_of $library [power_group $pin $related $levels] $table $point]
}

# figures

# a buffer at one input transition and load, and its delay alone at a second load if one is given
proc kit::buffer_figures {library buffer slew_ps load_ff {load4_ff ""}} {
    variable pairs_per_second
    set units [units $library]
    set time [dict get $units time]
    set slew [expr {$slew_ps * 1e-12 / $time}]
    set load [expr {$load_ff * 1e-15 / [dict get $units capacitance]}]
    set vdd [expr {[number $library nom_voltage] * [dict get $units voltage]}]

    set cell [cell $library $buffer]
    set input [pin_name [pin_by $cell direction input]]
    set pin [pin_by $cell direction output]
    if {[string trim [text $pin function]] ne $input} {
        fail "[at $pin]: [named $pin] is not a buffer of $input"
    }

    set timing [arc $pin $input combinational]
    set point [dict create input_net_transition $slew total_output_net_capacitance $load \
        input_transition_time $slew]
    set delay [larger $library $timing {cell_rise cell_fall} $point]
    set transition [larger $library $timing {rise_transition fall_transition} $point]

    set internal [expr {[energy $library $pin $input {} rise_power $point]
        + [energy $library $pin $input {} fall_power $point]}]
    set energy [expr {$internal * [dict get $units energy] + $load_ff * 1e-15 * $vdd * $vdd}]
    set leakage [expr {[number $cell cell_leakage_power] * [dict get $units leakage]}]

    set figures [list vdd_v $vdd temp_c [number $library nom_temperature] delay_ps [expr {$delay * $time * 1e12}]]
    if {$load4_ff ne ""} {
        dict set point total_output_net_capacitance [expr {$load4_ff * 1e-15 / [dict get $units capacitance]}]
        lappend figures delay4_ps [expr {[larger $library $timing {cell_rise cell_fall} $point] * $time * 1e12}]
    }
    return [concat $figures [list \
        slew_ps [expr {$transition * $time * 1e12}] \
        area_um2 [number $cell area] \
        leakage_mw [expr {$leakage * 1e3}] \
        energy_fj [expr {$energy * 1e15}] \
        power_mw_1ghz [expr {($energy * $pairs_per_second + $leakage) * 1e3}]]]
}

# the pin of an ff attribute that names one pin ("CLK", "!RESET_B"), and 1 if it is inverted
proc kit::control {cell ff name} {
    set text [string trim [text $ff $name]]
    if {![regexp {^(!?)\s*([A-Za-z_][A-Za-z0-9_]*)$} $text -> inverted pin]} {
        fail "[at $ff]: $name \"$text\" of [named $ff] is not a single pin"
    }
    only_child $cell pin $pin
    return [list $pin [expr {$inverted eq "!"}]]
}

# the flip-flop wired as a toggle: Q_N drives its own D and the stated load, Q the stated load
proc kit::flop_figures {library slew_ps load_ff} {
    variable flop
    set units [units $library]
    set time [dict get $units time]
    set slew [expr {$slew_ps * 1e-12 / $time}]
    set load [expr {$load_ff * 1e-15 / [dict get $units capacitance]}]
    set vdd [expr {[number $library nom_voltage] * [dict get $units voltage]}]
    set path [dict get $library path]

    # pins, from the ff group; a clear or preset is held off
    set cell [cell $library $flop]
    set ff [only_child $cell ff]
    lassign [dict get $ff args] state inverse
    if {$inverse eq ""} {
        fail "[at $ff]: [named $ff] names no inverted state"
    }
    lassign [control $cell $ff clocked_on] clock inverted
    if {$inverted} {
        fail "[at $ff]: [named $ff] is clocked on a falling edge"
    }
    lassign [control $cell $ff next_state] data inverted
    if {$inverted} {
        fail "[at $ff]: [named $ff] stores an inverted D"
    }
    set held {}
    foreach name {clear preset} {
        if {[has $ff $name]} {
            lassign [control $cell $ff $name] pin inverted
            dict set held $pin $inverted
        }
    }
    set q_pin [pin_by $cell function $state]
    set q_n_pin [pin_by $cell function $inverse]
    set q [pin_name $q_pin]
    set q_n [pin_name $q_n_pin]
    set clock_pin [only_child $cell pin $clock]
    set data_pin [only_child $cell pin $data]

    set q_load $load
    set q_n_load [expr {$load + [number $data_pin capacitance]}]

    # clock to Q_N, and setup and hold of D at Q_N's slew
    set timing [arc $q_n_pin $clock rising_edge]
    set point [dict create input_net_transition $slew total_output_net_capacitance $q_n_load]
    set delay [larger $library $timing {cell_rise cell_fall} $point]
    set q_n_slew [larger $library $timing {rise_transition fall_transition} $point]
    set point [dict create constrained_pin_transition $q_n_slew related_pin_transition $slew]
    set setup [larger $library [arc $data_pin $clock setup_rising] {rise_constraint fall_constraint} $point]
    set hold [larger $library [arc $data_pin $clock hold_rising] {rise_constraint fall_constraint} $point]
    if {$delay < $hold} {
        fail "$path: $flop as a toggle races: clock to $q_n [format %.2f [expr {$delay * $time * 1e12}]] ps\
            is shorter than the hold time of $data, [format %.2f [expr {$hold * $time * 1e12}]] ps"
    }

    # each half period covers the clock's minimum pulse width, where the library gives one
    set period [expr {$delay + $setup}]
    set widths [arcs $clock_pin $clock min_pulse_width]
    if {[llength $widths] > 1} {
        fail "[at $clock_pin]: [named $clock_pin] has [llength $widths] min_pulse_width arcs"
    }
    foreach width $widths {
        set names {}
        foreach name {rise_constraint fall_constraint} {
            if {[llength [children $width $name]] > 0} {
                lappend names $name
            }
        }
        if {[llength $names] == 0} {
            fail "[at $width]: [named $width] has no constraint table"
        }
        set point [dict create constrained_pin_transition $slew related_pin_transition $slew]
        set period [expr {max($period, 2 * [larger $library $width $names $point])}]
    }
    if {!($period > 0)} {
        fail "$path: $flop as a toggle has a period of [format %.2f [expr {$period * $time * 1e12}]] ps"
    }
    set period_s [expr {$period * $time}]

    # one clock cycle: the clock rises and falls, and Q, Q_N and D make one transition each,
    # from one of the two states to the other
    set q_low [dict merge $held [dict create $data 1 $q 0 $q_n 1]]
    set q_high [dict merge $held [dict create $data 0 $q 1 $q_n 0]]
    set point [dict create input_transition_time $slew]
    set clock_energy 0.0
    foreach levels [list $q_low $q_high] {
        foreach table {rise_power fall_power} {
            set clock_energy [expr {$clock_energy + [energy $library $clock_pin "" $levels $table $point] / 2.0}]
        }
    }
    set output_energy 0.0
    foreach pin [list $q_pin $q_n_pin] output_load [list $q_load $q_n_load] \
        before_rise [list $q_low $q_high] before_fall [list $q_high $q_low] {
        set point [dict create input_transition_time $slew total_output_net_capacitance $output_load]
        set output_energy [expr {$output_energy + ([energy $library $pin $clock $before_rise rise_power $point]
            + [energy $library $pin $clock $before_fall fall_power $point]) / 2.0}]
    }

    # D follows Q_N one delay after the rising clock edge, in the clock's high or low half
    set clock_level [expr {fmod($delay, $period) < $period / 2.0}]
    set point [dict create input_transition_time $q_n_slew]
    set data_energy 0.0
    foreach table {rise_power fall_power} levels [list $q_low $q_high] {
        dict set levels $clock $clock_level
        dict unset levels $data
        set data_energy [expr {$data_energy + [energy $library $data_pin "" $levels $table $point] / 2.0}]
    }

    set load_energy [expr {($q_load + $q_n_load) * [dict get $units capacitance] * $vdd * $vdd / 2.0}]
    set cycle_energy [expr {($clock_energy + $output_energy + $data_energy) * [dict get $units energy] + $load_energy}]
    set leakage [expr {[number $cell cell_leakage_power] * [dict get $units leakage]}]

    return [list \
        vdd_v $vdd \
        temp_c [number $library nom_temperature] \
        toggle_ghz [expr {1e-9 / $period_s}] \
        delay_ps [expr {$delay * $time * 1e12}] \
        setup_ps [expr {$setup * $time * 1e12}] \
        area_um2 [number $cell area] \
        leakage_mw [expr {$leakage * 1e3}] \
        power_mw [expr {($cycle_energy / $period_s + $leakage) * 1e3}]]
}

# rows of the buffers asked for, each drive's {slew load load4}, then of the flip-flop at the
# first drive's slew and load
proc kit::csv {library drives} {
    variable buffers
    variable flop
    variable corner
    set lines [list cell,corner,figure,value]
    set rows {}
    dict for {drive conditions} $drives {
        set name [dict get $buffers $drive]
        lappend rows $name [buffer_figures $library $name {*}$conditions]
    }
    lassign [dict get $drives 1] slew_ps load_ff
    lappend rows $flop [flop_figures $library $slew_ps $load_ff]
    foreach {name figures} $rows {
        foreach {figure value} $figures {
            lappend lines [join [list $name $corner $figure [format %.6g $value]] ,]
        }
    }
    return [join $lines \n]\n
}

proc kit::main {arguments} {
    variable number_pattern
    variable buffers
    variable flop
    variable liberty_name
    set usage "usage: tclsh char/kit.tcl OUT.csv --slew-ps S --load-ff C ?--load4-ff C?\
        ?--slew-ps-N S --load-ff-N C ?--load4-ff-N C?? ?--liberty FILE?, N being 2 or 4"
    if {[llength $arguments] % 2 != 1 || [string match -* [lindex $arguments 0]]} {
        fail $usage
    }

    # options of the first drive have no suffix
    set known {--liberty}
    dict for {drive name} $buffers {
        set suffix [expr {$drive == 1 ? "" : "-$drive"}]
        lappend known --slew-ps$suffix --load-ff$suffix --load4-ff$suffix
    }
    set options [dict create]
    foreach {name value} [lrange $arguments 1 end] {
        if {$name ni $known || [dict exists $options $name]} {
            fail $usage
        }
        dict set options $name $value
    }

    set drives [dict create]
    dict for {drive name} $buffers {
        set suffix [expr {$drive == 1 ? "" : "-$drive"}]
        set given [lmap option [list --slew-ps$suffix --load-ff$suffix --load4-ff$suffix] {
            expr {[dict exists $options $option] ? $option : [continue]}
        }]
        if {[llength $given] == 0 && $drive != 1} {
            continue
        }
        if {"--slew-ps$suffix" ni $given || "--load-ff$suffix" ni $given} {
            fail $usage
        }
        foreach option $given {
            set value [dict get $options $option]
            if {![regexp $number_pattern $value] || !($value > 0)} {
                fail "$option '$value' is not a positive number"
            }
        }
        dict set drives $drive [lmap option $given {dict get $options $option}]
    }
    if {[dict exists $options --liberty]} {
        set file [dict get $options --liberty]
    } elseif {[info exists ::env(PDK_ROOT)]} {
        set file [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib $liberty_name]
    } else {
        fail "PDK_ROOT is not set and no --liberty is given"
    }
    set wanted [concat [lmap drive [dict keys $drives] {dict get $buffers $drive}] [list $flop]]
    return [csv [read_liberty $file $wanted] $drives]
}

# tclsh char/kit.tcl OUT.csv --slew-ps S --load-ff C ?--load4-ff C? ?--slew-ps-2 S --load-ff-2 C
# ?--load4-ff-2 C?? ?--slew-ps-4 ...? ?--liberty FILE?
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set out [lindex $::argv 0]
    set temporary $out.part
    if {[catch {
        set text [kit::main $::argv]
        file mkdir [file dirname $out]
        set channel [open $temporary w]
        fconfigure $channel -translation lf
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $out
    } message]} {
        puts stderr "kit: $message"
        catch {close $channel}
        if {$out ne "" && ![string match -* $out]} {
            file delete -force $temporary $out
        }
        exit 1
    }
}
