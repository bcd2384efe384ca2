# OpenSTA two-corner read tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root src weft.tcl]

set work [scratch sta]
set tt [file join $::test_root lib weft__tt_025C_1v80.lib]
set ss [file join $::test_root lib weft__ss_100C_1v60.lib]

# Copy a Liberty file, naming its library NAME
proc renamed {path name} {
    set text [slurp $path]
    if {![regsub {library \("[^"]*"\)} $text "library (\"$name\")" text]} {
        error "$path has no library group"
    }
    set copy [file join $::work [file tail $path]]
    set handle [open $copy wb]
    puts -nonewline $handle $text
    close $handle
    return $copy
}

# Message of a failing call, without the scratch folder
proc refusal {args} {
    if {![catch {uplevel 1 $args} message]} {
        return "no error: $message"
    }
    return [string map [list $::work/ "" $::test_root/ ""] $message]
}

test sta-read-1 {both CI corners' libraries load into one session, each named after its file} -body {
    ::weft::sta::read_corners [list [list tt $tt] [list ss $ss]] [file join $work both]
} -result {tt weft__tt_025C_1v80 ss weft__ss_100C_1v60}

test sta-read-2 {the same two in the other order} -body {
    ::weft::sta::read_corners [list [list ss $ss] [list tt $tt]] [file join $work order]
} -result {ss weft__ss_100C_1v60 tt weft__tt_025C_1v80}

test sta-read-3 {a copy whose library takes the other corner's name fails on OpenSTA's warning} -body {
    set copy [renamed $ss weft__tt_025C_1v80]
    refusal ::weft::sta::read_corners [list [list tt $tt] [list ss $copy]] [file join $work same]
} -match glob -result {OpenSTA: Warning 1140: *weft__ss_100C_1v60.lib line 2, library weft__tt_025C_1v80 already exists.*}

test sta-read-4 {a missing Liberty file fails before OpenSTA runs} -body {
    refusal ::weft::sta::read_corners [list [list tt $tt] [list ss [file join $work none.lib]]] [file join $work missing]
} -result {Liberty file none.lib is missing}

test sta-read-5 {a garbled Liberty file fails on OpenSTA's error} -body {
    set garbled [file join $work garbled.lib]
    set handle [open $garbled w]
    puts $handle "library (\"weft__garbled\") \{ cell (\"INVX1\") \{"
    close $handle
    refusal ::weft::sta::read_corners [list [list tt $tt] [list ss $garbled]] [file join $work garbled]
} -match glob -result {OpenSTA: Error*garbled.lib*}

test sta-read-6 {an empty list of corners fails} -body {
    refusal ::weft::sta::read_corners {} [file join $work empty]
} -result {no Liberty files to read}

file delete -force $work
cleanupTests
