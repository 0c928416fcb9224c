package require Tcl 8.6
package require json

namespace eval rules {
    variable values {}
    variable files {}

    # technology LEF current density against the spec table, by layer
    variable current_pairs {
        Metal1 JMAXM1 Metal2 JMAXM2 Metal3 JMAXM3 Metal4 JMAXM4 Metal5 JMAXM5
        TopMetal1 JMAXM6 TopMetal2 JMAXM7
        Via1 JMAXVIA1 Via2 JMAXVIA2 Via3 JMAXVIA3 Via4 JMAXVIA4
        TopVia1 JMAXTVIA1 TopVia2 JMAXTVIA2
    }

    # technology LEF width against the deck minimum width
    variable width_pairs {
        Metal1 M1_a Metal2 Mn_a Metal3 Mn_a Metal4 Mn_a Metal5 Mn_a
        TopMetal1 TM1_a TopMetal2 TM2_a
        Cont Cnt_a Via2 Vn_a Via3 Vn_a Via4 Vn_a TopVia1 TV1_a TopVia2 TV2_a
    }
}

proc rules::load {args} {
    variable values
    variable files
    variable current_pairs
    variable width_pairs

    set values {}
    set files {}
    set usage "usage: rules::load ?-kit NAME? ?-deck FILE? ?-lef FILE? ?-spec FILE?"
    if {[llength $args] % 2} {
        error $usage
    }
    set options {-kit ihp-sg13g2 -deck {} -lef {} -spec {}}
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "unknown option $option, $usage"
        }
        dict set options $option $value
    }

    # kit
    set kit [dict get $options -kit]
    if {$kit ne "ihp-sg13g2"} {
        error "kit $kit is not supported, the rules stage reads ihp-sg13g2 only"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, it must name the folder that holds the kit $kit"
    }
    set kit_dir [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $kit_dir]} {
        error "kit $kit has no folder $kit_dir"
    }
    set defaults [dict create \
        -deck [file join $kit_dir libs.tech klayout tech drc rule_decks sg13g2_tech_default.json] \
        -lef [file join $kit_dir libs.ref sg13g2_stdcell lef sg13g2_tech.lef] \
        -spec [file join $kit_dir libs.doc doc SG13G2_os_process_spec.pdf]]
    foreach option {-deck -lef -spec} {
        if {[dict get $options $option] eq ""} {
            dict set options $option [dict get $defaults $option]
        }
        dict set files [string range $option 1 end] [dict get $options $option]
    }
    set deck_file [dict get $files deck]
    set lef_file [dict get $files lef]
    set spec_file [dict get $files spec]

    set deck [read_deck $deck_file]
    set lef [read_lef $lef_file]
    set spec [read_spec $spec_file]

    # cross-checks
    foreach {layer name} $current_pairs {
        agree jdc_$layer $lef $lef_file $name $spec $spec_file
    }
    foreach {layer name} $width_pairs {
        agree width_$layer $lef $lef_file $name $deck $deck_file
    }

    set loaded {}
    foreach {source file} [list $deck $deck_file $lef $lef_file $spec $spec_file] {
        dict for {name value} $source {
            if {[dict exists $loaded $name]} {
                error "rule $name is given twice, again in $file"
            }
            dict set loaded $name $value
        }
    }
    set values $loaded
    return $values
}

proc rules::get {name} {
    variable values
    variable files
    if {[dict exists $values $name]} {
        return [dict get $values $name]
    }
    if {[dict size $files] == 0} {
        error "rule $name was asked for before rules::load"
    }
    error "rule $name is not in [dict get $files [home $name]]"
}

proc rules::home {name} {
    if {[regexp {^(pitch|width|jdc)_} $name]} {
        return lef
    }
    if {$name eq "rsil_contact_limited" || [regexp {^[A-Z][A-Z0-9]*$} $name]} {
        return spec
    }
    return deck
}

proc rules::agree {name_a source_a file_a name_b source_b file_b} {
    foreach name [list $name_a $name_b] source [list $source_a $source_b] file [list $file_a $file_b] {
        if {![dict exists $source $name]} {
            error "rule $name is not in $file, it is needed to cross-check $name_a against $name_b"
        }
    }
    set a [dict get $source_a $name_a]
    set b [dict get $source_b $name_b]
    if {$a != $b} {
        error "$name_a = $a in $file_a disagrees with $name_b = $b in $file_b"
    }
}

proc rules::is_number {text} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text
}

proc rules::read_text {path} {
    if {![file isfile $path]} {
        error "cannot read $path, no such file"
    }
    if {[catch {open $path r} channel]} {
        error "cannot read $path: $channel"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# deck

proc rules::read_deck {path} {
    set text [read_text $path]

    # json2dict ignores text after the first value, validate accepts several
    # values in a row, and both keep the last of repeated keys
    if {[catch {json::validate $text} valid] || !$valid
            || [catch {json::many-json2dict $text} documents] || [llength $documents] != 1} {
        error "cannot parse $path as one JSON object"
    }
    set deck [lindex $documents 0]
    set seen {}
    foreach {- key} [regexp -all -inline {"((?:[^"\\]|\\.)*)"\s*:} $text] {
        if {[dict exists $seen $key]} {
            error "key $key appears twice in $path"
        }
        dict set seen $key 1
    }
    if {[catch {dict exists $deck drc_rules} found] || !$found
            || [catch {dict size [dict get $deck drc_rules]}]} {
        error "$path has no drc_rules object"
    }

    set rules {}
    dict for {name value} [dict get $deck drc_rules] {
        if {[is_number $value]} {
            dict set rules $name $value
        }
    }
    if {[dict size $rules] == 0} {
        error "$path has no numeric drc_rules"
    }
    return $rules
}

# technology LEF

proc rules::read_lef {path} {
    set text [read_text $path]

    set blocks {}
    set layer ""
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {#.*} $line {} line
        if {$layer eq ""} {
            if {[regexp {^\s*LAYER\s+(\S+)\s*$} $line -> layer]} {
                if {[dict exists $blocks $layer]} {
                    error "LAYER $layer appears twice in $path (line $number)"
                }
                dict set blocks $layer ""
            }
            continue
        }
        if {[regexp {^\s*END\s+(\S+)\s*$} $line -> name]} {
            if {$name ne $layer} {
                error "LAYER $layer is closed by END $name in $path (line $number)"
            }
            set layer ""
            continue
        }
        dict append blocks $layer $line \n
    }
    if {$layer ne ""} {
        error "LAYER $layer has no END in $path"
    }

    set rules {}
    set routing 0
    set cut 0
    dict for {layer body} $blocks {
        set fields {}
        foreach statement [split $body ";"] {
            set words [regexp -all -inline {\S+} $statement]
            set keyword [lindex $words 0]
            if {$keyword eq "RESISTANCE" && [lindex $words 1] eq "RPERSQ"} {
                set keyword RPERSQ
                set words [lreplace $words 0 0]
            }
            if {$keyword ni {TYPE PITCH WIDTH DCCURRENTDENSITY RPERSQ}} {
                continue
            }
            if {[dict exists $fields $keyword]} {
                error "$keyword appears twice in LAYER $layer of $path"
            }
            set value [lrange $words 1 end]
            if {$keyword eq "DCCURRENTDENSITY"} {
                if {[lindex $value 0] ne "AVERAGE"} {
                    error "cannot read DCCURRENTDENSITY of LAYER $layer in $path: [string trim $statement]"
                }
                set value [lrange $value 1 end]
            }
            if {$keyword ne "TYPE" && ([llength $value] != 1 || ![is_number $value])} {
                error "cannot read $keyword of LAYER $layer in $path: [string trim $statement]"
            }
            dict set fields $keyword [lindex $value 0]
        }
        if {![dict exists $fields TYPE]} {
            error "LAYER $layer has no TYPE in $path"
        }
        switch -- [dict get $fields TYPE] {
            ROUTING {
                incr routing
                foreach keyword {PITCH WIDTH} {
                    if {![dict exists $fields $keyword]} {
                        error "routing LAYER $layer has no $keyword in $path"
                    }
                }
            }
            CUT {
                incr cut
            }
            default {
                continue
            }
        }
        foreach {keyword prefix} {PITCH pitch WIDTH width DCCURRENTDENSITY jdc RPERSQ rpersq} {
            if {[dict exists $fields $keyword]} {
                dict set rules ${prefix}_$layer [dict get $fields $keyword]
            }
        }
    }
    if {$routing == 0 || $cut == 0} {
        error "$path has no routing and cut layers"
    }
    return $rules
}

# process specification

proc rules::read_spec {path} {
    variable current_pairs
    set text [spec_text $path]
    set rules {}

    # maximum current densities
    set title "Maximum Current Densities"
    set layers {}
    foreach line [spec_section $text $title $path] {
        if {![regexp {^\s*(\S+)\s+([IJ]MAX[A-Z0-9]+)\s+(.*)$} $line -> layer name rest]} {
            continue
        }
        if {[dict exists $rules $name]} {
            error "$name appears twice in section $title of $path"
        }
        dict set rules $name [spec_value $name $rest $path]
        dict set layers $name $layer
    }
    set required {IMAXM1 IMAXM2 IMAXM3 IMAXM4 IMAXM5 JMAXCNT}
    foreach {layer name} $current_pairs {
        lappend required $name
    }
    foreach name $required {
        if {![dict exists $rules $name]} {
            error "$name is not in section $title of $path"
        }
    }
    foreach {layer name} $current_pairs {
        if {[dict get $layers $name] ne $layer} {
            error "$name is listed for [dict get $layers $name], not $layer, in section $title of $path"
        }
    }

    # resistors
    set rppd [spec_section $text Rppd $path]
    foreach name {IMRPPD RSRPPD TC1NRPPD} {
        dict set rules $name [spec_row $rppd $name Rppd $path]
    }
    set least {}
    foreach line $rppd {
        if {[regexp {(?:^|\s)RSRPPD\s+\S+\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)} $line -> least]} break
    }
    if {$least eq "" || ![is_number $least] || $least > [dict get $rules RSRPPD]} {
        error "RSRPPD in section Rppd of $path has no least value (RSRPPD_min)"
    }
    dict set rules RSRPPD_min $least
    dict set rules IMRHIGH [spec_row [spec_section $text Rhigh $path] IMRHIGH Rhigh $path]

    # the spec gives no current figure for rsil, only this pointer to the contacts
    set rsil [join [spec_section $text Rsil $path] \n]
    if {![regexp {is\s+limited\s+by\s+contacts,?\s+please\s+refer\s+(to\s+)?chapter} $rsil]} {
        error "section Rsil of $path does not say that its current is limited by contacts (rsil_contact_limited)"
    }
    dict set rules rsil_contact_limited 1
    return $rules
}

proc rules::spec_text {path} {
    switch -- [string tolower [file extension $path]] {
        .txt {
            return [read_text $path]
        }
        .pdf {}
        default {
            error "cannot read $path, the spec must be a .pdf or a .txt"
        }
    }
    if {![file isfile $path]} {
        error "cannot read $path, no such file"
    }

    # stderr is merged because Magic's console channels cannot take a redirection
    if {[catch {open |[list pdftotext -layout -enc UTF-8 $path - 2>@1] r} channel]} {
        error "cannot run pdftotext on $path: $channel"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    if {[catch {close $channel} message]} {
        error "pdftotext could not read $path: [string trim $text] $message"
    }
    return $text
}

proc rules::spec_section {text title path} {
    set lines [split $text \n]
    set start -1
    set index 0
    foreach line $lines {
        if {[regexp {^\d+(?:\.\d+)+\s+(.*?)\s*$} $line -> heading] && $heading eq $title} {
            if {$start >= 0} {
                error "section $title appears twice in $path"
            }
            set start $index
        }
        incr index
    }
    if {$start < 0} {
        error "section $title is not in $path"
    }
    set end [llength $lines]
    for {set index [expr {$start + 1}]} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp {^\d+(?:\.\d+)+\s+\S} $line] && ![regexp {\.\.\.\.} $line]} {
            set end $index
            break
        }
    }
    return [lrange $lines [expr {$start + 1}] [expr {$end - 1}]]
}

proc rules::spec_row {lines name title path} {
    set found {}
    foreach line $lines {
        if {[regexp "(?:^|\\s)$name\\s+(.*)\$" $line -> rest]} {
            lappend found $rest
        }
    }
    if {[llength $found] == 0} {
        error "$name is not in section $title of $path"
    }
    if {[llength $found] > 1} {
        error "$name appears twice in section $title of $path"
    }
    return [spec_value $name [lindex $found 0] $path]
}

proc rules::spec_unit {name} {
    switch -regexp -- $name {
        {^IMAX} {return mA}
        {^JMAXCNT$} {return mA/Cnt}
        {^JMAXT?VIA} {return mA/Via}
        {^JMAXM} {return mA/um}
        {^IMR} {return mA/um}
        {^TC1} {return ppm/K}
        default {return *}
    }
}

# columns are separated by two or more spaces, the first one is the unit,
# then either one figure or min, target and max
proc rules::spec_value {name rest path} {
    set cells [split [regsub -all {\s{2,}} [string trim $rest] \t] \t]
    set unit [string map [list \u00b5 u \u03bc u] [lindex $cells 0]]
    set expected [spec_unit $name]

    # the sheet resistance unit is a symbol-font glyph, so only its presence is checked
    if {$expected eq "*"} {
        if {$unit eq "" || [is_number $unit]} {
            error "$name in $path has no unit: [string trim $rest]"
        }
    } elseif {$unit ne $expected} {
        error "$name in $path has unit '[lindex $cells 0]', expected $expected"
    }
    set figures {}
    foreach cell [lrange $cells 1 end] {
        if {![is_number $cell]} {
            break
        }
        lappend figures $cell
    }
    switch -- [llength $figures] {
        1 {
            return [lindex $figures 0]
        }
        3 {
            lassign $figures least target greatest
            if {$least <= $target && $target <= $greatest} {
                return $target
            }
        }
    }
    error "cannot read the value of $name in $path: [string trim $rest]"
}
