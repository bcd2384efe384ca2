#!/usr/bin/env tclsh
# weft fan-out tree in SPICE

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root src weft.tcl]

set usage "usage: tclsh bench/path/run.tcl -spef PATH ?-sta FILE? ?-corners ci|NAME,...? ?-model lumped|network? ?-work DIR? ?-netlists DIR? ?-cells LIST?"

proc fail {message} {
    puts stderr "path: $message"
    exit 1
}

# Read the options
set given [dict create -corners ci -model lumped -work [file join $root build bench path] \
    -netlists [file join $root build extracted] -sta "" -cells {INVX1 INVX4 CLKBUFX4 TAP FILLX1}]
if {[llength $argv] % 2} {
    fail "options come in pairs\n$usage"
}
foreach {option value} $argv {
    if {$option ni {-spef -sta -corners -model -work -netlists -cells}} {
        fail "unknown option '$option'\n$usage"
    }
    dict set given $option $value
}
if {![dict exists $given -spef]} {
    fail "option -spef is required\n$usage"
}

# Check the inputs before any run
try {
    set corners [lmap row [::weft::corners::select [dict get $given -corners]] {dict get $row name}]
    set instances [::weft::block::plan [dict get $given -cells]]
    set sta ""
    if {[dict get $given -sta] ne ""} {
        set sta [::weft::views::read_file [dict get $given -sta]]
        foreach corner $corners {
            foreach leaf [::weft::block::leaves $instances] {
                foreach edge {rise fall} {
                    if {[catch {dict get $sta $leaf $corner $edge} time] || ![string is double -strict $time]} {
                        error "[dict get $given -sta] gives no OpenSTA $edge arrival of $leaf at $corner"
                    }
                }
            }
        }
    }
} on error message {
    fail $message
}

# Simulate each corner, then compare its extremes with OpenSTA's
set failed 0
foreach corner $corners {
    set folder [file join [dict get $given -work] ${corner}_[dict get $given -model]]
    try {
        set result [::weft::path::simulate $instances [dict get $given -spef] $corner $folder \
            -model [dict get $given -model] -netlists [dict get $given -netlists]]
    } on error message {
        fail $message
    }
    set arrivals [dict get $result arrivals]
    puts [format "path: %s, %s nets, run folder %s, ngspice %.1f s" $corner [dict get $result model] \
        [::weft::views::relative $folder] [dict get $result seconds]]
    dict for {edge pair} [::weft::path::extremes $arrivals] {
        lassign [dict get $pair slowest] slow_leaf slow_time
        lassign [dict get $pair fastest] fast_leaf fast_time
        puts [format "path: %s CLK %s: simulated slowest %s %.4f ns, fastest %s %.4f ns, skew %.4f ns" \
            $corner $edge $slow_leaf $slow_time $fast_leaf $fast_time [expr {$slow_time - $fast_time}]]
    }
    if {$sta eq ""} {
        continue
    }

    # OpenSTA's slowest and fastest leaf at this corner
    set timed [dict create]
    foreach leaf [::weft::block::leaves $instances] {
        dict set timed $leaf [dict get $sta $leaf $corner]
    }
    set comparison [::weft::path::compare [::weft::path::extremes $timed] $arrivals]
    foreach line [::weft::path::table $comparison] {
        puts "path: $corner $line"
    }
    if {![dict get $comparison pass]} {
        set failed 1
    }
}
exit $failed
