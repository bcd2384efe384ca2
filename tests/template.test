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
        set stage [lindex [dict get $cell stages] 0]
        set columns [expr {max([dict get $stage nf_n], [dict get $stage nf_p])}]
        set plan [::weft::layout::plan $cell]
        set width [dict get $plan width]
        set need [expr {[r tap_margin] + [r contact_pitch] * $columns + [r side_margin]}]
        if {$width % [r site_width] != 0 || $width < $need || $width - $need >= [r site_width]} {
            lappend bad $drive:$width
        }
    }
    set bad
} -result {}

test widths-known {INVX1 is four sites, INVX4 seven, INVX16 eighteen, TAP three and FILLX1 one} -body {
    lmap args {{inv -drive 1} {inv -drive 4} {inv -drive 16} {tap} {fill -width 1}} {
        ::weft::layout::sites [::weft::cells::describe {*}$args]
    }
} -result {4 7 18 3 1}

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

test hs-edge {the nwell and the implant split lie at the hs cells' 1.66 um} -body {
    list [r nwell_bottom] [r implant_split]
} -result {1660 1660}

test bands-clear-rail-li1 {a drain cut 60 nm inside its band, with li1 80 nm past it, keeps 170 nm from rail li1} -body {
    set rail [expr {[r rail_li1] / 2}]
    list [expr {[r nband_bottom] + 60 - 80 - $rail}] [expr {[r height] - $rail - ([r pband_top] - 60 + 80)}]
} -result {170 170}

test taps-inside {both taps lie inside the cell, the n tap 0.18 um inside the well, the p tap 0.13 um clear of it} -body {
    list [expr {[r ptap_left] >= 135 && [r ptap_bottom] >= 135}] \
        [expr {[r ntap_bottom] - [r nwell_bottom] >= 180 && [r height] - [r ntap_top] >= 180 && [r ntap_left] >= 180}] \
        [expr {[r nwell_bottom] - [r ptap_top] >= 130}]
} -result {1 1 1}

test tap-islands {each tap's implant island, 125 nm around it, stands tap_inset clear of the split and every edge} -body {
    set inset [r tap_inset]
    list [expr {[r ptap_left] - 125}] [expr {[r ptap_bottom] - 125}] [expr {[r implant_split] - [r ptap_top] - 125}] \
        [expr {[r ntap_bottom] - 125 - [r implant_split]}] [expr {[r height] - [r ntap_top] - 125}] \
        [expr {[r tap_column] - [r ptap_right] - 125}] $inset
} -result {380 380 380 380 380 0 380}

test tap-margin {the first finger keeps its implant enclosure past the column and 270 nm from the taps} -body {
    set diff [expr {[r tap_margin] - 125}]
    list [expr {$diff - [r tap_column] >= 125}] [expr {$diff - [r ptap_right] >= 270}] [expr {$diff - [r ntap_right] >= 270}]
} -result {1 1 1}

test plan-islands {a planned inverter's implant hints put each tap's island tap_inset clear of the split and the edges} -body {
    set plan [::weft::layout::plan [::weft::cells::describe inv -drive 1]]
    set implants [dict get $plan implants]
    list [lrange [dict get $implants psdm] end-3 end] [lrange [dict get $implants nsdm] end-3 end]
} -result {{380 380 800 1280} {380 2040 800 2950}}

test plan-rail-mcons {rail li1 and rail mcons lie on both edges, one mcon on each site's centre line, and no mcon elsewhere} -body {
    set plan [::weft::layout::plan [::weft::cells::describe inv -drive 2]]
    set width [dict get $plan width]
    set mcons {}
    set rails {}
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x1 y1 x2 y2
        if {$layer eq "viali"} {
            lappend mcons [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
        }
        if {$layer eq "locali" && $x1 == 0 && $x2 == $width} {
            lappend rails [list $y1 $y2]
        }
    }
    set expected {}
    foreach y {0 3330} {
        for {set x 240} {$x < $width} {incr x 480} {
            lappend expected [list $x $y 170 170]
        }
    }
    list [expr {[lsort $mcons] eq [lsort $expected]}] $rails
} -result {1 {{-85 85} {3245 3415}}}

test plan-pad-clears-taps {every input pad keeps li.3's 170 nm from the tap column's li1} -body {
    set close {}
    set describes {{inv -drive 1} {inv -drive 2} {inv -drive 4} {inv -drive 8} {buf -drive 2} {buf -drive 8}
        {clkbuf -drive 4} {clkbuf -drive 16} {tiehi} {tielo}}
    foreach words $describes {
        set plan [::weft::layout::plan [::weft::cells::describe {*}$words]]
        set taps {}
        foreach shape [dict get $plan shapes] {
            lassign $shape layer x1 y1 x2 y2
            if {$layer eq "locali" && $x1 == [r ptap_left] && $x2 == [r ptap_right]} {
                lappend taps [lrange $shape 1 end]
            }
        }
        foreach item [dict get $plan elements] {
            lassign [dict get $item pad] px1 py1 px2 py2
            foreach tap $taps {
                lassign $tap tx1 ty1 tx2 ty2
                set dx [expr {max($px1 - $tx2, $tx1 - $px2)}]
                set dy [expr {max($py1 - $ty2, $ty1 - $py2)}]
                if {max($dx, $dy) < 170} {
                    lappend close "$words: pad $px1 $py1 $px2 $py2, tap li1 $tap"
                }
            }
        }
    }
    list [llength $describes] $close
} -result {10 {}}

test derive-strips {tap strips cannot meet the hs edge and are refused} -body {
    set base $::weft::template::base
    dict set base taps strips
    ::weft::template::derive $base
} -returnCodes error -result {template: taps must be column, got 'strips'}

test derive-unknown {a tap placement other than column is refused} -body {
    set base $::weft::template::base
    dict set base taps middle
    ::weft::template::derive $base
} -returnCodes error -result {template: taps must be column, got 'middle'}

test derive-gate-room {an N band whose top comes within licon.14's 190 nm of the gate contact is refused} -body {
    set base $::weft::template::base
    set limit [expr {[r gate_contact_y] - 85 - 190}]
    dict set base nband_top $limit
    set ok [dict get [::weft::template::derive $base] nband_top]
    dict set base nband_top [expr {$limit + 5}]
    list $ok [catch {::weft::template::derive $base} message] $message
} -result {1245 1 {template: nband_top 1250 nm leaves the gate contact at 1520 nm less than licon.14's 190 nm}}

test derive-from-edge {the split moves the nwell, the P band and the gate contact with it, and leaves the N band} -body {
    set base $::weft::template::base
    dict set base implant_split 1700
    set rules [::weft::template::derive $base]
    lmap key {nwell_bottom pband_bottom gate_contact_y ntap_bottom ptap_top nband_bottom nband_top pband_top} {
        dict get $rules $key
    }
} -result {1700 1880 1560 2205 1195 275 880 3055}

test unit-fills-bands {the unit's P finger fills the P band and its N finger fits the N band} -body {
    set unit $::weft::sizing::unit
    list [expr {[r pband_top] - [dict get $unit wp] == [r pband_bottom]}] \
        [expr {[r nband_bottom] + [dict get $unit wn] <= [r nband_top]}] \
        [expr {[dict get $unit wn] >= [r min_width]}]
} -result {1 1 1}

test template-page-table {the template page's rule table equals the rule table} -body {
    set handle [open [file join $::test_root doc template.md] r]
    set text [read $handle]
    close $handle
    if {![regexp {^# Template\n} $text]} {
        error "doc/template.md does not begin with its Template title"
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
            lappend differ "$key: template page $shown, table $value"
        }
    }
    dict for {key value} $table {
        if {![dict exists $::weft::template::rules $key]} {
            lappend differ "$key not in the rule table"
        }
    }
    set differ
} -result {}

# met1 landing pad of the platform's M1M2_PR via, {width height} in nm
proc via_pad {} {
    set lef [file join $::env(FLOW_HOME) platforms sky130hs lef sky130_fd_sc_hs.tlef]
    set channel [open $lef]
    set text [read $channel]
    close $channel
    if {![regexp {VIA M1M2_PR DEFAULT.*?LAYER met1 ;\s*RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s*;} $text -> x1 y1 x2 y2]} {
        error "$lef has no met1 rectangle of M1M2_PR"
    }
    list [expr {round(($x2 - $x1) * 1000)}] [expr {round(($y2 - $y1) * 1000)}]
}

test rail-via-track {a M1M2_PR pad on the first met1 track clear of a rail keeps m1.2's 140 nm from the rail} -body {
    # first track whose 140 nm wire keeps 140 nm from the rail, measured from the rail's centre
    set half [expr {[r rail_width] / 2}]
    set track [r met1_offset]
    while {$track - 70 - $half < 140} {
        incr track [r met1_pitch]
    }
    lassign [via_pad] width height
    set gap [expr {$track - $height / 2 - $half}]
    list $track $gap [expr {$gap >= 140}]
} -match glob -result {555 * 1}

cleanupTests
