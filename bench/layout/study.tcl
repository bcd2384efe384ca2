#!/usr/bin/env tclsh
# Tap placement study

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root src weft.tcl]
source [file join $root bench sizing sizing.tcl]
source [file join $root bench layout resistance.tcl]
package require json

set study [file join $root build study layout]
set report [file join $root reports layout.md]
set write [expr {[lsearch -exact $argv -write] >= 0}]
foreach word $argv {
    if {$word ne "-write"} {
        puts stderr "study: unknown option '$word' (usage: tclsh bench/layout/study.tcl ?-write?)"
        exit 1
    }
}

# Placements under comparison, as changes to the template's base rules
set placements {
    strips {taps strips nband_bottom 575 pband_top 2710}
    column {taps column nband_bottom 235 pband_top 3095}
}

# P/N ratios of each sweep; the strips' N finger reaches 0.42 um near P/N 2.66
set sweep_ratios {
    strips {1.7 2.0 2.3 2.6}
    column {2.0 2.3 2.6 2.9 3.2}
}
set slew 0.1223
set load 10

proc fail {message} {
    puts stderr "study: $message"
    exit 1
}

# Template rules of one placement with an N band of the given height
proc rules_for {placement wn} {
    global placements
    set base $::weft::template::base
    dict for {key value} [dict get $placements $placement] {
        dict set base $key $value
    }
    dict set base nband_top [expr {[dict get $base nband_bottom] + $wn}]
    return [::weft::template::derive $base]
}

# Band total of a placement, N and P together
proc band_total {placement} {
    set rules [rules_for $placement 500]
    return [expr {[dict get $rules pband_top] - [dict get $rules pband_bottom]
                  + [dict get $rules nband_top] - [dict get $rules nband_bottom]}]
}

# Draw one variant with its schematic netlist, under the given rules and unit
proc draw {name rules wn wp args} {
    global study
    set saved_rules $::weft::template::rules
    set saved_unit $::weft::sizing::unit
    try {
        set ::weft::template::rules $rules
        set ::weft::sizing::unit [dict create wn $wn wp $wp l 150]
        set cell [::weft::cells::describe {*}$args]
        dict set cell name $name
        set plan [::weft::layout::plan $cell]
        set dir [file join $study $name]
        file delete -force $dir
        file mkdir $dir
        ::weft::layout::run_magic [::weft::layout::script $cell $plan $dir] $dir
        ::weft::views::write_file [file join $dir $name.sch] [::weft::schematic::sch_text $cell]
        ::weft::schematic::netlist $cell [file join $dir $name.sch] [file join $dir $name.spice]
    } finally {
        set ::weft::template::rules $saved_rules
        set ::weft::sizing::unit $saved_unit
    }
    dict set cell width [dict get $plan width]
    return $cell
}

# Write a signoff configuration over some variants
proc config {file names {parasitics {}} {tap {}}} {
    global study
    set path [file join $study $file.toml]
    set lines [list "include = \"signoff/weft.limits.toml\"" "name = \"$file\"" {[library]}]
    lappend lines "cells = \[[join [lmap name $names {format {"%s"} $name}] {, }]\]"
    lappend lines "layout = \"build/study/layout/{cell}/{cell}.mag\""
    lappend lines "lef = \[\"build/study/layout/{cell}/{cell}.lef\", \"tech/weft9t.lef\"\]"
    lappend lines "schematic = \"build/study/layout/{cell}/{cell}.spice\""
    lappend lines "tap = \"$tap\""
    if {$parasitics ne ""} {
        foreach name $names {
            lappend lines "" {[[cell]]} "name = \"$name\"" "parasitics = \"$parasitics\""
        }
    }
    ::weft::views::write_file $path [join $lines \n]\n
    return build/study/layout/$file.toml
}

# Extract variants with C or RC parasitics and keep each netlist beside its layout
proc extract {names parasitics} {
    global root study
    set toml [config extract_$parasitics $names $parasitics]
    if {[catch {exec -ignorestderr sh -c "cd '$root' && signoff extract '$toml' $names" 2>@1} output]} {
        fail "signoff extract failed:\n$output"
    }
    foreach name $names {
        set from [file join $root build extracted $name.spice]
        if {![file exists $from]} {
            fail "signoff extract wrote no netlist for $name:\n$output"
        }
        file copy -force $from [file join $study $name $name.$parasitics.spice]
    }
}

# Run one of the delay benches and read its two figures
proc delay {mode name parasitics args} {
    global root study
    set netlist [file join $study $name $name.$parasitics.spice]
    if {[catch {exec tclsh [file join $root bench delay run.tcl] $mode -cell $name -netlist $netlist {*}$args 2>@1} output]} {
        fail "delay bench failed on $name:\n$output"
    }
    if {![regexp -line "^$name tf_ps = (\\S+) tr_ps = (\\S+)" $output -> fall rise]} {
        fail "delay bench printed no figures for $name:\n$output"
    }
    return [list $fall $rise]
}

# Judge variants with some of signoff's drawn checks and return the parsed report
proc judge {file names checks tap} {
    global root
    set toml [config $file $names {} $tap]
    ::weft::check::run $toml $checks
    return [::weft::check::read_report [file join $root build signoff $file report.json]]
}

# Failing rules of one variant in one check, or pass
proc verdict {result check name} {
    set found 0
    set rules {}
    foreach item [dict get $result checks $check items] {
        set parts [split [dict get $item name] /]
        set owner [lindex $parts 0]
        if {$check eq "abutment" || $owner eq $name} {
            set found 1
            if {[dict get $item status] ne "pass"} {
                lappend rules [join [lrange $parts 1 end] /]
            }
        }
    }
    if {!$found} {
        error "signoff's $check report has no item for $name"
    }
    set rules [lsort -unique $rules]
    return [expr {[llength $rules] ? "fails [join $rules {, }]" : "pass"}]
}

# Microns with three decimals
proc um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# Size the unit of each placement on extracted netlists
set units [dict create]
set sweeps [dict create]
foreach placement [dict keys $placements] {
    set total [band_total $placement]
    set ratios [dict get $sweep_ratios $placement]
    set names {}
    foreach ratio $ratios {
        lassign [::weft::bench::sizing::split_unit $ratio $total 5] wn wp
        set name ${placement}_r[string map {. {}} $ratio]
        puts "study: drawing $name (N $wn nm, P $wp nm)"
        draw $name [rules_for $placement $wn] $wn $wp inv -drive 1
        lappend names $name
    }
    puts "study: extracting the $placement sweep"
    extract $names rc
    set rows {}
    foreach ratio $ratios name $names {
        lassign [delay fo4 $name rc] fall rise
        puts [format "study: %-14s P/N %s tf %7.2f ps tr %7.2f ps" $name $ratio $fall $rise]
        lappend rows [list $ratio $fall $rise]
    }
    dict set sweeps $placement $rows
    if {[catch {::weft::bench::sizing::crossing $rows} ratio]} {
        fail "$placement: $ratio"
    }
    lassign [::weft::bench::sizing::split_unit $ratio $total 5] wn wp
    dict set units $placement [list $ratio $wn $wp]
    puts [format "study: %s balances at P/N %.3f, unit N %d nm, P %d nm" $placement $ratio $wn $wp]
}

# Draw the unit, INVX4 and a 16-unit inverter of each placement, with its TAP and FILLX1
set drives {1 4 16}
set widths [dict create]
set fo4 [dict create]
foreach placement [dict keys $placements] {
    lassign [dict get $units $placement] ratio wn wp
    set rules [rules_for $placement $wn]
    set names {}
    foreach drive $drives {
        set name ${placement}_x$drive
        set cell [draw $name $rules $wn $wp inv -drive $drive]
        dict set widths $placement $drive [dict get $cell width]
        lappend names $name
    }
    draw ${placement}_tap $rules $wn $wp tap
    draw ${placement}_fill $rules $wn $wp fill -width 1
    extract [list ${placement}_x1] rc
    dict set fo4 $placement [delay fo4 ${placement}_x1 rc]
}

# Judge each placement's cells alone and in rows, with its own TAP
set judged [dict create]
foreach placement [dict keys $placements] {
    set names {}
    foreach drive $drives {
        lappend names ${placement}_x$drive
    }
    lappend names ${placement}_tap ${placement}_fill
    puts "study: signoff drc, lvs and abutment on the $placement cells"
    dict set judged $placement [judge study_$placement $names drc,lvs,abutment ${placement}_tap]
}

# Choose by area for each um of N width at the balanced unit
set wins [dict create]
foreach drive $drives {
    set best {}
    foreach placement [dict keys $placements] {
        lassign [dict get $units $placement] ratio wn wp
        set area [expr {[dict get $widths $placement $drive] * [dict get $::weft::template::rules height] / 1e6}]
        set per [expr {$area / ($drive * $wn / 1000.0)}]
        dict set per_drive $placement $drive [list $area $per]
        if {$best eq {} || $per < [lindex $best 1]} {
            set best [list $placement $per]
        }
    }
    dict set wins $drive [lindex $best 0]
}
set counts [dict create]
dict for {drive placement} $wins {
    dict incr counts $placement
}
set choice [lindex [lsort -stride 2 -index 1 -integer -decreasing $counts] 0]
puts "study: smallest area per um of N drive: [join [lmap {d p} $wins {format "X%s %s" $d $p}] {, }]"
puts "study: choice $choice"
if {$choice ne [dict get $::weft::template::base taps]} {
    puts "study: the template draws '[dict get $::weft::template::base taps]', the study chooses '$choice'"
}

# Delay of the chosen placement's INVX1 and INVX4 with C and RC extraction
set timing [dict create]
foreach drive {1 4} {
    set name ${choice}_x$drive
    extract [list $name] c
    extract [list $name] rc
    foreach parasitics {c rc} {
        dict set timing $drive $parasitics [delay point $name $parasitics -slew $slew -load $load]
        puts [format "study: %s %-2s at %s ns and %s fF: tf %s ps, tr %s ps" $name $parasitics $slew $load \
            {*}[dict get $timing $drive $parasitics]]
    }
}

# Wire resistance from the pins of INVX4 to its transistors
set netlist [::weft::views::read_file [file join $study ${choice}_x4 ${choice}_x4.rc.spice]]
set resistance [dict create]
foreach port {Y A} {
    dict set resistance $port [::weft::bench::resistance::summary [::weft::bench::resistance::effective $netlist $port]]
}
puts "study: INVX4 wire resistance $resistance"
