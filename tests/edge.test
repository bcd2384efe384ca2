# Rail li1 against drain li1

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root src weft.tcl]

set base [scratch edge]
set rules $::weft::template::rules
set unit $::weft::sizing::unit
set height [dict get $rules height]
set rail [expr {[dict get $rules rail_li1] / 2}]

# Least gap from any li1 shape that the rail li1 does not reach to the rail li1 on either edge
proc rail_gap {plan} {
    set least ""
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x1 y1 x2 y2
        if {$layer ne "locali" || $y1 <= $::rail || $y2 >= $::height - $::rail} {
            continue
        }
        set gap [expr {min($y1 - $::rail, $::height - $::rail - $y2)}]
        if {$least eq "" || $gap < $least} {
            set least $gap
        }
    }
    return $least
}

# Plan INVX1 at every finger width of one band in 5 nm steps; return the worst width and its gap
proc sweep {type} {
    set rules $::rules
    if {$type eq "n"} {
        set top [expr {[dict get $rules nband_top] - [dict get $rules nband_bottom]}]
    } else {
        set top [expr {[dict get $rules pband_top] - [dict get $rules pband_bottom]}]
    }
    set worst {}
    set count 0
    for {set width [dict get $rules min_width]} {$width <= $top} {incr width 5} {
        set microns [format %.3f [expr {$width / 1000.0}]]
        set cell [::weft::cells::describe inv -drive 1 -w$type $microns]
        set gap [rail_gap [::weft::layout::plan $cell]]
        incr count
        if {$worst eq {} || $gap < [lindex $worst 1]} {
            set worst [list $width $gap]
        }
    }
    puts "edge: $count $type finger widths planned, worst [lindex $worst 0] nm at [lindex $worst 1] nm from rail li1"
    return $worst
}

set worst_n [sweep n]
set worst_p [sweep p]

test sweep-n {no N finger of the band brings its li1 within li.3's 0.17 um of rail li1} -body {
    expr {[lindex $worst_n 1] >= 170}
} -result 1

test sweep-p {no P finger of the band brings its li1 within li.3's 0.17 um of rail li1} -body {
    expr {[lindex $worst_p 1] >= 170}
} -result 1

# The N band holds one contact a drain, so only the P band reaches two and the limit
test sweep-reaches-limit {the worst P finger comes within one grid step of 0.17 um} -body {
    expr {[lindex $worst_p 1] < 175}
} -result 1

# Draw INVX1 with both worst fingers and TAP into a scratch folder, and run signoff's drc on them
set cells [file join $base cells]
set worst [::weft::cells::describe inv -drive 1 \
    -wn [format %.3f [expr {[lindex $worst_n 0] / 1000.0}]] -wp [format %.3f [expr {[lindex $worst_p 0] / 1000.0}]]]
dict set worst name EDGEWORST
::weft::views::generate $worst $cells
::weft::views::generate [::weft::cells::describe tap] $cells

set config [file join $base edge.toml]
set handle [open $config w]
puts $handle [join [list \
    {include = "signoff/weft.limits.toml"} \
    {name = "edge"} \
    {[library]} \
    {cells = ["EDGEWORST", "TAP"]} \
    "layout = \"$cells/{cell}/{cell}.mag\"" \
    "schematic = \"$cells/{cell}/{cell}.spice\"" \
    "lef = \[\"$cells/{cell}/{cell}.lef\", \"tech/weft9t.lef\"\]" \
    {tap = "TAP"}] \n]
close $handle

test worst-drc {INVX1 with the worst N and P fingers passes signoff's drc beside TAP} -body {
    puts "edge: signoff run [file tail $config] --only drc"
    set status [catch {exec -ignorestderr sh -c "cd '$::test_root' && signoff run '$config' --only drc --out '$base/signoff'" 2>@1} output]
    puts $output
    list [regexp -line {^PASS\s+drc\s} $output] [regexp -line {^SIGNOFF PARTIAL} $output]
} -result {1 1}

file delete -force $base
cleanupTests
