# Clock tree measurement in OpenSTA

foreach name {CTS_LIBERTY CTS_NETLIST CTS_SDC CTS_SPEF CTS_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "measure: set $name"
        exit 1
    }
}
set out $::env(CTS_OUT)

# Write text to a file in the output folder
proc put {name text} {
    set channel [open [file join $::out $name] w]
    puts -nonewline $channel $text
    close $channel
}

# Load the routed block with its parasitics
foreach path $::env(CTS_LIBERTY) {
    read_liberty $path
}
read_verilog $::env(CTS_NETLIST)
link_design cts_bank
read_sdc $::env(CTS_SDC)
read_spef $::env(CTS_SPEF)
set_propagated_clock [all_clocks]
puts "measure: [llength [get_cells *]] cells, parasitics from [file tail $::env(CTS_SPEF)]"

# Write the arrival of both edges at every register clock pin
set clocks [all_clocks]
if {[llength $clocks] != 1} {
    puts stderr "measure: expected one clock, found [llength $clocks]"
    exit 1
}
set clock [lindex $clocks 0]
lassign [lmap edge [$clock waveform] {format %.6g [expr {$edge * 1e9}]}] rise_edge fall_edge
set sinks [all_registers -clock_pins]
set lines [list "# clock [get_name $clock] rise $rise_edge fall $fall_edge" "pin\trise\tfall"]
foreach pin $sinks {
    set rise [get_property $pin arrival_max_rise]
    set fall [get_property $pin arrival_max_fall]
    if {![string is double -strict $rise] || ![string is double -strict $fall]} {
        puts stderr "measure: [get_full_name $pin] has no clock arrival"
        exit 1
    }
    lappend lines "[get_full_name $pin]\t$rise\t$fall"
}
put leaves.tsv [join $lines \n]\n
puts "measure: [llength $sinks] register clock pins"

# Walk the tree from the clock port, writing each cell and sink with its depth
set sink_names {}
foreach pin $sinks {
    dict set sink_names [get_full_name $pin] 1
}
set lines [list "kind\tname\tmaster\tdepth\tloads"]
set visited {}
set source [get_full_name [lindex [get_property $clock sources] 0]]
set root [get_nets -quiet $source]
if {[llength $root] != 1} {
    puts stderr "measure: no net named after the clock port $source"
    exit 1
}
set queue [list [list $root 0]]
while {[llength $queue] > 0} {
    set queue [lassign $queue entry]
    lassign $entry net depth
    foreach pin [get_pins -of_objects $net] {
        if {[get_property $pin direction] ne "input"} {
            continue
        }
        set name [get_full_name $pin]
        if {[dict exists $sink_names $name]} {
            lappend lines "sink\t$name\t[get_property [get_cells -of_objects $pin] ref_name]\t$depth\t0"
            continue
        }
        set cell [get_cells -of_objects $pin]
        set cell_name [get_full_name $cell]
        if {[dict exists $visited $cell_name]} {
            continue
        }
        dict set visited $cell_name 1
        set loads 0
        foreach output [get_pins -of_objects $cell -filter "direction == output"] {
            set next [get_nets -quiet -of_objects $output]
            if {[llength $next] == 0 || $next eq "NULL"} {
                continue
            }
            foreach load [get_pins -of_objects $next] {
                if {[get_property $load direction] eq "input"} {
                    incr loads
                }
            }
            lappend queue [list $next [expr {$depth + 1}]]
        }
        lappend lines "cell\t$cell_name\t[get_property $cell ref_name]\t[expr {$depth + 1}]\t$loads"
    }
}
put tree.tsv [join $lines \n]\n
puts "measure: [expr {[llength $lines] - 1}] tree cells and sinks"

# Keep OpenSTA's own skew, latency and slack reports
sta::redirect_string_begin
report_clock_skew -setup -digits 4
put clock_skew.txt [sta::redirect_string_end]
sta::redirect_string_begin
report_clock_latency -digits 4
put clock_latency.txt [sta::redirect_string_end]
put worst_slack.txt "[worst_slack -max]\n"
puts "measure: worst setup slack [worst_slack -max] ns"
