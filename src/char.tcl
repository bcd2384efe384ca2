# weft characterisation

namespace eval ::weft::char {
    # Input slews of the table in ns, those of the kit's hd tables
    variable slews {0.0100000000 0.0230506000 0.0531329000 0.1224745000 0.2823108000 0.6507428000 1.5000000000}

    # Loads in pF run in equal ratios from the smallest to the largest, which grows with drive
    variable least_load 0.0005
    variable load_per_drive 0.18

    # Integration settings of signoff's own decks
    variable options "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

    # The first input edge starts this long after time zero, in ns
    variable lead 0.1

    # Time after the end of each input ramp for the output to settle, in ns: a fixed part, and a
    # part that grows with the load in proportion, as the delay does. A point's place in the
    # table, from 0 to 1, stands for the load of a unit-drive cell over its largest load, so
    # the load's part is 1/360 of settle_load at the smallest load and the whole at the
    # largest. The fixed part meets the four-delay wait below at ss_100C_1v60, where CLKBUFX16
    # asks for 1.36 ns at the smallest load. The load's part is twice what that wait asks there
    # (BUFX8, 8.91 ns), because BUFX8's output and inner node settle later still: with 10.6 ns
    # at the largest load its fall delay came out 0.5% and its rise energy 47% short of a run
    # with 25.6 ns.
    variable settle_base 1.6
    variable settle_load 18.0

    # Largest time step outside the input ramps, as a share of the settling time. At each corner
    # of a ramp ngspice cuts its step to at most a tenth of the time to the next corner, and its
    # error control holds it small while the cells switch, so mostly the quiet tail of a window
    # runs at this step.
    variable settle_steps 100

    # A ramp longer than long_ramp ns keeps the ramp's step over the whole window, unless the
    # settling time is more than long_tail times the ramp. The cells draw short-circuit current
    # for as long as such a ramp lasts, and the error control does not follow it: at
    # ss_100C_1v60, 1.5 ns and the fourth load, a 106 ps step moved INVX8's fall energy by
    # 0.17 fJ (18%) from a run at a fixed 1 ps step, and a 10 ps step by 0.004 fJ. At the
    # larger loads the tail is the costly part of the window.
    variable long_ramp 1.0
    variable long_tail 3.0

    # Capacitance in F of the integrators that count each cell's supply and input charge, and
    # the resistance in ohm that gives them a DC path; the time constant is 1 s
    variable integrator_capacitance 1e-9
    variable integrator_resistance 1e9

    # A session whose outputs do not settle runs again with the settling time doubled, this often
    variable settle_retries 3

    # The output must come this close to its rail, as a share of the supply, before the next edge
    variable settle_share 0.02

    # The time from the end of a point's first input ramp to the start of its second must be at
    # least this many times the time from the end of that ramp to the output's midpoint. A clock
    # buffer's inner node settles long after its output: at ss_100C_1v60, 0.01 ns and 0.5 fF,
    # CLKBUFX4's output crossed 0.18 ns after the ramp, the second ramp came 0.4 ns after it, and
    # the fall delay came out 6.6% short of a run with three times the window.
    variable settle_delays 4

    # The pin capacitance of the table comes from this point
    variable capacitance_point {3 3}

    # A measured input slew may differ from the table's by this share
    variable slew_tolerance 0.01

    # Sense of the arc from A to Y for each kind of cell; none for cells without an input
    variable senses [dict create inv negative buf positive clkbuf positive tiehi none tielo none tap none fill none]

    # Output pin of each tie kind, which is measured for leakage alone
    variable ties [dict create tiehi HI tielo LO]

    # Current tolerance of the ties' own operating point, in A, and the least supply current that
    # it resolves. With the output open an extracted tie has no path from VPWR in the kit's models,
    # and its supply current read 5.6e-17 to 1.1e-16 A at abstol 1e-12, 1e-15, 1e-18 and 1e-21
    # alike, which is the round-off of the solution. The resolution lies about ten times above it.
    variable tie_abstol 1e-17
    variable current_resolution 1e-15

    # ngspice's default abstol, which the timing tables run at
    variable default_abstol 1e-12

    # Channel of the progress lines
    variable progress stdout
}

# Sense of a described cell's arc from A to Y: negative, positive or none
proc ::weft::char::sense {description} {
    variable senses
    set kind [dict get $description kind]
    if {![dict exists $senses $kind]} {
        error "[dict get $description name] is of kind '$kind', whose timing sense weft does not know"
    }
    return [dict get $senses $kind]
}

# List the loads of a cell of the given drive, in pF
proc ::weft::char::loads {drive} {
    variable least_load
    variable load_per_drive
    set most [expr {$load_per_drive * $drive}]
    set loads {}
    for {set k 0} {$k < 7} {incr k} {
        lappend loads [format %.7g [expr {$least_load * pow($most / $least_load, $k / 6.0)}]]
    }
    return $loads
}

# Time after an input ramp that a point allows the output to settle, in ns, from the point's
# place in the table, 0 at the smallest load and 1 at the largest
proc ::weft::char::settle {place} {
    variable settle_base
    variable settle_load
    variable least_load
    variable load_per_drive
    set span [expr {$load_per_drive / $least_load}]
    return [expr {$settle_base + $settle_load * pow($span, $place - 1.0)}]
}

# Whether the second edge of a point waited long enough after the first input ramp ended, given
# the time from that end to the output's midpoint, in s; an output that crossed before the ramp
# ended asks for no wait
proc ::weft::char::waited {wait own} {
    variable settle_delays
    expr {$wait >= $settle_delays * max(0.0, $own)}
}

# Largest time step of a run in ps: a twentieth of the input ramp, between 1 ps and 10 ps, or
# a share of the settling time where that is longer, unless a long ramp fills the window
proc ::weft::char::step {ramp fixed {settle 0}} {
    variable settle_steps
    variable long_ramp
    variable long_tail
    if {$fixed} {
        return 1
    }
    set ramp_step [expr {min(10.0, max(1.0, $ramp * 1000.0 / 20.0))}]
    if {$ramp > $long_ramp && $settle <= $long_tail * $ramp} {
        return $ramp_step
    }
    return [expr {max($ramp_step, $settle * 1000.0 / $settle_steps)}]
}

# Lay out the two input edges of a point, in ns; stretch multiplies the settling time
proc ::weft::char::timing {slew place {stretch 1}} {
    variable lead
    set ramp [expr {$slew / 0.6}]
    set settle [expr {[settle $place] * $stretch}]
    set rise $lead
    set fall [expr {$rise + $ramp + $settle}]
    set end [expr {$fall + $ramp + $settle}]
    dict create ramp $ramp settle $settle rise $rise fall $fall end $end
}

# Output pin of a described tie cell, or empty for any other cell
proc ::weft::char::tie_output {description} {
    variable ties
    set kind [dict get $description kind]
    expr {[dict exists $ties $kind] ? [dict get $ties $kind] : ""}
}

# Leakage of a tie in nW: a supply current within the resolution of the ties' operating point
# reads as none, and a tie that returns more than that to its supply is refused
proc ::weft::char::tie_leakage {name power vdd} {
    variable current_resolution
    if {![string is double -strict $power] || ![string is double -strict $vdd] || $vdd <= 0} {
        error "$name: leakage '$power' nW at '$vdd' V is not a measurement"
    }
    set floor [expr {$current_resolution * $vdd * 1e9}]
    if {$power <= -$floor} {
        error [format "%s returns %.4g nW to its supply, past the %.4g nW (%g A at %g V) that the ties' operating point resolves" \
            $name [expr {-$power}] $floor $current_resolution $vdd]
    }
    expr {$power < $floor ? 0 : $power}
}

# Lower-case node name of a cell's net
proc ::weft::char::node {net cell} {
    return [string tolower ${net}_$cell]
}

# Names of the vectors that each point writes for a cell: input, output, and the integrated
# charge of the supply and of the input source
proc ::weft::char::vectors {cell} {
    list "v([node a $cell])" "v([node y $cell])" "v([node q $cell])" "v([node qin $cell])"
}

# Title line of a session's deck
proc ::weft::char::title {session} {
    expr {[dict exists $session title] ? [dict get $session title] : "weft characterisation"}
}

# Command and file that a session's deck and spinit name as their origin
proc ::weft::char::origin {session} {
    expr {[dict exists $session origin] ? [dict get $session origin] : "weft char (src/char.tcl)"}
}

# Deck lines that load a session's models: the caller's, or the corner's section written out
proc ::weft::char::models {session} {
    if {[dict exists $session models]} {
        return [dict get $session models]
    }
    set corner [dict get $session corner]
    set lines [list "* Models of the [dict get $corner process] corner, written out"]
    lappend lines {*}[::weft::models::cards [dict get $corner process] [dict get $corner temp]]
    return $lines
}

# Tie cells of a session, each {name netlist output}
proc ::weft::char::session_ties {session} {
    expr {[dict exists $session ties] ? [dict get $session ties] : {}}
}

# Build the deck of one corner session
#   session: dict of cells {name netlist drive sense}, corner, points {slew_index load_index}, fixed,
#   stretch, and optionally ties {name netlist output}, models (deck lines that load the models),
#   title and origin
proc ::weft::char::deck {session} {
    variable slews
    variable options
    variable tie_abstol
    variable default_abstol
    variable integrator_capacitance
    variable integrator_resistance
    set cells [dict get $session cells]
    set ties [session_ties $session]
    set corner [dict get $session corner]
    set fixed [dict get $session fixed]
    set stretch [expr {[dict exists $session stretch] ? [dict get $session stretch] : 1}]
    set vdd [dict get $corner vdd]
    set name [dict get $corner name]

    set lines [list "[title $session], corner $name" \
        "* Generated by [origin $session]; every run rewrites it" ""]
    lappend lines {*}[models $session]
    lappend lines ".option $options" ""

    lappend lines "* Cells"
    foreach cell [concat $cells $ties] {
        lappend lines ".include \"[file normalize [dict get $cell netlist]]\""
    }
    lappend lines ""

    # Give every cell its own supply, input and load, so that one run serves all
    set first [timing [lindex $slews 0] 0 $stretch]
    lappend lines [format ".param vdd=%g high=0 rise=%gn ramp=%gn settle=%gn" $vdd \
        [dict get $first rise] [dict get $first ramp] [dict get $first settle]]
    foreach cell $cells {
        set cellname [dict get $cell name]
        set a [node a $cellname]
        set y [node y $cellname]
        set supply [node vpwr $cellname]
        set source [node vin $cellname]
        lappend lines "" "* $cellname"
        lappend lines ".param [node load $cellname]=[lindex [loads [dict get $cell drive]] 0]p"
        lappend lines "$supply $supply 0 {vdd}"
        lappend lines "$source $a 0 pwl(0 {high*vdd} {rise} {high*vdd} {rise+ramp} {vdd}\
            {rise+ramp+settle} {vdd} {rise+2*ramp+settle} 0)"
        lappend lines "x_$cellname $a $y $supply 0 $cellname"
        lappend lines "[node c $cellname] $y 0 {[node load $cellname]}"

        # Integrate the supply's and the input source's current in the simulator, so that the
        # charge follows ngspice's own integration however long the step
        foreach charge {q qin} sense [list $supply $source] {
            set integrator [node $charge $cellname]
            lappend lines "f$integrator 0 $integrator $sense 1"
            lappend lines "c$integrator $integrator 0 $integrator_capacitance"
            lappend lines "r$integrator $integrator 0 $integrator_resistance"
        }
    }

    # Ties have a supply of their own and an open output
    foreach tie $ties {
        set name [dict get $tie name]
        set supply [node vpwr $name]
        lappend lines "" "* $name"
        lappend lines "$supply $supply 0 {vdd}"
        lappend lines "x_$name [node [dict get $tie output] $name] $supply 0 $name"
    }

    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=12"

    # Leakage in each input state
    if {[llength $cells]} {
        set currents [lmap cell $cells {format "i(%s)" [node vpwr [dict get $cell name]]}]
        foreach {state level} {low 0 high 1} {
            lappend lines "alterparam high=$level" "reset" "op" "wrdata leakage_$state [join $currents]"
        }
        lappend lines "alterparam high=0"
    }

    # The ties draw far below the default abstol, so their operating point alone runs at a finer one.
    # The tolerance goes back to the default before the tables, and every table point resets anyway.
    if {[llength $ties]} {
        set currents [lmap tie $ties {format "i(%s)" [node vpwr [dict get $tie name]]}]
        lappend lines "reset" "option abstol=$tie_abstol" "op" "wrdata leakage_ties [join $currents]" \
            "option abstol=$default_abstol"
    }

    # Keep only the vectors that the points write
    if {[llength $cells] && [llength [dict get $session points]]} {
        set vectors {}
        foreach cell $cells {
            lappend vectors {*}[vectors [dict get $cell name]]
        }
        lappend lines "save [join $vectors]"
    }

    # One transient a table point
    foreach point [dict get $session points] {
        lassign $point s l
        set slew [lindex $slews $s]
        set time [timing $slew [expr {$l / 6.0}] $stretch]
        set step [step [dict get $time ramp] $fixed [dict get $time settle]]
        lappend lines "" "* slew $slew ns, load index $l"
        lappend lines [format "alterparam ramp=%.7gn" [dict get $time ramp]]
        lappend lines [format "alterparam settle=%.7gn" [dict get $time settle]]
        foreach cell $cells {
            set cellname [dict get $cell name]
            lappend lines "alterparam [node load $cellname]=[lindex [loads [dict get $cell drive]] $l]p"
        }
        lappend lines "reset"
        lappend lines [format "tran %gp %.7gn 0 %gp" $step [expr {[dict get $time end] + 0.05}] $step]
        set vectors {}
        foreach cell $cells {
            lappend vectors {*}[vectors [dict get $cell name]]
        }
        lappend lines "wrdata point_${s}_$l [join $vectors]"
    }
    lappend lines ".endc" "" ".end"
    return [join $lines \n]\n
}

# Write a file under a temporary name, then rename it
proc ::weft::char::write_file {path text} {
    set temporary $path.tmp[pid]
    set handle [open $temporary w]
    fconfigure $handle -translation lf
    puts -nonewline $handle $text
    close $handle
    file rename -force $temporary $path
}

# Start ngspice on a session's deck in its folder; returns the channel
proc ::weft::char::start {folder origin} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }

    # Select the kit's compatibility mode, as the kit's own spinit does
    write_file [file join $folder .spiceinit] \
        "* Generated by $origin\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    set here [pwd]
    cd $folder
    try {
        # ngspice lets go of its output when it opens the log, so a shell holds the pipe until it
        # ends and prints the session's start and end in seconds
        set channel [open [list | sh -c {start=$(date +%s.%N); ngspice -b -o session.log session.sp;\
            echo "ngspice exit $? $start $(date +%s.%N)"} 2>@1] r]
    } finally {
        cd $here
    }
    return $channel
}

# Wait for a session's ngspice to end and check its log
proc ::weft::char::finish {folder channel output} {
    set deck [file join $folder session.sp]
    set log [file join $folder session.log]
    append output [read $channel]
    set status [catch {close $channel} message]
    if {![file exists $log]} {
        error "ngspice wrote no log (deck $deck, log $log)"
    }
    set pattern {ngspice exit ([0-9]+) ([0-9.]+) ([0-9.]+)\s*$}
    if {$status || ![regexp $pattern $output -> code started ended]} {
        error "ngspice did not run ([string trim "$output $message"]) (deck $deck, log $log)"
    }
    if {$code != 0} {
        error "ngspice failed with exit status $code (deck $deck, log $log)"
    }
    set handle [open $log r]
    set output [read $handle]
    close $handle
    set bad [::weft::models::log_errors $output]
    if {[llength $bad]} {
        error "ngspice reported '[lindex $bad 0]' (deck $deck, log $log)"
    }
    return [expr {$ended - $started}]
}

# Read the leakage power of each cell from one operating point file, in nW; the file's first column
# is the first node of the deck, the supply of the session's first cell or tie
proc ::weft::char::leakage {folder cells file scale vdd} {
    set names [lmap cell $cells {format "i(%s)" [node vpwr [dict get $cell name]]}]
    set table [::weft::wave::read [file join $folder $file] $names $scale]
    set result [dict create]
    foreach cell $cells name $names {
        set current [lindex [dict get $table $name] 0]
        dict set result [dict get $cell name] [expr {-$current * $vdd * 1e9}]
    }
    return $result
}

# Measure every cell at one table point
proc ::weft::char::measure {folder cells point vdd leak_low leak_high {stretch 1}} {
    variable slews
    variable settle_share
    variable slew_tolerance
    lassign $point s l
    set slew [lindex $slews $s]
    set time [timing $slew [expr {$l / 6.0}] $stretch]
    set rise [expr {[dict get $time rise] * 1e-9}]
    set fall [expr {[dict get $time fall] * 1e-9}]
    set end [expr {[dict get $time end] * 1e-9}]

    set names {}
    foreach cell $cells {
        lappend names {*}[vectors [dict get $cell name]]
    }
    set path [file join $folder point_${s}_$l]
    set table [::weft::wave::read $path $names]
    set times [dict get $table time]

    set result [dict create]
    foreach cell $cells {
        set cellname [dict get $cell name]
        lassign [vectors $cellname] a y supply source
        set load [expr {[lindex [loads [dict get $cell drive]] $l] * 1e-12}]
        set where "$cellname at slew $slew ns, load [lindex [loads [dict get $cell drive]] $l] pF ($path)"

        # The output moves against the input in an inverter and with it in a buffer
        set sense [dict get $cell sense]
        switch -- $sense {
            negative { set directions {fall rise} }
            positive { set directions {rise fall} }
            default { error "$cellname has sense '$sense', expected negative or positive" }
        }
        lassign $directions first_direction second_direction

        # An output still between its rails when an edge's window ends needs a longer window
        set margin [expr {$settle_share * $vdd}]
        set outputs [dict get $table $y]
        set first_level [::weft::wave::value_at $times $outputs $fall]
        set second_level [::weft::wave::value_at $times $outputs $end]
        foreach level [list $first_level $second_level] {
            if {$level > $margin && $level < $vdd - $margin} {
                error [format "%s: output at %.4g V before the falling input and %.4g V at the end, not within %.3g V of its rails" \
                    $where $first_level $second_level $margin] {} {WEFT SETTLE}
            }
        }

        # An output at its starting rail when an edge's window ends has not switched yet, or has
        # switched back, and only a longer window tells the two apart
        set starts [expr {$first_direction eq "rise" ? [list 0 $vdd] : [list $vdd 0]}]
        foreach level [list $first_level $second_level] start $starts edge {rising falling} {
            if {abs($level - $start) <= $margin} {
                error [format "%s: output at %.4g V, its starting rail, when the %s input's window ends" \
                    $where $level $edge] {} {WEFT SETTLE}
            }
        }

        # Measure the edge of the rising input, then that of the falling input
        if {[catch {
            set edges [dict create]
            dict set edges $first_direction [::weft::wave::edge $table $a $y rise $first_direction $vdd $rise $fall]
            dict set edges $second_direction [::weft::wave::edge $table $a $y fall $second_direction $vdd $fall $end]
        } message]} {
            error "$where: $message"
        }
        set rising [dict get $edges rise]
        set falling [dict get $edges fall]

        # The inner nodes need some times the output's own delay before the second edge starts
        set ramp [expr {1e-9 * [dict get $time ramp]}]
        set wait [expr {$fall - $rise - $ramp}]
        set own [expr {[dict get $edges $first_direction delay] - 0.5 * $ramp}]
        if {![waited $wait $own]} {
            error [format "%s: the falling input starts %.4g ns after the rising input ends, less than %d times the %.4g ns that the output took to cross" \
                $where [expr {$wait * 1e9}] $::weft::char::settle_delays [expr {$own * 1e9}]] {} {WEFT SETTLE}
        }

        # Each input ramp must be the table's slew
        foreach edge [list $falling $rising] {
            set measured [expr {[dict get $edge input_slew] * 1e9}]
            if {abs($measured - $slew) > $slew_tolerance * $slew} {
                error [format "%s: input slew is %.5g ns, not the table's %.5g ns" $where $measured $slew]
            }
        }

        # Charge into the input over each whole edge, over the swing
        set input_levels [dict get $table $source]
        set rise_charge [expr {-[charge $times $input_levels $rise $fall]}]
        set fall_charge [charge $times $input_levels $fall $end]

        # Energy from the supply over each input edge, less the leakage of the input's new state
        set supply_levels [dict get $table $supply]
        set energy [dict create]
        dict set energy $first_direction [expr {-$vdd * [charge $times $supply_levels $rise $fall]
            - [dict get $leak_high $cellname] * 1e-9 * ($fall - $rise)}]
        dict set energy $second_direction [expr {-$vdd * [charge $times $supply_levels $fall $end]
            - [dict get $leak_low $cellname] * 1e-9 * ($end - $fall)}]

        # Take off the load's CV2 on the edge where the cell charges it
        set rise_energy [expr {[dict get $energy rise] - $load * $vdd * $vdd}]
        set fall_energy [dict get $energy fall]

        dict set result $cellname [dict create \
            cell_fall [expr {[dict get $falling delay] * 1e9}] \
            fall_transition [expr {[dict get $falling transition] * 1e9}] \
            cell_rise [expr {[dict get $rising delay] * 1e9}] \
            rise_transition [expr {[dict get $rising transition] * 1e9}] \
            rise_capacitance [expr {$rise_charge / $vdd * 1e12}] \
            fall_capacitance [expr {$fall_charge / $vdd * 1e12}] \
            fall_power [expr {$fall_energy * 1e12}] \
            rise_power [expr {$rise_energy * 1e12}]]
    }
    return $result
}

# Charge that flowed between two times, in C, from an integrator's levels: what its capacitor
# gained and what its resistor drained. The resistor drains the operating point's current from
# the start, so it is added back, not left out.
proc ::weft::char::charge {times levels from to} {
    variable integrator_capacitance
    variable integrator_resistance
    set gained [expr {[::weft::wave::value_at $times $levels $to] - [::weft::wave::value_at $times $levels $from]}]
    set drained [::weft::wave::integral $times $levels $from $to]
    expr {$integrator_capacitance * $gained + $drained / $integrator_resistance}
}

# Every point of the 7 x 7 table
proc ::weft::char::table_points {} {
    set points {}
    for {set s 0} {$s < 7} {incr s} {
        for {set l 0} {$l < 7} {incr l} {
            lappend points [list $s $l]
        }
    }
    return $points
}

# Keep a session's output, and note when it closes
proc ::weft::char::ended {index channel} {
    variable finished
    variable outputs
    dict append outputs $index [read $channel]
    if {[eof $channel]} {
        fileevent $channel readable {}
        dict set finished $index simulated
    }
}

# Note the end of a measuring process; its outcome is in the result file
proc ::weft::char::measured {index channel} {
    variable finished
    variable outputs
    dict append outputs $index [read $channel]
    if {[eof $channel]} {
        fileevent $channel readable {}
        dict set finished $index measured
    }
}

# Measure a finished session in a process of its own, so that corners are measured side by side
proc ::weft::char::measure_apart {index session folder} {
    variable outputs
    set session_file [file join $folder measure_session.txt]
    set result_file [file join $folder measure_result.txt]
    file delete -force $result_file
    write_file $session_file $session
    set script [file join $::weft_root src collect.tcl]
    set channel [open [list | [info nameofexecutable] $script $session_file $result_file 2>@1] r]
    dict set outputs $index ""
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::weft::char::measured $index $channel]
    return $channel
}

# Read what a measuring process wrote: the session's result, or its error raised again
proc ::weft::char::measure_result {folder channel output} {
    append output [read $channel]
    set status [catch {close $channel} message]
    set result_file [file join $folder measure_result.txt]
    if {![file readable $result_file]} {
        error "measuring $folder wrote no result ([string trim "$output $message"])"
    }
    set outcome [::weft::views::read_file $result_file]
    if {[catch {lindex $outcome 0} kind] || $kind ni {ok error}
            || ($kind eq "ok" && [llength $outcome] != 2) || ($kind eq "error" && [llength $outcome] != 3)} {
        error "measuring $folder wrote a garbled result to $result_file"
    }
    if {$status} {
        error "measuring $folder failed ([string trim "$output $message"])"
    }
    if {$kind eq "error"} {
        return -code error -errorcode [lindex $outcome 1] [lindex $outcome 2]
    }
    return [lindex $outcome 1]
}

# Empty a session's folder; a folder that the session shares loses only the session's own files
proc ::weft::char::clear {folder shared} {
    if {!$shared} {
        file delete -force $folder
        file mkdir $folder
        return
    }
    if {![file isdirectory $folder]} {
        error "session folder $folder is missing"
    }
    foreach path [glob -nocomplain -directory $folder session.sp session.log .spiceinit point_* leakage_* measure_*] {
        file delete -force $path
    }
}

# Write a session's deck into a clear folder and start ngspice on it
proc ::weft::char::launch {index session} {
    variable outputs
    variable progress
    set folder [file normalize [dict get $session folder]]
    clear $folder [expr {[dict exists $session shared] && [dict get $session shared]}]
    write_file [file join $folder session.sp] [deck $session]
    set channel [start $folder [origin $session]]
    dict set outputs $index ""
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::weft::char::ended $index $channel]
    puts $progress "weft: corner [dict get $session corner name] started in [::weft::views::relative $folder]"
    flush $progress
    return $channel
}

# Indices of sessions in the order they start: the lowest supplies first, because they run longest
# and are the ones that may run again, and sessions of equal supply in the order given (lsort is stable)
proc ::weft::char::order {sessions} {
    set pairs {}
    set index 0
    foreach session $sessions {
        lappend pairs [list $index [dict get $session corner vdd]]
        incr index
    }
    lmap pair [lsort -real -index 1 $pairs] {lindex $pair 0}
}

# Run the sessions of several corners, at most jobs at a time, and measure each as it ends
#   sessions: list of dicts {folder corner cells points fixed}, and optionally models, title, origin and
#   shared (the folder holds other files, which stay); returns one result a session
#   Points whose outputs do not settle run again, a limited number of times, with twice the time
#   Each measurement runs in a process of its own and takes a job's place while it runs
proc ::weft::char::run {sessions jobs} {
    variable finished
    variable outputs
    variable settle_retries
    variable progress
    set sessions [lmap session $sessions {dict set session stretch 1}]
    set finished [dict create]
    set outputs [dict create]
    set running [dict create]
    set started [dict create]
    set earlier [dict create]
    set queue [order $sessions]
    set results [dict create]
    set errors {}
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $jobs} {
            set index [lindex $queue 0]
            set queue [lrange $queue 1 end]
            dict set running $index [launch $index [lindex $sessions $index]]
        }
        vwait ::weft::char::finished
        foreach index [dict keys $finished] {
            set kind [dict get $finished $index]
            set channel [dict get $running $index]
            dict unset running $index
            dict unset finished $index
            set session [lindex $sessions $index]
            set folder [file normalize [dict get $session folder]]
            set name [dict get $session corner name]
            fconfigure $channel -blocking 1

            # A finished simulation is measured next, in its own process, while the others go on
            if {$kind eq "simulated"} {
                if {[catch {finish $folder $channel [dict get $outputs $index]} seconds]} {
                    lappend errors $seconds
                    continue
                }
                puts $progress [format "weft: corner %s simulated, %d transients in %.1f s" \
                    $name [llength [dict get $session points]] $seconds]
                flush $progress
                dict set started $index [list $seconds [clock milliseconds]]
                dict set running $index [measure_apart $index $session $folder]
                continue
            }

            lassign [dict get $started $index] seconds began
            if {[catch {measure_result $folder $channel [dict get $outputs $index]} result]} {
                lappend errors $result
                continue
            }

            # Keep what settled, and run the points that did not again with twice the window
            if {[dict exists $earlier $index]} {
                set before [dict get $earlier $index]
                dict set result points [dict merge [dict get $before points] [dict get $result points]]
                dict set result leakage_low [dict get $before leakage_low]
                dict set result leakage_high [dict get $before leakage_high]
                dict set result leakage_ties [dict get $before leakage_ties]
                set seconds [expr {$seconds + [dict get $before seconds]}]
            }
            dict set result seconds $seconds
            dict set result stretch [dict get $session stretch]
            set unsettled [dict get $result unsettled]
            if {[llength $unsettled]} {
                set stretch [dict get $session stretch]
                if {$stretch >= (1 << $settle_retries)} {
                    lappend errors [dict get $result settle_message]
                    continue
                }
                puts $progress "weft: corner $name: [llength $unsettled] points did not settle; running them again with [expr {2 * $stretch}] times the settling time"
                dict set earlier $index $result
                dict set session stretch [expr {2 * $stretch}]
                dict set session points $unsettled
                lset sessions $index $session
                set queue [linsert $queue 0 $index]
                continue
            }
            dict unset result unsettled
            dict unset result settle_message
            dict set results $index $result
            puts $progress [format "weft: corner %s measured in %.1f s" $name [expr {([clock milliseconds] - $began) / 1000.0}]]
            flush $progress
        }
    }
    if {[llength $errors]} {
        error [join $errors \n]
    }
    return [lmap index [lsort -integer [dict keys $results]] {dict get $results $index}]
}

# Read every measurement of one finished session
#   Points whose outputs did not settle are listed under unsettled, with the first such message, and
#   left out of points, so that only they need to run again with a longer window
proc ::weft::char::collect {session folder} {
    set cells [dict get $session cells]
    set vdd [dict get $session corner vdd]
    set deck [file join $folder session.sp]
    set log [file join $folder session.log]
    set stretch [expr {[dict exists $session stretch] ? [dict get $session stretch] : 1}]
    set ties [session_ties $session]
    set scale [node vpwr [dict get [lindex [concat $cells $ties] 0] name]]
    set unsettled {}
    set first ""
    if {[catch {
        set low [dict create]
        set high [dict create]
        set tied [dict create]
        if {[llength $cells]} {
            set low [leakage $folder $cells leakage_low $scale $vdd]
            set high [leakage $folder $cells leakage_high $scale $vdd]
        }
        if {[llength $ties]} {
            set tied [leakage $folder $ties leakage_ties $scale $vdd]
        }
        set points [dict create]
        foreach point [dict get $session points] {
            if {[catch {measure $folder $cells $point $vdd $low $high $stretch} value options]} {
                if {[dict get $options -errorcode] ne {WEFT SETTLE}} {
                    return -options $options $value
                }
                if {![llength $unsettled]} {
                    set first $value
                }
                lappend unsettled $point
                continue
            }
            dict set points $point $value
        }
    } message options]} {
        error "$message (deck $deck, log $log)" {} [dict get $options -errorcode]
    }
    if {[llength $unsettled]} {
        set first "$first (deck $deck, log $log)"
    }
    dict create corner [dict get $session corner] leakage_low $low leakage_high $high leakage_ties $tied \
        points $points unsettled $unsettled settle_message $first
}

# Read a cell's area from its LEF, in um2
proc ::weft::char::area {cell {path ""}} {
    if {$path eq ""} {
        set path [::weft::env::path build cells $cell $cell.lef]
    }
    if {![file readable $path]} {
        error "$cell has no LEF at [::weft::views::relative $path]; run weft gen for it first"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set number {[0-9]+(?:\.[0-9]+)?}
    if {![regexp "\\n\\s*SIZE\\s+($number)\\s+BY\\s+($number)\\s*;" $text -> width height]} {
        error "LEF [::weft::views::relative $path] has no SIZE line"
    }
    return [expr {round($width * $height * 1e6) / 1e6}]
}

# Extract the cells that have transistors, through signoff, and check each netlist
proc ::weft::char::extract {names} {
    if {![llength $names]} {
        return {}
    }
    if {[auto_execok signoff] eq ""} {
        error "signoff is not on PATH"
    }
    set paths [dict create]
    foreach name $names {
        set path [::weft::env::path build extracted $name.spice]
        file delete -force $path
        dict set paths $name $path
    }
    set here [pwd]
    cd [::weft::env::path]
    try {
        set status [catch {exec signoff extract signoff/weft.toml {*}$names 2>@1} output]
    } finally {
        cd $here
    }
    if {$status} {
        error "signoff extract failed for [join $names {, }]:\n$output"
    }
    dict for {name path} $paths {
        if {![file readable $path]} {
            error "$name has no extracted netlist: signoff extract wrote no [::weft::views::relative $path]"
        }
        check_netlist $path $name [dict get [::weft::cells::lookup $name] ports]
    }
    return $paths
}

# Check that a netlist holds the cell's subcircuit with its ports, A Y VPWR VGND unless told
proc ::weft::char::check_netlist {path name {ports {A Y VPWR VGND}}} {
    if {![file isfile $path] || ![file readable $path]} {
        error "netlist [::weft::views::relative $path] is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$name\\s+[join $ports {\s+}]\\s*\$" $text]} {
        error "netlist [::weft::views::relative $path] has no '.subckt $name $ports' line"
    }
}

# Turn a session's results into each cell's Liberty group, the ties' from their leakage alone
proc ::weft::char::groups {result cells {ties {}}} {
    variable slews
    variable capacitance_point
    set groups [dict create]
    foreach tie $ties {
        set name [dict get $tie name]
        set leakage [tie_leakage $name [dict get $result leakage_ties $name] [dict get $result corner vdd]]
        dict set groups $name [::weft::liberty::tie_cell $name [dict get $tie kind] [dict get $tie output] \
            [dict get $tie function] [dict get $tie area] $leakage]
    }
    foreach cell $cells {
        set name [dict get $cell name]
        set tables [dict create]
        foreach group {cell_rise rise_transition cell_fall fall_transition rise_power fall_power} {
            set rows {}
            for {set s 0} {$s < 7} {incr s} {
                set row {}
                for {set l 0} {$l < 7} {incr l} {
                    lappend row [dict get $result points [list $s $l] $name $group]
                }
                lappend rows $row
            }
            dict set tables $group $rows
        }
        set point [dict get $result points $capacitance_point $name]
        set capacitance [dict create rise [dict get $point rise_capacitance] fall [dict get $point fall_capacitance]]
        set leakage [dict create low [dict get $result leakage_low $name] high [dict get $result leakage_high $name]]
        dict set groups $name [::weft::liberty::logic_cell $name [dict get $cell kind] [dict get $cell sense] \
            [dict get $cell area] $slews [loads [dict get $cell drive]] $tables $leakage $capacitance]
    }
    return $groups
}

# Characterise cells at the selected corners and write one Liberty file a corner
proc ::weft::char::main {names spec jobs {out ""}} {
    set corners [::weft::corners::select $spec]

    # Describe every cell before any run
    set cells {}
    set ties {}
    set physical {}
    foreach name $names {
        set description [::weft::cells::lookup $name]
        set area [area $name]
        set sense [sense $description]
        set output [tie_output $description]
        if {$sense ne "none"} {
            lappend cells [dict create name $name kind [dict get $description kind] drive [dict get $description drive] \
                area $area sense $sense]
        } elseif {$output ne ""} {
            lappend ties [dict create name $name kind [dict get $description kind] output $output \
                function [dict get $description function] area $area]
        } else {
            lappend physical [list $name $area]
        }
    }

    # Old Liberty files of these corners must not outlive a failed run
    if {$out eq ""} {
        set out [::weft::env::path build lib]
    }
    foreach corner $corners {
        file delete -force [file join $out weft__[dict get $corner name].lib]
    }

    set extracted [lmap cell [concat $cells $ties] {dict get $cell name}]
    puts "weft: extracting [join $extracted {, }]"
    set netlists [extract $extracted]
    set cells [lmap cell $cells {dict set cell netlist [dict get $netlists [dict get $cell name]]}]
    set ties [lmap tie $ties {dict set tie netlist [dict get $netlists [dict get $tie name]]}]

    # Ties need only the operating points, so a session of ties alone runs no table
    set sessions {}
    if {[llength $extracted]} {
        set points [expr {[llength $cells] ? [table_points] : {}}]
        foreach corner $corners {
            lappend sessions [dict create folder [::weft::env::path build char [dict get $corner name]] \
                corner $corner cells $cells ties $ties points $points fixed 0]
        }
        set results [run $sessions $jobs]
    } else {
        set results [lmap corner $corners {dict create corner $corner}]
    }

    # Write every corner's file once all sessions have passed
    file mkdir $out
    foreach corner $corners result $results {
        set groups [expr {[llength $extracted] ? [groups $result $cells $ties] : {}}]
        set texts {}
        foreach name $names {
            if {[dict exists $groups $name]} {
                lappend texts [dict get $groups $name]
            } else {
                set entry [lsearch -index 0 -inline $physical $name]
                lappend texts [::weft::liberty::physical_cell $name [lindex $entry 1]]
            }
        }
        set path [file join $out weft__[dict get $corner name].lib]
        write_file $path [::weft::liberty::library $corner $texts]
        puts "weft: wrote [::weft::views::relative $path]"
    }
}
