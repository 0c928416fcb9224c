#!/usr/bin/env tclsh

namespace eval emitter_current {}

proc emitter_current::fail {message} {
    return -code error -errorcode {EMITTER_CURRENT} $message
}

proc emitter_current::pcell_path {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set, so the npn13G2 PCell can't be read"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout python sg13g2_pycell_lib ihp npn13G2_code.py]
}

proc emitter_current::si_value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {![regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnumk]?)$} $text -> number suffix]} {
        fail "'$text' is not a value"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

# rating from the PCell's parameter declaration
proc emitter_current::read_rating {path} {
    if {![file readable $path]} {
        fail "can't read the npn13G2 PCell $path"
    }
    set channel [open $path r]
    set code [read $channel]
    close $channel

    if {![regexp {specs\(\s*['"]Icmax['"]\s*,\s*['"]([^'"]+)['"]\s*,\s*['"]([^'"]+)['"]} $code -> value about]} {
        fail "no Icmax parameter in $path"
    }
    if {![regexp {Uce=([0-9.]+)V\s*\(([0-9.]+)%@([0-9.]+)V\)} $about -> full_vce low_percent low_vce]} {
        fail "the Icmax description '$about' in $path gives no VCE points"
    }
    if {$low_vce >= $full_vce} {
        fail "the Icmax description '$about' in $path has its low point above its full one"
    }
    return [dict create icmax_ma [expr {[si_value $value] * 1e3}] \
        full_vce [expr {double($full_vce)}] low_vce [expr {double($low_vce)}] low_share [expr {$low_percent / 100.0}]]
}

proc emitter_current::rating_ma {rating vce} {
    dict with rating {
        if {$vce <= $low_vce} {
            set share $low_share
        } elseif {$vce >= $full_vce} {
            set share 1.0
        } else {
            set share [expr {$low_share + (1.0 - $low_share) * ($vce - $low_vce) / ($full_vce - $low_vce)}]
        }
    }
    return [expr {[dict get $rating icmax_ma] * $share}]
}

# figures of one log, as {device {ic_ma vce_v} ...} in the order first printed
proc emitter_current::read_log {path} {
    if {![file readable $path]} {
        fail "can't read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set currents [dict create]
    set voltages [dict create]
    set order {}
    set line_number 0
    foreach line $lines {
        incr line_number
        # the log's own listing of node voltages holds nets that signoff extract named emitter_
        if {![regexp {^\s*emitter_} $line]} {
            continue
        }
        if {![regexp "^\\s*emitter_(ic|vce)_(\\w+)_(ma|v)\\s*=\\s*($number)\\s*\$" $line -> quantity device unit value]
                || ($quantity eq "ic") != ($unit eq "ma")} {
            fail "$path:$line_number can't be read: [string trim $line]"
        }
        if {$device ni $order} {
            lappend order $device
        }
        if {$quantity eq "ic"} {
            dict lappend currents $device [expr {double($value)}]
        } else {
            dict lappend voltages $device [expr {double($value)}]
        }
    }

    if {[llength $order] == 0} {
        fail "$path has no emitter_ic or emitter_vce figures"
    }
    set figures {}
    foreach device $order {
        set ic [expr {[dict exists $currents $device] ? [dict get $currents $device] : {}}]
        set vce [expr {[dict exists $voltages $device] ? [dict get $voltages $device] : {}}]
        if {[llength $ic] != [llength $vce]} {
            fail "$path gives $device [llength $ic] currents and [llength $vce] voltages"
        }
        foreach one_ic $ic one_vce $vce {
            lappend figures $device [list $one_ic $one_vce]
        }
    }
    return $figures
}

# the per-emitter current that the synthesiser sizes wires for
proc emitter_current::read_template {path} {
    if {![file readable $path]} {
        fail "can't read the template $path"
    }
    set channel [open $path r]
    set code [read $channel]
    close $channel
    if {![regexp {variable\s+emitter_ma\s+([0-9]*\.?[0-9]+)\s} $code -> value]} {
        fail "no emitter_ma in the template $path"
    }
    return [expr {double($value)}]
}

# one line per device; returns the number of devices over their rating or the template's figure
proc emitter_current::check {rating bound paths} {
    set over 0
    foreach path $paths {
        foreach {device figure} [read_log $path] {
            lassign $figure ic vce
            set limit [rating_ma $rating $vce]
            set verdict ok
            if {$ic > $limit} {
                set verdict over
                incr over
            } elseif {$ic > $bound} {
                set verdict wide
                incr over
            }
            puts [format "%-10s %7.4f mA at VCE %6.3f V, rating %7.4f mA  %-4s  %s" $device $ic $vce $limit $verdict $path]
        }
    }
    return $over
}

proc emitter_current::main {arguments} {
    set pcell ""
    set template [file join [file dirname [file dirname [file normalize [info script]]]] synth template.tcl]
    while {[lindex $arguments 0] in {-pcell -template}} {
        set [string range [lindex $arguments 0] 1 end] [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] == 0} {
        puts stderr "usage: tclsh char/emitter_current.tcl ?-pcell FILE? ?-template FILE? LOG ..."
        return 2
    }
    if {$pcell eq ""} {
        set pcell [pcell_path]
    }
    set rating [read_rating $pcell]
    set bound [read_template $template]
    set over [check $rating $bound $arguments]
    if {$over > 0} {
        puts "$over over their rating (over) or above the template's emitter_ma of $bound mA (wide)"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {emitter_current::main $::argv} status]} {
        puts stderr "emitter_current: $status"
        exit 2
    }
    exit $status
}
