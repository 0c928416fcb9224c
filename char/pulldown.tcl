#!/usr/bin/env tclsh

namespace eval pulldown {
    # the one point of the stack bench that the hand calculation is made for
    variable process tt
    variable vdd 3.15
    variable temp 85

    # VBE at 85 C: 0.845 V at 1.25 mA per emitter (architecture table), less kT/q ln 2 = 21.4 mV
    # because each follower carries its 1.25 mA in two emitters
    variable vbe 0.8236
    variable tolerance 0.10

    # figure, device and how far its follower's base sits below VCC: the clock and the
    # buffer output average 125 mV below it, and their high level is VCC
    variable figures {
        latch_r4a       {cml_latch_1 XR4A} 0.125
        latch_r4a_high  {cml_latch_1 XR4A} 0
        latch_r4b       {cml_latch_1 XR4B} 0.125
        latch_r4b_high  {cml_latch_1 XR4B} 0
        cross_r4a       {cml_latch_1 XR4A} 0.125
        cross_r4b       {cml_latch_1 XR4B} 0.125
        ef_r1           {cml_ef_1 XR1} 0.125
        ef_r1_high      {cml_ef_1 XR1} 0
        ef_r2           {cml_ef_1 XR2} 0.125
        ef_r2_high      {cml_ef_1 XR2} 0
    }
}

proc pulldown::fail {message} {
    return -code error -errorcode {PULLDOWN} $message
}

# rppd of the schematic's w and l from the kit's rppd model card, typical corner; for w=1.9u l=11.32u:
#   body  260 ohm/sq x 11.32 / (1.9 + 0.006 + 0.006) = 1539.33 ohm (the subcircuit's weff and the model's xw)
#   heads 2 x rzspec / w = 2 x 35e-6 / 1.9e-6 = 36.84 ohm
# at 85 C, 58 K above the model's 27 C:
#   body  1539.33 x (1 + 170e-6 x 58 + 0.4e-6 x 58^2) = 1556.58 ohm
#   heads 36.84 x (1 - 950e-6 x 58) = 34.81 ohm
#   R = 1591.39 ohm, so I = (3.15 - 0.8236) / R = 1.4619 mA with the base high and 1.3833 mA on average
# another corner's card gives its own sheet resistance
proc pulldown::resistance {temp width length {sheet 260.0}} {
    set body [expr {$sheet * $length / ($width + 0.006e-6 + 0.006e-6)}]
    set heads [expr {2 * 35e-6 / $width}]
    set rise [expr {$temp - 27.0}]
    return [expr {$body * (1 + 170e-6 * $rise + 0.4e-6 * $rise * $rise) + $heads * (1 - 950e-6 * $rise)}]
}

proc pulldown::expected_ma {vdd temp below width length} {
    variable vbe
    return [expr {($vdd - $below - $vbe) / [resistance $temp $width $length] * 1e3}]
}

# w and l of a resistor in its cell's schematic, in metres
proc pulldown::size {cell device} {
    set path [file join [file dirname [file dirname [file normalize [info script]]]] cells $cell.spice]
    if {![file readable $path]} {
        fail "can't read the schematic $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set number {([0-9.]+(?:[eE][-+]?[0-9]+)?)}
    set pattern [string map [list DEVICE $device NUMBER $number] {^DEVICE\s.*\srppd\s.*\mw=NUMBER\s+l=NUMBER}]
    if {![regexp -line -nocase $pattern $text -> width length]} {
        fail "no rppd $device with w and l in $path"
    }
    return [list [expr {double($width)}] [expr {double($length)}]]
}

# the point from the log's title line and its pull-down figures
proc pulldown::read_log {path} {
    if {![file readable $path]} {
        fail "can't read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set point {}
    set values [dict create]
    set line_number 0
    foreach line $lines {
        incr line_number
        if {[string match -nocase {Circuit:*} $line]} {
            if {![regexp -nocase "^Circuit: \\* run at (\\w+), ($number) v, ($number) c(,|\$)" $line -> process vdd temp]} {
                fail "$path:$line_number gives no corner, supply and temperature: [string trim $line]"
            }
            set point [list [string tolower $process] [expr {double($vdd)}] [expr {double($temp)}]]
            continue
        }
        if {[string first pulldown_ $line] < 0} {
            continue
        }
        if {![regexp "^\\s*pulldown_(\\w+)_ma\\s*=\\s*($number)\\s*\$" $line -> name value]} {
            fail "$path:$line_number can't be read: [string trim $line]"
        }
        if {[dict exists $values $name]} {
            fail "$path:$line_number gives pulldown_${name}_ma a second time"
        }
        dict set values $name [expr {double($value)}]
    }
    if {$point eq ""} {
        fail "$path has no title line with its corner, supply and temperature"
    }
    return [list $point $values]
}

# one line per figure of the logs at the point; returns how many are off
proc pulldown::check {paths} {
    variable process
    variable vdd
    variable temp
    variable figures
    variable tolerance

    set judged 0
    set off 0
    foreach path $paths {
        lassign [read_log $path] point values
        lassign $point log_process log_vdd log_temp
        if {$log_process ne $process || abs($log_vdd - $vdd) > 1e-6 || abs($log_temp - $temp) > 1e-6} {
            continue
        }
        incr judged
        foreach {name device below} $figures {
            if {![dict exists $values $name]} {
                fail "$path has no pulldown_${name}_ma for [join $device { }]"
            }
            set simulated [dict get $values $name]
            set expected [expected_ma $log_vdd $log_temp $below {*}[size {*}$device]]
            set error [expr {($simulated - $expected) / $expected}]
            set verdict ok
            if {abs($error) > $tolerance} {
                set verdict off
                incr off
            }
            puts [format "%-16s %-17s %7.4f mA, hand calculation %7.4f mA, %+6.1f %%  %-3s  %s" \
                $name [join $device { }] $simulated $expected [expr {$error * 100}] $verdict $path]
        }
    }
    if {$judged == 0} {
        fail "no run at $process, $vdd V, $temp C among [llength $paths] logs"
    }
    return $off
}

proc pulldown::main {arguments} {
    variable tolerance
    if {[llength $arguments] == 0} {
        puts stderr "usage: tclsh char/pulldown.tcl LOG ..."
        return 2
    }
    set off [check $arguments]
    if {$off > 0} {
        puts "$off pull-down currents more than [expr {round($tolerance * 100)}] % from the hand calculation"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {pulldown::main $::argv} status]} {
        puts stderr "pulldown: $status"
        exit 2
    }
    exit $status
}
