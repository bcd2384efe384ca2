# weft model section tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root src weft.tcl]

set cases [file join $::test_root tests cases models]
set library [file join $cases continuation.lib]
set scratch [scratch models]

# Message of a failing call, without the case folder
proc refusal {args} {
    if {![catch {uplevel 1 $args} message]} {
        return "no error: $message"
    }
    string map [list $::cases/ ""] $message
}

# Continuation lines

test models-continue-1 {a + line continues the card above across a comment and a blank line} -body {
    ::weft::models::section $library comment
} -result {{.param a=1} {+ b=2} {+ c=4}}

test models-continue-2 {a + line after a device line is left out with that line} -body {
    ::weft::models::section $library device
} -result {{.param a=1} {.param e=16}}

test models-continue-3 {a + line after an .include line is refused} -body {
    refusal ::weft::models::section $library include
} -result {model library continuation.lib: cannot read '+ b=2' after a .lib or .include line}

test models-continue-4 {a + line at the start of a section is refused} -body {
    refusal ::weft::models::section $library start
} -result {model library continuation.lib: cannot read '+ b=2' after a .lib or .include line}

# Run a deck in ngspice and return the current of its source
proc source_current {name lines} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set handle [open [file join $folder deck.sp] w]
    puts $handle [join [list "$name" {*}$lines "v1 1 0 1" ".control" "op" "print i(v1)" ".endc" ".end"] \n]
    close $handle
    set status [catch {exec ngspice -b [file join $folder deck.sp] 2>@1} log]
    if {$status || ![regexp -line {^i\(v1\) = (\S+)$} $log -> current]} {
        error "ngspice on $name gave no i(v1):\n$log"
    }
    return $current
}

test models-continue-5 {ngspice reads the comment section's cards to the same values as the written lines} -body {
    set load "r1 1 0 {1 / (a + b + c)}"
    set direct [source_current direct [list ".lib \"$library\" comment" $load]]
    set written [source_current written [list {*}[::weft::models::section $library comment] $load]]
    puts "models: 1 V across 1 / (a + b + c) ohm draws $direct A from the .lib line, $written A from the written lines"
    list [expr {$direct == $written}] [format %.3f $written]
} -result {1 -7.000}

# Missing and garbled libraries

test models-bad-1 {a missing library fails} -body {
    refusal ::weft::models::section [file join $cases none.lib] tt
} -result {model library none.lib is missing}

test models-bad-2 {a library without the section fails} -body {
    refusal ::weft::models::section $library tt
} -result {model library continuation.lib has no section tt}

test models-bad-3 {a section that runs into the next one without .endl fails} -body {
    refusal ::weft::models::section $library unended
} -result {model library continuation.lib: section unended does not end in .endl}

file delete -force $scratch

set failed $::tcltest::numTests(Failed)
cleanupTests
if {[info script] eq $::argv0 && $failed} {
    exit 1
}
