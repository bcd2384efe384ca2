#!/usr/bin/env tclsh
# weft characterisation session benchmark

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set usage "usage: tclsh bench/char/session.tcl ?-corners ci|all|NAME,...? ?-jobs N? ?CELL ...?"

# Read the options
set corners ci
set jobs 2
set cells {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set word [lindex $argv $i]
    if {$word in {-corners -jobs}} {
        incr i
        if {$i >= [llength $argv]} {
            puts stderr "session: $word needs a value\n$usage"
            exit 1
        }
        set [string range $word 1 end] [lindex $argv $i]
    } elseif {[string index $word 0] eq "-"} {
        puts stderr "session: unknown option '$word'\n$usage"
        exit 1
    } else {
        lappend cells $word
    }
}
if {![llength $cells]} {
    set cells {INVX1 INVX4 TAP FILLX1}
}

# Run the characteriser and keep its progress lines
puts "session: weft char [join $cells] -corners $corners -jobs $jobs"
flush stdout
set started [clock milliseconds]
set status [catch {exec tclsh [file join $root bin weft] char {*}$cells -corners $corners -jobs $jobs 2>@1} output]
set total [expr {([clock milliseconds] - $started) / 1000.0}]
puts $output
if {$status} {
    puts stderr "session: weft char failed"
    exit 1
}

# Print one row a corner session
set rows [dict create]
foreach line [split $output \n] {
    if {[regexp {^weft: corner (\S+) simulated, ([0-9]+) transients in ([0-9.]+) s$} $line -> corner count seconds]} {
        dict set rows $corner transients $count
        dict set rows $corner simulated $seconds
    } elseif {[regexp {^weft: corner (\S+) measured in ([0-9.]+) s$} $line -> corner seconds]} {
        dict set rows $corner measured $seconds
    }
}
if {![dict size $rows]} {
    puts stderr "session: weft char printed no session times"
    exit 1
}
puts ""
puts "| corner | cells | transients | ngspice session (s) | measurement (s) |"
puts "|---|---|---|---|---|"
dict for {corner row} $rows {
    foreach key {transients simulated measured} {
        if {![dict exists $row $key]} {
            puts stderr "session: no $key figure for corner $corner"
            exit 1
        }
    }
    puts [format "| %s | %s | %d | %.1f | %.1f |" $corner [join $cells {, }] \
        [dict get $row transients] [dict get $row simulated] [dict get $row measured]]
}
puts [format "\nsession: whole run, extraction included, %.1f s with %d jobs" $total $jobs]
