# Energy figure tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root src weft.tcl]

set cases [file join $::test_root tests cases energy]
set unit [file join $cases unit.lib]

# Format each figure of a dict to six places
proc places {figures} {
    dict map {name value} $figures {format %.6f $value}
}

# Message of a failing call, with the case folder cut from the path
proc refusal {args} {
    if {![catch {uplevel 1 $args} message]} {
        return "no error: $message"
    }
    return [string map [list $::cases/ ""] $message]
}

# Energy per cycle

test energy-cycle-1 {10 fJ and 20 fJ with 0.01 pF at 1.8 V make 62.4 fJ} -body {
    format %.6f [::weft::energy::per_cycle 10 20 0.01 1.8]
} -result 62.400000

test energy-cycle-2 {a negative internal energy on one edge counts as it stands} -body {
    format %.6f [::weft::energy::per_cycle 30 -2.5 0.01 1.8]
} -result 59.900000

test energy-cycle-3 {a cycle that returns energy to the supply is refused} -body {
    refusal ::weft::energy::per_cycle -20 -22.4 0.01 1.8
} -result {a cycle draws -10 fJ from the supply, not a positive energy}

test energy-cycle-4 {an energy that is not a number is refused} -body {
    refusal ::weft::energy::per_cycle 10 nan 0.01 1.8
} -result {fall energy 'nan' is not a number}

test energy-cycle-5 {a supply of zero is refused} -body {
    refusal ::weft::energy::per_cycle 10 20 0.01 0
} -result {supply 0 V is not positive}

# Figures at one point of a table

set rows {
    {0.01 0.001 0.10 0.11 40.0 30.0}
    {0.01 0.003 0.20 0.21 44.0 34.0}
    {0.1224745 0.001 0.12 0.13 50.0 -2.0}
    {0.1224745 0.003 0.16 0.15 58.0 2.0}
    {0.1224745 0.009 0.30 0.28 60.0 6.0}
}

test energy-at-1 {a quarter of the way from 1 fF to 3 fF takes a quarter of each step} -body {
    places [::weft::energy::at $rows 0.1224745 0.0015]
} -result {rise_ns 0.130000 fall_ns 0.135000 rise_energy_fJ 52.000000 fall_energy_fJ -1.000000}

test energy-at-2 {the rows in the opposite order give the same figures} -body {
    places [::weft::energy::at [lreverse $rows] 0.1224745 0.0015]
} -result {rise_ns 0.130000 fall_ns 0.135000 rise_energy_fJ 52.000000 fall_energy_fJ -1.000000}

test energy-at-3 {a table load gives that row's figures} -body {
    places [::weft::energy::at $rows 0.1224745 0.003]
} -result {rise_ns 0.160000 fall_ns 0.150000 rise_energy_fJ 58.000000 fall_energy_fJ 2.000000}

test energy-at-4 {the largest and least table loads are inside the range} -body {
    list [dict get [::weft::energy::at $rows 0.1224745 0.009] rise_energy_fJ] \
        [dict get [::weft::energy::at $rows 0.1224745 0.001] rise_energy_fJ]
} -result {60.0 50.0}

test energy-at-5 {a load just above the table's largest is refused} -body {
    refusal ::weft::energy::at $rows 0.1224745 0.00900009
} -result {load 0.00900009 pF is outside the table's 0.001 to 0.009 pF at slew 0.1224745 ns}

test energy-at-6 {a load just below the table's least is refused} -body {
    refusal ::weft::energy::at $rows 0.1224745 0.000999
} -result {load 0.000999 pF is outside the table's 0.001 to 0.009 pF at slew 0.1224745 ns}

test energy-at-7 {a slew that is not the table's is refused} -body {
    refusal ::weft::energy::at $rows 0.0531329 0.002
} -result {slew 0.0531329 ns is not one of the table's (0.01, 0.1224745)}

test energy-at-8 {a garbled row is refused} -body {
    refusal ::weft::energy::at [lreplace $rows 1 1 {0.01 0.003 0.20 0.21 44.0 3x4}] 0.1224745 0.002
} -result {row 2: fall_energy_fJ '3x4' is not a number}

test energy-at-9 {a short row is refused} -body {
    refusal ::weft::energy::at [lreplace $rows 3 3 {0.1224745 0.003 0.16 0.15 58.0}] 0.1224745 0.002
} -result {row 4 has 5 fields, expected 6 (slew_ns load_pF rise_ns fall_ns rise_energy_fJ fall_energy_fJ)}

test energy-at-10 {a load that appears twice at the slew is refused} -body {
    refusal ::weft::energy::at [concat $rows [list [lindex $rows 3]]] 0.1224745 0.002
} -result {load 0.003 pF appears twice at slew 0.1224745 ns}

# Unit capacitance

test energy-unit-1 {the unit's capacitance is INVX1's pin A capacitance} -body {
    ::weft::energy::unit_capacitance $unit
} -result 0.0032

test energy-unit-2 {without a file name it comes from the TT library} -body {
    set text [::weft::views::read_file [file join $::test_root lib weft__tt_025C_1v80.lib]]
    regexp -start [string first {cell ("INVX1")} $text] {\n\s*capacitance : ([0-9.]+);} $text -> pin
    expr {[::weft::energy::unit_capacitance] == $pin}
} -result 1

test energy-unit-3 {a missing Liberty file is refused} -body {
    refusal ::weft::energy::unit_capacitance [file join $cases none.lib]
} -result {none.lib: no such file}

test energy-unit-4 {a Liberty file without INVX1 is refused} -body {
    refusal ::weft::energy::unit_capacitance [file join $cases no_cell.lib]
} -result {no_cell.lib: no cell INVX1}

test energy-unit-5 {INVX1 without pin A is refused} -body {
    refusal ::weft::energy::unit_capacitance [file join $cases no_pin.lib]
} -result {no_pin.lib: cell INVX1 has 0 pin groups of A, one is needed}

test energy-unit-6 {pin A without a capacitance is refused} -body {
    refusal ::weft::energy::unit_capacitance [file join $cases no_capacitance.lib]
} -result {no_capacitance.lib: pin A of cell INVX1 has no capacitance}

test energy-unit-7 {a capacitance that is not a number is refused} -body {
    refusal ::weft::energy::unit_capacitance [file join $cases garbled_capacitance.lib]
} -result {garbled_capacitance.lib: pin A of cell INVX1 has capacitance '3.2f', not a positive number}

# Load of the energy point; the first two cases take the unit of the Liberty case (605/1660 nm, 3.2 fF)
# rather than the sizing table's
proc case_unit {} {
    set ::saved_unit $::weft::sizing::unit
    set ::weft::sizing::unit [dict create wn 605 wp 1660 l 150]
}
proc table_unit {} {
    set ::weft::sizing::unit $::saved_unit
}

set described [dict create name CLKBUFX4 stages [list \
    [dict create in A out n1 l 150 units 1.0 nf_n 1 wn 605 nf_p 1 wp 1660] \
    [dict create in n1 out Y l 150 units 4.0 nf_n 4 wn 605 nf_p 4 wp 1100]]]

test energy-load-1 {4 units of a 605/1100 nm output stage on a 3.2 fF unit of 605/1660 nm} -setup case_unit -cleanup table_unit -body {
    # 4 x 0.0032 pF x (605 + 1100) / (605 + 1660)
    format %.9f [::weft::energy::load $described $unit]
} -result 0.009635320

test energy-load-2 {the generator's CLKBUFX4 of that entry gives the same load} -setup case_unit -cleanup table_unit -body {
    set cell [::weft::cells::buffer clkbuf 4 2 [dict create stages {{wn 605 wp 1660} {wn 605 wp 1100}} taper 4 load 5]]
    format %.9f [::weft::energy::load $cell $unit]
} -result 0.009635320

test energy-load-3 {an inverter's one stage takes its unit count from the drive} -body {
    format %.9f [::weft::energy::load [::weft::cells::lookup INVX2] $unit]
} -result 0.012800000

test energy-load-4 {a description without stages is refused} -body {
    refusal ::weft::energy::load [dict create name TAP stages {}] $unit
} -result {TAP has no stages, so no output stage to load}

test energy-load-5 {an output stage of another gate length is refused} -body {
    refusal ::weft::energy::load [dict set described stages [list [dict create in A out Y l 250 units 4.0 \
        nf_n 4 wn 605 nf_p 4 wp 1430]]] $unit
} -result {output stage of CLKBUFX4 has a gate length of 250 nm, not the unit's 150 nm}

foreach {name stage message} {
    n-longer {l 300 ln 300 lp 150} {output stage of CLKBUFX4 has an N gate length of 300 nm, not the unit's 150 nm}
    p-longer {l 250 ln 150 lp 250} {output stage of CLKBUFX4 has a P gate length of 250 nm, not the unit's 150 nm}
    n-short  {l 150 ln 145 lp 150} {output stage of CLKBUFX4 has an N gate length of 145 nm, not the unit's 150 nm}
    p-alone  {lp 155} {output stage of CLKBUFX4 has a P gate length of 155 nm, not the unit's 150 nm}
} {
    test energy-load-pair-$name "an output stage of $stage is refused" -body {
        refusal ::weft::energy::load [dict replace $described stages [list [dict merge [dict create in A out Y \
            units 4.0 nf_n 4 wn 605 nf_p 4 wp 1430] $stage]]] $unit
    } -result $message
}

test energy-load-pair-unit {an output stage whose N and P lengths are both the unit's is taken} -setup case_unit -cleanup table_unit -body {
    set stage [dict create in n1 out Y l 150 ln 150 lp 150 units 4.0 nf_n 4 wn 605 nf_p 4 wp 1100]
    format %.9f [::weft::energy::load [dict replace $described stages [list $stage]] $unit]
} -result 0.009635320

test energy-load-6 {an output stage without its P width is refused} -body {
    refusal ::weft::energy::load [dict create name CLKBUFX4 stages [list [dict create units 4.0 nf_n 4 wn 605 nf_p 4]]] $unit
} -result {output stage of CLKBUFX4 has no positive wp}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {[info script] eq $::argv0 && $failed} {
    exit 1
}
