#!/usr/bin/env tclsh
# Cell delays beside the kit's

set bench [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $bench]]
source [file join $root src libtable.tcl]

set usage "usage: tclsh bench/char/compare.tcl ?LIBERTY? ?-slew NS? ?-load FF?"
set pairs {INVX1 sky130_fd_sc_hd__inv_1 Y INVX4 sky130_fd_sc_hd__inv_4 Y CLKBUFX4 sky130_fd_sc_hd__clkbuf_4 X}
set tables {cell_rise cell_fall rise_transition fall_transition}

proc fail {message} {
    puts stderr "compare: $message"
    exit 1
}

# Path relative to the project root where it lies inside
proc relative {path} {
    set path [file normalize $path]
    if {[string first $::root/ $path] == 0} {
        return [string range $path [string length $::root/] end]
    }
    return $path
}

# Read the arguments
set given [dict create -slew 0.1223 -load 10]
set liberty ""
set seen {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    if {$word in {-slew -load}} {
        if {$word in $seen} {
            fail "option $word given twice"
        }
        lappend seen $word
        incr index
        if {$index >= [llength $argv]} {
            fail "option $word needs a value"
        }
        dict set given $word [lindex $argv $index]
    } elseif {[string index $word 0] eq "-"} {
        fail "unknown option '$word'\n$usage"
    } elseif {$liberty ne ""} {
        fail "more than one Liberty file given\n$usage"
    } else {
        set liberty $word
    }
}
if {$liberty eq ""} {
    set liberty [file join $root build lib weft__tt_025C_1v80.lib]
}

# Accept a plain positive decimal, so that Inf and hexadecimal are refused
foreach option {-slew -load} {
    set value [dict get $given $option]
    if {![regexp {^(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value] || $value <= 0} {
        fail "$option must be a positive number, got '$value'"
    }
}
set slew [dict get $given -slew]
set load_ff [dict get $given -load]
set load_pf [expr {$load_ff / 1000.0}]

# Find both files before reading either
if {![file isfile $liberty]} {
    fail "weft Liberty file [relative $liberty] is missing; write it first"
}
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set; it must name the folder that holds sky130A"
}
set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
if {![file isfile $kit]} {
    fail "the kit's TT Liberty file $kit is missing"
}

# Interpolate every table of each cell
set rows {}
foreach {cell kit_cell kit_pin} $pairs {
    foreach {path name pin} [list $liberty $cell Y $kit $kit_cell $kit_pin] {
        set start [clock milliseconds]
        set row [list $name]
        foreach table $tables {
            if {[catch {::weft::libtable::read $path $name $pin $table A} found]} {
                fail $found
            }
            if {[catch {::weft::libtable::interpolate $found $slew $load_pf} value]} {
                fail "$name $table in [relative $path]: $value"
            }
            if {$value <= 0 && $table in {cell_rise cell_fall}} {
                fail "$name $table in [relative $path] is $value ns at this point, not a positive delay"
            }
            lappend row $value
        }
        puts "compare: read $name from [relative $path] in [expr {[clock milliseconds] - $start}] ms"
        flush stdout
        lappend rows $row
    }
}

# Print the table in ps
puts ""
puts "The output (Y, or X in the kit's buffer) related to A at an input slew of $slew ns and a load of $load_ff fF:"
puts ""
puts "| cell | rise delay (ps) | fall delay (ps) | rise transition (ps) | fall transition (ps) | rise/fall delay |"
puts "|---|---:|---:|---:|---:|---:|"
foreach row $rows {
    lassign $row name rise fall rise_transition fall_transition
    set figures [lmap value [list $rise $fall $rise_transition $fall_transition] {
        format %.2f [expr {$value * 1000.0}]
    }]
    set ratio [format %.3f [expr {$rise / $fall}]]
    puts "| $name | [join $figures { | }] | $ratio |"
}
