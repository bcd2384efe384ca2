# weft gen command tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set base [scratch gen]
set project [copy_project [file join $base project]]

# Run gen in the scratch project and report status, message and what it wrote
proc refused {args} {
    lassign [run_weft $::project {*}$args] status output
    set wrote [file exists [file join $::project build]]
    list $status $wrote [string match "weft: *" $output]
}

foreach {name words} {
    drive-zero     {gen inv -drive 0}
    drive-negative {gen inv -drive -1}
    drive-fraction {gen inv -drive 2.5}
    drive-word     {gen inv -drive abc}
    drive-missing  {gen inv}
    kind-unknown   {gen nand2 -drive 1}
    option-unknown {gen inv -drive 1 -speed 3}
    option-unpaired {gen inv -drive}
    width-narrow-n {gen inv -drive 1 -wn 0.415}
    width-narrow-p {gen inv -drive 1 -wp 0.3}
    width-off-grid {gen inv -drive 1 -wn 0.5012}
    width-past-band {gen inv -drive 1 -wn 0.8}
    fill-width-zero {gen fill -width 0}
    clkbuf-eight   {gen clkbuf -drive 8}
    clkbuf-sixteen-four {gen clkbuf -drive 16 -stages 4}
    clkbuf-stages  {gen clkbuf -drive 4 -stages 6}
    length-short   {gen inv -drive 1 -l 0.145}
    length-off-grid {gen inv -drive 1 -l 0.1525}
    tap-option     {gen tap -drive 2}
    kit-unknown    {gen inv -drive 1 -kit nokit}
    no-command     {}
    command-unknown {make INVX1}
} {
    test bad-$name "weft $words exits 1 with a message and writes nothing" -body {
        refused {*}$words
    } -result {1 0 1}
}

test narrow-width-message {a narrow finger names the models' smallest width} -body {
    lassign [run_weft $::project gen inv -drive 1 -wn 0.415] status output
    string match "*below the models' smallest, 0.42 um*" $output
} -result 1

test clkbuf-eight-message {the sizing table has no clock buffer of drive 8, and the refusal names its entries} -body {
    lassign [run_weft $::project gen clkbuf -drive 8] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {weft: gen clkbuf: tech/sizing.tcl has no clkbuf entry for drive 8 (entries: drive 4 with 2 or 4 stages, drive 16 with 2 stages)}}

test bad-pdk-root-missing {without PDK_ROOT gen exits 1 and writes nothing} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        refused gen inv -drive 1
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -result {1 0 1}

test bad-pdk-root-wrong {a PDK_ROOT that is no folder is refused} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $::base no-such-folder]
    try {
        refused gen inv -drive 1
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -result {1 0 1}

test bad-tool-missing {without magic on PATH gen exits 1 and writes nothing} -body {
    set saved $::env(PATH)
    set bin [file join $::base bin]
    file mkdir $bin
    foreach tool {tclsh xschem} {
        file link -symbolic [file join $bin $tool] [auto_execok $tool]
    }
    set ::env(PATH) $bin
    try {
        refused gen inv -drive 1
    } finally {
        set ::env(PATH) $saved
    }
} -result {1 0 1}

test two-folders-equal {INVX1 built in two folders gives byte-equal views} -body {
    set first [copy_project [file join $::base first]]
    set second [copy_project [file join $::base second-folder]]
    foreach dir [list $first $second] {
        lassign [run_weft $dir gen inv -drive 1] status output
        if {$status} { error $output }
    }
    set a [file join $first build cells INVX1]
    set b [file join $second build cells INVX1]
    set differ {}
    foreach file [tree $a] {
        if {[file extension $file] eq ".gds"} { continue }
        if {[slurp [file join $a $file]] ne [slurp [file join $b $file]]} { lappend differ $file }
    }
    list [tree $a] [expr {[tree $a] eq [tree $b]}] $differ
} -result {{INVX1.cdl INVX1.gds INVX1.lef INVX1.mag INVX1.sch INVX1.spice INVX1.sym} 1 {}}

test twice-equal {gen run twice gives equal files} -body {
    set dir [copy_project [file join $::base twice]]
    set views {}
    foreach round {1 2} {
        lassign [run_weft $dir gen inv -drive 4] status output
        if {$status} { error $output }
        set views$round {}
        foreach file [tree [file join $dir build cells INVX4]] {
            if {[file extension $file] eq ".gds"} { continue }
            lappend views$round $file [slurp [file join $dir build cells INVX4 $file]]
        }
    }
    expr {$views1 eq $views2}
} -result 1

test no-absolute-paths {no committed view names the folder it was built in} -body {
    set dir [file join $::base first build cells INVX1]
    set found {}
    foreach file [tree $dir] {
        if {[file extension $file] eq ".gds"} { continue }
        if {[string first $::base [slurp [file join $dir $file]]] >= 0} { lappend found $file }
    }
    set found
} -result {}

test failed-run-keeps-old {a magic failure keeps the old views and writes no partial folder} -body {
    set dir [copy_project [file join $::base keep]]
    lassign [run_weft $dir gen tap] status output
    if {$status} { error $output }
    set before [slurp [file join $dir build cells TAP TAP.mag]]
    set saved $::env(PATH)
    set bin [file join $::base broken]
    file mkdir $bin
    set handle [open [file join $bin magic] w]
    puts $handle "#!/bin/sh\nexit 3"
    close $handle
    file attributes [file join $bin magic] -permissions 0755
    set ::env(PATH) $bin:$saved
    try {
        lassign [run_weft $dir gen tap] status output
    } finally {
        set ::env(PATH) $saved
    }
    list $status [expr {[slurp [file join $dir build cells TAP TAP.mag]] eq $before}] \
        [glob -nocomplain -directory [file join $dir build cells] -types hidden *.partial]
} -result {1 1 {}}

file delete -force $base
cleanupTests
