# Sizing result against a second simulation

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root tech sizing.tcl]

# Run the check deck at the sizing table's unit and at P/N 2.0
proc simulate {} {
    set unit $::weft::sizing::unit
    set wn [expr {[dict get $unit wn] / 1000.0}]
    set wp [expr {[dict get $unit wp] / 1000.0}]
    set low [expr {($wn + $wp) / 3.0}]

    # Take the bench's circuit, with the unit's widths, and this test's own control block
    set handle [open [file join $::test_root bench sizing inv_fo4.sp] r]
    set bench [read $handle]
    close $handle
    set start [string first .control $bench]
    if {$start < 0 || ![regsub -line {^\.param wn=\S+ wp=\S+$} [string range $bench 0 $start-1] ".param wn=$wn wp=$wp" circuit]} {
        error "bench/sizing/inv_fo4.sp has no .param wn wp line before its .control block"
    }
    set circuit [string map [list "fanout-of-4 sizing" "fanout-of-4 check at a fixed 1 ps step" @PDK_ROOT@ $::env(PDK_ROOT)] $circuit]
    set handle [open [file join $::test_root tests cases sizing unit_check_control.sp] r]
    set control [string map [list @WN_LOW@ $low @WP_LOW@ [expr {2 * $low}]] [read $handle]]
    close $handle
    set deck $circuit$control
    set dir [scratch sizing-check]
    set path [file join $dir unit_check.sp]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    puts "sizing_check: ngspice on the unit N $wn um, P $wp um"
    set output [exec ngspice -b $path 2>@1]
    set points [dict create]
    foreach {-> point fall rise} [regexp -all -inline -line {^point = (\w+) tf_ps = ([0-9.eE+-]+) tr_ps = ([0-9.eE+-]+)$} $output] {
        dict set points $point [list $fall $rise]
    }
    file delete -force $dir
    if {[dict size $points] != 2} {
        error "unit_check.sp printed [dict size $points] of 2 points:\n$output"
    }
    return $points
}

set points [simulate]

test unit-balanced {at the chosen unit, a fixed 1 ps step gives rise within 1 ps of fall} -body {
    lassign [dict get $points unit] fall rise
    puts "sizing_check: unit tf $fall ps, tr $rise ps"
    expr {abs($rise - $fall) <= 1.0}
} -result 1

test unit-delay-range {the FO4 delay of the unit lies between 40 and 70 ps, not a factor of 2 off the bench's 54 ps} -body {
    lassign [dict get $points unit] fall rise
    expr {$fall > 40 && $fall < 70 && $rise > 40 && $rise < 70}
} -result 1

test weak-p-rises-slower {at P/N 2.0 the rise is the slower edge by 6 to 11 ps, as in the bench's sweep} -body {
    lassign [dict get $points low] fall rise
    puts "sizing_check: P/N 2.0 tf $fall ps, tr $rise ps"
    set gap [expr {$rise - $fall}]
    expr {$gap > 6 && $gap < 11}
} -result 1

cleanupTests
