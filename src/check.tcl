# weft drawn checks through signoff

package require json

namespace eval ::weft::check {
    variable config signoff/weft.toml
    variable report build/signoff/weft/report.json
}

# Run signoff's drawn group and print one cell's items
proc ::weft::check::cell {name} {
    variable config
    variable report
    set cells [configured_cells [::weft::env::path $config]]
    if {$name ni $cells} {
        ::weft::cli::fail "cell '$name' is not in $config (cells: [join $cells {, }])"
    }
    if {[auto_execok signoff] eq ""} {
        ::weft::cli::fail "signoff is not on PATH"
    }

    puts "weft: signoff run $config --only drawn"
    set last [run $config drawn]

    set items [cell_items [read_report [::weft::env::path $report]] $name $cells]
    if {![llength $items]} {
        error "report.json holds no item of $name"
    }
    set failed 0
    foreach item $items {
        lassign $item check item_name item_status text
        puts [format "%-6s %-9s %-24s %s" [string toupper $item_status] $check $item_name $text]
        if {$item_status ni {pass n/a}} {
            incr failed
        }
    }
    puts "signoff: $last"
    if {$failed} {
        return -code error -errorcode {WEFT CHECK} "$name: $failed drawn items not passed"
    }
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
