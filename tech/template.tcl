# weft9t template rules

namespace eval ::weft::template {
    # Lengths are whole nanometres, so that every edge stays on the 5 nm grid.
    # gate_space is kit rule licon.11, the least spacing of a diffusion contact to a gate.
    # The rules from pband_bottom on follow from the ones above; derive sets them.
    variable base [dict create \
        height            3330 \
        tracks            9 \
        site_name         weft9t \
        site_width        480 \
        met1_pitch        370 \
        met1_offset       185 \
        li1_pitch         480 \
        li1_offset        240 \
        met2_pitch        480 \
        met2_offset       240 \
        rail_width        590 \
        contact_pitch     430 \
        gate_length       150 \
        gate_space        55 \
        min_width         420 \
        grid              5 \
        taps              column \
        nband_bottom      235 \
        nband_top         840 \
        pband_top         3095]
    variable rules {}
}

# Set the rules that follow from the bands and the tap placement
proc ::weft::template::derive {base} {
    set rules $base
    set ntop [dict get $base nband_top]

    # gate contact, well edge and implant split keep fixed distances from the N band
    set pbottom [expr {$ntop + 595}]
    set split [expr {$pbottom - 125}]
    dict set rules pband_bottom $pbottom
    dict set rules gate_contact_y [expr {$ntop + 275}]
    dict set rules nwell_bottom [expr {$ntop + 380}]
    dict set rules implant_split $split
    dict set rules ptap_left 135
    dict set rules ntap_left 180

    switch -- [dict get $base taps] {
        column {
            # The column's n tap sits in an nsdm island 380 nm clear of the N side's nsdm
            dict set rules ptap_right 305
            dict set rules ntap_right 350
            dict set rules ptap_bottom 505
            dict set rules ptap_top 925
            dict set rules ntap_bottom [expr {$split + 380 + 125}]
            dict set rules ntap_top 2825
            dict set rules tap_column 475
            dict set rules tap_margin 745
        }
        strips {
            dict set rules ptap_bottom 135
            dict set rules ptap_top 305
            dict set rules ntap_bottom 2980
            dict set rules ntap_top 3150
            dict set rules tap_column 0
            dict set rules tap_margin 305
        }
        default {
            error "template: taps must be column or strips, got '[dict get $base taps]'"
        }
    }
    dict set rules side_margin 305
    return $rules
}

set ::weft::template::rules [::weft::template::derive $::weft::template::base]
