#!/usr/bin/env tclsh
# Port wire resistance

namespace eval ::weft::bench::resistance {}

# Read a SPICE number with ngspice's scale factors
proc ::weft::bench::resistance::number {text} {
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(.*)$} \
            $text -> mantissa letters]} {
        error "'$text' is not a number"
    }

    # Refuse 1k5: ngspice reads it as 1k and drops the 5, which is seldom what was meant
    if {[regexp {^[a-zA-Z]+[0-9]} $letters]} {
        error "'$text' has digits after its scale factor or unit, which ngspice ignores"
    }
    if {![regexp {^[a-zA-Z]*$} $letters]} {
        error "'$text' is not a number"
    }

    set letters [string tolower $letters]
    set scale 1.0
    if {[string match meg* $letters]} {
        set scale 1e6
    } elseif {[string match mil* $letters]} {
        set scale 25.4e-6
    } elseif {$letters ne ""} {
        # Letters that are not a scale factor are a unit, which ngspice ignores
        set factors {t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
        set first [string index $letters 0]
        if {[dict exists $factors $first]} {
            set scale [dict get $factors $first]
        }
    }
    return [expr {double($mantissa) * $scale}]
}

# Split a card into fields, with key=value as one field
proc ::weft::bench::resistance::fields {card} {
    regsub -all {\s*=\s*} $card = card
    return [regexp -all -inline {\S+} $card]
}

# Read the resistor line fields after the two nodes
proc ::weft::bench::resistance::resistor_value {rest} {
    if {[llength $rest] == 0} {
        error "no value"
    }
    if {[llength $rest] > 1} {
        error "fields after the value ([join [lrange $rest 1 end]]), only a plain value is read"
    }
    set value [lindex $rest 0]
    if {[regexp -nocase {^(?:r|resistance)=(.*)$} $value -> value]} {
        if {$value eq ""} {
            error "no value after '='"
        }
    }
    set ohms [number $value]

    # Refuse zero and negative wires, which have no finite conductance to solve with
    if {$ohms <= 0} {
        error "value '$value' is not positive"
    }
    return $ohms
}

# Read one device card
proc ::weft::bench::resistance::device {fields} {
    set nodes {}
    set params {}
    foreach field [lrange $fields 1 end] {
        if {[string first = $field] >= 0} {
            lappend params $field
        } elseif {[llength $params]} {
            error "field '$field' follows the parameters"
        } else {
            lappend nodes $field
        }
    }
    if {[llength $nodes] != 5} {
        error "[llength $nodes] fields before the parameters, drain gate source body and model are needed"
    }
    lassign $nodes drain gate source body model
    set found [dict create]
    foreach param $params {
        lassign [split $param =] key value
        if {$key eq "" || $value eq ""} {
            error "parameter '$param' is not key=value"
        }
        dict set found [string tolower $key] $value
    }
    set row [dict create name [lindex $fields 0] model $model \
        drain $drain gate $gate source $source body $body]
    foreach key {w l} {
        if {![dict exists $found $key]} {
            error "no $key="
        }
        dict set row $key [number [dict get $found $key]]
    }
    return $row
}

# Parse an extracted cell netlist into its ports, devices and resistors
proc ::weft::bench::resistance::parse {text} {
    # Join continuation lines, keeping each card's first line number
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "line $number: continuation with no card before it"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }
    if {![llength $cards]} {
        error "netlist is empty"
    }

    set cell ""
    set ports {}
    set state before
    set devices {}
    set resistors {}
    set names [dict create]
    foreach card $cards {
        lassign $card number line
        set fields [fields $line]
        set name [lindex $fields 0]
        set kind [string tolower [string index $name 0]]

        # Track the one subcircuit
        if {$kind eq "."} {
            switch -- [string tolower $name] {
                .subckt {
                    if {$state ne "before"} {
                        error "line $number: second .subckt, a flat netlist of one cell is expected: '$line'"
                    }
                    if {[llength $fields] < 2} {
                        error "line $number: .subckt without a name: '$line'"
                    }
                    set cell [lindex $fields 1]
                    set ports [lrange $fields 2 end]
                    set state inside
                }
                .ends {
                    if {$state ne "inside"} {
                        error "line $number: .ends without .subckt"
                    }
                    set state after
                }
                .end {}
                default {
                    error "line $number: unsupported control card: '$line'"
                }
            }
            continue
        }
        if {$state ne "inside"} {
            error "line $number: element outside .subckt: '$line'"
        }
        if {[dict exists $names [string tolower $name]]} {
            error "line $number: $name is named twice: '$line'"
        }
        dict set names [string tolower $name] $number

        # Read the element
        switch -- $kind {
            r {
                if {[llength $fields] < 4} {
                    error "line $number: garbled resistor line, too few fields: '$line'"
                }
                try {
                    set ohms [resistor_value [lrange $fields 3 end]]
                } on error message {
                    error "line $number: garbled resistor line, $message: '$line'"
                }
                lappend resistors [list $name [lindex $fields 1] [lindex $fields 2] $ohms]
            }
            x {
                try {
                    lappend devices [device $fields]
                } on error message {
                    error "line $number: garbled device line, $message: '$line'"
                }
            }
            c {
                if {[llength $fields] < 4} {
                    error "line $number: garbled capacitor line, too few fields: '$line'"
                }
            }
            default {
                error "line $number: unsupported element: '$line'"
            }
        }
    }
    if {$state eq "before"} {
        error "netlist has no .subckt line"
    }
    if {$state eq "inside"} {
        error "netlist has no .ends line for $cell"
    }
    return [dict create cell $cell ports $ports devices $devices resistors $resistors]
}

# Solve A x = B for every column of B by Gaussian elimination with partial pivoting
proc ::weft::bench::resistance::solve {matrix columns} {
    set size [llength $matrix]
    set count [llength [lindex $columns 0]]
    set rows {}
    for {set row 0} {$row < $size} {incr row} {
        lappend rows [concat [lindex $matrix $row] [lindex $columns $row]]
    }

    # Eliminate below each pivot
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        set largest [expr {abs([lindex $rows $pivot $pivot])}]
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set value [expr {abs([lindex $rows $row $pivot])}]
            if {$value > $largest} {
                set best $row
                set largest $value
            }
        }
        if {$largest == 0.0} {
            error "conductance matrix is singular"
        }
        if {$best != $pivot} {
            set swap [lindex $rows $pivot]
            lset rows $pivot [lindex $rows $best]
            lset rows $best $swap
        }
        set top [lindex $rows $pivot]
        set head [lindex $top $pivot]
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set current [lindex $rows $row]
            set factor [expr {[lindex $current $pivot] / $head}]
            if {$factor == 0.0} {
                continue
            }
            lset rows $row [lmap a $current b $top {expr {$a - $factor * $b}}]
        }
    }

    # Substitute back for every column at once, skipping the zeros of the band
    set values [lrepeat $size {}]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set current [lindex $rows $row]
        set sums [lrange $current $size end]
        for {set other [expr {$row + 1}]} {$other < $size} {incr other} {
            set weight [lindex $current $other]
            if {$weight != 0.0} {
                set sums [lmap sum $sums value [lindex $values $other] {expr {$sum - $weight * $value}}]
            }
        }
        set head [lindex $current $row]
        lset values $row [lmap sum $sums {expr {$sum / $head}}]
    }

    # Regroup the answer by column
    set answer {}
    for {set index 0} {$index < $count} {incr index} {
        lappend answer [lmap row $values {lindex $row $index}]
    }
    return $answer
}

# Effective resistance from a port to each device terminal on its net
proc ::weft::bench::resistance::effective {text port} {
    set netlist [parse $text]
    if {$port ni [dict get $netlist ports]} {
        error "port $port is not a pin of [dict get $netlist cell] ([join [dict get $netlist ports]])"
    }

    # Gather the terminals on the port's net
    set prefix ${port}__
    set terminals {}
    foreach device [dict get $netlist devices] {
        foreach terminal {drain gate source} {
            set node [dict get $device $terminal]
            if {$node eq $port || [string equal -length [string length $prefix] $prefix $node]} {
                lappend terminals [list [dict get $device name] $terminal [dict get $device model] $node]
            }
        }
    }
    if {![llength $terminals]} {
        error "port $port reaches no drain, source or gate"
    }
    set terminals [lsort -dictionary -index 0 $terminals]

    # Walk the resistors out from the port node
    set neighbours [dict create]
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor name first second
        dict lappend neighbours $first $second
        dict lappend neighbours $second $first
    }
    set index [dict create $port -1]
    set queue [list $port]
    set size 0
    while {[llength $queue]} {
        set queue [lassign $queue node]
        if {![dict exists $neighbours $node]} {
            continue
        }
        foreach next [dict get $neighbours $node] {
            if {![dict exists $index $next]} {
                dict set index $next $size
                incr size
                lappend queue $next
            }
        }
    }
    foreach terminal $terminals {
        lassign $terminal name kind model node
        if {![dict exists $index $node]} {
            error "$kind of $name ($node) is not connected to port $port through resistors"
        }
    }

    # Stamp the conductances with the port node as ground
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor name first second ohms
        if {![dict exists $index $first] || $first eq $second} {
            continue
        }
        set conductance [expr {1.0 / $ohms}]
        set a [dict get $index $first]
        set b [dict get $index $second]
        if {$a >= 0} {
            lset matrix $a $a [expr {[lindex $matrix $a $a] + $conductance}]
        }
        if {$b >= 0} {
            lset matrix $b $b [expr {[lindex $matrix $b $b] + $conductance}]
        }
        if {$a >= 0 && $b >= 0} {
            lset matrix $a $b [expr {[lindex $matrix $a $b] - $conductance}]
            lset matrix $b $a [expr {[lindex $matrix $b $a] - $conductance}]
        }
    }

    # Drive one ampere into each terminal node in turn and read its voltage
    set targets {}
    foreach terminal $terminals {
        set node [lindex $terminal 3]
        if {$node ne $port && $node ni $targets} {
            lappend targets $node
        }
    }
    set ohms [dict create $port 0.0]
    if {[llength $targets]} {
        set columns {}
        for {set row 0} {$row < $size} {incr row} {
            lappend columns [lrepeat [llength $targets] 0.0]
        }
        set position 0
        foreach node $targets {
            lset columns [dict get $index $node] $position 1.0
            incr position
        }
        try {
            set answer [solve $matrix $columns]
        } on error message {
            error "port $port: $message"
        }
        set position 0
        foreach node $targets {
            dict set ohms $node [lindex $answer $position [dict get $index $node]]
            incr position
        }
    }

    return [lmap terminal $terminals {
        list {*}$terminal [dict get $ohms [lindex $terminal 3]]
    }]
}

# Least, greatest and mean per model for drains and sources, and over all gates
proc ::weft::bench::resistance::summary {terminals} {
    if {![llength $terminals]} {
        error "no terminals to summarise"
    }
    set groups [dict create]
    foreach terminal $terminals {
        lassign $terminal name kind model node ohms
        set group [expr {$kind eq "gate" ? "gate" : $model}]
        dict lappend groups $group $ohms
    }
    set rows {}
    foreach group [lsort [dict keys $groups]] {
        set values [dict get $groups $group]
        set sum 0.0
        foreach value $values {
            set sum [expr {$sum + $value}]
        }
        lappend rows [list $group [llength $values] \
            [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] \
            [expr {$sum / [llength $values]}]]
    }
    return $rows
}

# Print the terminals and the summary of each port named on the command line
proc ::weft::bench::resistance::main {arguments} {
    if {[llength $arguments] < 2} {
        error "usage: tclsh bench/layout/resistance.tcl NETLIST PORT ?PORT ...?"
    }
    set path [lindex $arguments 0]
    if {![file readable $path]} {
        error "netlist $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Work out every port before printing any
    set lines {}
    foreach port [lrange $arguments 1 end] {
        set terminals [effective $text $port]
        lappend lines "port $port" \
            [format "  %-8s %-7s %-24s %-20s %10s" device terminal model node ohm]
        foreach terminal $terminals {
            lassign $terminal name kind model node ohms
            lappend lines [format "  %-8s %-7s %-24s %-20s %10.1f" $name $kind $model $node $ohms]
        }
        lappend lines [format "  %-24s %5s %10s %10s %10s" group count least greatest mean]
        foreach row [summary $terminals] {
            lassign $row group count least greatest mean
            lappend lines [format "  %-24s %5d %10.1f %10.1f %10.1f" $group $count $least $greatest $mean]
        }
        lappend lines ""
    }
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    try {
        set report [::weft::bench::resistance::main $::argv]
    } on error message {
        puts stderr "resistance: $message"
        exit 1
    }
    puts -nonewline $report
}
