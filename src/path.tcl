# weft fan-out block in SPICE

namespace eval ::weft::path {
    # Capacitance on every output port in pF, and CLK's 20% to 80% transition in ns
    variable load 0.002
    variable slew 0.1224745

    # CLK rises this long after time zero, in ns
    variable lead 0.1

    # Time left after each CLK ramp for the tree to settle, in ns
    variable settle 4.0

    # A leaf input counts as settled within this share of the supply from a rail
    variable settle_share 0.02

    # Largest share by which a simulated arrival may differ from OpenSTA's
    variable tolerance 0.10

    # A D_NET's total may differ from the sum of its CAP lines by this share, which absorbs the
    # six digits that OpenRCX prints
    variable total_share 1e-3

    # SPEF units of capacitance in pF and of resistance in ohm
    variable cap_units {FF 1e-3 PF 1.0 NF 1e3}
    variable res_units {OHM 1.0 KOHM 1e3 MOHM 1e6}

    variable origin "weft path (src/path.tcl)"
}

# Strip SPEF escapes from a name
proc ::weft::path::unescape {name} {
    regsub -all {\\(.)} $name {\1}
}

# Split a SPEF node at its last delimiter that no backslash escapes
proc ::weft::path::split_node {token delimiter} {
    for {set i [expr {[string length $token] - 1}]} {$i > 0} {incr i -1} {
        if {[string index $token $i] eq $delimiter && [string index $token $i-1] ne "\\"} {
            return [list [string range $token 0 $i-1] [string range $token $i+1 end]]
        }
    }
    return [list $token]
}

# Read an OpenRCX SPEF; returns a dict of path, ports and nets
#   each net: total (pF), line, conn {{P port dir} {I instance pin dir cell}}, caps {{nodes pF line}},
#   res {{node node ohm line}}; a node is {port} or {owner suffix}, names unescaped
proc ::weft::path::read_spef {path} {
    variable cap_units
    variable res_units
    if {![file isfile $path] || ![file readable $path]} {
        error "SPEF $path is missing"
    }
    set text [::weft::views::read_file $path]

    set map [dict create]
    set ports [dict create]
    set nets [dict create]
    set delimiter :
    set cap_scale ""
    set res_scale ""
    set section header
    set net ""
    set number 0
    set keywords {SPEF DESIGN DATE VENDOR PROGRAM VERSION DESIGN_FLOW DIVIDER BUS_DELIMITER T_UNIT L_UNIT}
    foreach line [split $text \n] {
        incr number
        set where "SPEF $path line $number"
        set words [regexp -all -inline {\S+} [regsub {//.*$} $line ""]]
        if {![llength $words]} {
            continue
        }
        set key [lindex $words 0]
        set bad "$where: cannot read '[string trim $line]'"

        # Keywords
        if {[regexp {^\*([A-Z_]+)$} $key -> keyword]} {
            if {$keyword in $keywords} {
                if {$section ne "header"} {
                    error "$where: *$keyword after the header"
                }
                continue
            }
            switch -- $keyword {
                DELIMITER - C_UNIT - R_UNIT {
                    if {$section ne "header"} {
                        error "$where: *$keyword after the header"
                    }
                    if {$keyword eq "DELIMITER"} {
                        if {[llength $words] != 2 || [string length [lindex $words 1]] != 1} {
                            error $bad
                        }
                        set delimiter [lindex $words 1]
                        continue
                    }
                    set units [expr {$keyword eq "C_UNIT" ? $cap_units : $res_units}]
                    lassign $words -> size unit
                    if {[llength $words] != 3 || ![string is double -strict $size] || $size <= 0
                            || ![dict exists $units [string toupper $unit]]} {
                        error "$bad (units known: [join [dict keys $units] {, }])"
                    }
                    set scale [expr {$size * [dict get $units [string toupper $unit]]}]
                    if {$keyword eq "C_UNIT"} {
                        set cap_scale $scale
                    } else {
                        set res_scale $scale
                    }
                }
                NAME_MAP - PORTS - POWER_NETS - GROUND_NETS {
                    if {$net ne "" || [llength $words] != 1} {
                        error $bad
                    }
                    set section [string tolower $keyword]
                }
                D_NET {
                    if {$net ne ""} {
                        error "$where: *D_NET inside the D_NET of $net, which has no *END"
                    }
                    if {$cap_scale eq "" || $res_scale eq ""} {
                        error "$where: *D_NET before the header gave *C_UNIT and *R_UNIT"
                    }
                    lassign $words -> name total
                    if {[llength $words] != 3 || ![string is double -strict $total] || $total < 0} {
                        error $bad
                    }
                    set net [name $map [lindex $words 1] $where]
                    if {[dict exists $nets $net]} {
                        error "$where: second D_NET of $net (first at line [dict get $nets $net line])"
                    }
                    dict set nets $net [dict create total [expr {$total * $cap_scale}] line $number \
                        conn {} caps {} res {}]
                    set section net
                }
                CONN - CAP - RES {
                    if {$net eq "" || [llength $words] != 1} {
                        error $bad
                    }
                    set section [string tolower $keyword]
                }
                END {
                    if {$net eq "" || [llength $words] != 1} {
                        error $bad
                    }
                    check_total $path $net [dict get $nets $net]
                    set net ""
                    set section nets
                }
                P - I {
                    if {$section ne "conn"} {
                        error $bad
                    }
                    dict with nets $net {
                        lappend conn [connection $words $map $delimiter $bad]
                    }
                }
                N {
                    # Node coordinates say nothing about the circuit
                    if {$section ne "conn"} {
                        error $bad
                    }
                }
                default {
                    error "$where: *$keyword is not supported"
                }
            }
            continue
        }

        # Lines of a section
        switch -- $section {
            name_map {
                if {[llength $words] != 2 || ![regexp {^\*[0-9]+$} $key]} {
                    error $bad
                }
                dict set map $key [unescape [lindex $words 1]]
            }
            ports {
                lassign $words name direction
                if {[llength $words] < 2 || $direction ni {I O B} || ![attributes [lrange $words 2 end]]} {
                    error $bad
                }
                dict set ports [name $map $name $where] $direction
            }
            power_nets - ground_nets {
            }
            cap - res {
                set count [expr {[llength $words] - 2}]
                set value [lindex $words end]
                if {![string is integer -strict $key] || ![string is double -strict $value] || $value < 0
                        || ($section eq "cap" ? $count ni {1 2} : $count != 2)} {
                    error $bad
                }
                set nodes [lmap token [lrange $words 1 end-1] {node $token $map $delimiter $where}]
                dict with nets $net {
                    if {$section eq "cap"} {
                        lappend caps [list $nodes [expr {$value * $cap_scale}] $number]
                    } else {
                        lappend res [list {*}$nodes [expr {$value * $res_scale}] $number]
                    }
                }
            }
            default {
                error $bad
            }
        }
    }
    if {$net ne ""} {
        error "SPEF $path ends inside the D_NET of $net"
    }
    if {![dict size $nets]} {
        error "SPEF $path holds no D_NET"
    }
    dict create path $path ports $ports nets $nets
}

# Check that a D_NET's total is the sum of its CAP lines
proc ::weft::path::check_total {path net record} {
    variable total_share
    set sum 0.0
    foreach cap [dict get $record caps] {
        set sum [expr {$sum + [lindex $cap 1]}]
    }
    set total [dict get $record total]
    if {abs($sum - $total) > $total_share * max($sum, $total) + 1e-9} {
        error [format "SPEF %s line %d: D_NET %s gives %.6g pF, but its CAP lines add up to %.6g pF" \
            $path [dict get $record line] $net $total $sum]
    }
}

# Look a SPEF name up in the name map and strip its escapes
proc ::weft::path::name {map token where} {
    if {[regexp {^\*[0-9]+$} $token]} {
        if {![dict exists $map $token]} {
            error "$where: $token is not in the NAME_MAP"
        }
        return [dict get $map $token]
    }
    return [unescape $token]
}

# A SPEF node as {port} or {owner suffix}
proc ::weft::path::node {token map delimiter where} {
    set parts [split_node $token $delimiter]
    set owner [name $map [lindex $parts 0] $where]
    if {[llength $parts] == 1} {
        return [list $owner]
    }
    return [list $owner [unescape [lindex $parts 1]]]
}

# Check the optional *C, *L, *S and *D fields of a port or a connection
proc ::weft::path::attributes {words} {
    set sizes {*C 2 *L 1 *S 2 *D 1}
    for {set i 0} {$i < [llength $words]} {incr i} {
        set field [lindex $words $i]
        if {![dict exists $sizes $field]} {
            return 0
        }
        set size [dict get $sizes $field]
        set values [lrange $words $i+1 $i+$size]
        if {[llength $values] != $size} {
            return 0
        }
        if {$field ne "*D"} {
            foreach value $values {
                if {![string is double -strict $value]} {
                    return 0
                }
            }
        }
        incr i $size
    }
    return 1
}

# One *P or *I line of a D_NET as {P port dir} or {I instance pin dir cell}, the cell from *D if given
proc ::weft::path::connection {words map delimiter bad} {
    lassign $words kind token direction
    set fields [lrange $words 3 end]
    if {[llength $words] < 3 || $direction ni {I O B} || ![attributes $fields]} {
        error $bad
    }
    set node [node $token $map $delimiter $bad]
    if {$kind eq "*P"} {
        if {[llength $node] != 1} {
            error $bad
        }
        return [list P [lindex $node 0] $direction]
    }
    if {[llength $node] != 2} {
        error $bad
    }
    set at [lsearch -exact $fields *D]
    set cell [expr {$at < 0 ? "" : [unescape [lindex $fields $at+1]]}]
    return [list I {*}$node $direction $cell]
}

# Every net of the tree with its driver and sinks: a pin as {I instance pin}, a port as {P name}
#   Instances without an input (ties) carry no clock and are left out
proc ::weft::path::nets {instances} {
    set nets [dict create]
    set driven {}
    set loaded {}
    foreach instance $instances {
        lassign $instance name cell input output
        if {$input eq ""} {
            continue
        }
        dict lappend nets $input [list I $name A]
        dict lappend nets $output [list I $name Y]
        lappend loaded $input
        lappend driven $output
    }

    # An undriven net is an input port and an unloaded one an output port
    dict for {net pins} $nets {
        if {$net ni $driven || $net ni $loaded} {
            dict lappend nets $net [list P $net]
        }
    }
    return $nets
}

# Check that every net of the tree has a D_NET that connects the tree's pins and nothing else, on
# the plan's cells
proc ::weft::path::check_connections {spef instances} {
    set path [dict get $spef path]
    set cells [dict create]
    foreach instance $instances {
        dict set cells [lindex $instance 0] [lindex $instance 1]
    }
    dict for {net pins} [nets $instances] {
        if {![dict exists $spef nets $net]} {
            error "SPEF $path has no D_NET for the tree's net $net"
        }
        set line [dict get $spef nets $net line]
        set found {}
        foreach entry [dict get $spef nets $net conn] {
            if {[lindex $entry 0] eq "P"} {
                lappend found [lrange $entry 0 1]
                continue
            }
            lassign $entry -> instance pin direction cell
            lappend found [list I $instance $pin]
            if {$cell ne "" && [dict exists $cells $instance] && $cell ne [dict get $cells $instance]} {
                error "SPEF $path line $line: D_NET $net gives $instance as $cell, the tree as [dict get $cells $instance]"
            }
        }
        set found [lsort -unique $found]
        set pins [lsort $pins]
        if {$found ne $pins} {
            set missing [lmap pin $pins {expr {$pin in $found ? [continue] : [pin_name $pin]}}]
            set extra [lmap pin $found {expr {$pin in $pins ? [continue] : [pin_name $pin]}}]
            set parts {}
            if {[llength $missing]} {
                lappend parts "lacks [join $missing {, }]"
            }
            if {[llength $extra]} {
                lappend parts "also connects [join $extra {, }]"
            }
            error "SPEF $path line $line: D_NET $net [join $parts { and }]"
        }
        foreach port [lsearch -all -inline -index 0 $pins P] {
            if {![dict exists $spef ports [lindex $port 1]]} {
                error "SPEF $path lists no port [lindex $port 1] under *PORTS"
            }
        }
    }
}

# Readable name of a pin or a port
proc ::weft::path::pin_name {pin} {
    expr {[lindex $pin 0] eq "P" ? "port [lindex $pin 1]" : "[lindex $pin 1]/[lindex $pin 2]"}
}

# SPICE node name of a tree node, checked against the names given so far
proc ::weft::path::spice_node {namesName prefix parts} {
    upvar 1 $namesName names
    set node [string tolower [regsub -all {[^A-Za-z0-9_]} [join [list $prefix {*}$parts] _] _]]
    set origin [join $parts :]
    if {[dict exists $names $node] && [dict get $names $node] ne $origin} {
        error "nodes [dict get $names $node] and $origin both become the SPICE node $node"
    }
    dict set names $node $origin
    return $node
}


# Pin that drives a net of the tree: an instance's Y, else the input port
proc ::weft::path::driver {net pins} {
    foreach pin $pins {
        if {[lindex $pin 0] eq "I" && [lindex $pin 2] eq "Y"} {
            return $pin
        }
    }
    return [list P $net]
}

# Build the tree's circuit from the plan and the SPEF
#   model: lumped (one grounded capacitor a net, its D_NET total) or network (the D_NET's
#   resistors and capacitors); returns a dict of cells, instances {name cell input output},
#   elements {name node node value}, sources (the node of the input port) and probes {leaf node}
proc ::weft::path::circuit {spef instances model load} {
    if {$model ni {lumped network}} {
        error "unknown model '$model' of the nets (known: lumped, network)"
    }
    set names [dict create]
    set tree [nets $instances]

    # Node of every pin and port
    set terminal [dict create]
    dict for {net pins} $tree {
        foreach pin $pins {
            if {$model eq "lumped"} {
                dict set terminal $pin [spice_node names t [list $net]]
            } elseif {[lindex $pin 0] eq "P"} {
                dict set terminal $pin [spice_node names t [list [lindex $pin 1]]]
            } else {
                dict set terminal $pin [spice_node names p [lrange $pin 1 2]]
            }
        }
    }

    set cells {}
    set placed {}
    set probes [dict create]
    set leaves [::weft::block::leaves $instances]
    foreach instance $instances {
        lassign $instance name cell input output
        if {$input eq ""} {
            continue
        }
        if {$cell ni $cells} {
            lappend cells $cell
        }
        set a [dict get $terminal [list I $name A]]
        lappend placed [list $name $cell $a [dict get $terminal [list I $name Y]]]
        if {$name in $leaves} {
            dict set probes $name $a
        }
    }

    # Parasitics of every net, and the ports
    set elements {}
    set sources {}
    dict for {net pins} $tree {
        set record [dict get $spef nets $net]
        if {$model eq "lumped"} {
            set total [dict get $record total]
            if {$total > 0} {
                lappend elements [list c_[spice_node names w [list $net]] [dict get $terminal [lindex $pins 0]] 0 [format %.8gp $total]]
            }
        } else {
            lappend elements {*}[network [dict get $spef path] $net $record $pins $terminal names]
        }
        if {[list P $net] in $pins} {
            if {[driver $net $pins] eq [list P $net]} {
                lappend sources [dict get $terminal [list P $net]]
            } else {
                lappend elements [list cload_[spice_node names w [list $net]] [dict get $terminal [list P $net]] 0 [format %.8gp $load]]
            }
        }
    }
    if {[llength $sources] != 1} {
        error "the tree has [llength $sources] input ports, expected CLK alone"
    }
    dict create cells $cells instances $placed elements $elements sources $sources probes $probes
}

# Resistors and capacitors of one D_NET, on the nodes of its pins and its own inner nodes
proc ::weft::path::network {path net record pins terminal namesName} {
    upvar 1 $namesName names
    set where "SPEF $path D_NET $net"
    set own [dict create]
    foreach pin $pins {
        set key [expr {[lindex $pin 0] eq "P" ? [list [lindex $pin 1]] : [lrange $pin 1 2]}]
        dict set own $key [dict get $terminal $pin]
    }

    # Node of this net, or an empty string for another net's
    set resolve {{own net namesName node} {
        upvar 1 $namesName names
        if {[dict exists $own $node]} {
            return [dict get $own $node]
        }
        if {[llength $node] == 2 && [lindex $node 0] eq $net} {
            return [::weft::path::spice_node names w $node]
        }
        return ""
    }}

    set elements {}
    set links {}
    set label [spice_node names w [list $net]]
    set index 0
    foreach res [dict get $record res] {
        lassign $res first second ohms line
        set a [apply $resolve $own $net names $first]
        set b [apply $resolve $own $net names $second]
        if {$a eq "" || $b eq ""} {
            error "$where line $line: a resistor ends on [join [expr {$a eq "" ? $first : $second}] :], which is not on $net"
        }
        lappend elements [list r_${label}_[incr index] $a $b [format %.8g $ohms]]
        lappend links $a $b
    }

    # Ground a coupling capacitor on this net's side, as OpenSTA does without crosstalk analysis
    set index 0
    foreach cap [dict get $record caps] {
        lassign $cap nodes capacitance line
        set mine [lsearch -all -inline -not -exact [lmap node $nodes {apply $resolve $own $net names $node}] ""]
        if {![llength $mine]} {
            error "$where line $line: a capacitor on [join [lmap node $nodes {join $node :}] { and }], which are not on $net"
        }
        set other [expr {[llength $mine] == 2 ? [lindex $mine 1] : 0}]
        if {$capacitance > 0} {
            lappend elements [list c_${label}_[incr index] [lindex $mine 0] $other [format %.8gp $capacitance]]
        }
        lappend links [lindex $mine 0] [lindex $mine 0]
    }

    # Every pin and inner node must hang on the driver through the resistors
    set reached [reach $links [dict get $terminal [driver $net $pins]]]
    foreach pin $pins {
        if {[dict get $terminal $pin] ni $reached} {
            error "$where: no path of resistors joins [pin_name $pin] to the driver"
        }
    }
    foreach {a b} $links {
        foreach node [list $a $b] {
            if {$node ni $reached} {
                error "$where: no path of resistors joins [dict get $names $node] to the driver"
            }
        }
    }
    return $elements
}

# Nodes that a list of links joins to a start node
proc ::weft::path::reach {links start} {
    set neighbours [dict create]
    foreach {a b} $links {
        dict lappend neighbours $a $b
        dict lappend neighbours $b $a
    }
    set reached [dict create $start 1]
    set queue [list $start]
    while {[llength $queue]} {
        set queue [lassign $queue node]
        if {![dict exists $neighbours $node]} {
            continue
        }
        foreach next [dict get $neighbours $node] {
            if {![dict exists $reached $next]} {
                dict set reached $next 1
                lappend queue $next
            }
        }
    }
    return [dict keys $reached]
}

# Times of the two CLK edges in ns
proc ::weft::path::timing {slew settle} {
    variable lead
    set ramp [expr {$slew / 0.6}]
    set rise $lead
    set fall [expr {$rise + $ramp + $settle}]
    dict create ramp $ramp rise $rise fall $fall end [expr {$fall + $ramp + $settle}] settle $settle
}

# Deck of one corner's run
proc ::weft::path::deck {circuit corner netlists timing} {
    variable origin
    set vdd [dict get $corner vdd]
    dict with timing {}
    set lines [list "weft fan-out tree with its parasitics, corner [dict get $corner name]" \
        "* Generated by $origin; every run rewrites it" "" \
        "* Models of the [dict get $corner process] corner, written out"]
    lappend lines {*}[::weft::models::cards [dict get $corner process] [dict get $corner temp]]
    lappend lines ".option $::weft::char::options" "" "* Cells"
    foreach cell [dict get $circuit cells] {
        lappend lines ".include \"[file normalize [dict get $netlists $cell]]\""
    }

    lappend lines "" "* Supply and CLK" "vpwr vpwr 0 $vdd"
    lappend lines [format "vclk %s 0 pwl(0 0 %.7gn 0 %.7gn %g %.7gn %g %.7gn 0)" [dict get $circuit sources] \
        $rise [expr {$rise + $ramp}] $vdd $fall $vdd [expr {$fall + $ramp}]]

    lappend lines "" "* Tree"
    foreach instance [dict get $circuit instances] {
        lassign $instance name cell input output
        lappend lines "x[string tolower $name] $input $output vpwr 0 $cell"
    }
    lappend lines "" "* Nets from the SPEF and output port loads"
    foreach element [dict get $circuit elements] {
        lappend lines [join $element]
    }

    set step [::weft::char::step $ramp 0]
    set nodes [lsort -unique [dict values [dict get $circuit probes]]]
    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=12" \
        [format "tran %gp %.7gn 0 %gp" $step [expr {$end + 0.05}] $step] \
        "wrdata arrivals [join [lmap node [list [dict get $circuit sources] {*}$nodes] {format v(%s) $node}]]" \
        ".endc" "" ".end"
    return [join $lines \n]\n
}

# Read the options of simulate
proc ::weft::path::options {words} {
    variable load
    variable slew
    variable settle
    set options [dict create -netlists [::weft::env::path build extracted] -model lumped -load $load \
        -slew $slew -settle $settle]
    if {[llength $words] % 2} {
        error "options come in pairs, got '$words'"
    }
    foreach {option value} $words {
        if {![dict exists $options $option]} {
            error "unknown option '$option' (known: [join [dict keys $options] {, }])"
        }
        if {$option in {-load -slew -settle}} {
            if {![string is double -strict $value] || $value <= 0 || $value > 1e3} {
                error "$option must be a positive number, got '$value'"
            }
        }
        dict set options $option $value
    }
    return $options
}

# Simulate the tree at one corner and measure when each CLK edge reaches every leaf input
#   instances: the plan of ::weft::block::plan; spef: path of the block's SPEF; corner: a name
#   from the corner table; work: folder of the deck, the log and the waveforms
#   options: -netlists DIR (of CELL.spice), -model lumped|network, -load PF, -slew NS, -settle NS
#   returns a dict of corner, model, arrivals {leaf {rise NS fall NS}}, seconds, deck and log
proc ::weft::path::simulate {instances spef corner work args} {
    complete [launch $instances $spef $corner $work {*}$args]
}

# Write the deck of one corner and start its ngspice session; complete waits for it
proc ::weft::path::launch {instances spef corner work args} {
    variable origin
    set options [options $args]
    set rows [::weft::corners::select $corner]
    if {[llength $rows] != 1 || [dict get [lindex $rows 0] name] ne $corner} {
        error "'$corner' is not one corner"
    }
    set corner [lindex $rows 0]
    if {![llength [::weft::block::leaves $instances]]} {
        error "the tree has no leaves"
    }

    # Circuit and cell netlists
    set parsed [read_spef $spef]
    check_connections $parsed $instances
    set circuit [circuit $parsed $instances [dict get $options -model] [dict get $options -load]]
    set netlists [dict create]
    foreach cell [dict get $circuit cells] {
        set path [file join [dict get $options -netlists] $cell.spice]
        ::weft::char::check_netlist $path $cell
        dict set netlists $cell $path
    }
    set senses [dict create]
    foreach leaf [dict keys [dict get $circuit probes]] {
        dict set senses $leaf [::weft::block::senses $instances $leaf]
    }

    # Deck into a clean folder
    set folder [file normalize $work]
    file mkdir $folder
    foreach name {session.sp session.log .spiceinit arrivals} {
        file delete -force [file join $folder $name]
    }
    set timing [timing [dict get $options -slew] [dict get $options -settle]]
    set deck [file join $folder session.sp]
    ::weft::char::write_file $deck [deck $circuit $corner $netlists $timing]

    puts "weft path: corner [dict get $corner name] started in [::weft::views::relative $folder]"
    flush stdout
    set channel [::weft::char::start $folder $origin]
    fconfigure $channel -blocking 1

    set run [dict create folder $folder vdd [dict get $corner vdd] timing $timing \
        source [dict get $circuit sources] probes [dict get $circuit probes] senses $senses]
    dict create corner [dict get $corner name] model [dict get $options -model] \
        channel $channel run $run deck $deck
}

# Wait for a launched session and measure its arrivals
proc ::weft::path::complete {launched} {
    set run [dict get $launched run]
    set folder [dict get $run folder]
    set corner [dict get $launched corner]
    set seconds [::weft::char::finish $folder [dict get $launched channel] ""]
    puts [format "weft path: corner %s simulated in %.1f s" $corner $seconds]
    flush stdout
    dict create corner $corner model [dict get $launched model] \
        arrivals [collect $run] seconds $seconds deck [dict get $launched deck] \
        log [file join $folder session.log]
}

# Measure a finished run, naming its deck and log on any failure
#   run: dict of folder, vdd, timing, source, probes {leaf node} and senses {leaf {on_rise on_fall}}
proc ::weft::path::collect {run} {
    set folder [dict get $run folder]
    if {[catch {measure $run} result]} {
        error "$result (deck [file join $folder session.sp], log [file join $folder session.log])"
    }
    return $result
}

# Arrival of each CLK edge at every leaf input in ns, from the run's waveforms
proc ::weft::path::measure {run} {
    variable settle_share
    set vdd [dict get $run vdd]
    set timing [dict get $run timing]
    set probes [dict get $run probes]
    set source [dict get $run source]
    set nodes [lsort -unique [dict values $probes]]
    set table [::weft::wave::read [file join [dict get $run folder] arrivals] \
        [lmap node [list $source {*}$nodes] {format v(%s) $node}]]
    set times [dict get $table time]
    foreach name {rise fall end} {
        set $name [expr {[dict get $timing $name] * 1e-9}]
    }
    set half [expr {0.5 * $vdd}]
    set clock [dict get $table v($source)]
    set edges [dict create rise [::weft::wave::crossing $times $clock $half rise $rise $fall] \
        fall [::weft::wave::crossing $times $clock $half fall $fall $end]]

    # Every leaf input must be back at a rail before the next edge and at the end
    set leaf_of [dict create]
    dict for {leaf node} $probes {
        if {![dict exists $leaf_of $node]} {
            dict set leaf_of $node $leaf
        }
    }
    foreach node $nodes {
        set values [dict get $table v($node)]
        foreach time [list $fall $end] moment {"when CLK starts to fall" "at the end of the run"} {
            set value [::weft::wave::value_at $times $values $time]
            if {min($value, $vdd - $value) > $settle_share * $vdd} {
                error [format "the input of %s is at %.3f V %s; the tree does not settle in %g ns" \
                    [dict get $leaf_of $node] $value $moment [dict get $timing settle]]
            }
        }
    }

    # Half swing of CLK to half swing of each leaf input
    set arrivals [dict create]
    dict for {leaf node} $probes {
        set values [dict get $table v($node)]
        lassign [dict get $run senses $leaf] on_rise on_fall
        set reached [::weft::wave::crossing $times $values $half $on_rise $rise $fall]
        dict set arrivals $leaf rise [expr {($reached - [dict get $edges rise]) * 1e9}]
        set reached [::weft::wave::crossing $times $values $half $on_fall $fall $end]
        dict set arrivals $leaf fall [expr {($reached - [dict get $edges fall]) * 1e9}]
    }
    return $arrivals
}

# Slowest and fastest leaf of each CLK edge; the first leaf in order wins a tie
#   returns {rise {slowest {leaf ns} fastest {leaf ns}} fall {...}}
proc ::weft::path::extremes {arrivals} {
    if {![dict size $arrivals]} {
        error "no arrivals to rank"
    }
    set result [dict create]
    foreach edge {rise fall} {
        set slowest ""
        set fastest ""
        dict for {leaf times} $arrivals {
            if {![dict exists $times $edge] || ![string is double -strict [dict get $times $edge]]} {
                error "leaf $leaf has no $edge arrival"
            }
            set time [dict get $times $edge]
            if {$slowest eq "" || $time > [lindex $slowest 1]} {
                set slowest [list $leaf $time]
            }
            if {$fastest eq "" || $time < [lindex $fastest 1]} {
                set fastest [list $leaf $time]
            }
        }
        dict set result $edge [dict create slowest $slowest fastest $fastest]
    }
    return $result
}

# Compare the simulated arrivals of OpenSTA's slowest and fastest leaves with OpenSTA's own
#   sta: {rise {slowest {leaf ns} fastest {leaf ns}} fall {...}} of one corner; arrivals: from simulate
#   returns a dict of pass (1 or 0), rows {edge role leaf sta sim share} and reasons of each failure
proc ::weft::path::compare {sta arrivals {tolerance ""}} {
    if {$tolerance eq ""} {
        set tolerance $::weft::path::tolerance
    }
    if {[catch {dict size $sta}] || [lsort [dict keys $sta]] ne {fall rise}} {
        error "OpenSTA's arrivals must give the CLK edges rise and fall, got '$sta'"
    }
    set rows {}
    set reasons {}
    foreach edge {rise fall} {
        set entry [dict get $sta $edge]
        if {[catch {dict size $entry}] || [lsort [dict keys $entry]] ne {fastest slowest}} {
            error "OpenSTA's $edge arrivals must name the slowest and the fastest leaf, got '$entry'"
        }
        set simulated [dict create]
        foreach role {slowest fastest} {
            set pair [dict get $entry $role]
            lassign $pair leaf time
            if {[llength $pair] != 2 || ![string is double -strict $time] || $time <= 0} {
                error "OpenSTA's $role leaf on the CLK $edge must be a leaf and a positive time, got '$pair'"
            }
            if {![dict exists $arrivals $leaf $edge]} {
                error "the simulation has no $edge arrival at $leaf"
            }
            set sim [dict get $arrivals $leaf $edge]
            if {![string is double -strict $sim]} {
                error "the simulated $edge arrival at $leaf is '$sim', not a number"
            }
            set share [expr {($sim - $time) / $time}]
            lappend rows [dict create edge $edge role $role leaf $leaf sta $time sim $sim share $share]
            if {abs($share) > $tolerance} {
                lappend reasons [format "CLK %s, %s leaf %s: simulated %.4f ns is %.1f%% %s OpenSTA's %.4f ns (limit %g%%)" \
                    $edge $role $leaf $sim [expr {abs($share) * 100}] [expr {$share > 0 ? "above" : "below"}] \
                    $time [expr {$tolerance * 100}]]
            }
            dict set simulated $role [list $leaf $sim]
        }
        lassign [dict get $simulated slowest] slow_leaf slow_time
        lassign [dict get $simulated fastest] fast_leaf fast_time
        if {$slow_time < $fast_time} {
            lappend reasons [format "CLK %s: OpenSTA's slowest leaf %s arrives at %.4f ns in simulation, before its fastest leaf %s at %.4f ns" \
                $edge $slow_leaf $slow_time $fast_leaf $fast_time]
        }
    }
    dict create pass [expr {![llength $reasons]}] rows $rows reasons $reasons
}

# Lines of a comparison as a table, then its verdict
proc ::weft::path::table {comparison} {
    set lines [list [format "%-5s %-8s %-7s %10s %10s %8s" edge role leaf "OpenSTA ns" "sim ns" share]]
    foreach row [dict get $comparison rows] {
        dict with row {}
        lappend lines [format "%-5s %-8s %-7s %10.4f %10.4f %+7.2f%%" $edge $role $leaf $sta $sim [expr {$share * 100}]]
    }
    if {[dict get $comparison pass]} {
        lappend lines "pass"
    } else {
        lappend lines {*}[lmap reason [dict get $comparison reasons] {format "fail: %s" $reason}]
    }
    return $lines
}
