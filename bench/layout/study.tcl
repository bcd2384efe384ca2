#!/usr/bin/env tclsh
# Template layout study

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

# P/N ratios of the unit sweep, with the P finger filling its band
set sweep_ratios {2.2 2.4 2.6 2.8}
set slew 0.1223
set load 10
set rules $::weft::template::rules
set site [dict get $rules site_width]

# hs cells that every variant must abut, those with the most irregular sides among them
set hs_cells {inv_1 clkbuf_16 dfxtp_1 dfrtp_1 sdfbbp_1 einvp_1 nand3_2 a21oi_2 buf_1 conb_1 tapvpwrvgnd_1 fill_1}

proc fail {message} {
    puts stderr "study: $message"
    exit 1
}

# Height of a band in nm
proc band {type} {
    global rules
    if {$type eq "n"} {
        return [expr {[dict get $rules nband_top] - [dict get $rules nband_bottom]}]
    }
    return [expr {[dict get $rules pband_top] - [dict get $rules pband_bottom]}]
}

# Unit widths at a P/N ratio: one finger a band, the P finger filling its band unless N would overflow
proc unit_at {ratio} {
    global rules
    set grid [dict get $rules grid]
    set wp [band p]
    set wn [expr {round($wp / $ratio / $grid) * $grid}]
    if {$wn > [band n]} {
        set wn [band n]
        set wp [expr {round($wn * $ratio / $grid) * $grid}]
    }
    return [list $wn $wp]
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
proc config {file names {parasitics {}} {tap {}} {abuts {}}} {
    global study
    set path [file join $study $file.toml]
    set lines [list "include = \"signoff/weft.limits.toml\"" "name = \"$file\"" {[library]}]
    lappend lines "cells = \[[join [lmap name $names {format {"%s"} $name}] {, }]\]"
    lappend lines "layout = \"build/study/layout/{cell}/{cell}.mag\""
    lappend lines "lef = \[\"build/study/layout/{cell}/{cell}.lef\", \"tech/weft9t.lef\"\]"
    lappend lines "schematic = \"build/study/layout/{cell}/{cell}.spice\""
    lappend lines "tap = \"$tap\""
    if {[llength $abuts]} {
        lappend lines "abuts = \[[join [lmap name $abuts {format {"sky130_fd_sc_hs__%s"} $name}] {, }]\]"
    }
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
    global root hs_cells
    set toml [config $file $names {} $tap $hs_cells]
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

# Size the unit on extracted netlists
set names {}
foreach ratio $sweep_ratios {
    lassign [unit_at $ratio] wn wp
    set name weft_r[string map {. {}} $ratio]
    puts "study: drawing $name (N $wn nm, P $wp nm)"
    draw $name $rules $wn $wp inv -drive 1
    lappend names $name
}
puts "study: extracting the unit sweep"
extract $names rc
set sweep {}
foreach ratio $sweep_ratios name $names {
    lassign [delay fo4 $name rc] fall rise
    puts [format "study: %-10s P/N %s tf %7.2f ps tr %7.2f ps" $name $ratio $fall $rise]
    lappend sweep [list $ratio $fall $rise]
}

# Where the sweep never balances, keep its nearest point and say so
set unbalanced ""
if {[catch {::weft::bench::sizing::crossing $sweep} ratio]} {
    puts "study: $ratio"
    set ratio [::weft::bench::placement::nearest $sweep]
    set unbalanced $ratio
}
lassign [unit_at $ratio] wn wp
puts [format "study: unit at P/N %.3f, N %d nm, P %d nm" $ratio $wn $wp]

# Draw the unit, INVX4 and a 16-unit inverter, with TAP and FILLX1
set drives {1 4 16}
set widths [dict create]
set cells {}
foreach drive $drives {
    set cell [draw weft_x$drive $rules $wn $wp inv -drive $drive]
    dict set widths $drive [dict get $cell width]
    lappend cells weft_x$drive
}
draw weft_tap $rules $wn $wp tap
draw weft_fill $rules $wn $wp fill -width 1
lappend cells weft_tap weft_fill
extract [list weft_x1] rc
set fo4 [delay fo4 weft_x1 rc]

# Judge the cells beside each other, beside the hs cells and alone
puts "study: signoff drc, lvs and abutment on the cells"
set judged [judge study $cells drc,lvs,abutment weft_tap]
set magic [lone $cells]
set kit [lone_klayout $cells]
set alone [dict map {name broken} $magic {
    lsort -unique [concat $broken [dict get $kit $name]]
}]

# Area for each um of N width
set height [dict get $rules height]
set per_drive [dict create]
foreach drive $drives {
    dict set per_drive $drive [::weft::bench::placement::per_drive [dict get $widths $drive] $height $drive $wn]
}

# Delay of INVX1 and INVX4 with C and RC extraction
set timing [dict create]
foreach drive {1 4} {
    set name weft_x$drive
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
set resistance [wires weft_x4]

# Finger splits, unequal P and N counts among them
set splits {
    p_two         {-drive 1 -wp 2.4}
    n_three_p_two {-drive 3 -wn 0.5 -wp 0.7}
    n_two_p_three {-drive 1 -wn 1.0 -wp 3.6}
    narrow        {-drive 2 -wn 0.42 -wp 0.42}
    wide          {-drive 8}
}
set split_names {}
set split_shapes [dict create]
foreach {name words} $splits {
    set cell [draw weft_$name $rules $wn $wp inv {*}$words]
    set stage [lindex [dict get $cell stages] 0]
    dict set split_shapes $name [format "N %d x %.3f um, P %d x %.3f um, %d sites" \
        [dict get $stage nf_n] [expr {[dict get $stage wn] / 1000.0}] \
        [dict get $stage nf_p] [expr {[dict get $stage wp] / 1000.0}] \
        [expr {[dict get $cell width] / $site}]]
    lappend split_names weft_$name
}
puts "study: signoff drc and lvs on the finger splits"
set split_result [judge splits [concat $split_names weft_tap] drc,lvs weft_tap]

# Report
proc rule_um {key} {
    return [um [dict get $::rules $key]]
}
lassign $fo4 fo4_fall fo4_rise
set lines [list "# Layout study of the weft9t template" "" \
    "Generated by bench/layout/study.tcl, which draws every variant below with the project's generator, extracts it with `signoff extract`, simulates it with the delay benches in bench/delay/ and judges it with `signoff run`. Rerun it after a change to the template or the layout generator. All delays are at TT 1.80 V 25 C." "" \
    "## Template" "" \
    "The template meets the edge of the kit's sky130_fd_sc_hs cells. The nwell and the nsdm/psdm split lie at [rule_um implant_split] um, and rail li1 and rail mcons sit on both edges, the mcons on the site centre lines. The bands follow from that edge. A drain's li1 must keep 0.17 um from the rail li1, so the N band starts at [rule_um nband_bottom] um and the P band ends at [rule_um pband_top] um, and the P band starts 0.18 um inside the nwell, at [rule_um pband_bottom] um. The N band ends at [rule_um nband_top] um. Both taps sit in a column at one side of the cell, each in an implant island [rule_um tap_inset] um clear of the split and of every cell edge, so the column is [rule_um tap_column] um wide." "" \
    "Tap strips along the rails, which the first template's study compared with the column, cannot meet this edge. A p tap strip in a psdm island [rule_um tap_inset] um clear of the bottom edge and of the split covers the whole N band." "" \
    "The unit is one N finger and one P finger, with the P finger filling its band, sized for equal rise and fall of the fanout-of-4 bench on the RC-extracted unit inverter over the sweep below." "" \
    "| N band | P band | unit N / P | FO4 tf / tr | INVX1 | INVX4 | INVX16 | TAP | um2 per um of N at X1 / X4 / X16 |" \
    "|---|---|---|---|---|---|---|---|---|"]
lappend lines [format "| %s to %s um | %s to %s um | %s / %s um (tr = tf at P/N %.3f) | %.1f / %.1f ps | %d sites | %d sites | %d sites | %d sites | %.2f / %.2f / %.2f |" \
    [rule_um nband_bottom] [rule_um nband_top] [rule_um pband_bottom] [rule_um pband_top] \
    [um $wn] [um $wp] $ratio $fo4_fall $fo4_rise \
    {*}[lmap drive $drives {expr {[dict get $widths $drive] / $site}}] [::weft::cells::tap_sites] \
    {*}[lmap drive $drives {dict get $per_drive $drive}]]
if {$unbalanced ne ""} {
    lappend lines "" "The sweep does not balance inside its range, so the unit is the sweep point nearest balance, P/N $unbalanced."
}
lappend lines "" "Signoff on INVX1, INVX4, INVX16, TAP and FILLX1, with TAP between cells, in rows, and beside the hs cells [join $hs_cells {, }], and Magic's full DRC and the kit's KLayout deck on each cell alone, with nothing beside it:" "" \
    "| drc | lvs | abutment | alone |" "|---|---|---|---|"
set verdicts {}
foreach check {drc lvs} {
    set failing [lmap name $cells {
        set v [verdict $judged $check $name]
        expr {$v eq "pass" ? [continue] : "$name $v"}
    }]
    lappend verdicts [expr {[llength $failing] ? [join $failing {; }] : "pass"}]
}
lappend verdicts [verdict $judged abutment rows]
set broken {}
dict for {name rules_broken} $alone {
    if {![llength $rules_broken]} {
        continue
    }

    # a one-site filler is legal only between cells, so its lone errors are listed as such
    if {$name eq "weft_fill"} {
        lappend broken "$name breaks [join $rules_broken {, }], as a one-site filler that is legal only between cells"
    } else {
        lappend broken "$name breaks [join $rules_broken {, }]"
    }
}
lappend verdicts [expr {[llength $broken] ? "[join $broken {; }], the others pass" : "pass"}]
lappend lines "| [join $verdicts { | }] |"

# say where the rows fail, because an hs cell's implant overhang at the array's outer edge can cause it
set abutting {}
foreach item [dict get $judged checks abutment items] {
    if {[dict get $item status] ne "pass"} {
        lappend abutting "- `[dict get $item name]`: [dict get $item text]"
    }
}
if {[llength $abutting]} {
    lappend lines "" "The abutment items that did not pass, with the markers of the kit's KLayout deck in the array's own um:" "" {*}$abutting
    set markers [regexp -all -inline {<value>edge-pair: ([^<]+)</value>} \
        [::weft::views::read_file [file join $root build signoff study abutment main.lyrdb]]]
    set pairs [lmap {-> pair} $markers {format "`%s`" $pair}]
    if {[llength $pairs]} {
        lappend lines "" "Markers: [join $pairs {, }]."

        # name the bottom row when every marker lies within the hs cells' implant overhang of it
        set heights [regexp -all -inline {[-0-9.]+(?=[;)])} [join $pairs]]
        set low [::tcl::mathfunc::min {*}$heights]
        set high [::tcl::mathfunc::max {*}$heights]
        if {$low >= 0 && $high <= 0.19} {
            lappend lines "" "Every marker lies between y = 0 and 0.19 um, in the array's bottom row, where no row below covers the 0.19 um implant overhang of the hs cells past their VGND edge."
        }
    }
}

lappend lines "" "## Unit sweep" "" "The fanout-of-4 bench on the RC-extracted unit inverter at each P/N ratio, with the P finger at the whole P band. The unit is taken where tr - tf changes sign, by linear interpolation." "" \
    "| P/N | N | P | tf | tr | tr - tf |" "|---|---|---|---|---|---|"
foreach row $sweep {
    lassign $row row_ratio row_fall row_rise
    lassign [unit_at $row_ratio] sweep_n sweep_p
    lappend lines [format "| %s | %s um | %s um | %.2f ps | %.2f ps | %+.2f ps |" $row_ratio [um $sweep_n] [um $sweep_p] \
        $row_fall $row_rise [expr {$row_rise - $row_fall}]]
}

lappend lines "" "## Resistance and delay" "" \
    "INVX1 and INVX4 at an input slew of $slew ns (20% to 80%) and a $load fF load, on the netlists that `signoff extract` writes with C only and with RC:" "" \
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
lappend lines [format "| unit N %s um, P %s um | %s | %s | %s | %.1f / %.1f ps | %.1f / %.1f ps |" [um $wn] [um $wp] \
    [ohms $resistance Y sky130_fd_pr__nfet_01v8] [ohms $resistance Y sky130_fd_pr__pfet_01v8] [ohms $resistance A gate] $rf $rr $fo4_fall $fo4_rise]
set end [::weft::layout::kit end_enclosure]
set n_cuts [llength [::weft::layout::contact_rows $end [expr {$wn - $end}]]]
set p_cuts [llength [::weft::layout::contact_rows $end [expr {$wp - $end}]]]
lappend lines "" "Most of the resistance from Y to an N drain is the diffusion contact (185 ohm each in Magic's extraction rules, $n_cuts on each drain of the unit) and the diffusion behind it. A second contact needs a finger of at least 0.63 um, because each contact keeps 0.06 um of diffusion at the finger's ends, and the N band is [um [band n]] um high, so no N finger holds two. From Y to a P drain, the path runs up the li1 of the drain column and through $p_cuts contacts of 585 ohm each in parallel. A met1 strap over the drains would shorten only the li1 part of these paths, and it would take met1 tracks over the cell from the router, so none is drawn. The gate resistance comes from the one poly contact at the left of the poly bar. A second contact would need a li1 path that crosses the output bar, so none is drawn."

lappend lines "" "## Finger splits" "" \
    "Inverters whose N and P devices split into different finger counts, and the narrowest and a wide case." "" \
    "| variant | weft gen inv | fingers | drc | lvs |" "|---|---|---|---|---|"
foreach {name words} $splits {
    lappend lines "| $name | `$words` | [dict get $split_shapes $name] | [verdict $split_result drc weft_$name] | [verdict $split_result lvs weft_$name] |"
}

::weft::views::write_file $report [join $lines \n]\n
puts "study: wrote [::weft::views::relative $report]"

if {!$write} {
    exit 0
}

# Put the unit into the sizing table; the template's rules follow from the hs edge alone
set path [file join $root tech sizing.tcl]
set note [list \
    "One unit is one N finger and one P finger, in nanometres, with the P finger filling its band." \
    "Equal rise and fall at TT 1.80 V 25 C with a fanout-of-4 load on the RC-extracted" \
    [format "unit inverter, from `tclsh bench/layout/study.tcl -write`, where tr = tf at P/N %.3f." $ratio]]
::weft::views::write_file $path [::weft::bench::sizing::rewrite [::weft::views::read_file $path] $wn $wp $note]
puts "study: wrote the unit N $wn nm, P $wp nm into tech/sizing.tcl"
