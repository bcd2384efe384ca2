# Clock buffer study arithmetic

source [file join [file dirname [file normalize [info script]]] runner.tcl]

namespace eval ::weft::bench::clkbuf {
    # Figures that the balance bench must print, in this order
    variable figures {worst_pct misses clock_worst_pct operating_pct}

    # Point of the delay table that gives the small-load delay: slew in ns, load in pF
    variable small_slew 0.1224745
    variable small_load 0.0005

    # Energy point: TT table slew in ns and supply in V; the load comes from ::weft::energy::load
    variable energy_slew 0.1224745
    variable energy_vdd 1.80

    # A candidate whose score is above limit is never chosen. Among those at most preferred whose
    # operating difference is at most operating_preferred, the least energy wins.
    variable limit 10
    variable preferred 9
    variable operating_preferred 2

    # Defaults of the optional keys of a sizing entry, in nm and devices
    variable default_l 150
    variable default_stack 1
    variable default_load_l 150

    # Drives that have a coarse grid
    variable drives {4 16}

    # The project's targets against the kit's clock buffer, as multiples of its figure
    variable targets {energy 1.25 area 1.5 edge 1.0}
}

# Rows of the targets table: figure, weft's value, the kit's, their ratio, the target and whether it
# is met. weft and kit give energy_fJ, area_um2, rise_ns and fall_ns; an edge is the slower of the two.
proc ::weft::bench::clkbuf::targets {weft kit} {
    variable targets
    set rows {}
    foreach {name limit} $targets {
        set values {}
        foreach side [list $weft $kit] {
            foreach key {energy_fJ area_um2 rise_ns fall_ns} {
                if {![dict exists $side $key] || ![string is double -strict [dict get $side $key]]} {
                    error "a side of the targets has no number $key"
                }
            }
            switch -- $name {
                energy { lappend values [dict get $side energy_fJ] }
                area { lappend values [dict get $side area_um2] }
                edge { lappend values [expr {1000.0 * max([dict get $side rise_ns], [dict get $side fall_ns])}] }
            }
        }
        lassign $values ours theirs
        if {$theirs <= 0} {
            error "the kit's $name is $theirs, not a positive figure"
        }
        set ratio [expr {$ours / $theirs}]
        lappend rows [list $name $ours $theirs $ratio $limit [expr {$ratio <= $limit}]]
    }
    return $rows
}

# Value of an optional key of a dict, or its default
proc ::weft::bench::clkbuf::optional {values key default} {
    expr {[dict exists $values $key] ? [dict get $values $key] : $default}
}

# A point from a sizing entry, with every optional key filled in. A stage's gate lengths are
# held as ln and lp, each from its own key, else from l, else the default.
proc ::weft::bench::clkbuf::point {drive stages entry} {
    variable default_l
    variable default_stack
    variable default_load_l
    set widths [lmap stage [dict get $entry stages] {
        set length [optional $stage l $default_l]
        foreach key {ln lp} {
            if {![dict exists $stage $key]} {
                dict set stage $key $length
            }
        }
        set stage [dict remove $stage l]
        if {![dict exists $stage stack]} {
            dict set stage stack $default_stack
        }
        set stage
    }]
    set point [dict merge [dict remove $entry stages] [dict create drive $drive stages $stages widths $widths]]
    if {![dict exists $point load_l]} {
        dict set point load_l $default_load_l
    }
    return $point
}

# Short text of a number: no trailing zeros
proc ::weft::bench::clkbuf::number {value} {
    format %g $value
}

# Gate lengths of a point's stage as one l where both types share it, else as ln and lp,
# leaving out the default
proc ::weft::bench::clkbuf::lengths {stage} {
    variable default_l
    set ln [optional $stage ln $default_l]
    set lp [optional $stage lp $default_l]
    if {$ln != $lp} {
        return [dict create ln $ln lp $lp]
    }
    if {$ln != $default_l} {
        return [dict create l $ln]
    }
    return {}
}

# Text of one stage: N/P per unit, then the gate lengths and stack where they are not the defaults
proc ::weft::bench::clkbuf::stage_text {stage} {
    variable default_stack
    set text [format %d/%d [dict get $stage wn] [dict get $stage wp]]
    dict for {key value} [lengths $stage] {
        append text :$key[number $value]
    }
    if {[optional $stage stack $default_stack] != $default_stack} {
        append text :s[dict get $stage stack]
    }
    foreach key [lsort [dict keys [dict remove $stage wn wp l ln lp stack]]] {
        append text :$key[dict get $stage $key]
    }
    return $text
}

# Canonical text of a candidate, used to run each one once
proc ::weft::bench::clkbuf::key {point} {
    variable default_load_l
    set text [format "X%d S%d T%s L%s" [dict get $point drive] [dict get $point stages] \
        [number [dict get $point taper]] [number [dict get $point load]]]
    set load_l [optional $point load_l $default_load_l]
    if {[dict get $point load] > 0 && $load_l != $default_load_l} {
        append text " LL[number $load_l]"
    }
    foreach key [lsort [dict keys [dict remove $point drive stages taper load load_l widths]]] {
        append text " $key[dict get $point $key]"
    }
    append text " " [join [lmap stage [dict get $point widths] {stage_text $stage}] " "]
}

# The sizing-table entry of a candidate, without the optional keys at their defaults
proc ::weft::bench::clkbuf::sizing {point} {
    variable default_stack
    variable default_load_l
    set stages [lmap stage [dict get $point widths] {
        set given [lengths $stage]
        set stage [dict remove $stage l ln lp]
        set front [dict create wn [dict get $stage wn] wp [dict get $stage wp]]
        set stage [dict merge $front $given [dict remove $stage wn wp]]
        if {[optional $stage stack $default_stack] == $default_stack} {
            set stage [dict remove $stage stack]
        }
        set stage
    }]
    set entry [dict create stages $stages taper [dict get $point taper] load [dict get $point load]]
    set load_l [optional $point load_l $default_load_l]
    if {[dict get $point load] > 0 && $load_l != $default_load_l} {
        dict set entry load_l $load_l
    }
    dict merge $entry [dict remove $point drive stages taper load load_l widths]
}

# Units of the first stage of a point
proc ::weft::bench::clkbuf::first_units {point} {
    expr {double([dict get $point drive]) / [dict get $point taper] ** ([dict get $point stages] - 1)}
}

# A two-stage point, with the first stage's gate length (one for both types, or an N and P pair),
# stack and N width and the load's gate length. N is the unit's unless given.
proc ::weft::bench::clkbuf::grid_point {drive taper load wp1 wp2 {l1 150} {stack1 1} {load_l 150} {wn1 ""}} {
    set wn [dict get $::weft::sizing::unit wn]
    if {$wn1 eq ""} {
        set wn1 $wn
    }
    lassign $l1 ln lp
    if {$lp eq ""} {
        set lp $ln
    }
    dict create drive $drive stages 2 taper $taper load $load load_l $load_l \
        widths [list [dict create wn $wn1 wp $wp1 ln $ln lp $lp stack $stack1] \
            [dict create wn $wn wp $wp2 ln 150 lp 150 stack 1]]
}

# Coarse candidates of a drive, in the order they run; drive 4 starts with the current entry
#   A weak first stage (long gate, two devices in series, or for drive 16 a small first stage) or a
#   load on n1 slows n1 so that the output stage follows the input ramp. A long-channel load gives
#   the same capacitance in fewer columns. A longer pfet pulls the first stage's switching point
#   down far more than a longer nfet, so a first stage weakened by its gates takes the longer gate
#   on the nfet.
proc ::weft::bench::clkbuf::coarse {drive {current ""}} {
    set wp [dict get $::weft::sizing::unit wp]
    set points {}
    switch -- $drive {
        4 {
            if {$current eq ""} {
                error "drive 4 starts from the current two-stage entry, and none was given"
            }
            lappend points [point 4 2 $current]

            # Plain first stage of one unit, output P around the balanced ratio. On the unit of
            # template 2 the output stage's gates load n1 less against the first stage than on
            # the first template, so the load that balances it is larger.
            foreach load {2 3 4 5} {
                foreach wp2 {1000 1100 1215} {
                    lappend points [grid_point 4 4 $load $wp $wp2]
                }
            }

            # Long-channel loads of 3.7 to 5.3 plain units of gate capacitance
            foreach {load load_l} {1.5 400 1 550 1 800} {
                lappend points [grid_point 4 4 $load $wp 1100 150 1 $load_l]
            }

            # Longer first-stage gate on both types, then on the nfet more than the pfet
            foreach l1 {200 300} {
                lappend points [grid_point 4 4 2 $wp 1100 $l1]
            }
            foreach pair {{300 150} {300 200} {400 200} {500 250}} {
                foreach load {2 4} {
                    lappend points [grid_point 4 4 $load $wp 1100 $pair]
                }
            }

            # Two first-stage devices in series, the narrower N keeping the switching point
            foreach wn1 {420 440 460} {
                foreach load {0 1 2} {
                    lappend points [grid_point 4 4 $load $wp 1100 150 2 150 $wn1]
                }
            }
            foreach pair {{200 150} {250 150}} {
                lappend points [grid_point 4 4 0 $wp 1100 $pair 2]
            }
        }
        16 {
            # First stages of 4, 2 and 1 units
            foreach taper {4 8 16} {
                foreach load {0 1} {
                    foreach wp2 {1100 1215} {
                        lappend points [grid_point 16 $taper $load $wp $wp2]
                    }
                }
            }

            # One unit as two devices in series
            foreach wn1 {420 460} {
                lappend points [grid_point 16 16 0 $wp 1100 150 2 150 $wn1]
            }

            # Long-channel loads
            foreach taper {4 8} load {1 0.5} {
                lappend points [grid_point 16 $taper $load $wp 1100 150 1 500]
            }

            # Longer first-stage gates, on both types and on the nfet more than the pfet
            foreach taper {8 16} l1 {200 250} {
                lappend points [grid_point 16 $taper 0 $wp 1100 $l1]
            }
            foreach taper {4 8 8 16} pair {{300 150} {300 150} {400 200} {300 200}} {
                lappend points [grid_point 16 $taper 0 $wp 1100 $pair]
            }
        }
        default {
            variable drives
            error "no coarse grid for drive $drive (drives: [join $drives {, }])"
        }
    }
    return $points
}

# Whether a described cell holds the gate lengths and stacks that a point asks for; empty when it
# does, else the first difference
proc ::weft::bench::clkbuf::drawn {point description} {
    variable default_stack
    set index 0
    foreach stage [dict get $point widths] cell [dict get $description stages] {
        incr index
        if {$cell eq ""} {
            return "the cell has no stage $index"
        }
        foreach key {ln lp} type {{an N} {a P}} {
            if {![dict exists $cell $key]} {
                return "stage $index of the cell gives no $key"
            }
            if {[dict get $cell $key] != [dict get $stage $key]} {
                return "stage $index is drawn with $type gate of [dict get $cell $key] nm, not [dict get $stage $key] nm"
            }
        }
        set stack [optional $cell stack $default_stack]
        if {$stack != [dict get $stage stack]} {
            return "stage $index is drawn with stack $stack, not [dict get $stage stack]"
        }
    }
    if {[dict get $point load] > 0} {
        foreach device [optional $description loads {}] {
            if {[dict get $device l] != [dict get $point load_l]} {
                return "the load on n1 is drawn with l [dict get $device l] nm, not [dict get $point load_l] nm"
            }
        }
    }
    return ""
}

# Candidates one step away on each axis: each stage's P width, the first stage's N width, the
# load, the first stage's N and P gate lengths and the load's gate length, where the point has a load
proc ::weft::bench::clkbuf::neighbours {point steps} {
    variable default_l
    variable default_load_l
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
        set widths [dict get $point widths]
        set stage [lindex $widths 0]
        set wn [expr {int(round(([dict get $stage wn] + $sign * [dict get $steps wn]) / double($grid))) * $grid}]
        lset widths 0 [dict set stage wn $wn]
        lappend result [dict replace $point widths $widths]
    }
    foreach sign {-1 1} {
        set load [expr {[dict get $point load] + $sign * [dict get $steps load]}]
        if {$load < 0} {
            continue
        }
        lappend result [dict replace $point load [number $load]]
    }
    foreach key {ln lp} {
        foreach sign {-1 1} {
            set widths [dict get $point widths]
            set stage [lindex $widths 0]
            set l [expr {int(round(([dict get $stage $key] + $sign * [dict get $steps l]) / double($grid))) * $grid}]
            if {$l < $default_l} {
                continue
            }
            lset widths 0 [dict set stage $key $l]
            lappend result [dict replace $point widths $widths]
        }
    }
    if {[dict get $point load] > 0} {
        foreach sign {-1 1} {
            set load_l [expr {int(round(([dict get $point load_l] + $sign * [dict get $steps load_l]) / double($grid))) * $grid}]
            if {$load_l < $default_load_l} {
                continue
            }
            lappend result [dict replace $point load_l $load_l]
        }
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

# Energy per cycle at the energy point, in fJ, from the rows of a TT balance table
proc ::weft::bench::clkbuf::energy {rows load} {
    variable energy_slew
    variable energy_vdd
    set figures [::weft::energy::at $rows $energy_slew $load]
    ::weft::energy::per_cycle [dict get $figures rise_energy_fJ] [dict get $figures fall_energy_fJ] $load $energy_vdd
}

# A candidate's score: its largest worst_pct over the corners
proc ::weft::bench::clkbuf::score {result} {
    set worst {}
    dict for {corner figures} [dict get $result corners] {
        lappend worst [dict get $figures worst_pct]
    }
    if {![llength $worst]} {
        error "candidate [name $result] has no corner"
    }
    return [tcl::mathfunc::max {*}$worst]
}

# A candidate's operating difference: its largest operating_pct over the corners
proc ::weft::bench::clkbuf::operating {result} {
    set values {}
    dict for {corner figures} [dict get $result corners] {
        if {![dict exists $figures operating_pct]} {
            error "candidate [name $result] has no operating_pct at $corner"
        }
        set value [dict get $figures operating_pct]
        if {![regexp "^$::weft::wave::number\$" $value] || $value < 0} {
            error "candidate [name $result] has operating_pct '$value' at $corner, not a number of at least 0"
        }
        lappend values $value
    }
    if {![llength $values]} {
        error "candidate [name $result] has no corner"
    }
    return [tcl::mathfunc::max {*}$values]
}

proc ::weft::bench::clkbuf::name {result} {
    format c%03d [dict get $result index]
}

# A positive figure of a result, or an error that names the candidate
proc ::weft::bench::clkbuf::figure {result key} {
    if {![dict exists $result $key]} {
        error "candidate [name $result] has no $key"
    }
    set value [dict get $result $key]
    if {![regexp "^$::weft::wave::number\$" $value] || $value <= 0} {
        error "candidate [name $result] has $key '$value', not a positive number"
    }
    return $value
}

# Keys that order results: the tier, then energy first in the preferred tier, the operating
# difference first among the rest within the preferred score, and the score first beyond it
proc ::weft::bench::clkbuf::order {result} {
    variable limit
    variable preferred
    variable operating_preferred
    set score [score $result]
    set operating [operating $result]
    set energy [figure $result energy]
    set area [figure $result area]
    set delay [figure $result delay]
    set index [dict get $result index]
    if {$score <= $preferred && $operating <= $operating_preferred} {
        return [list 0 $energy $area $delay $index]
    }
    if {$score <= $preferred} {
        return [list 1 $operating $energy $area $delay $index]
    }
    list [expr {$score <= $limit ? 2 : 3}] $score $energy $area $delay $index
}

# Order two results by their keys
proc ::weft::bench::clkbuf::compare {a b} {
    foreach value [order $a] other [order $b] {
        if {$value < $other} {
            return -1
        }
        if {$value > $other} {
            return 1
        }
    }
    return 0
}

# The first result in the order, whether or not it may be chosen; every result must have its figures
proc ::weft::bench::clkbuf::leader {results} {
    if {![llength $results]} {
        error "no candidate to choose from"
    }
    set best {}
    foreach result $results {
        order $result
        if {![llength $best] || [compare $result $best] < 0} {
            set best $result
        }
    }
    return $best
}

# Family of a point: the first stage's units and stack, which the pattern search does not change
proc ::weft::bench::clkbuf::family {point} {
    set stage [lindex [dict get $point widths] 0]
    format "%s units, stack %s" [number [first_units $point]] [optional $stage stack 1]
}

# Steps of the pattern search from a family's leader: the first steps, the least ones and the
# rounds. A series first stage sits within a few points of the limit at far less energy, so its
# N width takes finer steps and it runs twice the rounds.
proc ::weft::bench::clkbuf::search {point rounds} {
    set steps [dict create wp 80 wn 40 load 1 l 50 load_l 200]
    set least [dict create wp 20 wn 10 load 0.5 l 25 load_l 100]
    if {![string is integer -strict $rounds] || $rounds < 1} {
        error "rounds must be a positive integer, got '$rounds'"
    }
    if {[optional [lindex [dict get $point widths] 0] stack 1] > 1} {
        dict set steps wn 20
        dict set least wn 5
        set rounds [expr {2 * $rounds}]
    }
    dict create steps $steps least $least rounds $rounds
}

# Leader of each family whose leader's score is at most reach, in the order of the choice
proc ::weft::bench::clkbuf::leaders {results reach} {
    set groups [dict create]
    foreach result $results {
        dict lappend groups [family [dict get $result point]] $result
    }
    set kept {}
    dict for {name members} $groups {
        set best [leader $members]
        if {[score $best] <= $reach} {
            lappend kept $best
        }
    }
    lsort -command ::weft::bench::clkbuf::compare $kept
}

# The chosen result: the first in the order, which must be within the limit
proc ::weft::bench::clkbuf::best {results} {
    variable limit
    set best [leader $results]
    if {[score $best] > $limit} {
        error [format "no candidate has a worst_pct within %s%% at both CI corners; the least is %s, %.4f%%" \
            $limit [name $best] [score $best]]
    }
    return $best
}

# Why the chosen result won, in one sentence
proc ::weft::bench::clkbuf::reason {results chosen} {
    variable limit
    variable preferred
    variable operating_preferred
    set balanced 0
    set within 0
    set allowed 0
    foreach result $results {
        set score [score $result]
        incr balanced [expr {$score <= $preferred && [operating $result] <= $operating_preferred}]
        incr within [expr {$score <= $preferred}]
        incr allowed [expr {$score <= $limit}]
    }
    set count [llength $results]
    if {[score $chosen] <= $preferred && [operating $chosen] <= $operating_preferred} {
        return [format "It draws the least energy of the candidates whose worst_pct is at most %s%% and operating_pct at most %s%% at both CI corners (%d of %d)." \
            $preferred $operating_preferred $balanced $count]
    }
    if {[score $chosen] <= $preferred} {
        return [format "No candidate within %s%% has an operating_pct within %s%%, and it has the least operating_pct of those within %s%% (%d of %d)." \
            $preferred $operating_preferred $preferred $within $count]
    }
    format "No candidate is within %s%%, and it has the least worst_pct of those within %s%% (%d of %d)." \
        $preferred $limit $allowed $count
}

# Whether the chosen result replaces the current entry. A choice in a better tier of the order
# (balance first) replaces it; in the same tier it must come first in the order at an equal or
# smaller area. Returns {replace reason}.
proc ::weft::bench::clkbuf::replaces {current chosen} {
    if {[dict get $chosen index] == [dict get $current index]} {
        return [list 0 "the current entry ([name $current]) is itself the choice"]
    }
    set tier [lindex [order $chosen] 0]
    set old_tier [lindex [order $current] 0]
    set energy [figure $chosen energy]
    set area [figure $chosen area]
    set figures [format "%s has worst %.2f%% and operating %.2f%% and draws %.2f fJ at %.2f um2, the current entry (%s) %.2f%%, %.2f%%, %.2f fJ and %.2f um2" \
        [name $chosen] [score $chosen] [operating $chosen] $energy $area \
        [name $current] [score $current] [operating $current] [figure $current energy] [figure $current area]]
    if {$tier < $old_tier} {
        return [list 1 "$figures, so the choice is better balanced"]
    }
    if {$tier > $old_tier || [compare $chosen $current] >= 0} {
        return [list 0 "$figures, so the choice does not rank ahead of it"]
    }
    if {$area > [figure $current area]} {
        return [list 0 "$figures, so the choice ranks ahead of it but takes more area"]
    }
    list 1 "$figures, so the choice ranks ahead of it at an equal or smaller area"
}

# Words of a text in lines of at most width characters
proc ::weft::bench::clkbuf::wrap {text width} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [expr {$line eq "" ? $word : "$line $word"}]
        }
    }
    if {$line ne ""} {
        lappend lines $line
    }
    return $lines
}

# Text of a stage dict in the table: wn and wp first
proc ::weft::bench::clkbuf::stage_entry {stage} {
    set words [list wn [dict get $stage wn] wp [dict get $stage wp]]
    dict for {key value} [dict remove $stage wn wp] {
        lappend words $key $value
    }
    return "{[join $words { }]}"
}

# Text of an entry in the table: stages, taper and load first
proc ::weft::bench::clkbuf::entry_text {entry} {
    set words [list stages "{[join [lmap stage [dict get $entry stages] {stage_entry $stage}] { }]}" \
        taper [dict get $entry taper] load [dict get $entry load]]
    dict for {key value} [dict remove $entry stages taper load] {
        lappend words $key $value
    }
    return "\[dict create [join $words { }]\]"
}

# Lines of the clkbuf entry: each drive, then each stage count
proc ::weft::bench::clkbuf::table_lines {table} {
    set drives [lsort -integer [dict keys $table]]
    set lines [list "    variable clkbuf \[dict create \\"]
    foreach drive $drives {
        set counts [lsort -integer [dict keys [dict get $table $drive]]]
        lappend lines "        $drive \[dict create \\"
        foreach count $counts {
            set text "            $count [entry_text [dict get $table $drive $count]]"
            if {$count != [lindex $counts end]} {
                append text " \\"
            } elseif {$drive != [lindex $drives end]} {
                append text "\] \\"
            } else {
                append text "\]\]"
            }
            lappend lines $text
        }
    }
    return $lines
}

# Clock buffer table and each drive's record from the sizing table's text
#   Returns {table records}; records by drive, each a list of lines
proc ::weft::bench::clkbuf::read_sizing {text} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines {^\s*variable\s+clkbuf\s}]
    if {$start < 0} {
        error "sizing table has no 'variable clkbuf' entry"
    }
    set end $start
    while {![info complete [join [lrange $lines $start $end] \n]\n]} {
        incr end
        if {$end >= [llength $lines]} {
            error "sizing table's clkbuf entry does not end"
        }
    }

    # Evaluate the entry alone, away from the running tool
    set safe [interp create -safe]
    try {
        if {[catch {$safe eval [list namespace eval ::sizing [join [lrange $lines $start $end] \n]]} message]} {
            error "sizing table's clkbuf entry does not evaluate: $message"
        }
        set table [$safe eval {set ::sizing::clkbuf}]
    } finally {
        interp delete $safe
    }

    # Check the shape: drive, then stage count, then an entry with stages
    if {[catch {dict size $table}]} {
        error "sizing table's clkbuf entry is not a dict"
    }
    dict for {drive counts} $table {
        if {![string is integer -strict $drive] || $drive < 1} {
            error "sizing table's clkbuf entry is keyed by '$drive', not by drive"
        }
        if {[catch {dict size $counts}] || [dict exists $counts stages]} {
            error "sizing table's clkbuf entry under $drive is not keyed by stage count; the study reads a table keyed by drive and then stage count"
        }
        dict for {count entry} $counts {
            if {![string is integer -strict $count] || [catch {dict exists $entry stages} found] || !$found} {
                error "sizing table's clkbuf entry $drive $count is not a sizing entry"
            }
        }
    }

    # Split the comment above into the general part and one record a drive
    set comment {}
    set top $start
    while {$top > 0 && [regexp {^\s*#} [lindex $lines $top-1]]} {
        incr top -1
        set comment [linsert $comment 0 [regsub {^\s*# ?} [lindex $lines $top] ""]]
    }
    set records [dict create]
    set drive ""
    set marked 0
    foreach line $comment {
        if {[regexp {^CLKBUFX([1-9][0-9]*): ?(.*)$} $line -> drive rest]} {
            set marked 1
            dict set records $drive [list $rest]
            continue
        }
        if {$line eq ""} {
            set drive ""
            continue
        }
        if {$drive ne ""} {
            dict lappend records $drive $line
        }
    }

    # A comment without records is the record of the one drive in the table
    if {!$marked && [llength $comment]} {
        if {[dict size $table] != 1} {
            error "sizing table's clkbuf comment names no drive, and the table holds drives [join [dict keys $table] {, }]"
        }
        dict set records [lindex [dict keys $table] 0] [lsearch -all -inline -not -exact $comment ""]
    }
    list $table $records
}

# Sizing table text with a drive's two-stage entry and record replaced, the rest kept
#   The record is one paragraph of text, wrapped here
proc ::weft::bench::clkbuf::write_sizing {text drive entry record} {
    lassign [read_sizing $text] table records
    dict set table $drive 2 $entry
    set lines [wrap "CLKBUFX$drive: $record" 94]
    lset lines 0 [regsub {^CLKBUFX[0-9]+: } [lindex $lines 0] ""]
    dict set records $drive $lines
    set lines {
        "Clock buffers, by drive and then stage count. Each stage gives its N and P width for one unit"
        "in nm, first stage first, and may give its gate length l in nm (150 unless given) and, for a"
        "stage of one finger a device, its series stack (1 unless given). taper is the ratio from stage"
        "to stage, load the MOS-capacitor gate on n1 in units per unit of the first stage, and load_l"
        "the gate length of those devices in nm (150 unless given). Each drive's record follows."
    }
    foreach key [lsort -integer [dict keys $records]] {
        if {![dict exists $table $key]} {
            continue
        }
        set body [dict get $records $key]
        lappend lines "" "CLKBUFX$key: [lindex $body 0]" {*}[lrange $body 1 end]
    }
    set block [lmap line $lines {string trimright "    # $line"}]
    lappend block {*}[table_lines $table]
    ::weft::bench::sizing::rewrite $text clkbuf [join $block \n]
}

# Report text with one drive's section replaced and the others kept, in order of drive
proc ::weft::bench::clkbuf::merge_report {text drive section head} {
    set sections [dict create]
    set lines [split [string trimright $text \n] \n]
    set current ""
    set body {}
    set loose {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^## CLKBUFX([1-9][0-9]*)\s*$} $line -> found]} {
            if {$current ne ""} {
                dict set sections $current [string trim [join $body \n] \n]
            }
            if {[dict exists $sections $found]} {
                error "report holds two sections of CLKBUFX$found"
            }
            set current $found
            set body {}
            continue
        }
        if {$current eq ""} {
            lappend loose $line
        } else {
            lappend body $line
        }
    }
    if {$current ne ""} {
        dict set sections $current [string trim [join $body \n] \n]
    }

    # A report from before the sections is the record of the one drive that it names
    if {![dict size $sections] && [string trim [join $loose \n]] ne ""} {
        set named [lsort -unique [regexp -all -inline {CLKBUFX[1-9][0-9]*} [join $loose \n]]]
        if {[llength $named] != 1} {
            error "report has no drive sections and names [expr {[llength $named] ? [join $named {, }] : "no clock buffer"}], not one"
        }
        dict set sections [string range [lindex $named 0] 7 end] [string trim [join $loose \n] \n]
    }

    dict set sections $drive [string trim $section \n]
    set out [list "# Clock buffer sizing study" "" $head]
    foreach key [lsort -integer [dict keys $sections]] {
        lappend out "" "## CLKBUFX$key" "" [dict get $sections $key]
    }
    return [join $out \n]\n
}
