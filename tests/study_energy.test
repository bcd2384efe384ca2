# Clock buffer study's energy figure beside the committed Liberty

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root src weft.tcl]
source [file join $::test_root bench sizing clkbuf_study.tcl]

# The TT balance table of each clock buffer as now drawn, from the balance bench of signoff's
# spec rows, and the library's TT Liberty
set cases [file join $::test_root tests cases study_energy]
set liberty [file join $::test_root lib weft__tt_025C_1v80.lib]

# Study and Liberty energy per cycle of a cell at the study's energy point, and the C VDD^2 in it
proc both {cell} {
    set rows [::weft::balance::read_table [file join $::cases ${cell}_tt.tsv]]
    set load [::weft::energy::load [::weft::cells::lookup $cell]]
    set study [::weft::bench::clkbuf::energy $rows $load]
    set library [::weft::kit::kit_side $::liberty $cell Y $::weft::bench::clkbuf::energy_slew $load 1.8]
    list $study [dict get $library energy_fJ] [expr {$load * 1.8 * 1.8 * 1000.0}]
}

# The Liberty was characterised on the same extracted cell, so the two agree within 2%. Half or
# twice the energy, or a sum without C VDD^2 (a quarter of it here), lies far outside that.
foreach cell {CLKBUFX4 CLKBUFX16} {
    test study-energy-$cell "$cell: the study's energy per cycle lies within 2% of the Liberty's rise and fall energy plus C VDD^2" -body {
        lassign [both $cell] study library cv2
        list [expr {abs($study - $library) <= 0.02 * $library}] [expr {$cv2 > 0.1 * $library}] \
            [expr {abs($study - $cv2 - $library) > 0.02 * $library}] [expr {abs(2 * $study - $library) > 0.02 * $library}]
    } -result {1 1 1 1}
}

cleanupTests
