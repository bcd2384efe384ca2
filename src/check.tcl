# weft template and drawn checks

package require json

namespace eval ::weft::check {
    variable config signoff/weft.toml
    variable report build/signoff/weft/report.json
}

# Check the named cells by the template and, unless told otherwise, by signoff's drawn group
proc ::weft::check::cells {names template_only} {
    variable config

    # Refuse cells that the sign-off does not list, or that are not built
    set cells [configured_cells [::weft::env::path $config]]
    foreach name $names {
        if {$name ni $cells} {
            ::weft::cli::fail "cell '$name' is not in $config (cells: [join $cells {, }])"
        }
    }
    set python [python]
    foreach name $names {
        foreach view {gds lef} {
            set path build/cells/$name/$name.$view
            if {![file isfile [::weft::env::path $path]]} {
                ::weft::cli::fail "$path is missing; build the cell first (make all)"
            }
        }
    }
    if {!$template_only && [auto_execok signoff] eq ""} {
        ::weft::cli::fail "signoff is not on PATH"
    }

    # Judge every cell before reporting any failure
    set failed {}
    foreach name $names {
        if {![check_template $python $name]} {
            lappend failed $name
        }
    }
    if {!$template_only} {
        foreach name [drawn $names $cells] {
            if {$name ni $failed} {
                lappend failed $name
            }
        }
    }
    if {[llength $failed]} {
        return -code error -errorcode {WEFT CHECK} "not passed: [join $failed {, }]"
    }
}

# Python with the klayout module, from PYTHON_EXE
proc ::weft::check::python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        ::weft::cli::fail "PYTHON_EXE is not set; it must name a Python that has the klayout module"
    }
    set python $::env(PYTHON_EXE)
    if {![file isfile $python] || ![file executable $python]} {
        ::weft::cli::fail "PYTHON_EXE '$python' is not an executable file"
    }
    return $python
}

# Command line of the template check, with the rule table's values in nm
proc ::weft::check::template_command {python gds lef} {
    set rules $::weft::template::rules
    return [list $python [::weft::env::path src template_check.py] --gds $gds --lef $lef \
        --height [dict get $rules height] \
        --li1 [dict get $rules li1_offset],[dict get $rules li1_pitch] \
        --met1 [dict get $rules met1_offset],[dict get $rules met1_pitch] \
        --tracks [dict get $rules tracks] --site [dict get $rules site_width] \
        --split [dict get $rules implant_split] --inset [dict get $rules tap_inset]]
}

# Run the template check on one built cell; true when it passed
proc ::weft::check::check_template {python name} {
    set command [template_command $python \
        [::weft::env::path build cells $name $name.gds] [::weft::env::path build cells $name $name.lef]]
    puts "weft: template check of $name"

    # Keep the script's own lines only, because exec adds its exit note to them
    set status [catch {exec {*}$command 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        regsub {\n?child process exited abnormally$} $output {} output
    }
    puts $output

    # Count a pass only from a clean exit that names this cell
    set lines [split [string trimright $output \n] \n]
    return [expr {!$status && [lindex $lines end] eq "template: $name pass"}]
}

# Run signoff's drawn group once and print each cell's items; return the cells with items not passed
proc ::weft::check::drawn {names cells} {
    variable config
    variable report
    puts "weft: signoff run $config --only drawn"
    set last [run $config drawn]
    set parsed [read_report [::weft::env::path $report]]

    set failed {}
    foreach name $names {
        set items [cell_items $parsed $name $cells]
        if {![llength $items]} {
            error "report.json holds no item of $name"
        }
        puts "weft: drawn items of $name"
        set count 0
        foreach item $items {
            lassign $item check item_name item_status text
            puts [format "%-6s %-9s %-24s %s" [string toupper $item_status] $check $item_name $text]
            if {$item_status ni {pass n/a}} {
                incr count
            }
        }
        if {$count} {
            puts "weft: $name has $count drawn items not passed"
            lappend failed $name
        }
    }
    puts "signoff: $last"
    return $failed
}

# Run some checks of signoff from the project root and return its verdict line
proc ::weft::check::run {config only} {
    set root [::weft::env::path]
    catch {exec -ignorestderr sh -c "cd '$root' && signoff run '$config' --only $only" 2>@1} output
    if {![regexp -line {^SIGNOFF .*$} $output last]} {
        error "signoff ended without a verdict:\n$output"
    }
    return $last
}

# Cell names listed in a signoff configuration
proc ::weft::check::configured_cells {path} {
    set text [read_existing $path]
    if {![regexp {(?:^|\n)cells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        error "$path has no cells list"
    }
    return [regexp -all -inline {[A-Za-z0-9_]+} $list]
}

# Parsed report of the last signoff run
proc ::weft::check::read_report {path} {
    set text [read_existing $path]
    if {[catch {::json::json2dict $text} report]} {
        error "$path is not valid JSON: $report"
    }
    if {![dict exists $report checks]} {
        error "$path has no checks section"
    }
    return $report
}

# Items of one cell, and the abutment rows that every cell shares
proc ::weft::check::cell_items {report name cells} {
    set found {}
    dict for {check body} [dict get $report checks] {
        if {![dict exists $body items]} {
            continue
        }
        foreach item [dict get $body items] {
            set item_name [dict get $item name]
            set owner [lindex [split $item_name /] 0]
            set shared [expr {$check eq "abutment" && $owner ni $cells}]
            if {$owner eq $name || $shared} {
                lappend found [list $check $item_name [dict get $item status] [dict get $item text]]
            }
        }
    }
    return $found
}

# Whole text of a file that must exist
proc ::weft::check::read_existing {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    return [::weft::views::read_file $path]
}
