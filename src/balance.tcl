# weft balance bench

namespace eval ::weft::balance {
    # Largest difference of rise and fall delay at a point, in percent of their mean
    variable limit 10

    # Points at or below this input slew, in ns, are those of a built clock tree; the tolerance
    # lets the table's own 0.2823108 ns count
    variable clock_slew 0.2823
    variable slew_tolerance 0.0001

    # operating_pct covers the clock slews at loads up to this many energy loads
    #   (::weft::energy::load, 4 units of the cell's own output stage)
    variable operating_fanout 4

    # Columns of the measured table
    variable columns {slew_ns load_pF rise_ns fall_ns rise_energy_fJ fall_energy_fJ}

    # Environment that signoff gives a command bench
    variable environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP}

    # Folder of each run's markdown; empty for build/balance
    variable results ""
}

# Folder of each run's markdown
proc ::weft::balance::results {} {
    variable results
    expr {$results eq "" ? [::weft::env::path build balance] : $results}
}

# Read a command bench's environment and check each value
proc ::weft::balance::environment {{command balance}} {
    variable environment
    set missing {}
    foreach name $environment {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "$command runs as a signoff command bench, and [join $missing {, }] [expr {[llength $missing] > 1 ? "are" : "is"}] not set"
    }
    foreach {name key} {SIGNOFF_HEADER header SIGNOFF_NETLIST netlist} {
        if {![file isfile $::env($name)] || ![file readable $::env($name)]} {
            error "$name names $::env($name), which is not a readable file"
        }
        dict set result $key [file normalize $::env($name)]
    }
    if {![file isdirectory $::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR names $::env(SIGNOFF_DIR), which is not a folder"
    }
    dict set result dir [file normalize $::env(SIGNOFF_DIR)]
    if {![regexp {^[A-Za-z0-9_.-]+$} $::env(SIGNOFF_CORNER)]} {
        error "SIGNOFF_CORNER '$::env(SIGNOFF_CORNER)' is not a corner name"
    }
    dict set result corner $::env(SIGNOFF_CORNER)
    if {![string is double -strict $::env(SIGNOFF_VDD)] || $::env(SIGNOFF_VDD) <= 0} {
        error "SIGNOFF_VDD '$::env(SIGNOFF_VDD)' is not a supply in V"
    }
    dict set result vdd $::env(SIGNOFF_VDD)
    if {![string is double -strict $::env(SIGNOFF_TEMP)]} {
        error "SIGNOFF_TEMP '$::env(SIGNOFF_TEMP)' is not a temperature in C"
    }
    dict set result temp $::env(SIGNOFF_TEMP)
    return $result
}

# Describe a library cell for the bench: name, drive and sense
proc ::weft::balance::cell {name} {
    bench_cell $name [::weft::cells::lookup $name]
}

# Describe a cell for the bench from its full description
proc ::weft::balance::bench_cell {name description} {
    set sense [::weft::char::sense $description]
    if {$sense eq "none"} {
        error "$name has no arc from A to Y to balance"
    }
    if {![dict exists $description drive]} {
        error "the description of $name gives no drive"
    }
    dict create name $name drive [dict get $description drive] sense $sense
}

# Largest load of the operating region in pF: some energy loads of the described cell, whose
# unit input comes from the TT Liberty unless another is given
proc ::weft::balance::operating_load {name description {liberty ""}} {
    variable operating_fanout
    if {![dict exists $description stages] || ![llength [dict get $description stages]]} {
        error "$name has no stage description, so the balance bench has no energy load to bound operating_pct"
    }
    if {[catch {::weft::energy::load [dict replace $description name $name] $liberty} load]} {
        error "operating_pct of $name needs its energy load: $load"
    }
    expr {$operating_fanout * $load}
}

# Simulate a cell at some points of its table in one ngspice session in the bench's folder
#   Returns one row of the table's columns a point, in the order given
#   bench names the command bench in the deck's title and origin
proc ::weft::balance::simulate {cell environment points {bench balance}} {
    set corner [dict create name [dict get $environment corner] vdd [dict get $environment vdd] \
        temp [dict get $environment temp]]
    set header [dict get $environment header]
    set session [dict create folder [dict get $environment dir] corner $corner \
        cells [list [dict merge $cell [dict create netlist [dict get $environment netlist]]]] \
        points $points fixed 0 shared 1 title "weft $bench [dict get $cell name]" \
        origin "weft $bench (src/$bench.tcl)" \
        models [list "* Models, temperature and supply of the corner, from signoff's header" ".include \"$header\""]]

    # Progress goes to stderr, because signoff reads the figures from stdout
    set saved $::weft::char::progress
    set ::weft::char::progress stderr
    try {
        set result [lindex [::weft::char::run [list $session] 1] 0]
    } finally {
        set ::weft::char::progress $saved
    }

    set name [dict get $cell name]
    set loads [::weft::char::loads [dict get $cell drive]]
    set rows {}
    foreach point $points {
        lassign $point s l
        lappend rows [row [lindex $::weft::char::slews $s] [lindex $loads $l] [dict get $result points $point $name]]
    }
    return $rows
}

# One row of the table from a point's measurement, whose energies are in pJ
proc ::weft::balance::row {slew load measured} {
    list [format %.7g $slew] $load [format %.6f [dict get $measured cell_rise]] [format %.6f [dict get $measured cell_fall]] \
        [format %.4f [expr {[dict get $measured rise_power] * 1000.0}]] \
        [format %.4f [expr {[dict get $measured fall_power] * 1000.0}]]
}

# Write the measured table with its header line
proc ::weft::balance::write_table {path rows} {
    variable columns
    set lines [list [join $columns \t]]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    ::weft::char::write_file $path [join $lines \n]\n
}

# Read a measured table and check that it holds every point of the 7 x 7 table once
proc ::weft::balance::read_table {path} {
    variable columns
    if {![file isfile $path] || ![file readable $path]} {
        error "balance table $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne [join $columns \t]} {
        error "balance table $path begins with '[lindex $lines 0]', not the header '[join $columns \t]'"
    }
    set pattern "^$::weft::wave::number\$"
    set rows {}
    set seen [dict create]
    set loads {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != [llength $columns]} {
            error "balance table $path line $number has [llength $fields] fields, expected [llength $columns]"
        }
        foreach field $fields {
            if {![regexp $pattern $field]} {
                error "balance table $path line $number: '$field' is not a number"
            }
        }
        # Internal energy may be negative, so only the slew, load and delays must be positive
        lassign $fields slew load rise fall rise_energy fall_energy
        foreach value [list $slew $load $rise $fall] column [lrange $columns 0 3] {
            if {$value <= 0} {
                error "balance table $path line $number: $column $value is not positive"
            }
        }

        # Each slew must be the table's, and each point appear once
        set index -1
        foreach table $::weft::char::slews position {0 1 2 3 4 5 6} {
            if {abs($slew - $table) <= 1e-6 * $table} {
                set index $position
            }
        }
        if {$index < 0} {
            error "balance table $path line $number: slew $slew ns is not one of the table's"
        }
        set key [list $index [expr {double($load)}]]
        if {[dict exists $seen $key]} {
            error "balance table $path line $number repeats the point at slew $slew ns, load $load pF"
        }
        dict set seen $key $number
        if {[expr {double($load)}] ni $loads} {
            lappend loads [expr {double($load)}]
        }
        lappend rows [lmap field $fields {expr {double($field)}}]
    }
    if {[llength $rows] != 49 || [llength $loads] != 7} {
        error "balance table $path holds [llength $rows] points at [llength $loads] loads, expected 49 at 7"
    }
    return $rows
}

# Difference of rise and fall delay as a percentage of their mean, to 0.0001 %
#   The rounding makes the printed figure the one that is judged
proc ::weft::balance::percent {rise fall} {
    expr {round(abs($rise - $fall) / (($rise + $fall) / 2.0) * 100.0 * 1e4) / 1e4}
}

# Work out the figures from a measured table file; no side effects
#   Given the operating region's largest load in pF, operating_pct is worked out too, with its
#   point and the load. The kit's cells and the buffer study pass no load and get no operating_pct.
proc ::weft::balance::figures {path {operating_load ""}} {
    variable limit
    variable clock_slew
    variable slew_tolerance
    if {$operating_load ne "" && (![string is double -strict $operating_load] || $operating_load <= 0)} {
        error "operating load '$operating_load' is not a positive load in pF"
    }
    set worst 0.0
    set clock_worst 0.0
    set operating ""
    set operating_point {}
    set missed {}
    foreach row [read_table $path] {
        lassign $row slew load rise fall
        set pct [percent $rise $fall]
        set worst [expr {max($worst, $pct)}]
        if {$slew <= $clock_slew + $slew_tolerance} {
            set clock_worst [expr {max($clock_worst, $pct)}]

            # A relative 1e-6 keeps a table load equal to the bound inside it
            if {$operating_load ne "" && $load <= $operating_load * (1 + 1e-6)
                    && ($operating eq "" || $pct > $operating)} {
                set operating $pct
                set operating_point [list $slew $load $rise $fall]
            }
        }
        if {$pct > $limit} {
            lappend missed [list $slew $load $rise $fall $pct]
        }
    }
    set result [dict create worst_pct $worst misses [llength $missed] clock_worst_pct $clock_worst missed $missed]
    if {$operating_load ne ""} {
        if {$operating eq ""} {
            error [format "balance table %s has no point at an input slew up to %s ns and a load up to %.7g pF, so no operating_pct" \
                $path $clock_slew $operating_load]
        }
        dict set result operating_pct $operating
        dict set result operating_load [expr {double($operating_load)}]
        dict set result operating_point $operating_point
    }
    return $result
}

# Lines that the bench prints: the four figures, then one a missing point
proc ::weft::balance::lines {figures} {
    set lines [list [format "worst_pct = %.4f" [dict get $figures worst_pct]] \
        "misses = [dict get $figures misses]" \
        [format "clock_worst_pct = %.4f" [dict get $figures clock_worst_pct]] \
        [format "operating_pct = %.4f" [dict get $figures operating_pct]]]
    foreach point [dict get $figures missed] {
        lassign $point slew load rise fall pct
        lappend lines [format "miss at slew %.7g ns, load %.7g pF: rise %.6f ns, fall %.6f ns, %.4f %%" \
            $slew $load $rise $fall $pct]
    }
    return $lines
}

# Markdown section of one bench run
proc ::weft::balance::markdown {name environment figures} {
    variable limit
    variable clock_slew
    variable operating_fanout
    set lines [list "## $name at [dict get $environment corner]" ""]
    lappend lines [format "Generated by `weft balance %s` (src/balance.tcl) at %g V and %g C, in %s." \
        $name [dict get $environment vdd] [dict get $environment temp] \
        [::weft::views::relative [dict get $environment dir]]] ""
    lappend lines "| figure | value |" "|---|---|"
    lappend lines [format "| worst_pct | %.4f |" [dict get $figures worst_pct]]
    lappend lines "| misses | [dict get $figures misses] |"
    lappend lines [format "| clock_worst_pct | %.4f |" [dict get $figures clock_worst_pct]]
    lappend lines [format "| operating_pct | %.4f |" [dict get $figures operating_pct]] ""
    lassign [dict get $figures operating_point] slew load rise fall
    lappend lines [format "operating_pct is taken at input slews up to %s ns and loads up to %.2f fF, %s times the energy load.\
        Its largest difference is at %.7g ns and %.7g pF, with a rise of %.6f ns and a fall of %.6f ns." \
        $clock_slew [expr {[dict get $figures operating_load] * 1000.0}] $operating_fanout $slew $load $rise $fall] ""
    if {![dict get $figures misses]} {
        lappend lines "No point has a rise and fall delay difference above $limit% of their mean."
    } else {
        lappend lines "Points whose rise and fall delay differ by more than $limit% of their mean:" ""
        lappend lines "| slew (ns) | load (pF) | rise (ns) | fall (ns) | difference (%) |" "|---|---|---|---|---|"
        foreach point [dict get $figures missed] {
            lappend lines [format "| %.7g | %.7g | %.6f | %.6f | %.4f |" {*}$point]
        }
    }
    return [join $lines \n]\n
}

# Turn a measured table into the run's markdown and printed lines; operating_load bounds operating_pct
proc ::weft::balance::summarise {name environment table operating_load} {
    set figures [figures $table $operating_load]
    set folder [results]
    file mkdir $folder
    ::weft::char::write_file [file join $folder ${name}__[dict get $environment corner].md] \
        [markdown $name $environment $figures]
    return [lines $figures]
}

# Run the bench on one cell at the corner that signoff gives; a sizing study passes the
# description of a candidate that the sizing table does not hold
proc ::weft::balance::main {name {description ""}} {
    if {$description eq ""} {
        set description [::weft::cells::lookup $name]
    }
    set cell [bench_cell $name $description]
    set environment [environment]
    ::weft::char::check_netlist [dict get $environment netlist] $name

    # An old result must not outlive a failed run
    file delete [file join [results] ${name}__[dict get $environment corner].md]

    # Find the operating load first, so that a cell without one fails before the simulation
    set operating_load [operating_load $name $description]

    set rows [simulate $cell $environment [::weft::char::table_points]]
    set table [file join [dict get $environment dir] balance_table.tsv]
    write_table $table $rows
    foreach line [summarise $name $environment $table $operating_load] {
        puts $line
    }
}

# Gather every run's markdown into the report
proc ::weft::balance::report {} {
    set folder [results]
    set paths [lsort [glob -nocomplain -directory $folder -types f *.md]]
    if {![llength $paths]} {
        error "no bench results in [::weft::views::relative $folder]; signoff runs weft balance CELL as a spec bench and writes them"
    }
    set cells {}
    set corners {}
    set sections {}
    foreach path $paths {
        if {![regexp {^(.+)__(.+)\.md$} [file tail $path] -> cell corner]} {
            error "[::weft::views::relative $path] is not named CELL__CORNER.md"
        }
        if {$cell ni $cells} {
            lappend cells $cell
        }
        if {$corner ni $corners} {
            lappend corners $corner
        }
        set handle [open $path r]
        lappend sections [string trim [read $handle] \n]
        close $handle
    }

    set heading [list "# Rise and fall delay balance" ""]
    lappend heading "Generated by `weft balance -report` (src/balance.tcl) from the runs of `weft balance` for\
        [join $cells {, }] at [join $corners {, }]; never edit it by hand."
    set path [::weft::env::path reports balance.md]
    file mkdir [file dirname $path]
    ::weft::char::write_file $path "[join [list [join $heading \n] {*}$sections] \n\n]\n"
    puts "weft: wrote [::weft::views::relative $path]"
}
