# TIEHI and TIELO tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root src weft.tcl]

testConstraint iverilog [expr {[auto_execok iverilog] ne "" && [auto_execok vvp] ne ""}]

set base [scratch tie-cells]
set cases [file join $::test_root tests cases tie_cells]
set tt [lindex [::weft::corners::select tt_025C_1v80] 0]

# Run gen in a fresh copy and report status, whether anything was written, and a weft message
proc refused {args} {
    set dir [copy_project [file join $::base refused]]
    lassign [run_weft $dir {*}$args] status output
    list $status [file exists [file join $dir build]] [string match "weft: *" $output]
}

# Refusals

foreach {name words} {
    tiehi-drive {gen tiehi -drive 2}
    tielo-drive {gen tielo -drive 1}
    tiehi-stray {gen tiehi extra}
    kind-tiemid {gen tiemid}
    tielo-nokit {gen tielo -kit nokit}
} {
    test bad-$name "weft $words exits 1 with a message and writes nothing" -body {
        refused {*}$words
    } -result {1 0 1}
}

test bad-kind-message {an unknown kind names the tie kinds among the known ones} -body {
    lassign [run_weft [copy_project [file join $base message]] gen tiemid] status output
    list $status [string match "*unknown cell kind 'tiemid'*tiehi, tielo*" $output]
} -result {1 1}

test lookup-names {TIEHI and TIELO describe the tie kinds, with no input and one output} -body {
    lmap name {TIEHI TIELO} {
        set cell [::weft::cells::lookup $name]
        list [dict get $cell kind] [dict get $cell ports] [dict get $cell inputs] [dict get $cell function]
    }
} -result {{tiehi {HI VPWR VGND} {} 1} {tielo {LO VPWR VGND} {} 0}}

test sense-none {a tie has no arc, so the balance bench and the block's paths find no sense} -body {
    lmap name {TIEHI TIELO} {::weft::char::sense [::weft::cells::lookup $name]}
} -result {none none}

# Views of both ties, built once

set project [copy_project [file join $base project]]
foreach kind {tiehi tielo} {
    puts "tie cells: generating [string toupper $kind]"
    lassign [run_weft $project gen $kind] status output
    if {$status} {
        error "weft gen $kind failed:\n$output"
    }
}

# Devices of a netlist as {name drain gate source bulk}, from X cards (.spice) or M cards (.cdl)
proc devices {path} {
    set found {}
    foreach card [::weft::schematic::cards [slurp $path]] {
        if {[regexp -nocase {^[xm]} $card]} {
            set words [regexp -all -inline {\S+} $card]
            lappend found [list [lindex $words 0] {*}[lrange $words 1 4]]
        }
    }
    lsort -index 0 $found
}

test views-written {gen tiehi and gen tielo write the same views as the other cells} -body {
    lmap name {TIEHI TIELO} {tree [file join $project build cells $name]}
} -result [lmap name {TIEHI TIELO} {lmap view {cdl gds lef mag sch spice sym} {format %s.%s $name $view}}]

test netlist-tiehi {TIEHI: the pfet drives HI from VPWR with its gate on n1, and the nfet is diode-connected} -body {
    set found [devices [file join $project build cells TIEHI TIEHI.spice]]
    list $found [expr {[lindex $found 1 2] ni {VPWR VGND}}]
} -result {{{XMN1 n1 n1 VGND VGND} {XMP1 HI n1 VPWR VPWR}} 1}

test netlist-tielo {TIELO: the nfet drives LO to VGND with its gate on n1, and the pfet is diode-connected} -body {
    set found [devices [file join $project build cells TIELO TIELO.spice]]
    list $found [expr {[lindex $found 0 2] ni {VPWR VGND}}]
} -result {{{XMN1 LO n1 VGND VGND} {XMP1 n1 n1 VPWR VPWR}} 1}

test netlist-cdl {the CDL keeps the same connections and gives the output its direction} -body {
    lmap name {TIEHI TIELO} {
        set path [file join $project build cells $name $name.cdl]
        list [devices $path] [regexp -inline -line {^\*\.PININFO.*$} [slurp $path]]
    }
} -result {{{{MMN1 n1 n1 VGND VGND} {MMP1 HI n1 VPWR VPWR}} {{*.PININFO HI:O VPWR:B VGND:B}}} {{{MMN1 LO n1 VGND VGND} {MMP1 n1 n1 VPWR VPWR}} {{*.PININFO LO:O VPWR:B VGND:B}}}}

test netlist-widths {both ties use the unit's widths and length} -body {
    lmap name {TIEHI TIELO} {
        regexp -all -inline {w=\S+ l=\S+} [slurp [file join $project build cells $name $name.cdl]]
    }
} -result {{{w=1.215 l=0.15} {w=0.46 l=0.15}} {{w=1.215 l=0.15} {w=0.46 l=0.15}}}

test lef-class {the LEF classes are CORE TIEHIGH and CORE TIELOW, on the weft9t site} -body {
    lmap name {TIEHI TIELO} {
        set text [slurp [file join $project build cells $name $name.lef]]
        list [regexp -inline -line {^\s*CLASS.*$} $text] [regexp -inline -line {^\s*SITE.*$} $text]
    }
} -result {{{{  CLASS CORE TIEHIGH ;}} {{  SITE weft9t ;}}} {{{  CLASS CORE TIELOW ;}} {{  SITE weft9t ;}}}}

test lef-pins {the only pins are the output, on li1, and the rails} -body {
    lmap name {TIEHI TIELO} {
        set text [slurp [file join $project build cells $name $name.lef]]
        set output [lindex [dict get [::weft::cells::lookup $name] outputs] 0]
        list [lmap {-> pin} [regexp -all -inline -line {^\s*PIN (\S+)$} $text] {set pin}] \
            [regexp "PIN $output\\s+DIRECTION OUTPUT ;\\s+USE SIGNAL ;\\s+ANTENNADIFFAREA \\S+ ;\\s+PORT\\s+LAYER li1 ;" $text]
    }
} -result {{{HI VPWR VGND} 1} {{LO VPWR VGND} 1}}

test layout-ports {the gate pad is no port: only the output and the rails are labelled} -body {
    lmap name {TIEHI TIELO} {
        set plan [::weft::layout::plan [::weft::cells::lookup $name]]
        lsort [lmap label [dict get $plan labels] {lindex $label 0}]
    }
} -result {{HI VGND VPWR} {LO VGND VPWR}}

test layout-width {a tie is four sites wide, as INVX1} -body {
    lmap name {TIEHI TIELO INVX1} {::weft::layout::sites [::weft::cells::lookup $name]}
} -result {4 4 4}

# Liberty

test liberty-function {the Liberty group gives the output its constant function and no timing} -body {
    lmap {name kind pin function} {TIEHI tiehi HI 1 TIELO tielo LO 0} {
        set text [join [::weft::liberty::tie_cell $name $kind $pin $function 6.3936 0.5] \n]
        set pin_group "pin (\"$pin\") \{\n            direction : \"output\";\n            function : \"$function\";"
        list [expr {[string first $pin_group $text] >= 0}] \
            [regexp -all {timing|related_pin|internal_power|capacitance} $text] \
            [regexp -inline {cell_leakage_power : \S+;} $text]
    }
} -result {{1 0 {{cell_leakage_power : 0.5;}}} {1 0 {{cell_leakage_power : 0.5;}}}}

test liberty-bad-function {a function other than 1 or 0 is refused} -body {
    ::weft::liberty::tie_cell TIEHI tiehi HI A 6.3936 0
} -returnCodes error -result "TIEHI has function 'A', expected 1 or 0"

test liberty-bad-leakage {a leakage that is no number is refused} -body {
    ::weft::liberty::tie_cell TIEHI tiehi HI 1 6.3936 nan0
} -returnCodes error -result "TIEHI has leakage 'nan0', which is not a number"

test liberty-library {a library with a tie holds its group once and no table} -body {
    set text [::weft::liberty::library $tt [list [::weft::liberty::tie_cell TIELO tielo LO 0 6.3936 0]]]
    list [regexp -all {cell \("TIELO"\)} $text] [regexp -all {values} $text]
} -result {1 0}

# Leakage resolution: 1 fA at 1.8 V is 1.8e-06 nW

test leakage-inside {a supply current just inside the resolution reads as no leakage, in either sign} -body {
    list [::weft::char::tie_leakage TIEHI 1.79e-6 1.8] [::weft::char::tie_leakage TIEHI -1.79e-6 1.8]
} -result {0 0}

test leakage-past {a current just past the resolution is kept} -body {
    ::weft::char::tie_leakage TIEHI 1.81e-6 1.8
} -result 1.81e-6

test leakage-old-floor {a current of 1 pA, which the default abstol left unresolved, is kept} -body {
    ::weft::char::tie_leakage TIEHI 0.0018 1.8
} -result 0.0018

test leakage-backward {a tie that returns just past the resolution to its supply is refused} -body {
    ::weft::char::tie_leakage TIELO -1.81e-6 1.8
} -returnCodes error -result "TIELO returns 1.81e-06 nW to its supply, past the 1.8e-06 nW (1e-15 A at 1.8 V) that the ties' operating point resolves"

test leakage-backward-inside {a tie that returns just inside the resolution reads as no leakage} -body {
    ::weft::char::tie_leakage TIELO -1.79e-6 1.8
} -result 0

test leakage-garbled {a leakage or supply that is no number, and a supply of 0 V, are refused} -body {
    list [catch {::weft::char::tie_leakage TIEHI 1e-3x 1.8}] [catch {::weft::char::tie_leakage TIEHI 0 -1.8}] \
        [catch {::weft::char::tie_leakage TIEHI 0 0}] [catch {::weft::char::tie_leakage TIEHI {} 1.8} message] $message
} -result {1 1 1 1 {TIEHI: leakage '' nW at '1.8' V is not a measurement}}

# Characterisation sessions of ties alone

proc tie {name path output} {
    dict create name $name netlist $path output $output
}

proc session {name ties} {
    set folder [file join $::base sessions $name]
    set session [dict create folder $folder corner $::tt cells {} ties $ties points {} fixed 0]
    puts "tie cells: session $name"
    lindex [::weft::char::run [list $session] 1] 0
}

set schematic_hi [file join $project build cells TIEHI TIEHI.spice]
set schematic_lo [file join $project build cells TIELO TIELO.spice]

# Leakage that a resistor across the supply adds, V^2/R at 1.8 V in nW
proc hand {ohms} {
    expr {1.8 * 1.8 / $ohms * 1e9}
}

# Whether a figure lies within a share of the expected one
proc near {figure expected share} {
    expr {abs($figure - $expected) <= $share * $expected}
}

test session-hand {a resistor across the supply adds V^2/R, down to 1 Pohm, and the plain ties read as none} -body {
    set result [session hand [list [tie TIEHI $schematic_hi HI] [tie TIELO $schematic_lo LO] \
        [tie TIEHI1MEG [file join $cases tiehi_1meg.spice] HI] [tie TIELO1MEG [file join $cases tielo_1meg.spice] LO] \
        [tie TIEHI10T [file join $cases tiehi_10t.spice] HI] [tie TIELO1P [file join $cases tielo_1p.spice] LO]]]
    set figures [dict create]
    foreach name {TIEHI TIELO TIEHI1MEG TIELO1MEG TIEHI10T TIELO1P} {
        set power [dict get $result leakage_ties $name]
        puts [format "tie cells: %s draws %.6g nW" $name $power]
        dict set figures $name [::weft::char::tie_leakage $name $power 1.8]
    }
    list [dict get $figures TIEHI] [dict get $figures TIELO] \
        [near [dict get $figures TIEHI1MEG] [hand 1e6] 0.001] [near [dict get $figures TIELO1MEG] [hand 1e6] 0.001] \
        [near [dict get $figures TIEHI10T] [hand 1e13] 0.01] [near [dict get $figures TIELO1P] [hand 1e15] 0.1] \
        [glob -nocomplain -tails -directory [file join $base sessions hand] point_* leakage_low leakage_high]
} -result {0 0 1 1 1 1 {}}

test session-groups {the session's result makes a Liberty group of each tie, with its footprint} -body {
    set result [session groups [list [tie TIEHI $schematic_hi HI] [tie TIEHI10T [file join $cases tiehi_10t.spice] HI]]]
    set ties [list [dict merge [tie TIEHI $schematic_hi HI] {kind tiehi function 1 area 6.3936}] \
        [dict merge [tie TIEHI10T [file join $cases tiehi_10t.spice] HI] {kind tiehi function 1 area 6.3936}]]
    set groups [::weft::char::groups $result {} $ties]
    lmap name {TIEHI TIEHI10T} {
        set text [join [dict get $groups $name] \n]
        regexp {cell_leakage_power : (\S+);} $text -> leakage
        list [regexp -all -inline {function : "1";|cell_footprint : \S+;} $text] \
            [expr {$leakage == 0 ? 0 : [near $leakage [hand 1e13] 0.01]}]
    }
} -result {{{{cell_footprint : "weft_tiehi";} {function : "1";}} 0} {{{cell_footprint : "weft_tiehi";} {function : "1";}} 1}}

test session-backward {a tie that drives 1 uA into VPWR is refused, not written as a negative leakage} -body {
    set result [session backward [list [tie TIEHI [file join $cases backward.spice] HI]]]
    ::weft::char::groups $result {} [list [dict merge [tie TIEHI [file join $cases backward.spice] HI] {kind tiehi function 1 area 6.3936}]]
} -returnCodes error -match glob -result "TIEHI returns 1800* nW to its supply, past the 1.8e-06 nW (1e-15 A at 1.8 V) that the ties' operating point resolves"

# Supply currents of an operating point in a plain deck, in A, by the names of its sources
proc plain_currents {folder header includes sources} {
    file mkdir $folder
    set deck [list "plain operating point of ties" ".include \"$header\""]
    foreach path $includes {
        lappend deck ".include \"$path\""
    }
    lappend deck ".option abstol=$::weft::char::tie_abstol"
    foreach {source cell pin} $sources {
        lappend deck "$source $source 0 1.8" "x$source ${pin}_$source $source 0 $cell"
    }
    lappend deck ".control" "set num_threads=1" "op" "print [join [lmap {source cell pin} $sources {format i(%s) $source}]]" \
        ".endc" ".end"
    set handle [open [file join $folder plain.sp] w]
    puts $handle [join $deck \n]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset ng_nomodcheck"
    close $handle
    set here [pwd]
    cd $folder
    try {
        set output [exec ngspice -b plain.sp 2>@1]
    } finally {
        cd $here
    }
    set currents [dict create]
    foreach {source cell pin} $sources {
        if {[regexp -all -line "^i\\($source\\) = (\\S+)\$" $output] != 1} {
            error "plain deck in $folder printed no single current of $source:\n$output"
        }
        regexp -line "^i\\($source\\) = (\\S+)\$" $output -> current
        dict set currents $source $current
    }
    return $currents
}

# The extracted ties, from signoff as weft char takes them
puts "tie cells: extracting TIEHI and TIELO with signoff"
set here [pwd]
cd $project
set status [catch {exec signoff extract signoff/weft.toml TIEHI TIELO 2>@1} output]
cd $here
if {$status} {
    error "signoff extract failed:\n$output"
}
set extracted_hi [file join $project build extracted TIEHI.spice]
set extracted_lo [file join $project build extracted TIELO.spice]

test session-plain {the extracted ties at TT, beside a plain deck: both read below 1 fA, and 10 Tohm agrees within 1%} -body {
    set result [session extracted [list [tie TIEHI $extracted_hi HI] [tie TIELO $extracted_lo LO] \
        [tie TIEHI10T [file join $cases tiehi_10t.spice] HI]]]
    set plain [plain_currents [file join $base plain] [model_header [file join $base plain_header.spice]] \
        [list $extracted_hi $extracted_lo [file join $cases tiehi_10t.spice]] \
        {vhi TIEHI hi vlo TIELO lo vten TIEHI10T hi}]
    set figures {}
    foreach name {TIEHI TIELO TIEHI10T} source {vhi vlo vten} {
        set power [dict get $result leakage_ties $name]
        set second [expr {-[dict get $plain $source] * 1.8 * 1e9}]
        puts [format "tie cells: extracted %s draws %.6g nW in the session and %.6g nW in the plain deck" $name $power $second]
        lappend figures [::weft::char::tie_leakage $name $power 1.8] [::weft::char::tie_leakage $name $second 1.8]
    }
    lassign [lrange $figures 4 5] session_ten plain_ten
    list {*}[lrange $figures 0 3] [near $session_ten $plain_ten 0.01] [near $session_ten [hand 1e13] 0.01]
} -result {0 0 0 0 1 1}

# The finer abstol of the ties' operating point is scoped to it

puts "tie cells: generating INVX1"
lassign [run_weft $project gen inv -drive 1] status output
if {$status} {
    error "weft gen inv -drive 1 failed:\n$output"
}
set project_inv [file join $project build cells INVX1 INVX1.spice]

# Session of INVX1 at one table point beside TIEHI
proc scoped_session {name} {
    dict create folder [file join $::base $name] corner $::tt fixed 0 points {{3 3}} \
        cells [list [dict create name INVX1 netlist $::project_inv drive 1 sense negative]] \
        ties [list [tie TIEHI $::schematic_hi HI]]
}

test scope-deck {the ties' operating point alone runs at the finer abstol, restored before the first table point} -body {
    set session [scoped_session scope]
    set lines [split [::weft::char::deck $session] \n]
    set fine [lsearch -all $lines "option abstol=1e-17"]
    set restore [lsearch -all $lines "option abstol=1e-12"]
    set op [lsearch -all $lines "op"]
    set tran [lsearch -glob $lines "tran *"]
    set alone [split [::weft::char::deck [dict set session ties {}]] \n]
    list [llength $fine] [llength $restore] [expr {[lindex $op end] == [lindex $fine 0] + 1}] \
        [expr {[lindex $restore 0] < $tran}] [lsearch -glob $alone "option abstol*"] \
        [lindex $lines [lindex $fine 0]-1] [lindex $lines [lindex $fine 0]+2]
} -result {1 1 1 1 -1 reset {wrdata leakage_ties i(vpwr_tiehi)}}

test scope-tables {INVX1's table point and leakage are byte for byte the same with and without the ties' operating point} -body {
    set text [::weft::char::deck [scoped_session scope]]
    set block "reset\noption abstol=1e-17\nop\nwrdata leakage_ties i(vpwr_tiehi)\noption abstol=1e-12\n"
    set without [string map [list $block ""] $text]
    foreach {name deck} [list with $text without $without] {
        set folder [file join $base scope-$name]
        file mkdir $folder
        ::weft::char::write_file [file join $folder session.sp] $deck
        puts "tie cells: simulating INVX1 $name the ties' operating point"
        ::weft::char::finish $folder [::weft::char::start $folder "tie_cells.test"] ""
    }
    list [expr {[string length $text] - [string length $without] == [string length $block]}] \
        [lmap file {point_3_3 leakage_low leakage_high} {
            expr {[slurp [file join $base scope-with $file]] eq [slurp [file join $base scope-without $file]]}
        }] [file exists [file join $base scope-with leakage_ties]] [file exists [file join $base scope-without leakage_ties]]
} -result {1 {1 1 1} 1 0}

test session-no-model {an ngspice error on a tie stops the session and names the deck and log} -body {
    session no-model [list [tie TIEHI [file join $cases no_model.spice] HI]]
} -returnCodes error -match glob -result "*(deck */session.sp, log */session.log)"

test session-missing {a tie netlist that is missing stops the session} -body {
    session missing [list [tie TIEHI [file join $cases no_such.spice] HI]]
} -returnCodes error -match glob -result "*(deck */session.sp, log */session.log)"

test netlist-ports {an extracted tie must have the ports HI VPWR VGND} -body {
    list [catch {::weft::char::check_netlist $schematic_hi TIEHI {HI VPWR VGND}}] \
        [catch {::weft::char::check_netlist $schematic_hi TIEHI {LO VPWR VGND}}] \
        [catch {::weft::char::check_netlist $schematic_hi TIEHI}]
} -result {0 1 1}

# Verilog

test verilog-assign {each model assigns its constant and has no specify block} -body {
    lmap kind {tiehi tielo} {
        set text [::weft::verilog::cell [string toupper $kind] $kind]
        list [regexp -inline -line {^ +assign .*$} $text] [regexp -all {specify} $text]
    }
} -result {{{{    assign HI = 1'b1;}} 0} {{{    assign LO = 1'b0;}} 0}}

test verilog-no-delays {a tie model takes no delays} -body {
    ::weft::verilog::cell TIEHI tiehi 0.1 0.1
} -returnCodes error -result "verilog: TIEHI is a tiehi cell and takes no delays"

test verilog-simulated {the models compile with and without power pins and give 1 and 0} -constraints iverilog -body {
    set dir [file join $base verilog]
    file mkdir $dir
    set models [::weft::verilog::library [list [::weft::verilog::cell TIEHI tiehi] [::weft::verilog::cell TIELO tielo]]]
    set bench "`timescale 1ns/1ps\nmodule tb;\n    wire hi, lo;\n    TIEHI high (.HI(hi));\n    TIELO low (.LO(lo));\n"
    append bench "    initial #1 \$display(\"HI=%b LO=%b\", hi, lo);\nendmodule\n"
    foreach {file text} [list cells.v $models tb.v $bench] {
        set handle [open [file join $dir $file] w]
        puts -nonewline $handle $text
        close $handle
    }
    lmap defines {{} -DUSE_POWER_PINS} {
        exec iverilog -g2005 {*}$defines -o [file join $dir tb.vvp] [file join $dir cells.v] [file join $dir tb.v] 2>@1
        regexp -inline -line {^HI=.*$} [exec vvp -n [file join $dir tb.vvp] 2>@1]
    }
} -result {{{HI=1 LO=0}} {{HI=1 LO=0}}}

file delete -force $base

set failed $::tcltest::numTests(Failed)
cleanupTests
if {[info script] eq $::argv0 && $failed} {
    exit 1
}
