# Fan-out tree writer tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root src weft.tcl]

set work [scratch block]
set central {INVX1 INVX4 CLKBUFX4 TAP FILLX1}
set release {INVX1 INVX2 INVX4 INVX8 BUFX2 BUFX8 CLKBUFX4 CLKBUFX16 TIEHI TIELO TAP FILLX1}

# A folder of drawn cells, each with only a LEF
proc drawn {name cells} {
    set folder [file join $::work $name]
    foreach cell $cells {
        file mkdir [file join $folder $cell]
        close [open [file join $folder $cell $cell.lef] w]
    }
    return $folder
}

# Cell sequence from CLK to each leaf
proc sequences {instances} {
    lsort -unique [lmap leaf [::weft::block::leaves $instances] {
        lmap instance [::weft::block::path $instances $leaf] {lindex $instance 1}
    }]
}

# Message of a failing call, without the scratch folder
proc refusal {args} {
    if {![catch {uplevel 1 $args} message]} {
        return "no error: $message"
    }
    return [string map [list $::work/ ""] $message]
}

test block-tree-1 {the central tree has 64 leaves, each on its own output port} -body {
    set instances [::weft::block::plan $central]
    set leaves [::weft::block::leaves $instances]
    list [llength $leaves] [llength [lsort -unique [lmap instance $instances {
        expr {[string match leaf* [lindex $instance 0]] ? [lindex $instance 3] : [continue]}
    }]]]
} -result {64 64}

test block-tree-2 {the central tree is CLKBUFX4, 4 CLKBUFX4, 16 INVX4, 64 INVX1} -body {
    ::weft::block::describe [::weft::block::plan $central]
} -result {CLK, CLKBUFX4, 4 CLKBUFX4, 16 INVX4, 64 INVX1}

test block-tree-3 {every leaf of the central tree passes the same cells} -body {
    sequences [::weft::block::plan $central]
} -result {{CLKBUFX4 CLKBUFX4 INVX4 INVX1}}

test block-tree-4 {every leaf of the full tree passes the same cells, the input chain first} -body {
    sequences [::weft::block::plan $release]
} -result {{BUFX2 BUFX8 INVX2 INVX8 CLKBUFX16 CLKBUFX4 INVX4 INVX1}}

test block-tree-5 {every logic cell of the release is used, the ties on HI and LO} -body {
    set instances [::weft::block::plan $release]
    set used [lsort -unique [lmap instance $instances {lindex $instance 1}]]
    list $used [lmap instance $instances {
        expr {[lindex $instance 2] eq "" ? [lrange $instance 1 3] : [continue]}
    }]
} -result {{BUFX2 BUFX8 CLKBUFX16 CLKBUFX4 INVX1 INVX2 INVX4 INVX8 TIEHI TIELO} {{TIEHI {} HI} {TIELO {} LO}}}

test block-tree-6 {each driver fans out to four} -body {
    set instances [::weft::block::plan $central]
    set loads [dict create]
    foreach instance $instances {
        dict incr loads [lindex $instance 2]
    }
    lsort -unique [lmap net [dict keys $loads] {
        expr {$net eq "CLK" ? [continue] : [dict get $loads $net]}
    }]
} -result 4

test block-tree-7 {a cell that is not drawn is refused and nothing is written} -body {
    set folder [drawn central $central]
    set out [file join $work out7]
    list [refusal ::weft::block::write_trees [concat $central INVX2] $out $folder] [file exists $out]
} -result {{INVX2 is not drawn: central/INVX2/INVX2.lef is missing} 0}

test block-tree-8 {a cell that the tree does not know is refused} -body {
    refusal ::weft::block::plan [concat $central NAND2X1]
} -result {NAND2X1 is not a cell of the fan-out tree}

test block-tree-9 {a list without INVX1 is refused} -body {
    refusal ::weft::block::plan {INVX4 CLKBUFX4 TAP FILLX1}
} -result {the fan-out tree needs INVX1, which is not in the cell list}

test block-tree-10 {the hd tree takes the kit's pins, X on a buffer and HI and LO on one conb_1} -body {
    set text [::weft::block::verilog [::weft::block::plan $release] hd]
    list [regexp {sky130_fd_sc_hd__clkbuf_16 root \(\.A\(n_chain3\), \.X\(n_root\)\);} $text] \
        [regexp {sky130_fd_sc_hd__inv_1 leaf63 \(\.A\(n_twig15\), \.Y\(Y63\)\);} $text] \
        [regexp {sky130_fd_sc_hd__conb_1 ties \(\.HI\(HI\), \.LO\(LO\)\);} $text] \
        [regexp {conb_1 tie(hi|lo) } $text]
} -result {1 1 1 0}

test block-tree-11 {an unknown library is refused} -body {
    refusal ::weft::block::verilog [::weft::block::plan $central] nokit
} -result {unknown library 'nokit' of the fan-out tree, expected weft, hd or hs}

test block-tree-15 {the hs tree takes the hs cells with the same instance names and pins} -body {
    set hd [::weft::block::verilog [::weft::block::plan $release] hd]
    set hs [::weft::block::verilog [::weft::block::plan $release] hs]
    list [regexp {sky130_fd_sc_hs__clkbuf_16 root \(\.A\(n_chain3\), \.X\(n_root\)\);} $hs] \
        [expr {[string map {sky130_fd_sc_hd__ sky130_fd_sc_hs__ "hd cells" "hs cells"} $hd] eq $hs}]
} -result {1 1}

test block-tree-16 {write_trees writes the weft, hd and hs trees} -body {
    set folder [drawn built16 $central]
    set out [file join $work out16]
    ::weft::block::write_trees $central $out $folder
    lsort [glob -tails -directory $out *]
} -result {tree.v tree_hd.v tree_hs.v}

test block-tree-12 {the path to a leaf that the tree lacks is refused} -body {
    refusal ::weft::block::path [::weft::block::plan $central] leaf64
} -result {the tree has no instance leaf64}

test block-tree-13 {the weft tree compiles with the committed cell models, and CLK reaches Y00 inverted} -body {
    set folder [drawn built $central]
    set out [file join $work out13]
    ::weft::block::write_trees $central $out $folder
    set bench [file join $out bench.v]
    set handle [open $bench w]
    puts $handle {`timescale 1ns/1ps
module bench;
  reg CLK;
  wire [63:0] Y;
  fanout dut (.CLK(CLK), .Y00(Y[0]), .Y63(Y[63]));
  initial begin
    CLK = 0; #5 $display("low %b %b", Y[0], Y[63]);
    CLK = 1; #5 $display("high %b %b", Y[0], Y[63]);
    $finish;
  end
endmodule}
    close $handle
    exec iverilog -o [file join $out bench.vvp] $bench [file join $out tree.v] \
        [file join $::test_root lib weft.v] 2>@1
    exec vvp -n [file join $out bench.vvp]
} -match glob -result "low 0 0*high 1 1*"

test block-tree-14 {the hd tree links against the kit's Liberty in yosys} -body {
    set folder [drawn built14 $central]
    set out [file join $work out14]
    ::weft::block::write_trees $central $out $folder
    set lib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set log [exec yosys -q -p "read_liberty -lib $lib; read_verilog [file join $out tree_hd.v]; hierarchy -check -top fanout; tee -o /dev/stdout stat" 2>@1]
    regexp -all -inline -line {^\s+\d+\s+sky130_fd_sc_hd__\S+$} $log
} -result {{        5   sky130_fd_sc_hd__clkbuf_4} {       64   sky130_fd_sc_hd__inv_1} {       16   sky130_fd_sc_hd__inv_4}}

# Routed DEF reader
set cases [file join $::test_root tests cases block]

proc def_refusal {name} {
    if {![catch {::weft::block::read_def [file join $::cases $name]} message]} {
        return "no error"
    }
    return [string map [list $::cases/ ""] $message]
}

test block-def-1 {die area, instances by master and wire length by layer of a small DEF} -body {
    set figures [::weft::block::read_def [file join $cases small.def]]
    list [format %.4f [dict get $figures area_um2]] [lsort -stride 2 [dict get $figures masters]] \
        [lsort -stride 2 [dict map {layer length} [dict get $figures wire_um] {format %.3f $length}]]
} -result {66.6000 {CLKBUFX4 1 INVX1 1 TAP 1} {met1 3.330 met2 2.000}}

test block-def-2 {a DEF without END DESIGN is refused} -body {
    def_refusal cut.def
} -result {cut.def is cut off: it has no END DESIGN}

test block-def-3 {a garbled route point is refused} -body {
    def_refusal garbled_point.def
} -result {garbled_point.def has a garbled point ( x1 1665 ) on met1}

test block-def-4 {a COMPONENTS count that the list does not meet is refused} -body {
    def_refusal short_components.def
} -result {short_components.def declares 4 components and lists 3}

test block-def-5 {a DEF without DIEAREA is refused} -body {
    def_refusal no_diearea.def
} -result {no_diearea.def has no DIEAREA of two points}

test block-def-6 {a missing DEF is refused} -body {
    def_refusal none.def
} -result {DEF file none.def is missing}

# The flow's own area and wire length, set beside the DEF's segments added up
test block-def-7 {the routed weft block's die area and wire length agree with the flow's figures within 1%} -body {
    set figures [::weft::block::read_def [file join $cases fanout_weft.def]]
    set flow [::weft::flow::read_figures [file join $cases figures_weft.tcl]]
    set wire 0.0
    foreach length [dict values [dict get $figures wire_um]] {
        set wire [expr {$wire + $length}]
    }
    list [expr {abs([dict get $figures area_um2] / [dict get $flow die_area_um2] - 1) < 0.01}] \
        [expr {abs($wire / [dict get $flow wire_length_um] - 1) < 0.01}] \
        [expr {[lsort -stride 2 [dict get $figures masters]] eq [lsort -stride 2 [dict get $flow masters]]}]
} -result {1 1 1}

# Command line
set project [copy_project [file join $work project]]

test block-cli-1 {block without cells is refused} -body {
    lassign [run_weft $project block] status output
    list $status [string match "weft: block needs the drawn cells' names*" $output]
} -result {1 1}

test block-cli-2 {an unknown option is refused} -body {
    lassign [run_weft $project block INVX1 INVX4 CLKBUFX4 -seed 3] status output
    list $status [string match "weft: unknown option '-seed' of block*" $output]
} -result {1 1}

test block-cli-3 {a -jobs that is not a positive integer is refused} -body {
    lassign [run_weft $project block INVX1 INVX4 CLKBUFX4 -jobs 0] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {weft: -jobs must be a positive integer, got '0'}}

test block-cli-4 {a cell that the tree does not know is refused} -body {
    lassign [run_weft $project block INVX1 INVX4 CLKBUFX4 NAND2X1] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {weft: NAND2X1 is not a cell of the fan-out tree}}

test block-cli-5 {cells that are not built are refused and nothing is written} -body {
    lassign [run_weft $project block INVX1 INVX4 CLKBUFX4 TAP FILLX1 -out build/block] status output
    list $status [lindex [split $output \n] 0] \
        [file exists [file join $project build block]]
} -match glob -result {1 {weft: block: INVX1 is not drawn: */build/cells/INVX1/INVX1.lef is missing} 0}

file delete -force $work
test block-text-1 {the report names each tie and its port, and the shared conb_1} -body {
    ::weft::block::ties_text [::weft::block::plan $release]
} -result { TIEHI drives HI and TIELO drives LO, and on the kit's trees one conb_1 drives both.}

test block-text-2 {a tree without ties has no sentence on them} -body {
    ::weft::block::ties_text [::weft::block::plan $central]
} -result {}

test block-text-3 {the kit's cells are named in the tree's order, one each} -body {
    ::weft::block::kit_text [::weft::block::plan $central]
} -result {clkbuf_4 for CLKBUFX4, inv_4 for INVX4, inv_1 for INVX1}

cleanupTests
