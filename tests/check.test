# weft check report reading tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root src weft.tcl]

set cases [file join $::test_root tests cases check]

test cells-multiline {the cell list is read across lines} -body {
    ::weft::check::configured_cells [file join $cases cells.toml]
} -result {INVX1 INVX2 TAP}

test cells-missing-list {a configuration with no cell list fails} -body {
    ::weft::check::configured_cells [file join $cases no-cells.toml]
} -returnCodes error -match glob -result {*has no cells list}

test cells-missing-file {a missing configuration fails} -body {
    ::weft::check::configured_cells [file join $cases absent.toml]
} -returnCodes error -match glob -result {*is missing}

test report-missing {a missing report fails} -body {
    ::weft::check::read_report [file join $cases absent.json]
} -returnCodes error -match glob -result {*is missing}

test report-garbled {a cut-off report fails} -body {
    ::weft::check::read_report [file join $cases garbled.json]
} -returnCodes error -match glob -result {*is not valid JSON*}

test report-no-checks {a report without its checks section fails} -body {
    ::weft::check::read_report [file join $cases no-checks.json]
} -returnCodes error -match glob -result {*has no checks section}

test items-of-one-cell {a cell's own items and the shared rows, not a cell whose name starts the same} -body {
    set report [::weft::check::read_report [file join $cases report.json]]
    lmap item [::weft::check::cell_items $report INVX1 {INVX1 INVX2 INVX10}] {
        lrange $item 0 2
    }
} -result {{drc INVX1 pass} {abutment rows_3.33um pass} {lvs INVX1/port_order pass}}

test items-of-missing-cell {another cell's abutment error is not shown under INVX1, only under its own} -body {
    set report [::weft::check::read_report [file join $cases report.json]]
    lmap item [::weft::check::cell_items $report INVX2 {INVX1 INVX2 INVX10}] {
        lrange $item 0 2
    }
} -result {{drc INVX2 error} {abutment rows_3.33um pass} {abutment INVX2 error}}

cleanupTests
