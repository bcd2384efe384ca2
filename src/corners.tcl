# weft characterisation corners

namespace eval ::weft::corners {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable processes {ff ss tt}
    variable header {name process vdd temp}
    variable ci {tt_025C_1v80 ss_100C_1v60}
}

# Format a kit corner name such as ss_n40C_1v60
proc ::weft::corners::name {process vdd temp} {
    variable processes
    if {$process ni $processes} {
        error "corners: process '$process' is not one of [join $processes {, }]"
    }
    if {![string is double -strict $vdd] || $vdd <= 0 || $vdd >= 10} {
        error "corners: supply '$vdd' is not a voltage between 0 and 10 V"
    }

    # the kit spells the supply to the nearest 10 mV, so a finer value would lose digits
    set centivolts [expr {round($vdd * 100)}]
    if {abs($vdd * 100 - $centivolts) > 1e-6} {
        error "corners: supply '$vdd' has more than two decimals"
    }
    if {![string is integer -strict $temp] || $temp <= -100 || $temp >= 1000} {
        error "corners: temperature '$temp' is not a whole number of degrees from -99 to 999 C"
    }

    if {$temp < 0} {
        set temperature [format n%02dC [expr {-$temp}]]
    } else {
        set temperature [format %03dC $temp]
    }
    set supply [format %dv%02d [expr {$centivolts / 100}] [expr {$centivolts % 100}]]
    return ${process}_${temperature}_$supply
}

# Find the project's corner table
proc ::weft::corners::default_path {} {
    variable root
    if {[info exists ::weft_root]} {
        return [file join $::weft_root tech corners.tsv]
    }
    return [file join $root tech corners.tsv]
}

# Read the corner table as a list of dicts in file order
proc ::weft::corners::load {{path ""}} {
    variable processes
    variable header
    if {$path eq ""} {
        set path [default_path]
    }
    if {![file isfile $path]} {
        error "corners: $path: no such file"
    }
    set handle [open $path r]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle

    set rows {}
    set seen {}
    set number 0
    set header_line 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]

        # expect the header before any row
        if {!$header_line} {
            if {$line ne [join $header \t]} {
                error "corners: $path:$number: expected the header '[join $header {\t}]', got '$line'"
            }
            set header_line $number
            continue
        }

        # check one row
        if {[llength $fields] != 4} {
            error "corners: $path:$number: expected 4 tab-separated fields, got [llength $fields]"
        }
        lassign $fields corner process vdd temp
        if {$process ni $processes} {
            error "corners: $path:$number: unknown process '$process'"
        }
        if {![string is double -strict $vdd]} {
            error "corners: $path:$number: supply '$vdd' is not a number"
        }
        if {![string is integer -strict $temp]} {
            error "corners: $path:$number: temperature '$temp' is not a whole number"
        }
        if {[catch {name $process $vdd $temp} expected]} {
            error "corners: $path:$number: [regsub {^corners: } $expected {}]"
        }
        if {$corner ne $expected} {
            error "corners: $path:$number: name '$corner' does not match its process, supply and temperature ($expected)"
        }
        if {[dict exists $seen $corner]} {
            error "corners: $path:$number: corner $corner is listed twice (first at line [dict get $seen $corner])"
        }
        dict set seen $corner $number
        lappend rows [dict create name $corner process $process vdd $vdd temp $temp]
    }

    if {!$header_line} {
        error "corners: $path:$number: no header line '[join $header {\t}]'"
    }
    if {![llength $rows]} {
        error "corners: $path:$number: no corner rows after the header"
    }
    return $rows
}

# Pick corners by spec: ci, all, or a comma-separated list of names
proc ::weft::corners::select {spec {path ""}} {
    variable ci
    set rows [load $path]
    if {[string trim $spec] eq ""} {
        error "corners: empty corner selection; give ci, all or a comma-separated list of names"
    }
    if {$spec eq "all"} {
        return $rows
    }
    if {$spec eq "ci"} {
        set names $ci
    } else {
        set names {}
        foreach item [split $spec ,] {
            set item [string trim $item]
            if {$item eq ""} {
                error "corners: empty item in corner selection '$spec'"
            }
            if {$item ni $names} {
                lappend names $item
            }
        }
    }

    # look each name up in the table
    set table [dict create]
    foreach row $rows {
        dict set table [dict get $row name] $row
    }
    set picked {}
    foreach corner $names {
        if {![dict exists $table $corner]} {
            error "corners: unknown corner '$corner'; known corners: [join [dict keys $table] {, }]"
        }
        lappend picked [dict get $table $corner]
    }
    return $picked
}
