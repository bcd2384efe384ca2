# Tap placement arithmetic tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root bench layout placement.tcl]

proc per_drive {args} { ::weft::bench::placement::per_drive {*}$args }
proc least {args} { ::weft::bench::placement::least {*}$args }
proc majority {args} { ::weft::bench::placement::majority {*}$args }
proc nearest {args} { ::weft::bench::placement::nearest {*}$args }

test per-drive-hand {four sites of 3.33 um for one 0.6 um N finger: 1.92 x 3.33 / 0.6 = 10.656 um2 per um} -body {
    format %.3f [per_drive 1920 3330 1 600]
} -result 10.656

test per-drive-drive {four units of the same width halve a cell twice as wide} -body {
    expr {[per_drive 3840 3330 4 600] * 2 == [per_drive 1920 3330 1 600]}
} -result 1

test per-drive-zero {a zero N width is refused} -body {
    per_drive 1920 3330 1 0
} -returnCodes error -result {N width must be a positive number, got '0'}

test per-drive-word {a width that is no number is refused} -body {
    per_drive wide 3330 1 600
} -returnCodes error -result {width must be a positive number, got 'wide'}

test least-first {the least figure wins when it comes first} -body {
    least {{column 4.1} {strips 4.2}}
} -result column

test least-second {the least figure wins when it comes second} -body {
    least {{strips 4.2} {column 4.1}}
} -result column

test least-close {a figure 0.001 below the other still wins} -body {
    least {{strips 4.101} {column 4.1}}
} -result column

test least-tie {equal figures are refused} -body {
    least {{strips 4.1} {column 4.1}}
} -returnCodes error -result {strips ties for the least figure, 4.1}

test least-empty {no figures are refused} -body {
    least {}
} -returnCodes error -result {no figures to compare}

test least-garbled {a pair without its figure is refused} -body {
    least {{strips 4.2} {column}}
} -returnCodes error -result {garbled figure 'column'}

test majority-two-of-three {the placement that wins two drives of three is chosen, in either order} -body {
    list [majority {column strips column}] [majority {strips column column}]
} -result {column column}

test majority-split {a vote split one to one is refused} -body {
    majority {column strips}
} -returnCodes error -match glob -result {no placement wins most drives*}

test majority-empty {no drives are refused} -body {
    majority {}
} -returnCodes error -result {no drives to count}

test nearest-both-orders {the row with the least |tr - tf| wins whether it comes first or last} -body {
    list [nearest {{2.6 72.18 71.81} {2.3 68.15 73.05}}] [nearest {{2.3 68.15 73.05} {2.6 72.18 71.81}}]
} -result {2.6 2.6}

test nearest-sign {a fall slower than the rise counts by its size, not its sign} -body {
    nearest {{2.0 60.0 59.0} {2.3 60.0 61.5}}
} -result 2.0

test nearest-garbled {a row with a missing delay is refused} -body {
    nearest {{2.0 60.0}}
} -returnCodes error -result {garbled sweep row '2.0 60.0'}

test nearest-empty {an empty sweep is refused} -body {
    nearest {}
} -returnCodes error -result {no sweep rows}

cleanupTests
