# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc synth/synth.tcl
# with ESCML_CELL=NAME; ESCML_DECK=FILE and ESCML_LEF=FILE read the rule values and current densities
# from copies of the kit's deck and technology LEF, ESCML_SCHEMATIC=FILE takes another schematic,
# ESCML_BUILD=DIR writes there instead of build/ and ESCML_TRACE=1 prints placements and routing failures

set here [file dirname [file normalize [info script]]]
foreach part {rules template netlist geometry place route views} {
    source [file join $here $part.tcl]
}

namespace eval synth {}
proc synth::setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc synth::outputs {root cell} {
    set build [setting ESCML_BUILD [file join $root build]]
    return [list [file join $build gds $cell.gds] [file join $build lef $cell.lef] [file join $build synth $cell.txt] \
        [file join $build devices $cell]]
}

proc synth::run {root cell} {
    set options {}
    foreach {name option} {ESCML_DECK -deck ESCML_LEF -lef} {
        if {[info exists ::env($name)] && $::env($name) ne ""} {
            lappend options $option $::env($name)
        }
    }
    rules::load {*}$options
    template::check
    geometry::reset

    set netlist::library [list [file join $root cells]]
    set netlist [netlist::read [setting ESCML_SCHEMATIC [file join $root cells $cell.spice]] $cell]
    if {[dict size [dict get $netlist devices]] == 0} {
        return [filler $root $cell $netlist]
    }
    set roles [place::roles $netlist]
    place::check_levels $netlist $roles [place::kinds $netlist $roles]

    # device variants from the kit's PCells
    set devices_dir [file join [setting ESCML_BUILD [file join $root build]] devices $cell]
    file mkdir $devices_dir
    set requests {}
    set variants {}
    dict for {name device} [dict get $netlist devices] {
        lassign [place::variant $device] variant request
        lappend variants $variant
        lappend requests $request
    }
    set requests [lsort -unique $requests]
    set klayout [auto_execok klayout]
    if {$klayout eq ""} {
        error "klayout is not on PATH"
    }
    set ::env(KLAYOUT_PATH) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    # the kit's PCell library writes NAME_pre.py into the temporary folder and deletes it after use,
    # so two cells built at once remove each other's files; each run gets a folder of its own
    set scratch [file join $devices_dir tmp]
    file mkdir $scratch
    set ::env(TMPDIR) $scratch
    if {[catch {exec {*}$klayout -zz -r [file join $root synth devices.py] -rd out=$devices_dir \
            -rd devices=[join $requests " "] 2>@1} output]} {
        error "device generation failed: [string trim $output]"
    }
    file delete -force $scratch

    set pins_of {}
    dict for {name device} [dict get $netlist devices] {
        set variant [lindex [place::variant $device] 0]
        dict set pins_of $name [place::read_pins [file join $devices_dir $variant.pins]]
    }

    # currents, then resistor widths and head contacts
    set currents [place::currents $netlist]
    dict for {name device} [dict get $netlist devices] {
        if {[dict get $device model] ne "npn13G2"} {
            set current [dict get $currents $name 1]
            place::check_resistor $name $device $current [dict get $pins_of $name] [place::share_note $netlist $name $current]
        }
    }

    # every placement is tried, with each part of a cell drawn from instances also mirrored, and
    # the narrowest that routes is kept; of equal widths the one whose tracks between parts are
    # shortest, the first of equals
    set parts {}
    foreach device [dict values [dict get $netlist devices]] {
        if {[place::part $device] ni $parts} { lappend parts [place::part $device] }
    }
    set choices {{}}
    if {[llength $parts] > 1} {
        foreach part $parts {
            set choices [concat [lmap choice $choices {linsert $choice end 0}] [lmap choice $choices {linsert $choice end 1}]]
        }
    }
    set failures {}
    set best ""
    set tries {}
    foreach strategy {centred packed spread channel} {
        foreach mirrored $choices {
            lappend tries $strategy $mirrored
        }
    }
    foreach {strategy mirrored} $tries {
        geometry::reset
        set placement [place::run $netlist $pins_of $currents $strategy $mirrored]
        set placed [dict get $placement placed]
        set width [dict get $placement width]
        set frame [dict get $placement frame]
        views::ring $width $frame
        if {[info exists ::env(ESCML_TRACE)]} {
            dict for {name at} $placed { puts stderr "$strategy $name [dict get $at band] [dict get $at x] [dict get $at y]" }
        }
        if {[catch {
            set faults [place::implant_faults $placed $pins_of]
            if {[llength $faults]} {
                error [join $faults "; "] {} {SYNTH ROUTE}
            }
            route::terminals $netlist $placed $pins_of $currents
            route::nets $netlist $width $frame [dict get $placement parts]
        } result options]} {
            if {[dict get $options -errorcode] ne {SYNTH ROUTE}} {
                return -options $options $result
            }
            lappend failures "$strategy: $result"
            if {[info exists ::env(ESCML_TRACE)]} {
                foreach shape [concat $geometry::fixed $geometry::shapes] { puts stderr "$strategy shape $shape" }
            }
            continue
        }
        set links [route::link_length $netlist $result]
        if {[info exists ::env(ESCML_TRACE)]} { puts stderr "tried $strategy {$mirrored}: $width um, tracks between parts $links um" }
        if {$best eq "" || $width < [dict get $best width] - 1e-6
                || ($width < [dict get $best width] + 1e-6 && $links < [dict get $best links] - 1e-6)} {
            set best [dict create strategy $strategy mirrored $mirrored placed $placed width $width frame $frame tracks $result \
                shapes $geometry::shapes landings $route::landings links $links]
        }
    }
    if {$best eq ""} {
        error [join $failures "; "]
    }
    dict with best {}
    set geometry::shapes $shapes

    lassign [outputs $root $cell] gds lef report
    file mkdir [file dirname $gds] [file dirname $lef] [file dirname $report]
    views::draw $cell $netlist $placed $variants $devices_dir $gds
    views::label_ports $netlist $tracks
    views::write_gds $cell $gds
    views::write_lef $cell $netlist $width $tracks $pins_of $placed $lef
    views::write_site [file join [file dirname $lef] $::template::site_name.lef]
    set turned [lmap part $parts choice $mirrored {expr {$choice eq "1" ? $part : [continue]}}]
    views::write_report $cell $netlist $placed $width $strategy $frame $landings $report $turned
    puts "synth: $cell [format %.2f $width] x $::template::height um, [dict size [dict get $netlist devices]] devices,\
        $strategy placement[expr {[llength $turned] ? ", [join $turned {, }] mirrored" : ""}]"
}

# a cell with no device is a filler as many sites wide as its name's last number: rails, bias track
# and the substrate ring where it fits
proc synth::filler {root cell netlist} {
    if {![regexp {_([1-9][0-9]*)$} $cell -> sites]} {
        error "$cell has no device, and its name does not end in its width in sites"
    }
    foreach port [dict get $netlist ports] {
        if {$port ni [concat $::template::supplies $::template::bias]} {
            error "$cell has no device, so it can't carry the port $port"
        }
    }
    set width [format %.3f [expr {$sites * $::template::site}]]
    set frame [place::frame]
    geometry::reset
    views::filler_ring $width $frame
    set tracks [route::filler_rails $netlist $width $frame]

    lassign [outputs $root $cell] gds lef report
    file mkdir [file dirname $gds] [file dirname $lef] [file dirname $report]
    views::draw $cell $netlist {} {} "" $gds
    views::label_ports $netlist $tracks
    views::write_gds $cell $gds
    views::write_lef $cell $netlist $width $tracks {} {} $lef
    views::write_site [file join [file dirname $lef] $::template::site_name.lef]
    views::write_report $cell $netlist {} $width filler $frame {} $report
    puts "synth: $cell [format %.2f $width] x $::template::height um, no devices, filler"
}

namespace eval synth {}
set root [file dirname $here]
if {![info exists env(ESCML_CELL)] || $env(ESCML_CELL) eq ""} {
    puts stderr "synth: set ESCML_CELL to the cell's name"
    exit 2
}
set cell $env(ESCML_CELL)
foreach path [synth::outputs $root $cell] {
    file delete -force $path
}
if {[catch {synth::run $root $cell} message]} {
    foreach path [synth::outputs $root $cell] {
        file delete -force $path
    }
    puts stderr "synth: $cell: $message"
    if {[info exists ::env(ESCML_TRACE)]} { puts stderr $::errorInfo }
    exit 1
}
quit -noprompt
