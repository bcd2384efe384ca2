#!/usr/bin/env tclsh
# Tap placement study

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root src weft.tcl]
source [file join $root bench sizing sizing.tcl]
source [file join $root bench layout resistance.tcl]
source [file join $root bench layout placement.tcl]
source [file join $root bench delay delay.tcl]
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
    strips {1.7 2.0 2.3 2.66}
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

    # signoff writes every extraction of a cell to one file, so an older C or RC
    # netlist left there would otherwise pass for this one
    foreach name $names {
        file delete -force [file join $root build extracted $name.spice]
    }
    if {[catch {exec -ignorestderr sh -c "cd '$root' && signoff extract '$toml' $names" 2>@1} output]} {
        fail "signoff extract failed:\n$output"
    }
    foreach name $names {
        set from [file join $root build extracted $name.spice]
        if {[catch {::weft::bench::delay::check_netlist $from $name} message]} {
            fail "signoff extract left no netlist of $name: $message\n$output"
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

        # signoff's note on a pending row of the project's own cells judges no variant
        if {$owner eq "pending"} {
            continue
        }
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

# Magic's full DRC on each variant alone, with nothing beside it; returns name -> rules broken
proc lone {names} {
    global study
    set script [file join $study lone.tcl]
    set lines {}
    foreach name $names {
        lappend lines "load [list [file join $study $name $name]]" "select top cell" "drc style drc(full)" \
            "drc check" "drc catchup" "puts \"lone $name \[list \[drc listall why\]\]\""
    }
    lappend lines "quit -noprompt"
    ::weft::views::write_file $script [join $lines \n]\n
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1} output]} {
        fail "magic failed on the lone cells:\n$output"
    }
    set found [dict create]
    foreach name $names {
        if {![regexp -line "^lone $name (.*)\$" $output -> why]} {
            fail "magic printed no DRC result for $name"
        }
        set rules {}
        foreach {text boxes} [lindex $why 0] {
            regexp {\(([^()]+)\)$} $text -> text
            lappend rules $text
        }
        dict set found $name [lsort -unique $rules]
    }
    return $found
}

# The kit's KLayout deck on each variant's GDS alone; returns name -> rules broken
proc lone_klayout {names} {
    global study
    set deck [file join $::env(PDK_ROOT) sky130A libs.tech klayout drc sky130A_mr.drc]
    set found [dict create]
    foreach name $names {
        set gds [file join $study $name $name.gds]
        set report [file join $study $name lone.lyrdb]
        file delete -force $report
        if {[catch {exec klayout -b -rd input=$gds -rd topcell=$name -rd report=$report \
                -rd feol=true -rd beol=true -r $deck < /dev/null 2>@1} output] || ![file exists $report]} {
            fail "klayout's DRC failed on $name alone:\n$output"
        }
        set handle [open $report r]
        set text [read $handle]
        close $handle

        # only categories that hold an item are broken rules
        set rules {}
        foreach {-> rule} [regexp -all -inline {<item>\s*<tags/>\s*<category>'?([^'<]+)'?</category>} $text] {
            lappend rules $rule
        }
        dict set found $name [lsort -unique $rules]
    }
    return $found
}

# Microns with three decimals
proc um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# Size the unit of each placement on extracted netlists
set units [dict create]
set sweeps [dict create]
set unbalanced [dict create]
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

    # Where the sweep never balances, keep its nearest point and say so
    if {[catch {::weft::bench::sizing::crossing $rows} ratio]} {
        puts "study: $placement: $ratio"
        set ratio [::weft::bench::placement::nearest $rows]
        dict set unbalanced $placement $ratio
    }
    lassign [::weft::bench::sizing::split_unit $ratio $total 5] wn wp
    dict set units $placement [list $ratio $wn $wp]
    puts [format "study: %s unit at P/N %.3f, N %d nm, P %d nm" $placement $ratio $wn $wp]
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
set alone [dict create]
foreach placement [dict keys $placements] {
    set names {}
    foreach drive $drives {
        lappend names ${placement}_x$drive
    }
    lappend names ${placement}_tap ${placement}_fill
    puts "study: signoff drc, lvs and abutment on the $placement cells"
    dict set judged $placement [judge study_$placement $names drc,lvs,abutment ${placement}_tap]
    set magic [lone $names]
    set kit [lone_klayout $names]
    dict set alone $placement [dict map {name rules} $magic {
        lsort -unique [concat $rules [dict get $kit $name]]
    }]
}

# Choose by area for each um of N width at the balanced unit
set height [dict get $::weft::template::rules height]
set per_drive [dict create]
set winners {}
foreach drive $drives {
    set pairs {}
    foreach placement [dict keys $placements] {
        lassign [dict get $units $placement] ratio wn wp
        set per [::weft::bench::placement::per_drive [dict get $widths $placement $drive] $height $drive $wn]
        dict set per_drive $placement $drive $per
        lappend pairs [list $placement $per]
    }
    lappend winners [::weft::bench::placement::least $pairs]
}
set choice [::weft::bench::placement::majority $winners]
puts "study: least area per um of N drive at X[join $drives {, X}]: [join $winners {, }]; choice $choice"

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
proc wires {name} {
    global study
    set netlist [::weft::views::read_file [file join $study $name $name.rc.spice]]
    set found [dict create]
    foreach port {Y A} {
        foreach row [::weft::bench::resistance::summary [::weft::bench::resistance::effective $netlist $port]] {
            lassign $row group count least greatest mean
            dict set found $port $group [list $least $greatest]
        }
    }
    return $found
}
set resistance [wires ${choice}_x4]

# A second contact on each N drain needs a 0.63 um finger: draw INVX4 so, at the same band total
lassign [dict get $units $choice] ratio wn wp
set total [expr {$wn + $wp}]
set strap_wn 630
set strap_wp [expr {$total - $strap_wn}]
draw ${choice}_x4_twocut [rules_for $choice $strap_wn] $strap_wn $strap_wp inv -drive 4
draw ${choice}_x1_twocut [rules_for $choice $strap_wn] $strap_wn $strap_wp inv -drive 1
extract [list ${choice}_x4_twocut ${choice}_x1_twocut] rc
set strap_delay [delay point ${choice}_x4_twocut rc -slew $slew -load $load]
set strap_fo4 [delay fo4 ${choice}_x1_twocut rc]
set strap_resistance [wires ${choice}_x4_twocut]
puts "study: INVX4 with two cuts on each N drain: $strap_delay ps, unit FO4 $strap_fo4 ps"

# Finger splits of the chosen template, unequal P and N counts among them
set splits {
    p_two         {-drive 1 -wp 3.0}
    n_three_p_two {-drive 3 -wn 0.5 -wp 0.9}
    n_two_p_three {-drive 1 -wn 1.0 -wp 4.0}
    narrow        {-drive 2 -wn 0.42 -wp 0.42}
    wide          {-drive 8}
}
set rules [rules_for $choice $wn]
set split_names {}
set split_shapes [dict create]
foreach {name words} $splits {
    set cell [draw ${choice}_$name $rules $wn $wp inv {*}$words]
    set stage [lindex [dict get $cell stages] 0]
    dict set split_shapes $name [format "N %d x %.3f um, P %d x %.3f um, %d sites" \
        [dict get $stage nf_n] [expr {[dict get $stage wn] / 1000.0}] \
        [dict get $stage nf_p] [expr {[dict get $stage wp] / 1000.0}] \
        [expr {[dict get $cell width] / [dict get $rules site_width]}]]
    lappend split_names ${choice}_$name
}
puts "study: signoff drc and lvs on the finger splits"
set split_result [judge splits_$choice [concat $split_names [list ${choice}_tap]] drc,lvs ${choice}_tap]

# Report
set lines [list "# Layout study of the weft9t template" "" \
    "Generated by bench/layout/study.tcl, which draws every variant below with the project's generator, extracts it with `signoff extract`, simulates it with the delay benches in bench/delay/ and judges it with `signoff run`. Rerun it after a change to the template or the layout generator. All delays are at TT 1.80 V 25 C." "" \
    "## Tap placements" "" \
    "Every cell carries a p tap and an n tap inside its boundary, with its well and implant edges on the boundary. Two placements were drawn." "" \
    "- **strips**: a p tap strip inside the bottom edge and an n tap strip inside the top edge, across the cell. The implants run in four horizontal bands, the same in every cell." \
    "- **column**: both taps in a column at one side of the cell, each in an implant island, with nsdm along the whole bottom edge and psdm along the whole top edge." "" \
    "Each placement's unit (one N and one P finger that fill the bands) is sized for equal rise and fall of the fanout-of-4 bench on RC-extracted netlists, over the sweep in the next section. Drive is counted in micrometres of N width, because the P width follows the N width at equal rise and fall." "" \
    "| placement | N band | P band | N + P | unit N / P | FO4 tf / tr | INVX1 | INVX4 | INVX16 | um2 per um of N at X1 / X4 / X16 |" \
    "|---|---|---|---|---|---|---|---|---|---|"]
foreach placement [dict keys $placements] {
    lassign [dict get $units $placement] ratio wn wp
    set rules [rules_for $placement $wn]
    set site [dict get $rules site_width]
    lassign [dict get $fo4 $placement] fall rise
    lappend lines [format "| %s | %s to %s um | %s to %s um | %s um | %s / %s um (P/N %.2f) | %.1f / %.1f ps | %d sites | %d sites | %d sites | %.2f / %.2f / %.2f |" \
        $placement [um [dict get $rules nband_bottom]] [um [dict get $rules nband_top]] \
        [um [dict get $rules pband_bottom]] [um [dict get $rules pband_top]] [um [expr {$wn + $wp}]] \
        [um $wn] [um $wp] [expr {double($wp) / $wn}] $fall $rise \
        {*}[lmap drive $drives {expr {[dict get $widths $placement $drive] / $site}}] \
        {*}[lmap drive $drives {dict get $per_drive $placement $drive}]]
}
lappend lines "" "The column costs [um [expr {[dict get [rules_for column 600] tap_margin] - [dict get [rules_for strips 600] tap_margin]}]] um of width in every cell, and the strips leave [um [expr {[band_total column] - [band_total strips]}]] um less height for the fingers than the column. The column needs the least area for each micrometre of N drive at X[join $drives {, X}] ([join $winners {, }]), so the template uses the **$choice** placement." ""
dict for {placement ratio} $unbalanced {
    lappend lines "The $placement sweep does not balance inside its range: its N finger reaches the models' 0.42 um near P/N 2.66, so its unit is the sweep point nearest balance, P/N $ratio." ""
}
lappend lines "Signoff on each placement's INVX1, INVX4, INVX16, TAP and FILLX1, with its own TAP between cells and in rows, and Magic's full DRC and the kit's KLayout deck on each cell alone, with nothing beside it:" "" \
    "| placement | drc | lvs | abutment | alone |" "|---|---|---|---|---|"
foreach placement [dict keys $placements] {
    set result [dict get $judged $placement]
    set names [list ${placement}_x1 ${placement}_x4 ${placement}_x16 ${placement}_tap ${placement}_fill]
    set verdicts {}
    foreach check {drc lvs} {
        set failing [lmap name $names {
            set v [verdict $result $check $name]
            expr {$v eq "pass" ? [continue] : "$name $v"}
        }]
        lappend verdicts [expr {[llength $failing] ? [join $failing {; }] : "pass"}]
    }
    lappend verdicts [verdict $result abutment rows]
    set broken {}
    dict for {name rules} [dict get $alone $placement] {
        if {![llength $rules]} {
            continue
        }
        # a one-site filler is legal only between cells, so its lone errors are listed as such
        if {$name eq "${placement}_fill"} {
            lappend broken "$name breaks [join $rules {, }], as a one-site filler that is legal only between cells"
        } else {
            lappend broken "$name breaks [join $rules {, }]"
        }
    }
    lappend verdicts [expr {[llength $broken] ? "[join $broken {; }], the others pass" : "pass"}]
    lappend lines "| $placement | [join $verdicts { | }] |"
}

lappend lines "" "## Unit sweeps" "" "The fanout-of-4 bench on the RC-extracted unit inverter of each placement, at each P/N ratio of its band total. The unit is taken where tr - tf changes sign, by linear interpolation. An N finger of 0.63 um or more holds two contacts on each drain, a shorter one holds one, so a sweep that crosses 0.63 um steps there, and the interpolation spans the step. The unit's own run, in the first table, gives the balance that the chosen unit reaches." "" \
    "| placement | P/N | N | P | N drain contacts | tf | tr | tr - tf |" "|---|---|---|---|---|---|---|---|"
foreach placement [dict keys $placements] {
    set total [band_total $placement]
    foreach row [dict get $sweeps $placement] {
        lassign $row ratio fall rise
        lassign [::weft::bench::sizing::split_unit $ratio $total 5] wn wp
        set cuts [llength [::weft::layout::contact_rows [::weft::layout::kit end_enclosure] [expr {$wn - [::weft::layout::kit end_enclosure]}]]]
        lappend lines [format "| %s | %s | %s um | %s um | %d | %.2f ps | %.2f ps | %+.2f ps |" $placement $ratio [um $wn] [um $wp] $cuts $fall $rise [expr {$rise - $fall}]]
    }
}

lassign [dict get $units $choice] ratio wn wp
lappend lines "" "## Resistance and delay of the $choice cells" "" \
    "INVX1 and INVX4 of the $choice placement at an input slew of $slew ns (20% to 80%) and a $load fF load, on the netlists that `signoff extract` writes with C only and with RC:" "" \
    "| cell | C tf / tr | RC tf / tr | RC slower by |" "|---|---|---|---|"
foreach drive {1 4} {
    lassign [dict get $timing $drive c] cf cr
    lassign [dict get $timing $drive rc] rf rr
    lappend lines [format "| INVX%d | %.1f / %.1f ps | %.1f / %.1f ps | %.0f%% / %.0f%% |" $drive $cf $cr $rf $rr \
        [expr {100.0 * ($rf - $cf) / $cf}] [expr {100.0 * ($rr - $cr) / $cr}]]
}
proc ohms {table port group} {
    lassign [dict get $table $port $group] least greatest
    if {abs($greatest - $least) < 0.5} {
        return [format "%.0f ohm" $least]
    }
    return [format "%.0f to %.0f ohm" $least $greatest]
}
lappend lines "" "Wire resistance of INVX4 from each pin to its transistors' terminals in the RC netlist (bench/layout/resistance.tcl):" "" \
    "| INVX4 | Y to N drains | Y to P drains | A to gates | tf / tr at $slew ns, $load fF | unit FO4 tf / tr |" "|---|---|---|---|---|---|"
lassign [dict get $timing 4 rc] rf rr
lassign [dict get $fo4 $choice] ff fr
lappend lines [format "| unit N %s um, one cut on each N drain | %s | %s | %s | %.1f / %.1f ps | %.1f / %.1f ps |" [um $wn] \
    [ohms $resistance Y sky130_fd_pr__nfet_01v8] [ohms $resistance Y sky130_fd_pr__pfet_01v8] [ohms $resistance A gate] $rf $rr $ff $fr]
lappend lines [format "| N %s um, two cuts on each N drain | %s | %s | %s | %.1f / %.1f ps | %.1f / %.1f ps |" [um $strap_wn] \
    [ohms $strap_resistance Y sky130_fd_pr__nfet_01v8] [ohms $strap_resistance Y sky130_fd_pr__pfet_01v8] [ohms $strap_resistance A gate] \
    {*}$strap_delay {*}$strap_fo4]
set n_cuts [llength [::weft::layout::contact_rows [::weft::layout::kit end_enclosure] [expr {$wn - [::weft::layout::kit end_enclosure]}]]]
set p_cuts [llength [::weft::layout::contact_rows [::weft::layout::kit end_enclosure] [expr {$wp - [::weft::layout::kit end_enclosure]}]]]
lappend lines "" "Most of the resistance from Y to an N drain is the diffusion contact (185 ohm each in Magic's extraction rules, $n_cuts on each drain of the unit) and the diffusion behind it. A second contact needs a finger of at least 0.63 um, because each contact keeps 0.06 um of diffusion at the finger's ends. It costs no area, since the bands keep their total, but it moves the unit off equal rise and fall, as the last column shows. The template keeps the balanced unit. From Y to a P drain, the path runs up the li1 of the drain column and through $p_cuts contacts of 585 ohm each in parallel. A met1 strap over the drains would shorten only the li1 part of these paths, and it would take met1 tracks over the cell from the router, so none is drawn. The gate resistance comes from the one poly contact at the left of the poly bar. A second contact would need a li1 path that crosses the output bar, so none is drawn."

lappend lines "" "## Finger splits" "" \
    "Inverters of the $choice template whose N and P devices split into different finger counts, and the narrowest and a wide case." "" \
    "| variant | weft gen inv | fingers | drc | lvs |" "|---|---|---|---|---|"
foreach {name words} $splits {
    lappend lines "| $name | `$words` | [dict get $split_shapes $name] | [verdict $split_result drc ${choice}_$name] | [verdict $split_result lvs ${choice}_$name] |"
}

::weft::views::write_file $report [join $lines \n]\n
puts "study: wrote [::weft::views::relative $report]"

if {!$write} {
    exit 0
}

# Put the chosen placement's bands and unit into the rule and sizing tables
lassign [dict get $units $choice] ratio wn wp
set rules [rules_for $choice $wn]
set path [file join $root tech template.tcl]
set text [::weft::views::read_file $path]
foreach key {taps nband_bottom nband_top pband_top} {
    if {[regsub -line "^(\\s*$key\\s+)\\w+" $text "\\1[dict get $rules $key]" text] != 1} {
        fail "tech/template.tcl has no single '$key' line"
    }
}
::weft::views::write_file $path $text
set path [file join $root tech sizing.tcl]
set note [list \
    "One unit is one N finger and one P finger, in nanometres, filling the template's bands." \
    "Equal rise and fall at TT 1.80 V 25 C with a fanout-of-4 load on the RC-extracted" \
    [format "unit inverter, from bench/layout/study.tcl, where tr = tf at P/N %.3f." $ratio]]
::weft::views::write_file $path [::weft::bench::sizing::rewrite [::weft::views::read_file $path] $wn $wp $note]
puts "study: wrote the $choice bands and the unit N $wn nm, P $wp nm into tech/template.tcl and tech/sizing.tcl"
