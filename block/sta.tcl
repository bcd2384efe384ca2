# weft fan-out block arrivals

puts "# Leaf arrivals of the fan-out block, written by OpenSTA running block/sta.tcl"

# check the preamble
foreach name {corners libraries netlist sdc spef leaves pin} {
    if {![info exists $name]} {
        error "block/sta.tcl needs the variable $name from its preamble"
    }
}

# read the corners, the tree and its constraints
define_corners {*}$corners
foreach corner $corners {
    read_liberty -corner $corner [dict get $libraries $corner]
}
read_verilog $netlist
link_design fanout
read_sdc $sdc

# read the same parasitics at every corner, then list the drivers that they miss
if {$spef ne ""} {
    foreach corner $corners {
        read_spef -corner $corner $spef
    }
    puts "begin annotation"
    report_parasitic_annotation -report_unannotated
    puts "end annotation"
}

# report CLK, then every leaf input, at each corner
#   The tree inverts once, at the twigs, so a rising CLK gives a falling leaf input.
puts "begin arrivals"
foreach corner $corners {
    puts "arrival CLK $corner"
    report_arrival -scene $corner -digits 5 [get_ports CLK]
    foreach leaf $leaves {
        puts "arrival $leaf/$pin $corner"
        report_arrival -scene $corner -digits 5 [get_pins $leaf/$pin]
    }
}
puts "end arrivals"
