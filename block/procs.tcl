# Fan-out block flow procedures

namespace eval ::weft::flow {
    # Figures of a run, in the order that they are written
    variable figures {
        library text
        die_area_um2 number
        core_area_um2 number
        cell_area_um2 number
        physical_area_um2 number
        instances count
        masters masters
        wire_length_um number
        drc_count count
        run_time_s number
    }
}

# Library settings of one run
proc ::weft::flow::settings {library flow_home} {
    switch -- $library {
        weft {
            set platform [file join $flow_home platforms sky130hs]
            return [dict create \
                platform $platform \
                tech_lef [file join $platform lef sky130_fd_sc_hs.tlef] \
                cell_lefs [list build/lib/weft.lef] \
                liberty [list build/lib/weft__tt_025C_1v80.lib] \
                site weft9t \
                tap TAP \
                endcap TAP \
                fillers [list FILLX1] \
                clock_buffer CLKBUFX4 \
                gds_pattern build/cells/{cell}/{cell}.gds \
                layer_tech [file join $platform sky130hs.lyt]]
        }
        hd - hs {
            set platform [file join $flow_home platforms sky130$library]
            set kit sky130_fd_sc_$library
            return [dict create \
                platform $platform \
                tech_lef [file join $platform lef $kit.tlef] \
                cell_lefs [list [file join $platform lef ${kit}_merged.lef]] \
                liberty [list [file join $platform lib ${kit}__tt_025C_1v80.lib]] \
                site [dict get {hd unithd hs unit} $library] \
                tap ${kit}__tapvpwrvgnd_1 \
                endcap "" \
                fillers [lmap width {1 2 4 8} {string cat ${kit}__fill_ $width}] \
                clock_buffer ${kit}__clkbuf_4 \
                gds_pattern [file join $platform gds $kit.gds] \
                layer_tech [file join $platform sky130$library.lyt]]
        }
        default {
            error "unknown library '$library', expected weft, hd or hs"
        }
    }
}

# Whole text of a file
proc ::weft::flow::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Options of a platform's make_tracks lines: layer -> {-x_offset .. -x_pitch .. -y_offset .. -y_pitch ..}
proc ::weft::flow::read_tracks {path} {
    set tracks [dict create]
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line}] || [lindex $line 0] ne "make_tracks" || [llength $line] != 10} {
            error "$path:$number: not a make_tracks line with four values: '$line'"
        }
        set layer [lindex $line 1]
        set options [dict create]
        foreach {option value} [lrange $line 2 end] {
            if {$option ni {-x_offset -x_pitch -y_offset -y_pitch} || ![string is double -strict $value]} {
                error "$path:$number: bad option '$option $value'"
            }
            dict set options $option $value
        }
        if {[dict size $options] != 4} {
            error "$path:$number: $layer needs each of -x_offset -x_pitch -y_offset -y_pitch once"
        }
        dict set tracks $layer $options
    }
    if {![dict size $tracks]} {
        error "$path holds no make_tracks line"
    }
    return $tracks
}

# Put the rule table's pitch and offset (nm) on a layer's preferred direction
proc ::weft::flow::template_tracks {tracks rules directions} {
    foreach {layer direction} $directions {
        if {![dict exists $tracks $layer]} {
            error "the platform makes no tracks on $layer"
        }
        set axis [dict get {VERTICAL x HORIZONTAL y} $direction]
        foreach key {pitch offset} {
            set name ${layer}_$key
            if {![dict exists $rules $name]} {
                continue
            }
            set value [dict get $rules $name]
            if {![string is integer -strict $value] || $value < 0 || ($key eq "pitch" && $value == 0)} {
                error "rule $name must be a whole number of nm, got '$value'"
            }
            dict set tracks $layer -${axis}_$key [format %.3f [expr {$value / 1000.0}]]
        }
    }
    return $tracks
}

# Stripes of a platform's pdn.tcl: layer -> {width W pitch P offset O} or {width W followpins 1}
proc ::weft::flow::read_stripes {path} {
    set stripes [dict create]
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {![string match add_pdn_stripe* $line]} {
            continue
        }
        if {[catch {llength $line}]} {
            error "$path:$number: garbled line '$line'"
        }
        set stripe [dict create]
        set layer ""
        set words [lrange $line 1 end]
        for {set i 0} {$i < [llength $words]} {incr i} {
            set word [lindex $words $i]
            switch -- $word {
                -followpins {
                    dict set stripe followpins 1
                }
                -grid {
                    incr i
                }
                -layer {
                    set layer [lindex $words [incr i]]
                }
                -width - -pitch - -offset {
                    set value [lindex $words [incr i]]
                    if {![string is double -strict $value]} {
                        error "$path:$number: $word needs a number, got '$value'"
                    }
                    dict set stripe [string range $word 1 end] $value
                }
                default {
                    error "$path:$number: unknown option '$word'"
                }
            }
        }
        set needed [expr {[dict exists $stripe followpins] ? {width} : {width pitch offset}}]
        foreach key $needed {
            if {![dict exists $stripe $key]} {
                error "$path:$number: the stripe on '$layer' has no $key"
            }
        }
        if {$layer eq ""} {
            error "$path:$number: the stripe names no layer"
        }
        dict set stripes $layer $stripe
    }
    if {![dict size $stripes]} {
        error "$path holds no add_pdn_stripe line"
    }
    return $stripes
}

# Tap distance of a platform's tapcell.tcl
proc ::weft::flow::read_tap_distance {path} {
    if {![regexp -- {-distance\s+(\S+)} [slurp $path] -> distance] || ![string is double -strict $distance] || $distance <= 0} {
        error "$path gives no positive -distance"
    }
    return $distance
}

# Lines of OpenROAD output that carry an ODB warning or error
proc ::weft::flow::odb_problems {text} {
    regexp -all -inline -line {^.*\[(?:WARNING|ERROR) ODB-[0-9]+\].*$} $text
}

# Violations in a detailed router's DRC report
proc ::weft::flow::count_drc {path} {
    set count 0
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type:} $line]} {
            incr count
        } elseif {![regexp {^\s+(srcs:|congestion information:|bbox = |comment:|cell name:|type:|pin name:|inst name:|net name:)} $line]} {
            error "$path:$number: unknown line '$line'"
        }
    }
    return $count
}

# Total of report_wire_length's table of detailed route length by layer
proc ::weft::flow::sum_wire_length {text} {
    set total 0.0
    set rows 0
    set table 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\[INFO GRT-0279\]*} $line] || [string match -* $line]} {
            continue
        }
        if {[regexp {^Layer\s+Wire length\s+Percentage$} $line]} {
            set table 1
        } elseif {$table && [regexp {^(\S+)\s+([0-9.]+)um\s+[0-9]+%$} $line -> layer length]} {
            set total [expr {$total + $length}]
            incr rows
        } else {
            error "unknown line in the wire length report: '$line'"
        }
    }
    if {!$rows} {
        error "the wire length report has no layer rows"
    }
    return [format %.2f $total]
}

# Instances that differ between two {name master} lists, ignoring physical masters in the second
proc ::weft::flow::instance_changes {before after physical} {
    set wanted [dict create]
    foreach pair $before {
        lassign $pair name master
        dict set wanted $name $master
    }
    set changes {}
    set seen [dict create]
    foreach pair $after {
        lassign $pair name master
        if {[dict exists $wanted $name]} {
            dict set seen $name 1
            if {[dict get $wanted $name] ne $master} {
                lappend changes "$name is $master, was [dict get $wanted $name]"
            }
        } elseif {$master ni $physical} {
            lappend changes "$name ($master) was added"
        }
    }
    dict for {name master} $wanted {
        if {![dict exists $seen $name]} {
            lappend changes "$name ($master) was removed"
        }
    }
    return $changes
}

# Check one figure's value against its kind
proc ::weft::flow::check_figure {name kind value} {
    switch -- $kind {
        text {
            if {$value eq "" || [regexp {\s} $value]} {
                error "figure $name must be one word, got '$value'"
            }
        }
        number {
            if {![string is double -strict $value] || $value < 0} {
                error "figure $name must be a number of at least 0, got '$value'"
            }
        }
        count {
            if {![string is integer -strict $value] || $value < 0} {
                error "figure $name must be a whole number of at least 0, got '$value'"
            }
        }
        masters {
            if {[catch {dict size $value}] || ![dict size $value]} {
                error "figure $name must be a list of masters and counts, got '$value'"
            }
            dict for {master count} $value {
                if {![string is integer -strict $count] || $count <= 0} {
                    error "figure $name: $master has a bad count '$count'"
                }
            }
        }
    }
}

# Text of a figures file, one figure a line
proc ::weft::flow::format_figures {values generator} {
    upvar 0 ::weft::flow::figures kinds
    set lines [list "# Fan-out block figures, generated by $generator"]
    foreach {name kind} $kinds {
        if {![dict exists $values $name]} {
            error "figure $name is missing"
        }
        check_figure $name $kind [dict get $values $name]
        lappend lines [list $name [dict get $values $name]]
    }
    foreach name [dict keys $values] {
        if {![dict exists $kinds $name]} {
            error "unknown figure $name"
        }
    }
    return [join $lines \n]\n
}

# Figures of a file that format_figures wrote
proc ::weft::flow::read_figures {path} {
    variable figures
    set values [dict create]
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} length] || $length != 2} {
            error "$path:$number: garbled line '$line'"
        }
        lassign $line name value
        if {![dict exists $figures $name]} {
            error "$path:$number: unknown figure $name"
        }
        if {[dict exists $values $name]} {
            error "$path:$number: figure $name is given twice"
        }
        check_figure $name [dict get $figures $name] $value
        dict set values $name $value
    }
    foreach name [dict keys $figures] {
        if {![dict exists $values $name]} {
            error "$path: figure $name is missing"
        }
    }
    return $values
}
