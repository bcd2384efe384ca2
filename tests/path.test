# Fan-out tree simulation tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root src weft.tcl]

set work [scratch path]
set cases [file join $::test_root tests cases path]
set pair {{root CLKBUFX4 CLK n_root} {leaf00 INVX1 n_root Y00}}
set pair_spef [file join $cases pair.spef]

# Message of a failing call, without the scratch and case folders
proc refusal {args} {
    if {![catch {uplevel 1 $args} message]} {
        return "no error: $message"
    }
    return [string map [list $::work/ "" $::cases/ "" $::test_root/ ""] $message]
}

# Copy the pair's SPEF with pieces of text replaced
proc variant {name args} {
    set text [slurp $::pair_spef]
    foreach {from to} $args {
        if {[string first $from $text] < 0} {
            error "pair.spef has no '$from'"
        }
        set text [string map [list $from $to] $text]
    }
    set path [file join $::work $name.spef]
    set handle [open $path wb]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Run of a waveform case, as simulate hands it to collect
proc waveform_run {name case} {
    set folder [file join $::work $name]
    file mkdir $folder
    if {$case ne ""} {
        file copy -force [file join $::cases $case] [file join $folder arrivals]
    }
    dict create folder $folder vdd 1.8 timing [::weft::path::timing 0.12 1.0] source t_clk \
        probes {leaf00 t_n_root} senses {leaf00 {fall rise}}
}

# Arrivals of two leaves with OpenSTA's figures for both edges, as compare takes them
proc sta_pair {slow fast} {
    dict create rise [dict create slowest [list leaf01 $slow] fastest [list leaf00 $fast]] \
        fall [dict create slowest [list leaf01 $slow] fastest [list leaf00 $fast]]
}
proc sim_pair {slow fast} {
    dict create leaf00 [dict create rise $fast fall $fast] leaf01 [dict create rise $slow fall $slow]
}

# One capacitance attribute of a cell's pin in a Liberty file
proc pin_capacitance {lib cell pin name} {
    set text [::weft::libtable::load $lib]
    foreach item [::weft::libtable::group_items $lib $text [::weft::libtable::group_start $lib $text cell $cell]] {
        if {[dict get $item kind] eq "group" && [dict get $item name] eq "pin" && $pin in [dict get $item args]} {
            return [::weft::libtable::simple_value $lib $item $name]
        }
    }
    error "$lib: cell $cell has no pin $pin"
}

# SPEF reading

test path-spef-1 {the pair's SPEF reads into nets in pF, with names from the NAME_MAP} -body {
    set spef [::weft::path::read_spef $pair_spef]
    list [dict get $spef ports] [lsort [dict keys [dict get $spef nets]]] \
        [dict get $spef nets n_root total] [dict get $spef nets n_root conn] \
        [lindex [dict get $spef nets n_root res] 1] [lindex [dict get $spef nets CLK caps] 0]
} -result {{CLK I Y00 O} {CLK Y00 n_root} 0.00243548 {{I root Y O CLKBUFX4} {I leaf00 A I INVX1}} {{n_root 1} {leaf00 A} 20.0 48} {CLK 0.0002 32}}

test path-spef-2 {capacitance in fF and resistance in kohm come out in pF and ohm} -body {
    set path [variant units "*C_UNIT 1 PF\n*R_UNIT 1 OHM" "*C_UNIT 1 FF\n*R_UNIT 1 KOHM"]
    set spef [::weft::path::read_spef $path]
    list [dict get $spef nets n_root total] [lindex [dict get $spef nets n_root res] 0 2]
} -result {2.43548e-6 20000.0}

test path-spef-3 {escaped names lose their backslashes and split at the last bare delimiter} -body {
    list [::weft::path::split_node {bus\[0\]\:x:A} :] [::weft::path::unescape {bus\[0\]\:x}] \
        [::weft::path::split_node CLK :]
} -result {{{bus\[0\]\:x} A} {bus[0]:x} CLK}

test path-spef-4 {a missing SPEF fails} -body {
    refusal ::weft::path::read_spef [file join $work none.spef]
} -result {SPEF none.spef is missing}

test path-spef-5 {a garbled CAP value fails, naming its line} -body {
    refusal ::weft::path::read_spef [file join $cases pair_garbled.spef]
} -result {SPEF pair_garbled.spef line 44: cannot read '2 *3:1 0.000811x82'}

test path-spef-6 {a value for each of two corners is not read} -body {
    refusal ::weft::path::read_spef [variant corners "2 *3:1 0.00081182" "2 *3:1 0.00081182:0.0009"]
} -result {SPEF corners.spef line 44: cannot read '2 *3:1 0.00081182:0.0009'}

test path-spef-7 {a D_NET total that is not the sum of its CAP lines fails} -body {
    refusal ::weft::path::read_spef [variant total "*D_NET *3 0.00243548" "*D_NET *3 0.00244548"]
} -result {SPEF total.spef line 38: D_NET n_root gives 0.00244548 pF, but its CAP lines add up to 0.00243548 pF}

test path-spef-8 {a D_NET total just inside the rounding share of its CAP lines passes} -body {
    set spef [::weft::path::read_spef [variant rounding "*D_NET *3 0.00243548" "*D_NET *3 0.0024378"]]
    dict get $spef nets n_root total
} -result 0.0024378

test path-spef-9 {a node that the NAME_MAP lacks fails} -body {
    refusal ::weft::path::read_spef [variant map "2 *3:1 *5:A 20" "2 *3:1 *9:A 20"]
} -result {SPEF map.spef line 48: *9 is not in the NAME_MAP}

test path-spef-10 {a D_NET without *END fails} -body {
    refusal ::weft::path::read_spef [variant end "2 *3:1 *5:A 20 \n*END" "2 *3:1 *5:A 20 "]
} -result {SPEF end.spef line 50: *D_NET inside the D_NET of n_root, which has no *END}

test path-spef-11 {a reduced net is not supported} -body {
    refusal ::weft::path::read_spef [variant reduced "*D_NET *2 0.0006" "*R_NET *2 0.0006"]
} -result {SPEF reduced.spef line 51: *R_NET is not supported}

test path-spef-12 {a SPEF without units fails at its first net} -body {
    refusal ::weft::path::read_spef [variant nounits "*C_UNIT 1 PF\n" ""]
} -result {SPEF nounits.spef line 26: *D_NET before the header gave *C_UNIT and *R_UNIT}

# Connections

test path-conn-1 {every net of the plan's tree has its pins, the ports added} -body {
    set tree [::weft::path::nets [::weft::block::plan {INVX1 INVX4 CLKBUFX4}]]
    list [dict size $tree] [dict get $tree CLK] [dict get $tree n_twig15] [dict get $tree Y63]
} -result {86 {{I root A} {P CLK}} {{I twig15 Y} {I leaf60 A} {I leaf61 A} {I leaf62 A} {I leaf63 A}} {{I leaf63 Y} {P Y63}}}

test path-conn-2 {a tree net without a D_NET fails} -body {
    set spef [::weft::path::read_spef [file join $cases pair_no_net.spef]]
    refusal ::weft::path::check_connections $spef $pair
} -result {SPEF pair_no_net.spef has no D_NET for the tree's net n_root}

test path-conn-3 {a D_NET that connects a pin the tree lacks fails, naming the pin} -body {
    set path [variant stray "*5 leaf00\n" "*5 leaf00\n*6 leaf01\n" \
        "*I *5:A I *D INVX1\n*CAP" "*I *5:A I *D INVX1\n*I *6:A I *D INVX1\n*CAP"]
    refusal ::weft::path::check_connections [::weft::path::read_spef $path] $pair
} -result {SPEF stray.spef line 39: D_NET n_root also connects leaf01/A}

test path-conn-4 {a D_NET that lacks a pin of the tree fails} -body {
    set spef [::weft::path::read_spef [variant lack "*P Y00 O\n" ""]]
    refusal ::weft::path::check_connections $spef $pair
} -result {SPEF lack.spef line 51: D_NET Y00 lacks port Y00}

test path-conn-5 {a D_NET that puts another cell on an instance fails} -body {
    set spef [::weft::path::read_spef [variant cell "*I *4:Y O *D CLKBUFX4" "*I *4:Y O *D CLKBUFX16"]]
    refusal ::weft::path::check_connections $spef $pair
} -result {SPEF cell.spef line 38: D_NET n_root gives root as CLKBUFX16, the tree as CLKBUFX4}

test path-conn-6 {a resistor to another net's node fails in the network model} -body {
    set spef [::weft::path::read_spef [variant foreign "2 *3:1 *5:A 20" "2 *3:1 *1:4 20"]]
    refusal ::weft::path::circuit $spef $pair network 0.002
} -result {SPEF foreign.spef D_NET n_root line 48: a resistor ends on CLK:4, which is not on n_root}

test path-conn-7 {a pin that no resistor reaches fails in the network model} -body {
    set spef [::weft::path::read_spef [variant open "2 *3:1 *5:A 20" "2 *3:1 *3:2 20"]]
    refusal ::weft::path::circuit $spef $pair network 0.002
} -result {SPEF open.spef D_NET n_root: no path of resistors joins leaf00/A to the driver}

test path-conn-8 {the lumped model puts each D_NET total on one node and the port load on Y00} -body {
    set circuit [::weft::path::circuit [::weft::path::read_spef $pair_spef] $pair lumped 0.002]
    list [dict get $circuit instances] [dict get $circuit elements] [dict get $circuit sources] [dict get $circuit probes]
} -result {{{root CLKBUFX4 t_clk t_n_root} {leaf00 INVX1 t_n_root t_y00}} {{c_w_clk t_clk 0 0.0004p} {c_w_n_root t_n_root 0 0.00243548p} {c_w_y00 t_y00 0 0.0006p} {cload_w_y00 t_y00 0 0.002p}} t_clk {leaf00 t_n_root}}

test path-conn-9 {a coupling capacitor is grounded on the side of the net that lists it} -body {
    set spef [::weft::path::read_spef [variant coupling "2 Y00 0.0003" "2 *1:1 Y00 0.0003"]]
    set circuit [::weft::path::circuit $spef $pair network 0.002]
    lsearch -all -inline -glob [dict get $circuit elements] c_w_y00*
} -result {{c_w_y00_1 p_leaf00_y 0 0.0003p} {c_w_y00_2 t_y00 0 0.0003p}}

test path-conn-10 {an instance named P keeps its own pins in the network model, apart from the ports} -body {
    set spef [::weft::path::read_spef [file join $cases leaf_named_p.spef]]
    set circuit [::weft::path::circuit $spef {{root CLKBUFX4 CLK n_root} {P INVX1 n_root Y00}} network 0.002]
    lsearch -all -inline -glob [dict get $circuit elements] r_*
} -result {{r_w_clk_1 t_clk p_root_a 12.5} {r_w_n_root_1 p_root_y w_n_root_1 2000} {r_w_n_root_2 w_n_root_1 p_p_a 2000} {r_w_y00_1 p_p_y t_y00 10}}

# Arrivals from waveforms

test path-wave-1 {arrivals run from CLK's half swing to the leaf input's, on both edges} -body {
    set arrivals [::weft::path::collect [waveform_run good arrivals_good]]
    dict map {edge value} [dict get $arrivals leaf00] {format %.6f $value}
} -result {rise 0.300000 fall 0.400000}

test path-wave-2 {a garbled ngspice output fails, naming the deck and the log} -body {
    refusal ::weft::path::collect [waveform_run garbled arrivals_garbled]
} -result {waveform file garbled/arrivals line 6: '1.8000000x0000e+00' is not a number (deck garbled/session.sp, log garbled/session.log)}

test path-wave-3 {a missing ngspice output fails, naming the deck and the log} -body {
    refusal ::weft::path::collect [waveform_run missing ""]
} -result {waveform file missing/arrivals is missing (deck missing/session.sp, log missing/session.log)}

test path-wave-4 {a leaf input still at half swing when CLK falls fails} -body {
    refusal ::weft::path::collect [waveform_run unsettled arrivals_unsettled]
} -result {the input of leaf00 is at 0.900 V when CLK starts to fall; the tree does not settle in 1 ns (deck unsettled/session.sp, log unsettled/session.log)}

test path-wave-5 {a leaf input that moves against the plan's sense fails} -body {
    set run [dict replace [waveform_run sense arrivals_good] senses {leaf00 {rise fall}}]
    refusal ::weft::path::collect $run
} -match glob -result {no rising crossing of 0.9 between * (deck sense/session.sp, log sense/session.log)}

# Simulation

test path-sim-1 {CLKBUFX4 into INVX1 at both corners: each arrival is the Liberty's delay of its edge within 2%} -body {
    # At SS the Liberty's rise and fall delays of CLKBUFX4 at this point lie under 2% apart, so
    # each edge must also come closer to its own figure than to the other edge's
    set results {}
    foreach corner {tt_025C_1v80 ss_100C_1v60} {
        set result [::weft::path::simulate $pair $pair_spef $corner [file join $work pair_$corner] -netlists $cases]
        set lib [file join $::test_root lib weft__$corner.lib]
        set expected [dict create]
        foreach {edge table} {rise cell_rise fall cell_fall} {
            set load [expr {0.00243548 + [pin_capacitance $lib INVX1 A ${edge}_capacitance]}]
            dict set expected $edge [::weft::libtable::interpolate [::weft::libtable::read $lib CLKBUFX4 Y $table A] 0.1224745 $load]
        }
        foreach {edge other} {rise fall fall rise} {
            set simulated [dict get $result arrivals leaf00 $edge]
            set own [dict get $expected $edge]
            puts [format "path: %s CLK %s: simulated %.4f ns, Liberty %.4f ns" $corner $edge $simulated $own]
            lappend results [expr {abs($simulated - $own) / $own <= 0.02
                && abs($simulated - $own) < abs($simulated - [dict get $expected $other])}]
        }
    }
    return $results
} -result {1 1 1 1}

test path-sim-2 {2 kohm on each half of n_root delays the leaf input by an Elmore-sized share} -body {
    # Elmore from root/Y: 2 kohm into the middle node and leaf00/A, then 2 kohm into leaf00/A,
    # whose own capacitance joins the pin's wire share; a resistor also shields the driver, so
    # the added delay lies between half and the whole of it
    set lumped [::weft::path::simulate $pair [file join $cases pair_resistive.spef] tt_025C_1v80 \
        [file join $work resistive_lumped] -netlists $cases -model lumped]
    set network [::weft::path::simulate $pair [file join $cases pair_resistive.spef] tt_025C_1v80 \
        [file join $work resistive_network] -netlists $cases -model network]
    set lib [file join $::test_root lib weft__tt_025C_1v80.lib]
    set results {}
    foreach edge {rise fall} {
        set pin [expr {0.00081183 + [pin_capacitance $lib INVX1 A ${edge}_capacitance]}]
        set elmore [expr {(2000 * (0.00081182 + $pin) + 2000 * $pin) * 1e-3}]
        set added [expr {[dict get $network arrivals leaf00 $edge] - [dict get $lumped arrivals leaf00 $edge]}]
        puts [format "path: CLK %s: the resistors add %.4f ns, Elmore %.4f ns" $edge $added $elmore]
        lappend results [expr {$added >= 0.5 * $elmore && $added <= $elmore}]
    }
    return $results
} -result {1 1}

test path-sim-3 {a missing cell netlist stops the run before ngspice} -body {
    set folder [file join $work partial]
    file mkdir $folder
    file copy -force [file join $cases CLKBUFX4.spice] $folder
    list [refusal ::weft::path::simulate $pair $pair_spef tt_025C_1v80 [file join $work no_netlist] -netlists $folder] \
        [file exists [file join $work no_netlist session.sp]]
} -result {{netlist partial/INVX1.spice is missing} 0}

test path-sim-4 {an ngspice error stops the run, naming the deck and the log} -body {
    refusal ::weft::path::simulate $pair $pair_spef tt_025C_1v80 [file join $work broken] -netlists [file join $cases broken]
} -match glob -result {ngspice * (deck broken/session.sp, log broken/session.log)}

test path-sim-5 {a tree net that the SPEF lacks stops the run before ngspice} -body {
    list [refusal ::weft::path::simulate $pair [file join $cases pair_no_net.spef] tt_025C_1v80 [file join $work no_net] -netlists $cases] \
        [file exists [file join $work no_net session.sp]]
} -result {{SPEF pair_no_net.spef has no D_NET for the tree's net n_root} 0}

test path-sim-6 {a garbled SPEF stops the run before ngspice} -body {
    refusal ::weft::path::simulate $pair [file join $cases pair_garbled.spef] tt_025C_1v80 [file join $work garbled_spef] -netlists $cases
} -result {SPEF pair_garbled.spef line 44: cannot read '2 *3:1 0.000811x82'}

test path-sim-7 {an unknown corner, a bad option value and an unknown model fail} -body {
    list [refusal ::weft::path::simulate $pair $pair_spef ci [file join $work ci] -netlists $cases] \
        [refusal ::weft::path::simulate $pair $pair_spef tt_025C_1v80 [file join $work option] -settle 0] \
        [refusal ::weft::path::simulate $pair $pair_spef tt_025C_1v80 [file join $work model] -netlists $cases -model pi]
} -result {{'ci' is not one corner} {-settle must be a positive number, got '0'} {unknown model 'pi' of the nets (known: lumped, network)}}

# Slowest and fastest leaves

test path-extremes-1 {the later leaf is the slowest, in either order} -body {
    list [::weft::path::extremes {leaf00 {rise 1.0 fall 2.0} leaf01 {rise 2.0 fall 1.0}}] \
        [::weft::path::extremes {leaf00 {rise 2.0 fall 1.0} leaf01 {rise 1.0 fall 2.0}}]
} -result {{rise {slowest {leaf01 2.0} fastest {leaf00 1.0}} fall {slowest {leaf00 2.0} fastest {leaf01 1.0}}} {rise {slowest {leaf00 2.0} fastest {leaf01 1.0}} fall {slowest {leaf01 2.0} fastest {leaf00 1.0}}}}

test path-extremes-2 {the first leaf wins a tie} -body {
    ::weft::path::extremes {leaf00 {rise 1.0 fall 1.0} leaf01 {rise 1.0 fall 1.0}}
} -result {rise {slowest {leaf00 1.0} fastest {leaf00 1.0}} fall {slowest {leaf00 1.0} fastest {leaf00 1.0}}}

test path-extremes-3 {no arrivals, or a leaf without a fall arrival, fails} -body {
    list [refusal ::weft::path::extremes {}] [refusal ::weft::path::extremes {leaf00 {rise 1.0}}]
} -result {{no arrivals to rank} {leaf leaf00 has no fall arrival}}

# Comparison with OpenSTA

test path-compare-1 {10% above and below OpenSTA: just inside passes} -body {
    list [dict get [::weft::path::compare [sta_pair 1.0 1.0] [sim_pair 1.0999 1.0999]] pass] \
        [dict get [::weft::path::compare [sta_pair 1.0 1.0] [sim_pair 0.9001 0.9001]] pass]
} -result {1 1}

test path-compare-2 {just past 10% above OpenSTA fails with the figures} -body {
    set comparison [::weft::path::compare [sta_pair 1.0 1.0] [sim_pair 1.1001 1.0]]
    list [dict get $comparison pass] [dict get $comparison reasons]
} -result {0 {{CLK rise, slowest leaf leaf01: simulated 1.1001 ns is 10.0% above OpenSTA's 1.0000 ns (limit 10%)} {CLK fall, slowest leaf leaf01: simulated 1.1001 ns is 10.0% above OpenSTA's 1.0000 ns (limit 10%)}}}

test path-compare-3 {just past 10% below OpenSTA fails} -body {
    set comparison [::weft::path::compare [sta_pair 1.0 1.0] [sim_pair 1.0 0.8999]]
    list [dict get $comparison pass] [llength [dict get $comparison reasons]] [string match "*fastest leaf leaf00*below*" [dict get $comparison reasons]]
} -result {0 2 1}

test path-compare-4 {the slowest leaf later than the fastest in simulation, or level with it, passes} -body {
    list [dict get [::weft::path::compare [sta_pair 1.05 1.0] [sim_pair 1.05 1.0]] pass] \
        [dict get [::weft::path::compare [sta_pair 1.05 1.0] [sim_pair 1.02 1.02]] pass]
} -result {1 1}

test path-compare-5 {the order swapped in simulation fails, though each arrival is within 10%} -body {
    set comparison [::weft::path::compare [sta_pair 1.05 1.0] [sim_pair 0.99 1.01]]
    list [dict get $comparison pass] [lindex [dict get $comparison reasons] 0]
} -result {0 {CLK rise: OpenSTA's slowest leaf leaf01 arrives at 0.9900 ns in simulation, before its fastest leaf leaf00 at 1.0100 ns}}

test path-compare-6 {the rows carry both figures and the share} -body {
    set row [lindex [dict get [::weft::path::compare [sta_pair 1.0 0.8] [sim_pair 1.05 0.8]] rows] 0]
    dict map {key value} $row {
        if {[string is double -strict $value]} {format %.4f $value} else {set value}
    }
} -result {edge rise role slowest leaf leaf01 sta 1.0000 sim 1.0500 share 0.0500}

test path-compare-7 {garbled or missing OpenSTA figures fail} -body {
    list [refusal ::weft::path::compare {rise {slowest {leaf01 1.0} fastest {leaf00 1.0}}} [sim_pair 1.0 1.0]] \
        [refusal ::weft::path::compare [sta_pair -1.0 1.0] [sim_pair 1.0 1.0]] \
        [refusal ::weft::path::compare [sta_pair 1.0x 1.0] [sim_pair 1.0 1.0]] \
        [refusal ::weft::path::compare [dict create rise {slowest {leaf01 1.0}} fall {}] [sim_pair 1.0 1.0]]
} -result {{OpenSTA's arrivals must give the CLK edges rise and fall, got 'rise {slowest {leaf01 1.0} fastest {leaf00 1.0}}'} {OpenSTA's slowest leaf on the CLK rise must be a leaf and a positive time, got 'leaf01 -1.0'} {OpenSTA's slowest leaf on the CLK rise must be a leaf and a positive time, got 'leaf01 1.0x'} {OpenSTA's rise arrivals must name the slowest and the fastest leaf, got 'slowest {leaf01 1.0}'}}

test path-compare-8 {a leaf that the simulation lacks fails} -body {
    refusal ::weft::path::compare [sta_pair 1.0 1.0] {leaf00 {rise 1.0 fall 1.0}}
} -result {the simulation has no rise arrival at leaf01}

file delete -force $work

# Report and exit non-zero on a failure when run alone
set failed $::tcltest::numTests(Failed)
cleanupTests
if {[info script] eq $::argv0 && $failed} {
    exit 1
}
