# weft fan-out block skew

namespace eval ::weft::skew {
    # Input pin of every leaf, on weft's INVX1 and on the kit's inv_1
    variable pin A

    # OpenSTA's marks of the two CLK edges
    variable marks {^ rise v fall}

    # Supply ports, the only drivers that a SPEF may leave without parasitics
    variable supplies {VPWR VGND}
}

# Read the arrival section of block/sta.tcl's output
#   returns a list of {pin corner edge sense arrival}: edge is the CLK edge, sense the
#   pin's own transition, arrival the OpenSTA figure in units of 0.00001 ns
proc ::weft::skew::records {output} {
    variable marks
    set lines [split $output \n]
    set begin [lsearch -exact $lines "begin arrivals"]
    set end [lsearch -exact $lines "end arrivals"]
    if {$begin < 0 || $end < $begin} {
        error "the STA report has no complete arrival section"
    }
    if {[lsearch -exact -start [expr {$begin + 1}] $lines "begin arrivals"] >= 0
        || [lsearch -exact -start [expr {$end + 1}] $lines "end arrivals"] >= 0} {
        error "the STA report has more than one arrival section"
    }

    set value {(-?[0-9]+\.[0-9]{5}|---):(-?[0-9]+\.[0-9]{5}|---)}
    set pattern "^\\((\\S+) (\\^|v)\\) r $value f $value\$"
    set records {}
    set header ""
    set seen {}
    for {set index [expr {$begin + 1}]} {$index <= $end} {incr index} {
        set line [lindex $lines $index]

        # close the report above once its two edges are in
        if {$header ne "" && ([string match "arrival *" $line] || $index == $end)} {
            if {[llength $seen] != 2} {
                error "the STA report of [lindex $header 0] at [lindex $header 1] has [llength $seen] of the two CLK edges"
            }
            set header ""
        }
        if {$index == $end} {
            break
        }

        # take a report header, then its edge lines
        if {[regexp {^arrival (\S+) (\S+)$} $line -> pin corner]} {
            set header [list $pin $corner]
            set seen {}
            continue
        }
        if {$header eq "" || ![regexp $pattern $line -> clock mark rmin rmax fmin fmax]} {
            error "unparsed line [expr {$index + 1}] of the STA report: '$line'"
        }
        if {$clock ne "clk"} {
            error "line [expr {$index + 1}] of the STA report names clock '$clock', expected clk"
        }
        set edge [dict get $marks $mark]
        if {$edge in $seen} {
            error "the STA report of [lindex $header 0] at [lindex $header 1] gives the CLK $edge edge twice"
        }
        lappend seen $edge

        # keep the one transition that this edge makes
        set found {}
        foreach {sense minimum maximum} [list rise $rmin $rmax fall $fmin $fmax] {
            if {$minimum eq "---" && $maximum eq "---"} {
                continue
            }
            if {$minimum eq "---" || $maximum eq "---" || $minimum ne $maximum} {
                error "line [expr {$index + 1}] of the STA report has unequal min and max arrivals: '$line'"
            }
            lappend found $sense [units $minimum]
        }
        if {[llength $found] != 2} {
            error "line [expr {$index + 1}] of the STA report must have exactly one of the rise and fall arrivals: '$line'"
        }
        lappend records [list {*}$header $edge {*}$found]
    }
    return $records
}

# Drivers that the SPEF leaves wholly or partly without parasitics, from block/sta.tcl's output
proc ::weft::skew::unannotated {output} {
    set lines [split $output \n]
    set begin [lsearch -exact $lines "begin annotation"]
    set end [lsearch -exact $lines "end annotation"]
    if {$begin < 0 || $end < $begin} {
        error "the STA report has no complete annotation section"
    }
    set lines [lrange $lines [expr {$begin + 1}] [expr {$end - 1}]]
    set number [expr {$begin + 2}]

    # read the two lists in OpenSTA's order, each after its count
    set drivers {}
    foreach kind {unannotated {partially unannotated}} {
        if {![llength $lines]} {
            error "the annotation section of the STA report has no count of $kind drivers"
        }
        set line [lindex $lines 0]
        if {![regexp "^Found (\\d+) $kind drivers\\.\$" $line -> count]} {
            error "unparsed line $number of the STA report: '$line'"
        }
        set lines [lrange $lines 1 end]
        incr number
        set listed 0
        while {[llength $lines] && ![string match Found* [lindex $lines 0]]} {
            set line [lindex $lines 0]
            if {[regexp {^ (\S+)$} $line -> driver]} {
                lappend drivers $driver
                incr listed
            } elseif {$kind eq "unannotated" || !$listed || ![regexp {^  \S+$} $line]} {
                error "unparsed line $number of the STA report: '$line'"
            }
            set lines [lrange $lines 1 end]
            incr number
        }
        if {$listed != $count} {
            error "the STA report counts $count $kind drivers but lists $listed"
        }
    }
    if {[llength $lines]} {
        error "unparsed line $number of the STA report: '[lindex $lines 0]'"
    }
    return $drivers
}

# Arrival in ns as a whole number of 0.00001 ns
proc ::weft::skew::units {text} {
    if {![string is double -strict $text]} {
        error "'$text' is not an arrival in ns"
    }
    return [expr {round($text * 100000)}]
}

# Leaf arrivals after each CLK edge, from block/sta.tcl's output
#   returns leaf -> corner -> CLK edge -> arrival in ns, measured from the same edge at CLK
proc ::weft::skew::arrivals {output leaves corners} {
    return [dict get [read_report $output $leaves $corners] arrivals]
}

# Leaf input transition that each CLK edge makes: CLK edge -> rise or fall
proc ::weft::skew::senses {output leaves corners} {
    return [dict get [read_report $output $leaves $corners] senses]
}

# Check the records against the leaves and corners, then gather arrivals and senses
proc ::weft::skew::read_report {output leaves corners} {
    variable pin
    if {![llength $leaves]} {
        error "no leaves to read from the STA report"
    }
    if {![llength $corners]} {
        error "no corners to read from the STA report"
    }
    if {[llength [lsort -unique $leaves]] != [llength $leaves]} {
        error "the leaf list names a leaf twice"
    }

    # index every report by pin, corner and CLK edge
    set found [dict create]
    set senses [dict create]
    foreach record [records $output] {
        lassign $record name corner edge sense arrival
        if {$corner ni $corners} {
            error "the STA report has corner $corner, which is not one of [join $corners {, }]"
        }
        if {$name eq "CLK"} {
            set leaf CLK
        } elseif {![regexp {^(.+)/([^/]+)$} $name -> leaf leafpin] || $leafpin ne $pin || $leaf ni $leaves} {
            error "the STA report has pin $name, which is not a leaf input"
        }
        if {[dict exists $found $leaf $corner $edge]} {
            error "the STA report gives $name at $corner twice"
        }
        dict set found $leaf $corner $edge $arrival
        if {$leaf eq "CLK"} {
            if {$sense ne $edge} {
                error "CLK at $corner makes a $sense transition on its own $edge edge"
            }
            continue
        }

        # require the same transition of every leaf on one CLK edge
        if {[dict exists $senses $edge] && [dict get $senses $edge] ne $sense} {
            error "$name at $corner makes a $sense transition on the CLK $edge edge, other leaves a [dict get $senses $edge] one"
        }
        dict set senses $edge $sense
    }

    # require every leaf and CLK at every corner
    foreach corner $corners {
        foreach leaf [list CLK {*}$leaves] {
            if {![dict exists $found $leaf $corner]} {
                set name [expr {$leaf eq "CLK" ? "CLK" : "$leaf/$pin"}]
                error "the STA report has no arrival of $name at $corner"
            }
        }
    }

    # measure each arrival from its CLK edge at the port
    set arrivals [dict create]
    foreach leaf $leaves {
        foreach corner $corners {
            foreach edge {rise fall} {
                set delay [expr {[dict get $found $leaf $corner $edge] - [dict get $found CLK $corner $edge]}]
                dict set arrivals $leaf $corner $edge [ns $delay]
            }
        }
    }
    return [dict create arrivals $arrivals senses [dict create rise [dict get $senses rise] fall [dict get $senses fall]]]
}

# Whole or fractional units of 0.00001 ns as ns with five decimals
proc ::weft::skew::ns {units} {
    set text [format %.5f [expr {$units / 100000.0}]]
    if {$text eq "-0.00000"} {
        return 0.00000
    }
    return $text
}

# Read a saved OpenSTA output of block/sta.tcl; returns {arrivals A senses S}
proc ::weft::skew::read_log {path leaves corners} {
    if {![file isfile $path]} {
        error "STA report $path is missing"
    }
    set handle [open $path r]
    set output [read $handle]
    close $handle
    return [read_report $output $leaves $corners]
}

# Skew, insertion delay, slowest and fastest leaf at each corner and CLK edge, and DCD
#   arrivals: leaf -> corner -> CLK edge -> arrival in ns
#   returns corner -> {rise {skew S insertion I slowest LEAF fastest LEAF} fall {...} dcd D}
proc ::weft::skew::figures {arrivals} {
    if {![dict size $arrivals]} {
        error "no leaf arrivals to measure"
    }
    set leaves [lsort [dict keys $arrivals]]
    set corners [dict keys [dict get $arrivals [lindex $leaves 0]]]
    if {![llength $corners]} {
        error "leaf [lindex $leaves 0] has no corners"
    }
    foreach leaf $leaves {
        if {[lsort [dict keys [dict get $arrivals $leaf]]] ne [lsort $corners]} {
            error "leaf $leaf has corners [join [dict keys [dict get $arrivals $leaf]] {, }], expected [join $corners {, }]"
        }
    }

    set figures [dict create]
    foreach corner $corners {
        set sums {}
        foreach edge {rise fall} {

            # walk the leaves in name order, so a tie goes to the leaf that sorts first
            set total 0
            set slowest ""
            set fastest ""
            foreach leaf $leaves {
                if {![dict exists $arrivals $leaf $corner $edge]} {
                    error "leaf $leaf has no CLK $edge arrival at $corner"
                }
                set arrival [units [dict get $arrivals $leaf $corner $edge]]
                incr total $arrival
                if {$slowest eq "" || $arrival > $latest} {
                    set slowest $leaf
                    set latest $arrival
                }
                if {$fastest eq "" || $arrival < $earliest} {
                    set fastest $leaf
                    set earliest $arrival
                }
            }
            dict set sums $edge $total
            dict set figures $corner $edge [dict create \
                skew [ns [expr {$latest - $earliest}]] \
                insertion [ns [expr {double($total) / [llength $leaves]}]] \
                slowest $slowest fastest $fastest]
        }

        # take DCD from the two sums, so that it is rounded once
        set difference [expr {[dict get $sums rise] - [dict get $sums fall]}]
        dict set figures $corner dcd [ns [expr {double($difference) / [llength $leaves]}]]
    }
    return $figures
}

# Figures as a Markdown table, one row a corner and CLK edge
proc ::weft::skew::table {figures} {
    set lines [list "| corner | CLK edge | leaf skew (ns) | insertion delay (ns) | DCD (ns) | slowest leaf | fastest leaf |" \
        "|---|---|---|---|---|---|---|"]
    dict for {corner row} $figures {
        foreach edge {rise fall} {
            set edge_figures [dict get $row $edge]
            lappend lines "| $corner | $edge | [dict get $edge_figures skew] | [dict get $edge_figures insertion] | [dict get $row dcd] | [dict get $edge_figures slowest] | [dict get $edge_figures fastest] |"
        }
    }
    return [join $lines \n]
}

# Run block/sta.tcl on one tree and measure its leaves
#   instances: the plan of ::weft::block::plan; libraries: {corner path} pairs
#   returns {figures F arrivals A senses S}
proc ::weft::skew::measure {instances netlist libraries work {spef ""}} {
    variable pin
    set script [::weft::env::path block sta.tcl]
    set sdc [::weft::env::path block fanout.sdc]
    set leaves [::weft::block::leaves $instances]
    if {![llength $leaves]} {
        error "the plan has no leaves"
    }

    # check every input before OpenSTA runs
    if {![llength $libraries]} {
        error "no Liberty files to read"
    }
    set corners {}
    set paths [dict create]
    foreach pair $libraries {
        if {[llength $pair] != 2} {
            error "'$pair' is not a pair of corner and Liberty file"
        }
        lassign $pair corner path
        if {$corner in $corners} {
            error "corner $corner is given twice"
        }
        if {![file isfile $path]} {
            error "Liberty file $path is missing"
        }
        lappend corners $corner
        dict set paths $corner [file normalize $path]
    }
    foreach {what path} [list netlist $netlist SPEF $spef script $script constraints $sdc] {
        if {$path ne "" && ![file isfile $path]} {
            error "$what $path is missing"
        }
    }

    # write the preamble, then source the script
    set spef_path [expr {$spef eq "" ? "" : [file normalize $spef]}]
    set lines [list \
        [list set corners $corners] \
        [list set libraries $paths] \
        [list set netlist [file normalize $netlist]] \
        [list set sdc $sdc] \
        [list set spef $spef_path] \
        [list set leaves $leaves] \
        [list set pin $pin] \
        [list source $script]]
    set output [::weft::sta::run [join $lines \n]\n $work]

    # refuse a SPEF that misses any driver but a supply
    if {$spef ne ""} {
        variable supplies
        set missed [lmap driver [unannotated $output] {expr {$driver in $supplies ? [continue] : $driver}}]
        if {[llength $missed]} {
            error "the SPEF leaves [join $missed {, }] without parasitics (log in [file join $work sta.log])"
        }
    }

    set report [read_report $output $leaves $corners]
    set senses [dict get $report senses]
    set transitions [::weft::block::senses $instances [lindex $leaves 0]]
    foreach edge {rise fall} {
        set expected [lindex $transitions [lsearch {rise fall} $edge]]
        if {[dict get $senses $edge] ne $expected} {
            error "the CLK $edge edge makes a [dict get $senses $edge] leaf input, but the plan inverts to $expected (log in [file join $work sta.log])"
        }
    }
    set arrivals [dict get $report arrivals]
    return [dict create figures [figures $arrivals] arrivals $arrivals senses $senses]
}
