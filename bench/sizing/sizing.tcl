# weft sizing bench arithmetic

namespace eval ::weft::bench::sizing {}

# Read the swept ratios from the deck's loop
proc ::weft::bench::sizing::deck_ratios {deck} {
    if {![regexp -line {^\s*foreach\s+ratio\s+(.+?)\s*$} $deck -> list]} {
        error "deck has no 'foreach ratio' loop"
    }
    set ratios [regexp -all -inline {\S+} $list]
    foreach ratio $ratios {
        if {![string is double -strict $ratio]} {
            error "deck ratio '$ratio' is not a number"
        }
    }
    if {[llength $ratios] < 2} {
        error "deck sweeps [llength $ratios] ratio(s), at least 2 are needed"
    }
    return $ratios
}

# Read the band total from the deck, in nm
proc ::weft::bench::sizing::deck_total {deck} {
    if {![regexp -line {^\s*let\s+total\s*=\s*(\S+)\s*$} $deck -> total]
            || ![string is double -strict $total]} {
        error "deck has no 'let total = <um>' line"
    }
    return [expr {round($total * 1000)}]
}

# Collect one row per expected ratio from the simulator output
proc ::weft::bench::sizing::parse {output ratios} {
    set found [dict create]
    foreach line [split $output \n] {
        set line [string trim $line]
        if {![string match "ratio =*" $line]} {
            continue
        }

        # Check the line whole, so that an empty measurement is caught
        set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
        if {![regexp "^ratio = (\\S+) tf_ps = ($number) tr_ps = ($number)\$" \
                $line -> ratio fall rise]} {
            error "garbled result line: '$line'"
        }
        if {$ratio ni $ratios} {
            error "result for ratio $ratio, which the deck does not sweep"
        }
        if {[dict exists $found $ratio]} {
            error "ratio $ratio reported twice"
        }
        if {$fall <= 0 || $rise <= 0} {
            error "ratio $ratio has a delay that is not positive: '$line'"
        }
        dict set found $ratio [list $fall $rise]
    }

    # Keep the deck's order and miss nothing
    set rows {}
    foreach ratio $ratios {
        if {![dict exists $found $ratio]} {
            error "no result line for ratio $ratio"
        }
        lassign [dict get $found $ratio] fall rise
        lappend rows [list $ratio $fall $rise]
    }
    return $rows
}

# Find the ratio where rise and fall delay are equal
proc ::weft::bench::sizing::crossing {rows} {
    if {[llength $rows] < 2} {
        error "at least 2 rows are needed, got [llength $rows]"
    }
    set previous {}
    foreach row $rows {
        set ratio [lindex $row 0]
        if {$previous ne {} && $ratio <= [lindex $previous 0]} {
            error "ratios must rise, $ratio follows [lindex $previous 0]"
        }
        set previous $row
    }

    # Gather every point or interval where tr - tf reaches zero
    set hits {}
    set count [llength $rows]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $rows $index] ratio fall rise
        set here [expr {$rise - $fall}]
        if {$here == 0} {
            lappend hits [expr {double($ratio)}]
            continue
        }
        if {$index + 1 == $count} {
            break
        }
        lassign [lindex $rows $index+1] next_ratio next_fall next_rise
        set next [expr {$next_rise - $next_fall}]
        if {$next != 0 && ($here < 0) != ($next < 0)} {
            lappend hits [expr {$ratio + ($next_ratio - $ratio) * $here / ($here - $next)}]
        }
    }

    # Refuse an empty or ambiguous answer
    if {[llength $hits] == 0} {
        lassign [lindex $rows 0] first
        lassign [lindex $rows end] last
        error "tr - tf never changes sign between ratios $first and $last"
    }
    if {[llength $hits] > 1} {
        error "tr - tf changes sign [llength $hits] times, near [join [lmap hit $hits {format %.3f $hit}] {, }]"
    }
    return [lindex $hits 0]
}

# Split the band total at a ratio, on the grid
proc ::weft::bench::sizing::split_unit {ratio total grid} {
    if {$ratio <= 0} {
        error "ratio must be positive, got $ratio"
    }
    if {$total % $grid != 0} {
        error "band total $total nm is off the $grid nm grid"
    }
    set wn [expr {round($total / (1.0 + $ratio) / $grid) * $grid}]
    return [list $wn [expr {$total - $wn}]]
}

# Keep a unit of one finger a band: a side wider than its band takes the band whole, and the other
# side keeps the ratio. Returns N and P in nm and which side was capped (n, p or empty).
proc ::weft::bench::sizing::fit_bands {wn wp ratio nband pband grid} {
    if {$ratio <= 0} {
        error "ratio must be positive, got $ratio"
    }
    if {$nband <= 0 || $pband <= 0} {
        error "bands must be positive, got N $nband nm and P $pband nm"
    }
    set side ""
    if {$wp > $pband} {
        set wp $pband
        set wn [expr {round($pband / $ratio / $grid) * $grid}]
        set side p
    }

    # a ratio that overflows both bands leaves N at its band and P below its own
    if {$wn > $nband} {
        set wn $nband
        set wp [expr {min($pband, round($nband * $ratio / $grid) * $grid)}]
        set side n
    }
    return [list $wn $wp $side]
}

# Lay out the sweep as a table
proc ::weft::bench::sizing::table {rows} {
    set lines [list [format "%-6s %8s %8s %8s" ratio tf_ps tr_ps tr-tf]]
    foreach row $rows {
        lassign $row ratio fall rise
        lappend lines [format "%-6s %8.2f %8.2f %8.2f" $ratio $fall $rise [expr {$rise - $fall}]]
    }
    return [join $lines \n]
}

# Put a new unit and its run into the sizing table's text
proc ::weft::bench::sizing::rewrite {text wn wp note} {
    set lines [split $text \n]
    set pattern {^(\s*)variable unit \[dict create wn \d+ wp \d+ l (\d+)\]\s*$}
    set matches [lsearch -all -regexp $lines $pattern]
    if {[llength $matches] != 1} {
        error "sizing table must hold exactly one 'variable unit' line, found [llength $matches]"
    }
    set at [lindex $matches 0]
    regexp $pattern [lindex $lines $at] -> indent length

    # Replace the comment block directly above the unit line
    set start $at
    while {$start > 0 && [string match "#*" [string trim [lindex $lines $start-1]]]} {
        incr start -1
    }
    set block {}
    foreach comment $note {
        lappend block "$indent# $comment"
    }
    lappend block "${indent}variable unit \[dict create wn $wn wp $wp l $length\]"
    return [join [lreplace $lines $start $at {*}$block] \n]
}
