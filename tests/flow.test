# Fan-out block flow procedure tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root block procs.tcl]

set cases [file join $::test_root tests cases flow]
proc case {name} { file join $::cases $name }

# settings
test settings-weft {weft reads the hs platform's technology LEF and its own library} -body {
    set settings [::weft::flow::settings weft /flow]
    list [dict get $settings tech_lef] [dict get $settings site] [dict get $settings tap] [dict get $settings endcap]
} -result {/flow/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef weft9t TAP TAP}

test settings-hd {hd takes every setting from its platform and has no end cell} -body {
    set settings [::weft::flow::settings hd /flow]
    list [dict get $settings site] [dict get $settings endcap] [llength [dict get $settings fillers]]
} -result {unithd {} 4}

test settings-hs {hs takes every setting from its platform, on the unit site} -body {
    set settings [::weft::flow::settings hs /flow]
    list [dict get $settings site] [dict get $settings tap] [dict get $settings endcap] [llength [dict get $settings fillers]]
} -result {unit sky130_fd_sc_hs__tapvpwrvgnd_1 {} 4}

test settings-unknown {an unknown library is refused} -body {
    ::weft::flow::settings nokit /flow
} -returnCodes error -result {unknown library 'nokit', expected weft, hd or hs}

# tracks
test tracks-read {each make_tracks line gives its layer's four values} -body {
    dict get [::weft::flow::read_tracks [case tracks.tcl]] met1
} -result {-x_offset 0.185 -x_pitch 0.37 -y_offset 0.185 -y_pitch 0.37}

test tracks-short {a line with three values is refused} -body {
    ::weft::flow::read_tracks [case tracks_short.tcl]
} -returnCodes error -match glob -result {*tracks_short.tcl:1: not a make_tracks line with four values*}

test tracks-word {a pitch that is no number is refused} -body {
    ::weft::flow::read_tracks [case tracks_word.tcl]
} -returnCodes error -match glob -result {*tracks_word.tcl:1: bad option '-x_pitch wide'}

test tracks-missing {a missing file is refused} -body {
    ::weft::flow::read_tracks [case no_such_tracks.tcl]
} -returnCodes error -match glob -result {cannot read *no_such_tracks.tcl}

test template-tracks-direction {the rule table sets the preferred direction only} -body {
    set tracks [::weft::flow::template_tracks [::weft::flow::read_tracks [case tracks.tcl]] \
        {li1_pitch 500 li1_offset 250 met1_pitch 400 met1_offset 200} {li1 VERTICAL met1 HORIZONTAL}]
    list [dict get $tracks li1] [dict get $tracks met1]
} -result {{-x_offset 0.250 -x_pitch 0.500 -y_offset 0.185 -y_pitch 0.37} {-x_offset 0.185 -x_pitch 0.37 -y_offset 0.200 -y_pitch 0.400}}

test template-tracks-absent {a layer that the rule table does not name keeps the platform's tracks} -body {
    dict get [::weft::flow::template_tracks [::weft::flow::read_tracks [case tracks.tcl]] {} {met2 VERTICAL}] met2
} -result {-x_offset 0.24 -x_pitch 0.48 -y_offset 0.24 -y_pitch 0.48}

test template-tracks-zero-pitch {a pitch of 0 nm is refused, an offset of 0 nm is taken} -body {
    set tracks [::weft::flow::read_tracks [case tracks.tcl]]
    list [dict get [::weft::flow::template_tracks $tracks {met2_offset 0} {met2 VERTICAL}] met2 -x_offset] \
        [catch {::weft::flow::template_tracks $tracks {met2_pitch 0} {met2 VERTICAL}} message] $message
} -result {0.000 1 {rule met2_pitch must be a whole number of nm, got '0'}}

test template-tracks-fraction {a pitch that is not whole nm is refused} -body {
    ::weft::flow::template_tracks [::weft::flow::read_tracks [case tracks.tcl]] {met1_pitch 370.5} {met1 HORIZONTAL}
} -returnCodes error -result {rule met1_pitch must be a whole number of nm, got '370.5'}

test template-tracks-no-layer {a layer that the platform has no tracks on is refused} -body {
    ::weft::flow::template_tracks [::weft::flow::read_tracks [case tracks.tcl]] {met3_pitch 740} {met3 HORIZONTAL}
} -returnCodes error -result {the platform makes no tracks on met3}

# power grid and taps
test stripes-read {the followpin rail and the straps are read with their values} -body {
    set stripes [::weft::flow::read_stripes [case pdn.tcl]]
    list [dict get $stripes met1] [dict get $stripes met4]
} -result {{width 0.48 pitch 6.66 offset 0 followpins 1} {width 1.600 pitch 27.140 offset 13.570}}

test stripes-no-pitch {a strap without a pitch is refused} -body {
    ::weft::flow::read_stripes [case pdn_no_pitch.tcl]
} -returnCodes error -match glob -result {*pdn_no_pitch.tcl:1: the stripe on 'met4' has no pitch}

test stripes-unknown {an option that the reader does not know is refused} -body {
    ::weft::flow::read_stripes [case pdn_unknown.tcl]
} -returnCodes error -match glob -result {*pdn_unknown.tcl:1: unknown option '-spacing'}

test stripes-none {a file with no stripes is refused} -body {
    ::weft::flow::read_stripes [case tapcell.tcl]
} -returnCodes error -match glob -result {*tapcell.tcl holds no add_pdn_stripe line}

test tap-distance {the distance is read across continued lines} -body {
    ::weft::flow::read_tap_distance [case tapcell.tcl]
} -result 14

test tap-distance-zero {a distance of 0 is refused} -body {
    ::weft::flow::read_tap_distance [case tapcell_zero.tcl]
} -returnCodes error -match glob -result {*tapcell_zero.tcl gives no positive -distance}

# messages of weft's LEF read
test odb-warning-error {ODB warnings and errors are picked, in order} -body {
    ::weft::flow::odb_problems [join {
        {[WARNING ODB-0176] error: undefined layer (nwell) referenced}
        {[INFO ODB-0227] LEF file: build/lib/weft.lef, created 12 library cells}
        {[ERROR ODB-0292] LEF data from build/lib/weft.lef is discarded due to errors}
    } \n]
} -result {{[WARNING ODB-0176] error: undefined layer (nwell) referenced} {[ERROR ODB-0292] LEF data from build/lib/weft.lef is discarded due to errors}}

test odb-info-other {an ODB INFO line and another tool's warning are left alone} -body {
    ::weft::flow::odb_problems "\[INFO ODB-0227\] LEF file: weft.lef\n\[WARNING GRT-0097\] No global routing found for nets."
} -result {}

test odb-empty {an empty log has no problems} -body {
    ::weft::flow::odb_problems ""
} -result {}

# detailed router reports
test drc-router {the router's own report of one violation counts one} -body {
    ::weft::flow::count_drc [case drc_iter0.rpt]
} -result 1

test drc-two {two violations count two} -body {
    ::weft::flow::count_drc [case drc_two.rpt]
} -result 2

test drc-empty {the empty report of a clean route counts zero} -body {
    ::weft::flow::count_drc [case drc_empty.rpt]
} -result 0

test drc-garbled {a line that is no part of a violation is refused} -body {
    ::weft::flow::count_drc [case drc_garbled.rpt]
} -returnCodes error -match glob -result {*drc_garbled.rpt:4: unknown line 'Short at 10 3'}

test drc-missing {a missing report is refused, never counted as zero} -body {
    ::weft::flow::count_drc [case no_such.rpt]
} -returnCodes error -match glob -result {cannot read *no_such.rpt}

test wire-length-sum {the layers' lengths add up} -body {
    ::weft::flow::sum_wire_length [slurp [case wire_length.txt]]
} -result 1173.26

test wire-length-empty {a report with no layer rows is refused} -body {
    ::weft::flow::sum_wire_length "\[INFO GRT-0279\] Detailed route wire length by layer:\n"
} -returnCodes error -result {the wire length report has no layer rows}

test wire-length-garbled {a row outside the table is refused} -body {
    ::weft::flow::sum_wire_length "met1      374.05um    31%"
} -returnCodes error -result {unknown line in the wire length report: 'met1      374.05um    31%'}

# instances
test changes-none {taps and fillers added by the flow are no change} -body {
    ::weft::flow::instance_changes {{leaf00 INVX1} {root CLKBUFX4}} \
        {{root CLKBUFX4} {TAP_1 TAP} {leaf00 INVX1} {FILLER_1 FILLX1}} {TAP FILLX1}
} -result {}

test changes-added {an added buffer is reported} -body {
    ::weft::flow::instance_changes {{root CLKBUFX4}} {{root CLKBUFX4} {clkbuf_0 CLKBUFX4}} {TAP FILLX1}
} -result {{clkbuf_0 (CLKBUFX4) was added}}

test changes-resized {a resized instance is reported} -body {
    ::weft::flow::instance_changes {{twig00 INVX4}} {{twig00 INVX1}} {}
} -result {{twig00 is INVX1, was INVX4}}

test changes-removed {a removed instance is reported} -body {
    ::weft::flow::instance_changes {{leaf00 INVX1} {leaf01 INVX1}} {{leaf00 INVX1}} {}
} -result {{leaf01 (INVX1) was removed}}

test changes-physical-tree {a tree instance that becomes a filler is still a change} -body {
    ::weft::flow::instance_changes {{leaf00 INVX1}} {{leaf00 FILLX1}} {FILLX1}
} -result {{leaf00 is FILLX1, was INVX1}}

# figures
test figures-round-trip {written figures read back the same} -body {
    set figures [::weft::flow::read_figures [case figures.tcl]]
    set path [file join [scratch flow] figures.tcl]
    set handle [open $path w]
    puts -nonewline $handle [::weft::flow::format_figures $figures block/flow.tcl]
    close $handle
    expr {[::weft::flow::read_figures $path] eq $figures && [slurp $path] eq [slurp [case figures.tcl]]}
} -result 1

test figures-generator {the first line names the generator} -body {
    lindex [split [::weft::flow::format_figures [::weft::flow::read_figures [case figures.tcl]] block/flow.tcl] \n] 0
} -result {# Fan-out block figures, generated by block/flow.tcl}

test figures-missing {a file without the wire length is refused} -body {
    ::weft::flow::read_figures [case figures_missing.tcl]
} -returnCodes error -match glob -result {*figures_missing.tcl: figure wire_length_um is missing}

test figures-fraction {an instance count with a fraction is refused} -body {
    ::weft::flow::read_figures [case figures_fraction.tcl]
} -returnCodes error -match glob -result {figure instances must be a whole number of at least 0, got '557.5'}

test figures-garbled {an unclosed list is refused} -body {
    ::weft::flow::read_figures [case figures_garbled.tcl]
} -returnCodes error -match glob -result {*figures_garbled.tcl:8: garbled line*}

test figures-twice {a figure given twice is refused} -body {
    ::weft::flow::read_figures [case figures_twice.tcl]
} -returnCodes error -match glob -result {*figures_twice.tcl:12: figure drc_count is given twice}

test figures-unknown {an unknown figure is refused} -body {
    ::weft::flow::read_figures [case figures_unknown.tcl]
} -returnCodes error -match glob -result {*figures_unknown.tcl:12: unknown figure skew_ps}

test figures-negative {a negative area is refused when written} -body {
    set figures [::weft::flow::read_figures [case figures.tcl]]
    dict set figures die_area_um2 -1
    ::weft::flow::format_figures $figures block/flow.tcl
} -returnCodes error -result {figure die_area_um2 must be a number of at least 0, got '-1'}

test figures-zero-count {a master counted zero times is refused} -body {
    set figures [::weft::flow::read_figures [case figures.tcl]]
    dict set figures masters {INVX1 0}
    ::weft::flow::format_figures $figures block/flow.tcl
} -returnCodes error -result {figure masters: INVX1 has a bad count '0'}

test figures-cts {a clock tree result, which the flow no longer writes, is refused as unknown} -body {
    set figures [::weft::flow::read_figures [case figures.tcl]]
    dict set figures cts unchanged
    ::weft::flow::format_figures $figures block/flow.tcl
} -returnCodes error -result {unknown figure cts}

test figures-extra {a figure that the list does not name is refused when written} -body {
    set figures [::weft::flow::read_figures [case figures.tcl]]
    dict set figures skew_ps 3.1
    ::weft::flow::format_figures $figures block/flow.tcl
} -returnCodes error -result {unknown figure skew_ps}

file delete -force [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] weft-test-[pid]-flow]
cleanupTests
