# Tap placement arithmetic

namespace eval ::weft::bench::placement {}

# Check that a figure is a positive number
proc ::weft::bench::placement::positive {what value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$what must be a positive number, got '$value'"
    }
}

# Cell area in um2 for each um of N width, from nm
proc ::weft::bench::placement::per_drive {width height drive wn} {
    foreach {what value} [list width $width height $height drive $drive "N width" $wn] {
        positive $what $value
    }
    set area [expr {$width * $height / 1e6}]
    return [expr {$area / ($drive * $wn / 1000.0)}]
}

# Name with the least figure among {name figure} pairs; a tie is refused
proc ::weft::bench::placement::least {pairs} {
    if {![llength $pairs]} {
        error "no figures to compare"
    }
    set best {}
    set tied 0
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "garbled figure '$pair'"
        }
        lassign $pair name figure
        positive "figure of $name" $figure
        if {$best eq {} || $figure < [lindex $best 1]} {
            set best $pair
            set tied 0
        } elseif {$figure == [lindex $best 1]} {
            set tied 1
        }
    }
    if {$tied} {
        error "[lindex $best 0] ties for the least figure, [lindex $best 1]"
    }
    return [lindex $best 0]
}

# Placement that wins most drives; a split vote is refused
proc ::weft::bench::placement::majority {winners} {
    if {![llength $winners]} {
        error "no drives to count"
    }
    set counts [dict create]
    foreach name $winners {
        dict incr counts $name
    }
    set ranked [lsort -stride 2 -index 1 -integer -decreasing $counts]
    if {[llength $ranked] > 2 && [lindex $ranked 1] == [lindex $ranked 3]} {
        error "no placement wins most drives: $counts"
    }
    return [lindex $ranked 0]
}

# Ratio of the sweep row whose rise and fall delays lie closest
proc ::weft::bench::placement::nearest {rows} {
    if {![llength $rows]} {
        error "no sweep rows"
    }
    set best {}
    foreach row $rows {
        if {[llength $row] != 3} {
            error "garbled sweep row '$row'"
        }
        lassign $row ratio fall rise
        foreach {what value} [list ratio $ratio tf $fall tr $rise] {
            positive $what $value
        }
        set gap [expr {abs($rise - $fall)}]
        if {$best eq {} || $gap < [lindex $best 1]} {
            set best [list $ratio $gap]
        }
    }
    return [lindex $best 0]
}
