# weft9t template rules

namespace eval ::weft::template {
    # Lengths are whole nanometres, so that every edge stays on the 5 nm grid
    variable rules [dict create \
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
        rail_width        480 \
        tap_height        170 \
        nband_bottom      355 \
        nband_top         920 \
        pband_bottom      1515 \
        pband_top         2975 \
        gate_contact_y    1195 \
        nwell_bottom      1300 \
        implant_split     1390 \
        well_overhang     180 \
        implant_overhang  130 \
        contact_pitch     430 \
        diff_margin       260 \
        gate_length       150 \
        min_width         420 \
        grid              5]
}
