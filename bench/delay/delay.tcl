# weft delay bench

namespace eval ::weft::bench::delay {
    variable corners [dict create \
        tt [dict create process tt vdd 1.80 temp 25] \
        ss [dict create process ss vdd 1.60 temp 100]]

    # Integration settings of signoff's own decks
    variable options "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

    # Input edges start this long after time zero, and each one is followed by
    # this much time for the output to settle before the next one, in ns.
    # A table point can carry a large load, while the fanout-of-4 load is fixed and small.
    variable lead 0.1
    variable settle [dict create point 4.0 fo4 2.0]

    # Y must come within this share of the supply of its rail before the input turns
    variable settle_share 0.02

    # The fanout-of-4 deck drives its shaping stage with the sizing bench's 50 ps edges
    variable fo4_slew 0.03

    # Nested .lib sections deeper than this are taken for a loop
    variable max_depth 8

    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Look up a corner by name
proc ::weft::bench::delay::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name' (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

# Describe a corner as TT 1.80 V 25 C
proc ::weft::bench::delay::corner_text {name} {
    set corner [corner $name]
    format "%s %.2f V %g C" [string toupper [dict get $corner process]] \
        [dict get $corner vdd] [dict get $corner temp]
}

# Find the kit's combined model library
proc ::weft::bench::delay::library {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "model library $path is missing"
    }
    return $path
}

# Write out a section of a model library as .param cards and .include lines
proc ::weft::bench::delay::section {path name {depth 0}} {
    variable max_depth
    if {$depth > $max_depth} {
        error "model sections nest deeper than $max_depth at $path section $name"
    }
    if {![file readable $path]} {
        error "model library $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # Find the section's body
    set start [lsearch -regexp [split $text \n] "^\\.lib\\s+[string map {. \\.} $name]\\s*\$"]
    if {$start < 0} {
        error "model library $path has no section $name"
    }
    set folder [file dirname [file normalize $path]]
    set lines {}
    set closed 0
    set open_card 0
    foreach line [lrange [split $text \n] $start+1 end] {
        set words [lmap word [regexp -all -inline {\S+} $line] {string trim $word "\"'"}]
        switch -regexp -- [string tolower [lindex $words 0]] {
            {^\.endl$} {
                set closed 1
                break
            }
            {^\.lib$} {
                if {[llength $words] == 2} {
                    break
                }
                if {[llength $words] != 3} {
                    error "model library $path: cannot read '$line'"
                }
                lappend lines {*}[section [file join $folder [lindex $words 1]] [lindex $words 2] [expr {$depth + 1}]]
            }
            {^\.inc(lude)?$} {
                if {[llength $words] != 2} {
                    error "model library $path: cannot read '$line'"
                }
                lappend lines ".include [file normalize [file join $folder [lindex $words 1]]]"
            }
            {^\.} {
                lappend lines [string trim $line]
                set open_card 1
                continue
            }
            {^\+} {
                if {$open_card} {
                    lappend lines [string trim $line]
                    continue
                }
            }
        }
        set open_card 0
    }
    if {!$closed} {
        error "model library $path: section $name does not end in .endl"
    }
    return $lines
}

# List the model cards of a corner, written out so that no .lib is parsed
proc ::weft::bench::delay::models {name {path {}}} {
    set corner [corner $name]
    if {$path eq {}} {
        set path [library]
    }
    set lines [section $path [dict get $corner process]]
    lappend lines ".temp [dict get $corner temp]"
    return $lines
}

# Check a netlist file for the cell's subcircuit
proc ::weft::bench::delay::check_netlist {path cell} {
    if {![file isfile $path] || ![file readable $path]} {
        error "netlist $path is missing or unreadable"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set pattern "^\\s*\\.subckt\\s+[string map {. \\.} $cell]\\s+A\\s+Y\\s+VPWR\\s+VGND\\s*\$"
    if {![regexp -nocase -line $pattern $text]} {
        error "netlist $path has no '.subckt $cell A Y VPWR VGND' line"
    }
}

# Pick the time step of a run, in ps
proc ::weft::bench::delay::step {ramp fixed} {
    if {$fixed} {
        return 1
    }

    # Tie the largest step to a twentieth of the input ramp, between 1 and 10 ps
    return [expr {min(10.0, max(1.0, $ramp * 1000.0 / 20.0))}]
}

# Look up the settling time after each input edge of a deck, in ns
proc ::weft::bench::delay::settle {mode} {
    variable settle
    if {![dict exists $settle $mode]} {
        error "unknown mode '$mode'"
    }
    return [dict get $settle $mode]
}

# Lay out the input ramps and the times at which Y is sampled
proc ::weft::bench::delay::stimulus {mode slew vdd fixed} {
    variable lead
    set settle [settle $mode]
    set ramp [expr {$slew / 0.6}]
    set rise $lead
    set fall [expr {$rise + $ramp + $settle}]
    set end [expr {$fall + $ramp + $settle}]

    # Run a little past the last sample, which ngspice cannot find at the very last point
    set stop [expr {$end + $lead}]
    set points [list 0 0 $rise 0 [expr {$rise + $ramp}] $vdd $fall $vdd [expr {$fall + $ramp}] 0 $stop 0]
    set pwl [join [lmap {time level} $points {format "%.6fn %g" $time $level}]]
    set step [step $ramp $fixed]
    dict create pwl $pwl fall $fall end $end \
        tran [format "tran %gp %.6fn 0 %gp" $step $stop $step]
}

# Start a deck with its title, models and options
proc ::weft::bench::delay::header {title corner_name} {
    variable options
    set lines [list $title "* Generated by the weft delay bench, bench/delay/delay.tcl" ""]
    lappend lines "* Load the [dict get [corner $corner_name] process] section of the kit's library, written out"
    lappend lines {*}[models $corner_name]
    lappend lines ".option $options" ""
    return $lines
}

# Measure the stage under test from node a to node y, and sample Y where it should be low and high
proc ::weft::bench::delay::measures {vdd low_at high_at} {
    set half [format %g [expr {$vdd / 2.0}]]
    list \
        "meas tran tf trig v(a) val=$half rise=1 targ v(y) val=$half fall=1" \
        "meas tran tr trig v(a) val=$half fall=1 targ v(y) val=$half rise=1" \
        [format "meas tran settle_low find v(y) at=%.6fn" $low_at] \
        [format "meas tran settle_high find v(y) at=%.6fn" $high_at]
}

# Build a deck of one point, the cell driving a capacitor from a ramp
proc ::weft::bench::delay::point_deck {cell netlist slew load corner_name fixed} {
    set vdd [dict get [corner $corner_name] vdd]
    set stimulus [stimulus point $slew $vdd $fixed]
    set low [format %g [expr {0.2 * $vdd}]]
    set high [format %g [expr {0.8 * $vdd}]]

    set lines [header "weft delay point, $cell at $slew ns and $load fF, [corner_text $corner_name]" $corner_name]
    lappend lines "* Cell under test" ".include \"[file normalize $netlist]\"" ""
    lappend lines "* Supply, input and load"
    lappend lines "vpwr vpwr 0 $vdd"
    lappend lines "vin a 0 pwl([dict get $stimulus pwl])"
    lappend lines "xdut a y vpwr 0 $cell"
    lappend lines "cload y 0 [format %.6g [expr {$load * 1e-15}]]" ""
    lappend lines ".control" "set num_threads=1" [dict get $stimulus tran]
    lappend lines {*}[measures $vdd [dict get $stimulus fall] [dict get $stimulus end]]
    lappend lines "meas tran slew_rise trig v(a) val=$low rise=1 targ v(a) val=$high rise=1"
    lappend lines "meas tran slew_fall trig v(a) val=$high fall=1 targ v(a) val=$low fall=1"
    lappend lines ".endc" "" ".end"
    return [join $lines \n]\n
}

# Build a fanout-of-4 deck of unit inverters
proc ::weft::bench::delay::fo4_deck {cell netlist fixed} {
    variable fo4_slew
    set corner_name tt
    set vdd [dict get [corner $corner_name] vdd]
    set stimulus [stimulus fo4 $fo4_slew $vdd $fixed]

    set lines [header "weft delay fanout of 4, $cell, [corner_text $corner_name]" $corner_name]
    lappend lines "* Cell under test" ".include \"[file normalize $netlist]\"" ""
    lappend lines "* Supply and input"
    lappend lines "vpwr vpwr 0 $vdd"
    lappend lines "vin in 0 pwl([dict get $stimulus pwl])" ""
    lappend lines "* Shape the edge, then drive four stages, each loaded by four more"
    lappend lines "xshape in a vpwr 0 $cell"
    lappend lines "xdut a y vpwr 0 $cell"
    for {set first 0} {$first < 4} {incr first} {
        lappend lines "xload$first y b$first vpwr 0 $cell"
        for {set second 0} {$second < 4} {incr second} {
            lappend lines "xload$first$second b$first c$first$second vpwr 0 $cell"
        }
    }

    # Sample Y high before the second edge, because the shaping stage inverts the input
    lappend lines "" ".control" "set num_threads=1" [dict get $stimulus tran]
    lappend lines {*}[measures $vdd [dict get $stimulus end] [dict get $stimulus fall]]
    lappend lines ".endc" "" ".end"
    return [join $lines \n]\n
}

# Name the measurements of each deck
proc ::weft::bench::delay::names {mode} {
    switch -- $mode {
        point { return {tf tr slew_rise slew_fall settle_low settle_high} }
        fo4 { return {tf tr settle_low settle_high} }
        default { error "unknown mode '$mode'" }
    }
}

# Read the measurements from ngspice's output
proc ::weft::bench::delay::parse {output names levels deck log} {
    variable number
    set where "(deck $deck, log $log)"
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*meas(?:ure)?\s+\w+\s+(\S+).*failed!} $line -> name]
                || [regexp -nocase {^\s*error:\s*measure\s+(\S+)} $line -> name]} {
            error "measurement $name failed: '[string trim $line]' $where"
        }
        if {![regexp {^\s*(\w+)\s*=(.*)$} $line -> name rest] || $name ni $names} {
            continue
        }

        # Take the whole line, so that an empty or cut value is caught
        if {![regexp "^\\s*($number)(?:\\s+targ=\\s*$number\\s+trig=\\s*$number)?\\s*\$" $rest -> value]} {
            error "garbled result line '[string trim $line]' $where"
        }
        if {[dict exists $found $name]} {
            error "$name reported twice $where"
        }
        if {$name ni $levels && $value <= 0} {
            error "$name = $value is not a positive time $where"
        }
        dict set found $name $value
    }

    set figures [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no result line for $name $where"
        }
        dict set figures $name [dict get $found $name]
    }
    return $figures
}

# Check that Y reached each rail within the settling time of its edge
proc ::weft::bench::delay::check_settled {figures vdd settle deck log} {
    variable settle_share
    set margin [expr {$settle_share * $vdd}]
    set low [dict get $figures settle_low]
    set high [dict get $figures settle_high]
    if {$low > $margin} {
        error [format "Y is still at %.4g V %g ns after it started to fall, above %.4g V (deck %s, log %s)" \
            $low $settle $margin $deck $log]
    }
    if {$high < $vdd - $margin} {
        error [format "Y is still at %.4g V %g ns after it started to rise, below %.4g V (deck %s, log %s)" \
            $high $settle [expr {$vdd - $margin}] $deck $log]
    }
}

# Find the lines of a log that make its results worthless, apart from failed measurements
proc ::weft::bench::delay::errors {output} {
    set pattern {^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|unable to open|could not find|too (few|many) parameters for subcircuit|unknown subckt}
    set found {}
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error:\s*measure\s} $line]} {
            continue
        }
        if {[regexp -nocase $pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Write a file under a temporary name, then rename it
proc ::weft::bench::delay::write_file {path text} {
    set temporary $path.tmp[pid]
    set handle [open $temporary w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $temporary $path
}

# Run a deck with ngspice in its own folder and return its measurements
proc ::weft::bench::delay::run {text folder stem names levels} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set folder [file normalize $folder]
    file mkdir $folder
    set deck [file join $folder $stem.sp]
    set log [file join $folder $stem.log]

    # Select the kit's compatibility mode, as the kit's own spinit does
    write_file [file join $folder .spiceinit] \
        "* Generated by the weft delay bench, bench/delay/delay.tcl\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    write_file $deck $text
    file delete -force $log

    # Run in the deck's folder, so that ngspice reads the .spiceinit beside it
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b [file tail $deck] >$log.tmp 2>@1} message]
    } finally {
        cd $here
    }
    file rename -force $log.tmp $log
    if {$status} {
        error "ngspice failed ([string trim $message]) (deck $deck, log $log)"
    }

    set handle [open $log r]
    set output [read $handle]
    close $handle
    set bad [errors $output]
    if {[llength $bad]} {
        error "ngspice reported '[lindex $bad 0]' (deck $deck, log $log)"
    }
    return [parse $output $names $levels $deck $log]
}
