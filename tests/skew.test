# weft fan-out block skew tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root src weft.tcl]

set cases [file join $::test_root tests cases skew]
set work [scratch skew]
set pair {leaf00 leaf01}
set corners {tt ss}
set tree [::weft::block::plan {INVX1 INVX4 CLKBUFX4 TAP FILLX1}]
set libraries [list [list tt [file join $::test_root lib weft__tt_025C_1v80.lib]] \
    [list ss [file join $::test_root lib weft__ss_100C_1v60.lib]]]

# Figures of one case on the two leaves
proc case_figures {name} {
    set report [::weft::skew::read_log [file join $::cases $name] $::pair $::corners]
    ::weft::skew::figures [dict get $report arrivals]
}

# Slowest leaf, fastest leaf and skew of one corner and CLK edge
proc picks {figures corner edge} {
    set row [dict get $figures $corner $edge]
    list [dict get $row slowest] [dict get $row fastest] [dict get $row skew]
}

# Message of a failing call, without the scratch and cases folders
proc refusal {args} {
    if {![catch {uplevel 1 $args} message]} {
        return "no error: $message"
    }
    return [string map [list $::cases/ "" $::work/ "" $::test_root/ ""] $message]
}

# Write a SPEF of the plan's nets, one node and a resistor to every pin
#   skip_net: a net left out; skip_pin: a pin whose resistor is left out
proc lumped_spef {instances path {skip_net ""} {skip_pin ""}} {
    set pins [dict create CLK [list [list P CLK I]]]
    foreach instance $instances {
        lassign $instance name cell input output
        dict lappend pins $input [list I $name:A I]
        dict lappend pins $output [list I $name:Y O]
        if {![string match n_* $output]} {
            dict lappend pins $output [list P $output O]
        }
    }
    set lines {{*SPEF "ieee 1481-1999"} {*DESIGN "fanout"} {*DATE "0"} {*VENDOR "weft"}
        {*PROGRAM "skew.test"} {*VERSION "1"} {*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"}
        {*DIVIDER /} {*DELIMITER :} {*BUS_DELIMITER []} {*T_UNIT 1 NS} {*C_UNIT 1 PF}
        {*R_UNIT 1 OHM} {*L_UNIT 1 HENRY} {}}
    dict for {net connections} $pins {
        if {$net eq $skip_net} {
            continue
        }
        set resistors {}
        foreach connection $connections {
            lassign $connection kind pin
            if {$pin ne $skip_pin} {
                lappend resistors "[expr {[llength $resistors] + 1}] $pin $net:1 10"
            }
        }
        lappend lines "*D_NET $net 0.001" *CONN {*}[lmap connection $connections {join [list *[lindex $connection 0] {*}[lrange $connection 1 end]]}] \
            *CAP "1 $net:1 0.001" *RES {*}$resistors *END ""
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Line shapes of an STA report, with every number masked
proc shapes {text} {
    lsort -unique [lmap line [split $text \n] {regsub -all {[0-9]+} $line N}]
}

# Largest and smallest

test skew-pick-1 {the slower leaf reported first is the slowest} -body {
    set figures [case_figures slow_first.txt]
    list [picks $figures tt rise] [picks $figures tt fall] [picks $figures ss rise] [picks $figures ss fall]
} -result {{leaf00 leaf01 0.00020} {leaf00 leaf01 0.00010} {leaf00 leaf01 0.00030} {leaf00 leaf01 0.00010}}

test skew-pick-2 {the slower leaf reported last is the slowest} -body {
    set figures [case_figures slow_last.txt]
    list [picks $figures tt rise] [picks $figures tt fall] [picks $figures ss rise] [picks $figures ss fall]
} -result {{leaf01 leaf00 0.00020} {leaf01 leaf00 0.00010} {leaf01 leaf00 0.00030} {leaf01 leaf00 0.00010}}

test skew-mean-1 {insertion delay is the mean leaf arrival, measured from the CLK edge} -body {
    set figures [case_figures slow_first.txt]
    lmap {corner edge} {tt rise tt fall ss rise ss fall} {dict get $figures $corner $edge insertion}
} -result {0.51520 0.51755 0.73215 0.69245}

test skew-dcd-1 {DCD is the CLK-rise mean less the CLK-fall mean, in both signs} -body {
    set figures [case_figures slow_first.txt]
    list [dict get $figures tt dcd] [dict get $figures ss dcd]
} -result {-0.00235 0.03970}

# Ties at the last printed digit

test skew-tie-1 {equal arrivals go to the leaf that sorts first, whatever the report order} -body {
    set figures [case_figures tie.txt]
    list [picks $figures tt rise] [picks $figures ss fall]
} -result {{leaf00 leaf00 0.00000} {leaf00 leaf00 0.00000}}

test skew-tie-2 {a leaf 0.00001 ns later is the slowest} -body {
    set figures [case_figures apart_later.txt]
    list [picks $figures tt rise] [picks $figures tt fall] [picks $figures ss rise] [picks $figures ss fall]
} -result {{leaf01 leaf00 0.00001} {leaf01 leaf00 0.00001} {leaf01 leaf00 0.00001} {leaf01 leaf00 0.00001}}

test skew-tie-3 {a leaf 0.00001 ns earlier is the fastest} -body {
    set figures [case_figures apart_earlier.txt]
    list [picks $figures tt rise] [picks $figures tt fall] [picks $figures ss rise] [picks $figures ss fall]
} -result {{leaf00 leaf01 0.00001} {leaf00 leaf01 0.00001} {leaf00 leaf01 0.00001} {leaf00 leaf01 0.00001}}

# Senses

test skew-sense-1 {a rising CLK gives a falling leaf input} -body {
    ::weft::skew::senses [slurp [file join $cases tie.txt]] $pair $corners
} -result {rise fall fall rise}

test skew-sense-2 {the plan inverts once above the leaf inputs} -body {
    ::weft::block::senses $tree leaf37
} -result {fall rise}

# Reports that must fail

test skew-bad-1 {a missing leaf fails} -body {
    refusal case_figures missing_leaf.txt
} -result {the STA report has no arrival of leaf01/A at ss}

test skew-bad-2 {a leaf reported twice fails} -body {
    refusal case_figures twice.txt
} -result {the STA report gives leaf00/A at tt twice}

test skew-bad-3 {a missing corner fails} -body {
    refusal case_figures missing_corner.txt
} -result {the STA report has no arrival of CLK at ss}

test skew-bad-4 {a missing CLK report fails} -body {
    refusal case_figures missing_clock.txt
} -result {the STA report has no arrival of CLK at ss}

test skew-bad-5 {a missing report file fails} -body {
    refusal case_figures none.txt
} -result {STA report none.txt is missing}

test skew-bad-6 {a report without an arrival section fails} -body {
    refusal case_figures no_section.txt
} -result {the STA report has no complete arrival section}

test skew-bad-7 {a report cut off inside the arrival section fails} -body {
    refusal case_figures unended.txt
} -result {the STA report has no complete arrival section}

test skew-bad-8 {an empty report fails} -body {
    refusal ::weft::skew::arrivals "" $pair $corners
} -result {the STA report has no complete arrival section}

test skew-bad-9 {a garbled value fails} -body {
    refusal case_figures garbled.txt
} -result {unparsed line 10 of the STA report: '(clk ^) r ---:--- f 0.515'}

test skew-bad-10 {six decimals are not the five that the script asks for} -body {
    refusal case_figures six_digits.txt
} -result {unparsed line 7 of the STA report: '(clk ^) r ---:--- f 0.515160:0.515160'}

test skew-bad-11 {a stray line in the arrival section fails} -body {
    refusal case_figures stray_line.txt
} -result {unparsed line 9 of the STA report: 'No paths found.'}

test skew-bad-12 {unequal min and max arrivals fail} -body {
    refusal case_figures min_max.txt
} -result {line 10 of the STA report has unequal min and max arrivals: '(clk ^) r ---:--- f 0.51516:0.51520'}

test skew-bad-13 {a leaf that both rises and falls on one CLK edge fails} -body {
    refusal case_figures both_senses.txt
} -result {line 10 of the STA report must have exactly one of the rise and fall arrivals: '(clk ^) r 0.52000:0.52000 f 0.51516:0.51516'}

test skew-bad-14 {leaves of opposite senses fail} -body {
    refusal case_figures mixed_senses.txt
} -result {leaf01/A at tt makes a rise transition on the CLK rise edge, other leaves a fall one}

test skew-bad-15 {a pin that is not a leaf input fails} -body {
    refusal case_figures other_pin.txt
} -result {the STA report has pin twig00/A, which is not a leaf input}

test skew-bad-16 {a report with one CLK edge fails} -body {
    refusal case_figures one_edge.txt
} -result {the STA report of leaf00/A at ss has 1 of the two CLK edges}

test skew-bad-17 {a CLK port that falls on its rise edge fails} -body {
    refusal case_figures clock_sense.txt
} -result {CLK at tt makes a fall transition on its own rise edge}

test skew-bad-18 {a corner that was not asked for fails} -body {
    refusal ::weft::skew::arrivals [slurp [file join $cases tie.txt]] $pair tt
} -result {the STA report has corner ss, which is not one of tt}

test skew-bad-19 {a leaf that was not run fails} -body {
    refusal ::weft::skew::arrivals [slurp [file join $cases tie.txt]] {leaf00 leaf01 leaf02} $corners
} -result {the STA report has no arrival of leaf02/A at tt}

test skew-bad-20 {figures of a leaf without a corner fail} -body {
    refusal ::weft::skew::figures {leaf00 {tt {rise 0.5 fall 0.5} ss {rise 0.7 fall 0.7}} leaf01 {tt {rise 0.5 fall 0.5}}}
} -result {leaf leaf01 has corners tt, expected tt, ss}

test skew-bad-21 {figures of a garbled arrival fail} -body {
    refusal ::weft::skew::figures {leaf00 {tt {rise 0.5 fall fast}}}
} -result {'fast' is not an arrival in ns}

test skew-bad-22 {a missing netlist fails before OpenSTA runs} -body {
    refusal ::weft::skew::measure $tree [file join $work none.v] $libraries [file join $work none]
} -result {netlist none.v is missing}

# Parasitic annotation

test skew-annotation-1 {the supply ports are listed as unannotated} -body {
    ::weft::skew::unannotated [slurp [file join $cases annotation_supplies.txt]]
} -result {VGND VPWR}

test skew-annotation-2 {a net missing from the SPEF lists its driver} -body {
    ::weft::skew::unannotated [slurp [file join $cases annotation_dropped.txt]]
} -result {VGND VPWR twig05/Y}

test skew-annotation-3 {a net that misses a pin lists its driver} -body {
    ::weft::skew::unannotated [slurp [file join $cases annotation_partial.txt]]
} -result {VGND VPWR twig00/Y}

test skew-annotation-4 {a count that differs from the list fails} -body {
    refusal ::weft::skew::unannotated [slurp [file join $cases annotation_miscount.txt]]
} -result {the STA report counts 3 unannotated drivers but lists 2}

test skew-annotation-5 {a pin line without its driver fails} -body {
    refusal ::weft::skew::unannotated [slurp [file join $cases annotation_orphan.txt]]
} -result {unparsed line 7 of the STA report: '  leaf03/A'}

test skew-annotation-6 {a section without the second list fails} -body {
    refusal ::weft::skew::unannotated [slurp [file join $cases annotation_short.txt]]
} -result {the annotation section of the STA report has no count of partially unannotated drivers}

test skew-annotation-7 {a report without an annotation section fails} -body {
    refusal ::weft::skew::unannotated [slurp [file join $cases tie.txt]]
} -result {the STA report has no complete annotation section}

# Real OpenSTA output

test skew-real-1 {the captured report of the unrouted tree reads to a zero skew} -body {
    set report [::weft::skew::read_log [file join $cases unrouted_weft.txt] [::weft::block::leaves $tree] $corners]
    set figures [::weft::skew::figures [dict get $report arrivals]]
    list [dict size [dict get $report arrivals]] [dict get $report senses] \
        [picks $figures tt rise] [dict get $figures tt rise insertion] [dict get $figures ss dcd]
} -result {64 {rise fall fall rise} {leaf00 leaf00 0.00000} 0.51516 0.03974}

test skew-real-2 {OpenSTA on the unrouted tree prints the captured report's lines} -body {
    puts "running OpenSTA on the unrouted tree"
    ::weft::block::write_trees {INVX1 INVX4 CLKBUFX4 TAP FILLX1} [file join $work block] [file join $::test_root cells]
    set result [::weft::skew::measure $tree [file join $work block tree.v] $libraries [file join $work real]]
    set output [slurp [file join $work real sta.log]]
    list [dict size [dict get $result arrivals]] [dict get $result senses] \
        [expr {[shapes $output] eq [shapes [slurp [file join $cases unrouted_weft.txt]]]}]
} -result {64 {rise fall fall rise} 1}

test skew-real-3 {a garbled SPEF fails on OpenSTA's error} -body {
    puts "running OpenSTA on a garbled SPEF"
    set spef [file join $work garbled.spef]
    set handle [open $spef w]
    puts $handle "*SPEF \"ieee 1481-1999\"\n*DESIGN \"fanout\"\n*D_NET"
    close $handle
    refusal ::weft::skew::measure $tree [file join $work block tree.v] $libraries [file join $work garbled] $spef
} -match glob -result {OpenSTA: Error*garbled.spef line 3, syntax error*}

test skew-real-4 {a SPEF of every net gives equal leaves a later insertion delay than the same tree without one} -body {
    puts "running OpenSTA with a SPEF of every net, and without one"
    set spef [lumped_spef $tree [file join $work lumped.spef]]
    set result [::weft::skew::measure $tree [file join $work block tree.v] $libraries [file join $work lumped] $spef]
    set plain [::weft::skew::measure $tree [file join $work block tree.v] $libraries [file join $work plain]]
    set figures [dict get $result figures]
    list [picks $figures tt rise] \
        [expr {[dict get $figures tt rise insertion] > [dict get $plain figures tt rise insertion]}]
} -result {{leaf00 leaf00 0.00000} 1}

test skew-real-5 {a SPEF without one net fails, naming its driver} -body {
    puts "running OpenSTA with a SPEF that lacks n_twig05"
    set spef [lumped_spef $tree [file join $work dropped.spef] n_twig05]
    refusal ::weft::skew::measure $tree [file join $work block tree.v] $libraries [file join $work dropped] $spef
} -result {the SPEF leaves twig05/Y without parasitics (log in dropped/sta.log)}

test skew-real-6 {a SPEF net that misses one leaf fails, naming its driver} -body {
    puts "running OpenSTA with a SPEF whose n_twig00 misses leaf03"
    set spef [lumped_spef $tree [file join $work partial.spef] "" leaf03:A]
    refusal ::weft::skew::measure $tree [file join $work block tree.v] $libraries [file join $work partial] $spef
} -result {the SPEF leaves twig00/Y without parasitics (log in partial/sta.log)}

file delete -force $work
cleanupTests
