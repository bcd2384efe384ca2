# weft sizing bench tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench sizing sizing.tcl]

# Build simulator output from ratio, tf, tr triples
proc output_of {rows} {
    set lines {"Circuit: weft unit inverter fanout-of-4 sizing"}
    foreach row $rows {
        lassign $row ratio fall rise
        lappend lines "Reset re-loads circuit" "ratio = $ratio tf_ps = $fall tr_ps = $rise"
    }
    return [join $lines \n]
}

proc near {value expected} {
    expr {abs($value - $expected) < 1e-9}
}

# Crossing

test sizing-crossing-1 {tr above tf first, crossing between two points} -body {
    near [::weft::bench::sizing::crossing {{2.0 50 56} {2.5 53 55} {3.0 56 54}}] 2.75
} -result 1

test sizing-crossing-2 {tf above tr first, crossing between two points} -body {
    near [::weft::bench::sizing::crossing {{2.0 58 54} {2.5 55 54} {3.0 52 55}}] 2.625
} -result 1

test sizing-crossing-3 {crossing exactly at an inner table point} -body {
    ::weft::bench::sizing::crossing {{2.0 50 53} {2.5 54 54} {3.0 56 54}}
} -result 2.5

test sizing-crossing-4 {crossing exactly at the last table point} -body {
    ::weft::bench::sizing::crossing {{2.0 50 53} {2.5 52 53} {3.0 54 54}}
} -result 3.0

test sizing-crossing-5 {tr stays above tf} -body {
    ::weft::bench::sizing::crossing {{2.0 50 56} {2.5 53 55} {3.0 53.9 54}}
} -returnCodes error -match glob -result "*never changes sign*"

test sizing-crossing-6 {tf stays above tr} -body {
    ::weft::bench::sizing::crossing {{2.0 54.1 54} {2.5 55 54} {3.0 56 54}}
} -returnCodes error -match glob -result "*never changes sign*"

test sizing-crossing-7 {two crossings are ambiguous} -body {
    ::weft::bench::sizing::crossing {{2.0 50 56} {2.5 56 50} {3.0 50 56}}
} -returnCodes error -match glob -result "*changes sign 2 times*"

test sizing-crossing-8 {ratios out of order} -body {
    ::weft::bench::sizing::crossing {{2.5 50 56} {2.0 56 50}}
} -returnCodes error -match glob -result "*ratios must rise*"

# Parsing

test sizing-parse-1 {every ratio read in the deck's order} -body {
    ::weft::bench::sizing::parse [output_of {{2.0 47.9716 56.288} {2.1 48.9896 55.8256}}] {2.0 2.1}
} -result {{2.0 47.9716 56.288} {2.1 48.9896 55.8256}}

test sizing-parse-2 {a missing line fails} -body {
    ::weft::bench::sizing::parse [output_of {{2.0 48 56} {2.2 50 55}}] {2.0 2.1 2.2}
} -returnCodes error -result "no result line for ratio 2.1"

test sizing-parse-3 {an empty measurement fails} -body {
    ::weft::bench::sizing::parse "ratio = 2.0 tf_ps =  tr_ps = 56.288" {2.0}
} -returnCodes error -match glob -result "garbled result line*"

test sizing-parse-4 {a garbled number fails} -body {
    ::weft::bench::sizing::parse [output_of {{2.0 4x.97 56.288}}] {2.0}
} -returnCodes error -match glob -result "garbled result line*"

test sizing-parse-5 {a repeated ratio fails} -body {
    ::weft::bench::sizing::parse [output_of {{2.0 48 56} {2.0 48 56}}] {2.0}
} -returnCodes error -result "ratio 2.0 reported twice"

test sizing-parse-6 {a ratio the deck does not sweep fails} -body {
    ::weft::bench::sizing::parse [output_of {{2.0 48 56} {2.05 48 56}}] {2.0}
} -returnCodes error -match glob -result "*does not sweep*"

test sizing-parse-7 {a zero delay fails} -body {
    ::weft::bench::sizing::parse [output_of {{2.0 0 56}}] {2.0}
} -returnCodes error -match glob -result "*not positive*"

test sizing-parse-8 {ratios and total read from the deck} -body {
    set deck "title\nlet total = 1.99\nforeach ratio 2.0 2.1 2.2\n  reset\nend\n"
    list [::weft::bench::sizing::deck_ratios $deck] [::weft::bench::sizing::deck_total $deck]
} -result {{2.0 2.1 2.2} 1990}

# Rounding

test sizing-round-1 {every split holds the 1.99 um sum on the 5 nm grid} -body {
    set bad {}
    for {set step 0} {$step <= 300} {incr step} {
        set ratio [expr {1.5 + $step * 0.01}]
        lassign [::weft::bench::sizing::split_unit $ratio 1990 5] wn wp
        if {$wn + $wp != 1990 || $wn % 5 || $wp % 5} {
            lappend bad $ratio $wn $wp
        }
    }
    set bad
} -result {}

test sizing-round-2 {splits near the expected unit} -body {
    list [::weft::bench::sizing::split_unit 2.55 1990 5] \
        [::weft::bench::sizing::split_unit 2.587 1990 5] \
        [::weft::bench::sizing::split_unit 2.599 2025 5]
} -result {{560 1430} {555 1435} {565 1460}}

test sizing-round-3 {a total off the grid fails} -body {
    ::weft::bench::sizing::split_unit 2.5 1992 5
} -returnCodes error -match glob -result "*off the 5 nm grid*"

# Sizing table rewrite

test sizing-rewrite-1 {unit line and its comment replaced, l kept} -body {
    set text [join {
        "# weft sizing table"
        ""
        "namespace eval ::weft::sizing \{"
        "    # One unit"
        "    # old run"
        "    variable unit \[dict create wn 560 wp 1430 l 150\]"
        "\}"
    } \n]
    ::weft::bench::sizing::rewrite $text 555 1435 {{One unit} {new run}}
} -result [join {
    "# weft sizing table"
    ""
    "namespace eval ::weft::sizing \{"
    "    # One unit"
    "    # new run"
    "    variable unit \[dict create wn 555 wp 1435 l 150\]"
    "\}"
} \n]

test sizing-rewrite-2 {a table without a unit line fails} -body {
    ::weft::bench::sizing::rewrite "namespace eval ::weft::sizing {}" 555 1435 {note}
} -returnCodes error -match glob -result "*found 0"

# Report and exit non-zero on a failure when run alone
set failed $::tcltest::numTests(Failed)
# Fitting the unit to the bands

test fit-p-over {a P side 5 nm past its band takes the band, and N keeps the ratio} -body {
    ::weft::bench::sizing::fit_bands 505 1220 2.6 605 1215 5
} -result {465 1215 p}

test fit-p-at {a P side exactly at its band stays as it is} -body {
    ::weft::bench::sizing::fit_bands 470 1215 2.6 605 1215 5
} -result {470 1215 {}}

test fit-n-over {an N side 5 nm past its band takes the band, and P keeps the ratio} -body {
    ::weft::bench::sizing::fit_bands 610 1000 1.5 605 1215 5
} -result {605 910 n}

test fit-both-over {when capping P would leave N past its band, N takes its band and P follows the ratio} -body {
    ::weft::bench::sizing::fit_bands 700 1400 2.0 605 1215 5
} -result {605 1210 n}

test fit-bad {a ratio or band that is not positive is refused} -body {
    list [catch {::weft::bench::sizing::fit_bands 500 1000 0 605 1215 5} a] $a \
        [catch {::weft::bench::sizing::fit_bands 500 1000 2 0 1215 5} b] $b
} -result {1 {ratio must be positive, got 0} 1 {bands must be positive, got N 0 nm and P 1215 nm}}

cleanupTests
if {[info script] eq $::argv0 && $failed} {
    exit 1
}
