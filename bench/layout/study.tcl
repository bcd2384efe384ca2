#!/usr/bin/env tclsh
# Layout limit and finger study

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root src weft.tcl]
package require json

set study [file join $root build study layout]
set report [file join $root reports layout.md]

# Draw one variant of an inverter with its netlist, a rule moved or the taps butted
proc variant {name changes butted args} {
    global study root
    set saved $::weft::template::rules
    try {
        dict for {key value} $changes {
            dict set ::weft::template::rules $key $value
        }
        set cell [::weft::cells::describe inv {*}$args]
        dict set cell name $name
        set plan [::weft::layout::plan $cell]
        if {$butted} {
            set plan [butt_taps $plan]
        }
        set dir [file join $study $name]
        file delete -force $dir
        file mkdir $dir
        ::weft::layout::run_magic [::weft::layout::script $cell $plan $dir] $dir
        ::weft::views::write_file [file join $dir $name.sch] [::weft::schematic::sch_text $cell]
        ::weft::schematic::netlist $cell [file join $dir $name.sch] [file join $dir $name.spice]
    } finally {
        set ::weft::template::rules $saved
    }
    return $cell
}

# Extend each N source down into the p tap and the fingers as low as the gate allows
proc butt_taps {plan} {
    set bottom [expr {[dict get $::weft::template::rules tap_height] / 2 + 55 + 130}]
    set shapes {}
    set sources {}
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x1 y1 x2 y2
        if {$layer eq "ndiff"} {
            set y1 $bottom
        }
        if {$layer eq "poly" && $y1 < $bottom} {
            set y1 [expr {$bottom - 130}]
        }
        if {$layer eq "locali" && $y1 == 0 && $x2 - $x1 == 170} {
            lappend sources [expr {($x1 + $x2) / 2}]
        }
        lappend shapes [list $layer $x1 $y1 $x2 $y2]
    }
    foreach x $sources {
        lappend shapes [list ndiff [expr {$x - 125}] [expr {[dict get $::weft::template::rules tap_height] / 2}] [expr {$x + 125}] $bottom]
    }
    dict set plan shapes $shapes
    return $plan
}

# Judge every variant with signoff's drc and lvs
proc judge {variants} {
    global study root
    set config [file join $study layout_study.toml]
    set handle [open $config w]
    puts $handle "include = \"signoff/weft.limits.toml\"\nname = \"layout_study\"\n\[library\]"
    puts $handle "cells = \[[join [lmap v $variants {format {"%s"} $v}] {, }]\]"
    puts $handle "layout = \"build/study/layout/{cell}/{cell}.mag\""
    puts $handle "lef = \[\"build/study/layout/{cell}/{cell}.lef\", \"tech/weft9t.lef\"\]"
    puts $handle "schematic = \"build/study/layout/{cell}/{cell}.spice\""
    puts $handle "tap = \"\""
    close $handle
    ::weft::check::run build/study/layout/layout_study.toml drc,lvs
    return [::weft::check::read_report [file join $root build signoff layout_study report.json]]
}

# Collect each variant's failing rules per check
proc failures {result check} {
    set rows {}
    foreach item [dict get $result checks $check items] {
        set parts [split [dict get $item name] /]
        set variant [lindex $parts 0]
        if {![dict exists $rows $variant]} {
            dict set rows $variant {}
        }
        if {[dict get $item status] ne "pass"} {
            set rule [join [lrange $parts 1 end] /]
            dict lappend rows $variant [expr {$rule eq "" ? [dict get $item text] : $rule}]
        }
    }
    return $rows
}

# Say what one check found for one variant
proc verdict {rows name} {
    if {![dict exists $rows $name]} {
        error "signoff's report has no item for $name"
    }
    set rules [lsort -unique [dict get $rows $name]]
    return [expr {[llength $rules] ? "fails [join [string map {| /} $rules] {, }]" : "pass"}]
}

set limits {
    drawn         {}                          0 "the template as drawn"
    nband_low     {nband_bottom 350}          0 "N fingers 5 nm nearer the p tap"
    pband_high    {pband_top 2980}            0 "P fingers 5 nm nearer the n tap"
    contact_low   {gate_contact_y 1190}       0 "gate contact 5 nm nearer the N band"
    contact_high  {gate_contact_y 1200}       0 "gate contact 5 nm nearer the P band"
    well_low      {nwell_bottom 1255}         0 "nwell edge 5 nm below its lowest legal place"
    well_high     {nwell_bottom 1340}         0 "nwell edge 5 nm above its highest legal place"
    butted        {}                          1 "N sources butted to the p tap, fingers down to the gate's limit"
}
set splits {
    p_two         {-drive 1 -wp 2.0}
    n_three_p_two {-drive 3 -wn 0.5 -wp 0.7}
    n_two_p_three {-drive 1 -wn 1.0 -wp 3.0}
    narrow        {-drive 2 -wn 0.42 -wp 0.42}
    wide          {-drive 8}
}

set names {}
foreach {name changes butted about} $limits {
    puts "study: drawing $name ($about)"
    variant $name $changes $butted -drive 1
    lappend names $name
}
set shapes [dict create]
foreach {name words} $splits {
    puts "study: drawing $name (inv $words)"
    set cell [variant $name {} 0 {*}$words]
    set stage [lindex [dict get $cell stages] 0]
    dict set shapes $name [format "N %d x %.3f um, P %d x %.3f um, %d sites" \
        [dict get $stage nf_n] [expr {[dict get $stage wn] / 1000.0}] \
        [dict get $stage nf_p] [expr {[dict get $stage wp] / 1000.0}] \
        [::weft::layout::sites $cell]]
    lappend names $name
}
puts "study: signoff drc and lvs on [llength $names] variants"
set result [judge $names]
set drc [failures $result drc]
set lvs [failures $result lvs]

set lines [list "# Layout limits of the weft9t template" "" \
    "Generated by bench/layout/study.tcl, which redraws inverters with one rule moved or with other finger splits and judges each variant with `signoff run --only drc,lvs`. Rerun it after a change to the template or the layout generator." "" \
    "## Band edges" "" \
    "INVX1 with one template rule moved just past its limit." "" \
    "| variant | change | drc | lvs |" "|---|---|---|---|"]
foreach {name changes butted about} $limits {
    lappend lines "| $name | $about | [verdict $drc $name] | [verdict $lvs $name] |"
    puts [format "%-14s drc %s" $name [verdict $drc $name]]
}
set rules $::weft::template::rules
set unit $::weft::sizing::unit
set n [expr {[dict get $rules nband_top] - [dict get $rules nband_bottom]}]
set p [expr {[dict get $rules pband_top] - [dict get $rules pband_bottom]}]
lappend lines "" [format "The N band runs from %.3f to %.3f um and the P band from %.3f to %.3f um, so the %.2f um height leaves %.3f um of N and P fingers together. The unit inverter uses N %.3f um and P %.3f um." \
    [expr {[dict get $rules nband_bottom] / 1000.0}] [expr {[dict get $rules nband_top] / 1000.0}] \
    [expr {[dict get $rules pband_bottom] / 1000.0}] [expr {[dict get $rules pband_top] / 1000.0}] \
    [expr {[dict get $rules height] / 1000.0}] [expr {($n + $p) / 1000.0}] \
    [expr {[dict get $unit wn] / 1000.0}] [expr {[dict get $unit wp] / 1000.0}]]

lappend lines "" "## Finger splits" "" \
    "Inverters whose N and P devices split into different finger counts, and the narrowest and a wide case." "" \
    "| variant | weft gen inv | fingers | drc | lvs |" "|---|---|---|---|---|"
foreach {name words} $splits {
    lappend lines "| $name | `$words` | [dict get $shapes $name] | [verdict $drc $name] | [verdict $lvs $name] |"
    puts [format "%-14s drc %s, lvs %s" $name [verdict $drc $name] [verdict $lvs $name]]
}

set handle [open $report w]
puts $handle [join $lines \n]
close $handle
puts "study: wrote [::weft::views::relative $report]"
