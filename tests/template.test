# Template rule tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root tech template.tcl]
source [file join $::test_root tech sizing.tcl]
source [file join $::test_root src cells.tcl]
source [file join $::test_root src layout.tcl]

proc r {name} {
    return [dict get $::weft::template::rules $name]
}

test tracks-fit-height {nine met1 tracks lie inside the cell height} -body {
    set last [expr {[r met1_offset] + ([r tracks] - 1) * [r met1_pitch]}]
    list [expr {$last < [r height]}] [expr {$last + [r met1_pitch] > [r height]}]
} -result {1 1}

test tracks-symmetric {the met1 tracks are symmetric about the cell centre} -body {
    expr {[r met1_offset] * 2 + ([r tracks] - 1) * [r met1_pitch] == [r height]}
} -result 1

test site-is-li1-pitch {the site width equals the li1 and met2 pitch} -body {
    list [expr {[r site_width] == [r li1_pitch]}] [expr {[r site_width] == [r met2_pitch]}] \
        [expr {[r li1_offset] * 2 == [r li1_pitch]}]
} -result {1 1 1}

test height-is-tracks {the height is nine met1 pitches} -body {
    expr {[r tracks] * [r met1_pitch] == [r height]}
} -result 1

test widths-whole-sites {every inverter drive is a whole number of sites, no wider than it must be} -body {
    set bad {}
    foreach drive {1 2 3 4 5 6 7 8 12 16} {
        set cell [::weft::cells::describe inv -drive $drive]
        set plan [::weft::layout::plan $cell]
        set width [dict get $plan width]
        set need [expr {[r tap_margin] + [r contact_pitch] * $drive + [r side_margin]}]
        if {$width % [r site_width] != 0 || $width < $need || $width - $need >= [r site_width]} {
            lappend bad $drive:$width
        }
    }
    set bad
} -result {}

test widths-known {INVX1 is four sites, INVX4 six, INVX16 seventeen, TAP two and FILLX1 one} -body {
    lmap args {{inv -drive 1} {inv -drive 4} {inv -drive 16} {tap} {fill -width 1}} {
        ::weft::layout::sites [::weft::cells::describe {*}$args]
    }
} -result {4 6 17 2 1}

test shapes-on-grid {every planned edge lies on the 5 nm grid} -body {
    set plan [::weft::layout::plan [::weft::cells::describe inv -drive 3]]
    set off {}
    foreach shape [dict get $plan shapes] {
        foreach value [lrange $shape 1 end] {
            if {$value % 5} { lappend off $shape }
        }
    }
    set off
} -result {}

test pins-on-track-crossings {A and Y each hold a whole mcon on a crossing of an li1 track and a met1 track} -body {
    set missing {}
    foreach drive {1 2 3 4 5 8 16} {
        set plan [::weft::layout::plan [::weft::cells::describe inv -drive $drive]]
        foreach label [dict get $plan labels] {
            lassign $label name layer x1 y1 x2 y2
            if {$layer ne "locali"} { continue }
            set hit 0
            for {set x [r li1_offset]} {$x < [dict get $plan width]} {incr x [r li1_pitch]} {
                for {set k 0} {$k < [r tracks]} {incr k} {
                    set y [expr {[r met1_offset] + $k * [r met1_pitch]}]
                    if {$x - 85 >= $x1 && $x + 85 <= $x2 && $y - 85 >= $y1 && $y + 85 <= $y2} { set hit 1 }
                }
            }
            if {!$hit} { lappend missing INVX$drive/$name }
        }
    }
    set missing
} -result {}

test bands-fit-gap {the N and P bands leave the gate contact and the well edge their spacings} -body {
    set gate [r gate_contact_y]
    list [expr {$gate - 85 - [r nband_top] >= 190}] [expr {[r pband_bottom] - ($gate + 85) >= 235}] \
        [expr {[r nwell_bottom] - [r nband_top] >= 340}] [expr {[r pband_bottom] - [r nwell_bottom] >= 180}]
} -result {1 1 1 1}

test bands-clear-edges {poly end caps stay half a poly space inside the cell, P fingers 0.18 um inside the well} -body {
    list [expr {[r nband_bottom] - 130 >= 105}] [expr {[r height] - [r pband_top] - 130 >= 105}] \
        [expr {[r height] - [r pband_top] >= 180}]
} -result {1 1 1}

test taps-inside {both taps lie inside the cell, the n tap 0.18 um inside the well, the p tap 0.13 um clear of it} -body {
    list [expr {[r ptap_left] >= 135 && [r ptap_bottom] >= 135}] \
        [expr {[r ntap_bottom] - [r nwell_bottom] >= 180 && [r height] - [r ntap_top] >= 180 && [r ntap_left] >= 180}] \
        [expr {[r nwell_bottom] - [r ptap_top] >= 130}]
} -result {1 1 1}

test derive-strips {the strip placement derives taps along both rails and a symmetric margin} -body {
    set base $::weft::template::base
    dict set base taps strips
    set rules [::weft::template::derive $base]
    list [dict get $rules ptap_bottom] [dict get $rules ntap_top] [dict get $rules tap_margin] [dict get $rules side_margin]
} -result {135 3150 305 305}

test derive-unknown {a tap placement that is neither column nor strips is refused} -body {
    set base $::weft::template::base
    dict set base taps middle
    ::weft::template::derive $base
} -returnCodes error -result {template: taps must be column or strips, got 'middle'}

test unit-fills-bands {the sizing table's unit fills the template's bands exactly} -body {
    set unit $::weft::sizing::unit
    list [expr {[r nband_bottom] + [dict get $unit wn] == [r nband_top]}] \
        [expr {[r pband_top] - [dict get $unit wp] == [r pband_bottom]}]
} -result {1 1}

test readme-table {the README's template table equals the rule table} -body {
    set handle [open [file join $::test_root README.md] r]
    set text [read $handle]
    close $handle
    if {![regexp {## Template\n(.*?)\n## } $text -> text]} {
        error "README.md has no Template section"
    }
    set table [dict create]
    foreach {-> key value} [regexp -all -inline -line {^\| `([a-z0-9_]+)` \| ([^|]+?) \|} $text] {
        dict set table $key [string trim $value]
    }
    set differ {}
    dict for {key value} $::weft::template::rules {
        if {![dict exists $table $key]} {
            lappend differ "$key missing"
            continue
        }
        set shown [dict get $table $key]
        if {[regexp {^(-?[0-9.]+) um$} $shown -> microns]} {
            set shown [expr {round($microns * 1000)}]
        }
        if {$shown ne $value} {
            lappend differ "$key: README $shown, table $value"
        }
    }
    dict for {key value} $table {
        if {![dict exists $::weft::template::rules $key]} {
            lappend differ "$key not in the rule table"
        }
    }
    set differ
} -result {}

cleanupTests
