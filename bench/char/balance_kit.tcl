#!/usr/bin/env tclsh
# Balance of the kit's clock buffer from its own tables

set bench [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $bench]]
source [file join $root src weft.tcl]

set usage "usage: tclsh bench/char/balance_kit.tcl ?CELL?"
set cell sky130_fd_sc_hd__clkbuf_4
set corners {tt_025C_1v80 ss_100C_1v60}

proc fail {message} {
    puts stderr "balance_kit: $message"
    exit 1
}

# Read the arguments
if {[llength $argv] > 1} {
    fail "too many arguments\n$usage"
}
if {[llength $argv] == 1} {
    set cell [lindex $argv 0]
    if {![regexp {^sky130_fd_sc_hd__\w+$} $cell]} {
        fail "'$cell' is not a cell of the kit's hd library\n$usage"
    }
}
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set; it must name the folder that holds sky130A"
}

# Move a load onto a table's last index when it lies within a relative 1e-5 past it. The kit
# rounds its largest load differently in its timing and power tables: 0.517283 and 0.5172828 pF
# for clkbuf_4, and 1.53169 and 1.531687 pF for clkbuf_16.
proc within {table load} {
    set last [lindex [dict get $table index_2] end]
    if {$load > $last && $load <= $last * (1 + 1e-5)} {
        return $last
    }
    return $load
}

# Interpolate each corner's tables at the characteriser's slews and the TT table's loads, the kit's
# own grid at TT, then work out the figures as the balance bench does. The energy columns hold the
# kit's rise_power and fall_power in fJ as the kit states them, which splits the load's energy
# between the edges otherwise than weft does.
set work [file join $root build bench balance_kit]
file mkdir $work
set loads {}
puts "| corner | worst_pct | misses | clock_worst_pct |"
puts "|---|---|---|---|"
foreach corner $corners {
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib]
    if {[catch {
        set rise [::weft::libtable::read $path $cell X cell_rise A]
        set fall [::weft::libtable::read $path $cell X cell_fall A]
        set rise_power [::weft::libtable::read $path $cell X rise_power A]
        set fall_power [::weft::libtable::read $path $cell X fall_power A]
    } message]} {
        fail $message
    }
    if {![llength $loads]} {
        set loads [dict get $rise index_2]
    }
    set rows {}
    foreach slew $::weft::char::slews {
        foreach load $loads {
            if {[catch {
                lappend rows [list $slew $load [::weft::libtable::interpolate $rise $slew $load] \
                    [::weft::libtable::interpolate $fall $slew $load] \
                    [format %.4f [expr {1000.0 * [::weft::libtable::interpolate $rise_power $slew [within $rise_power $load]]}]] \
                    [format %.4f [expr {1000.0 * [::weft::libtable::interpolate $fall_power $slew [within $fall_power $load]]}]]]
            } message]} {
                fail "$cell at $corner, slew $slew ns, load $load pF: $message"
            }
        }
    }
    set table [file join $work ${cell}__$corner.tsv]
    ::weft::balance::write_table $table $rows
    if {[catch {::weft::balance::figures $table} figures]} {
        fail $figures
    }
    puts [format "| %s | %.1f | %d | %.1f |" $corner [dict get $figures worst_pct] \
        [dict get $figures misses] [dict get $figures clock_worst_pct]]
}
puts ""
puts "Loads: [join $loads {, }] pF"
