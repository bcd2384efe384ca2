# weft9t template rules

namespace eval ::weft::template {
    # Lengths are whole nanometres, so that every edge stays on the 5 nm grid.
    # gate_space is kit rule licon.11, the least spacing of a diffusion contact to a gate.
    # The rules from nband_bottom on follow from the ones above; derive sets them.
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
        rail_li1          170 \
        contact_pitch     430 \
        gate_length       150 \
        gate_space        55 \
        min_width         420 \
        grid              5 \
        taps              column \
        implant_split     1660 \
        tap_inset         380 \
        nband_top         880]
    variable rules {}
}

# Set the rules that follow from the edge that the hs cells share
proc ::weft::template::derive {base} {
    set rules $base
    set height [dict get $base height]
    set split [dict get $base implant_split]
    set inset [dict get $base tap_inset]
    if {[dict get $base taps] ne "column"} {
        error "template: taps must be column, got '[dict get $base taps]'"
    }

    # A drain's li1 ends 80 nm past a cut that sits 60 nm inside its finger, and must keep
    # li.3's 170 nm from the rail li1 centred on the edge.
    set band_end [expr {[dict get $base rail_li1] / 2 + 170 + 80 - 60}]
    dict set rules nband_bottom $band_end
    dict set rules pband_top [expr {$height - $band_end}]

    # P diffusion 180 nm inside the nwell, the gate contact 235 nm below it (licon.9 + psdm.5a)
    set pbottom [expr {$split + 180}]
    set gate [expr {$pbottom - 235 - 85}]
    dict set rules pband_bottom $pbottom
    dict set rules gate_contact_y $gate
    dict set rules nwell_bottom $split
    if {$gate - 85 - 190 < [dict get $base nband_top]} {
        error "template: nband_top [dict get $base nband_top] nm leaves the gate contact at $gate nm\
            less than licon.14's 190 nm"
    }

    # Each tap sits in an implant island that stands tap_inset clear of every cell edge and of
    # the split, enclosing the tap by 125 nm on a one-contact-wide diffusion
    set tap_left [expr {$inset + 125}]
    dict set rules ptap_left $tap_left
    dict set rules ptap_right [expr {$tap_left + 170}]
    dict set rules ptap_bottom $tap_left
    dict set rules ptap_top [expr {$split - $tap_left}]
    dict set rules ntap_left $tap_left
    dict set rules ntap_right [expr {$tap_left + 170}]
    dict set rules ntap_bottom [expr {$split + $tap_left}]
    dict set rules ntap_top [expr {$height - $tap_left}]

    # The first finger's diffusion keeps the implant's 125 nm enclosure past the column and
    # difftap.3's 270 nm from the taps
    set column [expr {$tap_left + 170 + 125}]
    dict set rules tap_column $column
    dict set rules tap_margin [expr {max($column + 125, $tap_left + 170 + 270) + 125}]
    dict set rules side_margin 305
    return $rules
}

set ::weft::template::rules [::weft::template::derive $::weft::template::base]
