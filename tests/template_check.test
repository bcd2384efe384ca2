# Template check tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root src weft.tcl]

set base [scratch template-check]
set python [::weft::check::python]

# Write the cases from the rule table, with their own names or all named INVX1
proc make_cases {dir args} {
    set rules $::weft::template::rules
    puts "template_check: writing cases into $dir"
    exec $::python [file join $::test_root tests cases template make_cases.py] --out $dir \
        --height [dict get $rules height] --site-width [dict get $rules site_width] \
        --li1 [dict get $rules li1_offset],[dict get $rules li1_pitch] \
        --met1 [dict get $rules met1_offset],[dict get $rules met1_pitch] \
        --tracks [dict get $rules tracks] --rail-width [dict get $rules rail_width] \
        --split [dict get $rules implant_split] --inset [dict get $rules tap_inset] {*}$args
}
set cases [file join $base cases]
set named [file join $base named]
make_cases $cases
make_cases $named --cell INVX1

# Run the check on one case and return {status output}
proc judge {name} {
    set command [::weft::check::template_command $::python \
        [file join $::cases $name.gds] [file join $::cases $name.lef]]
    set status [catch {exec {*}$command 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

# Last line of a run's output, without the note that exec adds on a failure
proc last_line {output} {
    regsub {\n?child process exited abnormally$} $output {} output
    lindex [split $output \n] end
}

# Status and last line of one case
proc verdict {name} {
    lassign [judge $name] status output
    list $status [last_line $output]
}

set edges {left bottom right top}
set layers {nwell 64/20 diff 65/20 tap 65/44 nsdm 93/44 psdm 94/20}

test cases-written {the case script writes every case that these tests read} -body {
    set handle [open [file join $cases cases.txt] r]
    set written [split [string trim [read $handle]] \n]
    close $handle
    set expected {base pin_missing pin_unlabelled pin_outside pin_no_use power_input met1_past_bottom
        gds_missing lef_missing gds_truncated gds_is_lef gds_two_tops gds_top_name
        lef_no_size lef_origin lef_height lef_two_macros lef_truncated
        psdm_island psdm_island_split psdm_island_left psdm_island_right psdm_island_bottom
        nsdm_island nsdm_island_split nsdm_island_left nsdm_island_right nsdm_island_top
        mcon_off_line mcon_off_edge mcon_missing}
    foreach {layer -} $layers {
        foreach edge $edges {
            lappend expected ${layer}_on_$edge ${layer}_past_$edge
        }
    }
    foreach edge $edges {
        lappend expected pin_edge_$edge pin_off_$edge
    }
    list [lsort $written] [expr {[lsort $written] eq [lsort $expected]}]
} -match glob -result {* 1}

test base-passes {the clean cell passes} -body {
    verdict base
} -result {0 {template: base pass}}

# Shapes on and 5 nm past every edge
foreach {layer number} $layers {
    foreach edge $edges {
        # nsdm that reaches the top edge, or psdm the bottom edge, crosses the split as well
        set crosses [expr {"$layer $edge" in {{nsdm top} {psdm bottom}}}]
        if {$crosses} {
            test on-$layer-$edge "a $layer shape on the cell's $edge edge fails as an island on the split" -body {
                lassign [judge ${layer}_on_$edge] status output
                list $status [regexp -all -line "^${layer}_on_$edge: $layer island .* the split \\(0.000 um\\)" $output] \
                    [last_line $output]
            } -result [list 1 1 "template: ${layer}_on_$edge fail (1 findings)"]
        } else {
            test on-$layer-$edge "a $layer shape with its $edge edge on the cell's $edge edge passes" -body {
                verdict ${layer}_on_$edge
            } -result [list 0 "template: ${layer}_on_$edge pass"]
        }

        test past-$layer-$edge "a $layer shape 5 nm past the cell's $edge edge fails and says where" -body {
            lassign [judge ${layer}_past_$edge] status output
            list $status [regexp -all -line "^${layer}_past_$edge: $layer $number shape .* reaches 0.005 um past the $edge edge$" $output] \
                [last_line $output]
        } -result [list 1 1 "template: ${layer}_past_$edge fail ([expr {1 + $crosses}] findings)"]
    }
}

# Implant islands at the inset from the split and the cell edges, then 5 nm closer to one
foreach {layer where sides} {psdm below {split left right bottom} nsdm above {split left right top}} {
    test island-$layer "a $layer island exactly the inset from the split and every edge passes" -body {
        verdict ${layer}_island
    } -result [list 0 "template: ${layer}_island pass"]

    foreach side $sides {
        set name ${layer}_island_$side
        set edge [expr {$side eq "split" ? "the split" : "the $side edge"}]
        test island-$layer-$side "a $layer island 5 nm too close to $edge fails and says how close" -body {
            lassign [judge $name] status output
            list $status [regexp -all -line "^$name: $layer island .* $where the split lies less than 0.380 um from $edge \\(0.375 um\\)$" $output] \
                [last_line $output]
        } -result [list 1 1 "template: $name fail (1 findings)"]
    }
}

# Rail mcons off their site centre line, off the edge, or missing
test mcon-off-line {a rail mcon 5 nm off its site centre line fails, and its line has no mcon} -body {
    lassign [judge mcon_off_line] status output
    list $status [regexp -line {^mcon_off_line: rail mcon \(0.160 -0.085 0.330 0.085\) on the bottom edge is off the site centre lines$} $output] \
        [regexp -line {^mcon_off_line: no rail mcon on the bottom edge at the site centre line x = 0.240 um$} $output] \
        [last_line $output]
} -result {1 1 1 {template: mcon_off_line fail (2 findings)}}

test mcon-off-edge {a rail mcon centred 5 nm below the top edge fails} -body {
    lassign [judge mcon_off_edge] status output
    list $status [regexp -line {^mcon_off_edge: rail mcon \(\S+ \S+ \S+ \S+\) is not centred on the top edge$} $output] \
        [last_line $output]
} -result {1 1 {template: mcon_off_edge fail (1 findings)}}

test mcon-missing {a site centre line without its rail mcon fails} -body {
    lassign [judge mcon_missing] status output
    list $status [regexp -line {^mcon_missing: no rail mcon on the bottom edge at the site centre line x = 0.720 um$} $output] \
        [last_line $output]
} -result {1 1 {template: mcon_missing fail (1 findings)}}

test met1-past-bottom {met1 across the bottom edge, as the VGND rail is drawn, is not judged} -body {
    verdict met1_past_bottom
} -result {0 {template: met1_past_bottom pass}}

# Pins touching a crossing with an edge, then 5 nm off it
foreach edge $edges {
    test pin-edge-$edge "a pin whose $edge edge runs through a crossing passes" -body {
        verdict pin_edge_$edge
    } -result [list 0 "template: pin_edge_$edge pass"]

    test pin-off-$edge "a pin moved 5 nm off the crossing on its $edge edge fails" -body {
        lassign [judge pin_off_$edge] status output
        list $status [regexp -line {^pin_off_\w+: pin A: no li1/met1 track crossing} $output] [last_line $output]
    } -result [list 1 1 "template: pin_off_$edge fail (1 findings)"]
}

test pin-outside {a pin on a crossing beyond the cell's right edge fails} -body {
    verdict pin_outside
} -result {1 {template: pin_outside fail (1 findings)}}

test pin-missing {a LEF signal pin with no pin shape in the GDS fails} -body {
    lassign [judge pin_missing] status output
    list $status [regexp -line {^pin_missing: pin Y: no li1 pin shape} $output] [last_line $output]
} -result {1 1 {template: pin_missing fail (1 findings)}}

test pin-unlabelled {a pin shape without its label does not count as the pin} -body {
    verdict pin_unlabelled
} -result {1 {template: pin_unlabelled fail (1 findings)}}

test pin-direction-only {a pin with DIRECTION INPUT and no USE is judged as a signal} -body {
    verdict pin_no_use
} -result {1 {template: pin_no_use fail (1 findings)}}

test power-input {a USE POWER pin with DIRECTION INPUT is not judged as a signal} -body {
    verdict power_input
} -result {0 {template: power_input pass}}

# Missing and garbled inputs
foreach {name pattern} {
    gds_missing    {GDS * is missing}
    lef_missing    {LEF * is missing}
    gds_truncated  {GDS * is garbled: *end-of-file*}
    gds_is_lef     {GDS * does not begin with a GDS header record}
    gds_two_tops   {GDS * holds 2 top cells, not exactly one}
    gds_top_name   {GDS top cell OTHER is not the LEF macro gds_top_name}
    lef_no_size    {LEF * gives MACRO lef_no_size no SIZE}
    lef_origin     {LEF ORIGIN of lef_origin is 0.005 0.000, not 0 0}
    lef_height     {LEF height of lef_height is * um, not the template's * um}
    lef_two_macros {LEF * holds 2 macros, not exactly one}
    lef_truncated  {LEF * is garbled: it ends inside MACRO *}
} {
    test input-$name "$name fails with a message and no verdict line" -body {
        lassign [judge $name] status output
        list $status [string match "template: $pattern" $output] [regexp -line {^template: \S+ (pass|fail)} $output]
    } -result {1 1 0}
}

test input-bad-arguments {a track pair without its pitch fails with a message} -body {
    set command [::weft::check::template_command $::python [file join $cases base.gds] [file join $cases base.lef]]
    set at [expr {[lsearch -exact $command --met1] + 1}]
    set command [lreplace $command $at $at 240]
    set status [catch {exec {*}$command 2>@1} output]
    list $status [lindex $command $at-1] [regexp -line {^template: argument --met1: '240' is not OFFSET,PITCH} $output]
} -result {1 --met1 1}

test input-split-at-height {a split at the cell height fails with a message and no verdict line} -body {
    set command [::weft::check::template_command $::python [file join $cases base.gds] [file join $cases base.lef]]
    set at [expr {[lsearch -exact $command --split] + 1}]
    set status [catch {exec {*}[lreplace $command $at $at 3330] 2>@1} output]
    list $status [regexp -line {^template: implant split 3330 nm lies at or above the cell height 3330 nm$} $output] \
        [regexp -line {^template: \S+ (pass|fail)} $output]
} -result {1 1 0}

test input-inset-zero {an island inset of zero fails with a message} -body {
    set command [::weft::check::template_command $::python [file join $cases base.gds] [file join $cases base.lef]]
    set at [expr {[lsearch -exact $command --inset] + 1}]
    set status [catch {exec {*}[lreplace $command $at $at 0] 2>@1} output]
    list $status [regexp -line {^template: argument --inset: '0' is not a positive whole number} $output]
} -result {1 1}

# End to end through weft, in a scratch copy of the project
set project [copy_project [file join $base project]]

# Run weft check in the scratch project; return status, whether anything was written, and the message
proc refused {args} {
    set before [tree $::project]
    lassign [run_weft $::project check {*}$args] status output
    list $status [expr {[tree $::project] ne $before}] [regexp -line {^weft: } $output]
}

# Put one case into the scratch project's build folder as INVX1
proc place {name {views {gds lef}}} {
    set dir [file join $::project build cells INVX1]
    file delete -force [file join $::project build]
    file mkdir $dir
    foreach view $views {
        file copy [file join $::named $name.$view] [file join $dir INVX1.$view]
    }
}

test e2e-unknown-cell {a cell that signoff does not list is refused} -body {
    file delete -force [file join $project build]
    refused -template NOCELL
} -result {1 0 1}

test e2e-missing-gds {a cell with no GDS is refused} -body {
    file delete -force [file join $project build]
    refused -template INVX1
} -result {1 0 1}

test e2e-missing-lef {a cell with a GDS but no LEF is refused} -body {
    place base gds
    refused -template INVX1
} -result {1 0 1}

test e2e-no-cell {check with no cell name is refused} -body {
    refused -template
} -result {1 0 1}

test e2e-unknown-option {an unknown option is refused} -body {
    place base
    refused -drawn INVX1
} -result {1 0 1}

test e2e-python-unset {without PYTHON_EXE the check is refused} -body {
    place base
    set saved $::env(PYTHON_EXE)
    unset ::env(PYTHON_EXE)
    try {
        refused -template INVX1
    } finally {
        set ::env(PYTHON_EXE) $saved
    }
} -result {1 0 1}

test e2e-python-not-executable {a PYTHON_EXE that cannot be run is refused} -body {
    place base
    set saved $::env(PYTHON_EXE)
    set ::env(PYTHON_EXE) [file join $::named base.lef]
    try {
        refused -template INVX1
    } finally {
        set ::env(PYTHON_EXE) $saved
    }
} -result {1 0 1}

test e2e-signoff-missing {the full check is refused when signoff is not on PATH} -body {
    place base
    set saved $::env(PATH)
    set bin [file join $::base bin]
    file mkdir $bin
    file delete [file join $bin tclsh]
    file link -symbolic [file join $bin tclsh] [auto_execok tclsh]
    set ::env(PATH) $bin
    try {
        refused INVX1
    } finally {
        set ::env(PATH) $saved
    }
} -result {1 0 1}

test e2e-pass {a clean cell passes through weft check -template and nothing is written} -body {
    place base
    set before [tree $project]
    lassign [run_weft $project check -template INVX1] status output
    list $status [last_line $output] [expr {[tree $project] eq $before}]
} -result {0 {template: INVX1 pass} 1}

test e2e-fail {a cell with nwell past its left edge fails through weft check -template} -body {
    place nwell_past_left
    lassign [run_weft $project check -template INVX1] status output
    list $status [regexp -line {^template: INVX1 fail \(1 findings\)$} $output] [regexp -line {^weft: not passed: INVX1$} $output]
} -result {1 1 1}

test e2e-every-cell {every named cell is checked before the run fails} -body {
    place nwell_past_left
    file mkdir [file join $project build cells TAP]
    foreach view {gds lef} {
        file copy [file join $named base.$view] [file join $project build cells TAP TAP.$view]
    }
    lassign [run_weft $project check -template INVX1 TAP] status output
    list $status [regexp -all -line {^weft: template check of (INVX1|TAP)$} $output] \
        [regexp -line {^template: INVX1 fail} $output] [regexp -line {^weft: not passed: INVX1, TAP$} $output]
} -result {1 2 1 1}

# The cells that the generator draws today, built in their own scratch copy
set real [copy_project [file join $base real]]
foreach words {{gen inv -drive 1} {gen inv -drive 4} {gen tap} {gen fill -width 1}} {
    puts "template_check: weft $words"
    lassign [run_weft $real {*}$words] status output
    if {$status} {
        puts $output
    }
}

foreach cell {INVX1 INVX4 TAP FILLX1} {
    test real-$cell "$cell as generated today passes the template check" -body {
        lassign [run_weft $real check -template $cell] status output
        puts $output
        list $status [last_line $output]
    } -result [list 0 "template: $cell pass"]
}

file delete -force $base
cleanupTests
