# Clock buffer study arithmetic

source [file join [file dirname [file normalize [info script]]] runner.tcl]

namespace eval ::weft::bench::clkbuf {
    # Figures that the balance bench must print, in this order
    variable figures {worst_pct misses clock_worst_pct}

    # Point of the delay table that gives the small-load delay: slew in ns, load in pF
    variable small_slew 0.1224745
    variable small_load 0.0005
}

# Canonical text of a candidate, used to run each one once
proc ::weft::bench::clkbuf::key {point} {
    set widths [lmap stage [dict get $point widths] {
        format %d/%d [dict get $stage wn] [dict get $stage wp]
    }]
    format "S%d T%s L%s %s" [dict get $point stages] [dict get $point taper] \
        [dict get $point load] [join $widths " "]
}

# The sizing-table entry of a candidate
proc ::weft::bench::clkbuf::sizing {point} {
    dict create stages [dict get $point widths] taper [dict get $point taper] load [dict get $point load]
}

# Candidates one step away on each axis: each stage's P width, then the load
proc ::weft::bench::clkbuf::neighbours {point steps} {
    set grid 5
    set result {}
    set count [llength [dict get $point widths]]
    for {set k 0} {$k < $count} {incr k} {
        foreach sign {-1 1} {
            set widths [dict get $point widths]
            set stage [lindex $widths $k]
            set wp [expr {[dict get $stage wp] + $sign * [dict get $steps wp]}]
            set wp [expr {int(round(double($wp) / $grid)) * $grid}]
            lset widths $k [dict set stage wp $wp]
            lappend result [dict replace $point widths $widths]
        }
    }
    foreach sign {-1 1} {
        set load [expr {[dict get $point load] + $sign * [dict get $steps load]}]
        if {$load < 0} {
            continue
        }
        lappend result [dict replace $point load [format %g $load]]
    }
    return $result
}

# Read the figures that the balance bench printed
proc ::weft::bench::clkbuf::figures {output} {
    variable figures
    set found [dict create]
    foreach line [split $output \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $figures} {
            continue
        }
        if {![string is double -strict $value]} {
            error "balance bench printed '$name = $value', not a number"
        }
        if {[dict exists $found $name]} {
            error "balance bench printed $name twice"
        }
        dict set found $name $value
    }
    foreach name $figures {
        if {![dict exists $found $name]} {
            error "balance bench printed no $name"
        }
    }
    return $found
}

# Mean of rise and fall delay at the small-load point, in ps, from the rows of a balance table
proc ::weft::bench::clkbuf::small_delay {rows} {
    variable small_slew
    variable small_load
    foreach row $rows {
        lassign $row slew load rise fall
        if {abs($slew - $small_slew) < 1e-6 && abs($load - $small_load) < 1e-9} {
            return [expr {($rise + $fall) / 2.0 * 1000.0}]
        }
    }
    error "balance table has no point at $small_slew ns and $small_load pF"
}

# A candidate's score: its largest worst_pct over the corners
proc ::weft::bench::clkbuf::score {result} {
    set worst {}
    dict for {corner figures} [dict get $result corners] {
        lappend worst [dict get $figures worst_pct]
    }
    if {![llength $worst]} {
        error "candidate [dict get $result index] has no corner"
    }
    return [tcl::mathfunc::max {*}$worst]
}

# Order two results: lower score, then shorter small-load delay, then smaller area, then earlier
proc ::weft::bench::clkbuf::compare {a b} {
    foreach value [list [score $a] [dict get $a delay] [dict get $a area]] \
            other [list [score $b] [dict get $b delay] [dict get $b area]] {
        if {$value < $other} {
            return -1
        }
        if {$value > $other} {
            return 1
        }
    }
    return [expr {[dict get $a index] < [dict get $b index] ? -1 : [dict get $a index] > [dict get $b index]}]
}

# The best of a list of results, optionally among one stage count
proc ::weft::bench::clkbuf::best {results {stages ""}} {
    set best {}
    foreach result $results {
        if {$stages ne "" && [dict get $result point stages] != $stages} {
            continue
        }
        if {![llength $best] || [compare $result $best] < 0} {
            set best $result
        }
    }
    if {![llength $best]} {
        error "no candidate[expr {$stages eq "" ? "" : " with $stages stages"}] to choose from"
    }
    return $best
}

# Replace the clkbuf entry of the sizing table, with the comment lines just above it
proc ::weft::bench::clkbuf::rewrite {text block} {
    ::weft::bench::sizing::rewrite $text clkbuf $block
}

# Text of the clkbuf entry for chosen points keyed by stage count, with the run's record
proc ::weft::bench::clkbuf::block {chosen record} {
    ::weft::bench::sizing::entries clkbuf $chosen $record
}
