#!/usr/bin/env tclsh
# weft delay bench

set bench [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $bench]]
source [file join $bench delay.tcl]

set usage "usage: tclsh bench/delay/run.tcl point -cell CELL -netlist PATH -slew NS -load FF ?-corner tt|ss? ?-fixed?\n       tclsh bench/delay/run.tcl fo4 -cell CELL -netlist PATH ?-fixed?"

proc fail {message} {
    puts stderr "delay: $message"
    exit 1
}

# Accept a plain positive decimal, so that Inf and hexadecimal are refused
proc positive {option value} {
    if {![regexp {^(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value] || $value <= 0} {
        fail "$option must be a positive number, got '$value'"
    }
}

# Read the mode and its options
set mode [lindex $argv 0]
switch -- $mode {
    point { set allowed {-cell -netlist -slew -load -corner -fixed} }
    fo4 { set allowed {-cell -netlist -fixed} }
    "" { fail "no mode given\n$usage" }
    default { fail "unknown mode '$mode'\n$usage" }
}
set given [dict create -corner tt -fixed 0]
set seen {}
set words [lrange $argv 1 end]
for {set index 0} {$index < [llength $words]} {incr index} {
    set option [lindex $words $index]
    if {$option ni $allowed} {
        fail "unknown option '$option' for $mode\n$usage"
    }
    if {$option in $seen} {
        fail "option $option given twice"
    }
    lappend seen $option
    if {$option eq "-fixed"} {
        dict set given -fixed 1
        continue
    }
    incr index
    if {$index >= [llength $words]} {
        fail "option $option needs a value"
    }
    dict set given $option [lindex $words $index]
}

# Check the values before anything is written
foreach option $allowed {
    if {$option ni {-corner -fixed} && ![dict exists $given $option]} {
        fail "option $option is required\n$usage"
    }
}
set cell [dict get $given -cell]
if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
    fail "cell name '$cell' is not a SPICE subcircuit name"
}
set netlist [dict get $given -netlist]
set fixed [dict get $given -fixed]
try {
    ::weft::bench::delay::check_netlist $netlist $cell
    if {$mode eq "point"} {
        positive -slew [dict get $given -slew]
        positive -load [dict get $given -load]
        set corner [dict get $given -corner]
        ::weft::bench::delay::corner $corner
    } else {
        set corner tt
    }
    ::weft::bench::delay::library
} on error message {
    fail $message
}

# Build the deck
set step [expr {$fixed ? "a fixed 1 ps step" : "the default step"}]
set suffix [expr {$fixed ? "_fixed" : ""}]
try {
    if {$mode eq "point"} {
        set slew [dict get $given -slew]
        set load [dict get $given -load]
        set text [::weft::bench::delay::point_deck $cell $netlist $slew $load $corner $fixed]
        set folder [file join $root build bench delay point_${cell}_$corner$suffix]
        set title "point $cell at $slew ns and $load fF"
    } else {
        set text [::weft::bench::delay::fo4_deck $cell $netlist $fixed]
        set folder [file join $root build bench delay fo4_$cell$suffix]
        set title "fanout of 4 on $cell"
    }
} on error message {
    fail $message
}
puts "delay: $title, [::weft::bench::delay::corner_text $corner], $step"
puts "delay: netlist $netlist"
puts "delay: running ngspice in $folder"
flush stdout

# Run it and check the output's settling
set names [::weft::bench::delay::names $mode]
set levels {settle_low settle_high}
set vdd [dict get [::weft::bench::delay::corner $corner] vdd]
try {
    set figures [::weft::bench::delay::run $text $folder $mode $names $levels]
    ::weft::bench::delay::check_settled $figures $vdd [::weft::bench::delay::settle $mode] \
        [file join $folder $mode.sp] [file join $folder $mode.log]
} on error message {
    fail $message
}

# Print the figures in ps
set line [format "%s tf_ps = %.2f tr_ps = %.2f" $cell \
    [expr {[dict get $figures tf] * 1e12}] [expr {[dict get $figures tr] * 1e12}]]
if {$mode eq "point"} {
    append line [format " slew_rise_ps = %.2f slew_fall_ps = %.2f" \
        [expr {[dict get $figures slew_rise] * 1e12}] [expr {[dict get $figures slew_fall] * 1e12}]]
}
puts $line
