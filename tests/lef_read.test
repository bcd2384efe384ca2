# LEF read check tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root src weft.tcl]

set hs [file join $::env(FLOW_HOME) platforms sky130hs lef sky130_fd_sc_hs.tlef]
set hd [file join $::env(FLOW_HOME) platforms sky130hd lef sky130_fd_sc_hd.tlef]
set library [file join $::test_root lib weft.lef]
set base [scratch lef_read]

proc case {name} {
    file join $::test_root tests cases lef $name.lef
}

# Message of a check, with paths relative to the project and the scratch folder
proc outcome {tech lef {site ""}} {
    set status [catch {::weft::lef::read_check $tech $lef $site} message]
    list $status [string map [list $::test_root/ "" $::base/ "" $::env(FLOW_HOME)/ ""] $message]
}

# Build INVX1, TAP and FILLX1 in a scratch copy and merge their LEF with the site
proc fresh_library {} {
    set dir [copy_project [file join $::base project]]
    set lefs {}
    foreach {cell line} {INVX1 {inv -drive 1} TAP tap FILLX1 {fill -width 1}} {
        puts "building $cell"
        lassign [run_weft $dir gen {*}$line] status output
        if {$status} {
            error $output
        }
        lappend lefs [file join $dir build cells $cell $cell.lef]
    }
    set path [file join $::base fresh.lef]
    set handle [open $path w]
    puts -nonewline $handle [::weft::lef::merge [file join $dir tech weft9t.lef] $lefs]
    close $handle
    return $path
}

# Committed library

test library-hs {the committed weft.lef reads cleanly on the hs technology} -body {
    outcome $hs $library
} -result {0 {lef: lib/weft.lef reads cleanly on platforms/sky130hs/lef/sky130_fd_sc_hs.tlef (12 macros)}}

test library-hd {the committed weft.lef reads cleanly on the hd technology} -body {
    outcome $hd $library
} -result {0 {lef: lib/weft.lef reads cleanly on platforms/sky130hd/lef/sky130_fd_sc_hd.tlef (12 macros)}}

# Each committed cell LEF, read after the site LEF

set site [file join $::test_root tech weft9t.lef]
foreach path [lsort [glob [file join $::test_root cells * *.lef]]] {
    set cell [file rootname [file tail $path]]
    foreach {tech lef} [list hs $hs hd $hd] {
        test cell-$tech-$cell "the committed $cell.lef reads cleanly on the $tech technology" -body {
            outcome $lef $path $site
        } -match glob -result "0 {lef: cells/$cell/$cell.lef reads cleanly on *(1 macros)}"
    }
}

# Freshly built views

set fresh [fresh_library]

test fresh-no-well {the built LEF views name no well layer} -body {
    regexp -all -line {^\s*LAYER\s+(nwell|pwell)\M} [slurp $fresh]
} -result 0

test fresh-no-empty-obs {FILLX1 loses its OBS block with its nwell} -body {
    set text [slurp [file join $base project build cells FILLX1 FILLX1.lef]]
    list [regexp -line {^\s*OBS\s*$} $text] [regexp -line {^\s*LAYER met1 ;$} $text]
} -result {0 1}

test fresh-cell-hs {a freshly built INVX1.lef reads cleanly on its own on the hs technology} -body {
    outcome $hs [file join $base project build cells INVX1 INVX1.lef] [file join $::test_root tech weft9t.lef]
} -result {0 {lef: project/build/cells/INVX1/INVX1.lef reads cleanly on platforms/sky130hs/lef/sky130_fd_sc_hs.tlef (1 macros)}}

test fresh-hs {a freshly built and merged LEF reads cleanly on the hs technology} -body {
    outcome $hs $fresh
} -result {0 {lef: fresh.lef reads cleanly on platforms/sky130hs/lef/sky130_fd_sc_hs.tlef (3 macros)}}

test fresh-hd {a freshly built and merged LEF reads cleanly on the hd technology} -body {
    outcome $hd $fresh
} -result {0 {lef: fresh.lef reads cleanly on platforms/sky130hd/lef/sky130_fd_sc_hd.tlef (3 macros)}}

# Well shapes in a pin

test nwell-hs {an nwell shape in VPWR fails on the hs technology, which lacks the layer} -body {
    outcome $hs [case nwell_pin]
} -result {1 {lef: tests/cases/lef/nwell_pin.lef does not read cleanly on platforms/sky130hs/lef/sky130_fd_sc_hs.tlef:
  [WARNING ODB-0176] error: undefined layer (nwell) referenced
  CASEA VPWR has 1 li1 rectangles in the LEF and 0 in the database
  CASEA VPWR has 1 met1 rectangles in the LEF and 0 in the database}}

test nwell-hd {the same LEF reads cleanly on the hd technology, which has nwell} -body {
    outcome $hd [case nwell_pin]
} -result {0 {lef: tests/cases/lef/nwell_pin.lef reads cleanly on platforms/sky130hd/lef/sky130_fd_sc_hd.tlef (1 macros)}}

# Bad input

test missing-lef {a missing cell LEF is refused} -body {
    outcome $hs [case nofile]
} -result {1 {lef: tests/cases/lef/nofile.lef: no such file}}

test missing-tech {a missing technology LEF is refused} -body {
    outcome [case nofile] $library
} -result {1 {lef: tests/cases/lef/nofile.lef: no such file}}

test garbled-lef {a RECT of three numbers fails with the parser's messages} -body {
    lassign [outcome $hs [case garbled]] status message
    list $status [regexp {\[ERROR ODB-0292\]} $message] [regexp {openroad did not finish the pin list} $message]
} -result {1 1 1}

test no-macro {a LEF with no MACRO is refused before OpenROAD runs} -body {
    outcome $hs [case no_macro]
} -result {1 {lef: tests/cases/lef/no_macro.lef holds no MACRO}}

test no-openroad {without openroad on PATH the check fails} -body {
    set saved $::env(PATH)
    set ::env(PATH) [file join $base empty]
    file mkdir $::env(PATH)
    auto_reset
    try {
        outcome $hs $library
    } finally {
        set ::env(PATH) $saved
        auto_reset
    }
} -result {1 {lef: openroad is not on PATH}}

# Judging the output

set expected [dict create {CASEA VPWR li1} 2 {CASEA VPWR met1} 1]

test judge-equal {equal counts give no problem, and other layers and INFO lines are left alone} -body {
    ::weft::lef::judge_read [join {
        {[INFO ODB-0227] LEF file: case.lef, created 1 library cells}
        {pin-shapes CASEA VPWR nwell 1}
        {pin-shapes CASEA VPWR li1 2}
        {pin-shapes CASEA VPWR met1 1}
        {pin-shapes end}
    } \n] $expected
} -result {}

test judge-fewer {one li1 rectangle fewer in the database is a problem} -body {
    ::weft::lef::judge_read "pin-shapes CASEA VPWR li1 1\npin-shapes CASEA VPWR met1 1\npin-shapes end" $expected
} -result {{CASEA VPWR has 2 li1 rectangles in the LEF and 1 in the database}}

test judge-more {one met1 rectangle more in the database is a problem} -body {
    ::weft::lef::judge_read "pin-shapes CASEA VPWR li1 2\npin-shapes CASEA VPWR met1 2\npin-shapes end" $expected
} -result {{CASEA VPWR has 1 met1 rectangles in the LEF and 2 in the database}}

test judge-extra-pin {a pin that only the database holds is a problem} -body {
    ::weft::lef::judge_read "pin-shapes CASEA VPWR li1 2\npin-shapes CASEA VPWR met1 1\npin-shapes CASEA A li1 1\npin-shapes end" $expected
} -result {{CASEA A has 0 li1 rectangles in the LEF and 1 in the database}}

test judge-warning {an ODB warning is a problem even when every count agrees} -body {
    ::weft::lef::judge_read "\[WARNING ODB-0186\] macro CASEA references unknown site weft9t\npin-shapes CASEA VPWR li1 2\npin-shapes CASEA VPWR met1 1\npin-shapes end" $expected
} -result {{[WARNING ODB-0186] macro CASEA references unknown site weft9t}}

test judge-empty {output with no end line is a problem} -body {
    ::weft::lef::judge_read "" $expected
} -result {{openroad did not finish the pin list, its last line is ''}}

test judge-cut {a pin list cut off before its end line is a problem} -body {
    ::weft::lef::judge_read "pin-shapes CASEA VPWR li1 2\npin-shapes CASEA VPWR met1 1" $expected
} -result {{openroad did not finish the pin list, its last line is 'pin-shapes CASEA VPWR met1 1'}}

# Tidying Magic's LEF

# Text of a LEF after tidy_lef, from a copy in the scratch folder
proc dropped {text} {
    set path [file join $::base dropped.lef]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    ::weft::views::tidy_lef $path
    slurp $path
}

test drop-pin {the nwell of a pin goes, its li1 and met1 stay} -body {
    set text [dropped [slurp [case nwell_pin]]]
    list [regexp {nwell} $text] [llength [dict keys [::weft::lef::pin_shapes [file join $base dropped.lef]]]] \
        [expr {[llength [split [slurp [case nwell_pin]] \n]] - [llength [split $text \n]]}]
} -result {0 4 2}

test drop-obs-wells {an OBS of pwell and nwell only goes whole} -body {
    dropped "MACRO A\n  OBS\n      LAYER pwell ;\n        RECT 0 0 1 1 ;\n      LAYER nwell ;\n        RECT 0 1 1 2 ;\n  END\nEND A\n"
} -result "MACRO A\nEND A\n"

test drop-obs-metal {an OBS that holds met1 as well keeps the met1} -body {
    dropped "MACRO A\n  OBS\n      LAYER nwell ;\n        RECT 0 1 1 2 ;\n      LAYER met1 ;\n        RECT 0 0 1 1 ;\n  END\nEND A\n"
} -result "MACRO A\n  OBS\n      LAYER met1 ;\n        RECT 0 0 1 1 ;\n  END\nEND A\n"

test drop-extension {Magic's NOWIREEXTENSIONATPIN goes, the rest stays} -body {
    dropped "VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR \"/\" ;\nMACRO A\nEND A\n"
} -result "VERSION 5.7 ;\n  DIVIDERCHAR \"/\" ;\nMACRO A\nEND A\n"

test drop-obs-unended {an OBS without END is refused} -body {
    catch {dropped "MACRO A\n  OBS\n      LAYER met1 ;\n        RECT 0 0 1 1 ;\n"} message
    string map [list $base/ ""] $message
} -result {dropped.lef has an OBS block without END}

# Counting the text

test shapes-pins {the pins' li1 and met1 rectangles are counted, the well is not} -body {
    ::weft::lef::pin_shapes [case nwell_pin]
} -result {{CASEA VPWR li1} 1 {CASEA VPWR met1} 1 {CASEA VGND li1} 1 {CASEA VGND met1} 1}

file delete -force $base
cleanupTests
