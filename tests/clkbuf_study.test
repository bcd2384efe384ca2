# Clock buffer study arithmetic tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root src weft.tcl]
source [file join $::test_root bench sizing clkbuf_study.tcl]

# Make a result with the worst_pct of each corner, its energy, delay and area, and the
# operating_pct of each corner
proc result {index tt ss {energy 120.0} {delay 170.0} {area 19.0} {operating_tt 1.0} {operating_ss 1.0}} {
    dict create index $index energy $energy delay $delay area $area point [dict create stages 2] corners [dict create \
        tt_025C_1v80 [dict create worst_pct $tt misses 0 clock_worst_pct 1 operating_pct $operating_tt] \
        ss_100C_1v60 [dict create worst_pct $ss misses 0 clock_worst_pct 1 operating_pct $operating_ss]]
}

# A result without one figure of one corner
proc without {result corner figure} {
    dict unset result corners $corner $figure
    return $result
}

# Make a result with one worst_pct and one operating_pct at both corners, and its energy
proc balanced {index worst operating energy} {
    result $index $worst $worst $energy 170.0 19.0 $operating $operating
}

proc chosen {args} {
    dict get [::weft::bench::clkbuf::best $args] index
}

proc point {wp1 wp2 load {l1 150} {stack1 1} {load_l 150}} {
    ::weft::bench::clkbuf::grid_point 4 4 $load $wp1 $wp2 $l1 $stack1 $load_l
}

proc keys {points} {
    lmap point $points {::weft::bench::clkbuf::key $point}
}

# Targets against the kit

proc side {energy area rise fall} {
    dict create energy_fJ $energy area_um2 $area rise_ns $rise fall_ns $fall
}

test clkbuf-targets-1 {each ratio at its target is met and just past it is missed} -body {
    set kit [side 100.0 10.0 0.200 0.180]
    list [lmap row [::weft::bench::clkbuf::targets [side 125.0 15.0 0.190 0.200] $kit] {lindex $row 5}] \
        [lmap row [::weft::bench::clkbuf::targets [side 125.001 15.001 0.190 0.200001] $kit] {lindex $row 5}]
} -result {{1 1 1} {0 0 0}}

test clkbuf-targets-2 {the edge is the slower of unequal rise and fall, in both orders on both sides} -body {
    set a [::weft::bench::clkbuf::targets [side 1 1 0.150 0.120] [side 1 1 0.100 0.300]]
    set b [::weft::bench::clkbuf::targets [side 1 1 0.120 0.150] [side 1 1 0.300 0.100]]
    list [lrange [lindex $a 2] 1 3] [lrange [lindex $b 2] 1 3]
} -result {{150.0 300.0 0.5} {150.0 300.0 0.5}}

test clkbuf-targets-3 {a side without a figure is an error} -body {
    ::weft::bench::clkbuf::targets [dict remove [side 1 1 0.1 0.1] area_um2] [side 1 1 0.1 0.1]
} -returnCodes error -result {a side of the targets has no number area_um2}

test clkbuf-targets-4 {a kit figure of zero is an error, never an endless ratio} -body {
    ::weft::bench::clkbuf::targets [side 1 1 0.1 0.1] [side 0.0 1 0.1 0.1]
} -returnCodes error -result {the kit's energy is 0.0, not a positive figure}

# Families of the pattern search

proc family_result {index tt energy taper stack} {
    set result [result $index $tt $tt $energy]
    dict set result point [::weft::bench::clkbuf::grid_point 16 $taper 0 1660 1430 150 $stack]
}

test clkbuf-family-1 {a family is the first stage's units and stack} -body {
    list [::weft::bench::clkbuf::family [point 1660 1430 5]] \
        [::weft::bench::clkbuf::family [::weft::bench::clkbuf::grid_point 16 16 0 1660 1430 150 2 150 550]]
} -result {{1 units, stack 1} {1 units, stack 2}}

test clkbuf-family-2 {the leader of each family, in the order of the choice, whichever comes first} -body {
    set a [family_result 0 8.0 300.0 4 1]
    set b [family_result 1 8.5 200.0 8 1]
    set c [family_result 2 7.0 350.0 4 1]
    list [lmap r [::weft::bench::clkbuf::leaders [list $a $b $c] 15] {dict get $r index}] \
        [lmap r [::weft::bench::clkbuf::leaders [list $c $b $a] 15] {dict get $r index}]
} -result {{1 0} {1 0}}

test clkbuf-family-3 {a family whose leader is just past reach is not searched} -body {
    set a [family_result 0 15.0 300.0 4 1]
    set b [family_result 1 15.0001 200.0 8 1]
    lmap r [::weft::bench::clkbuf::leaders [list $a $b] 15] {dict get $r index}
} -result {0}

# Score

test clkbuf-score-1 {the score is the larger corner, TT worse} -body {
    ::weft::bench::clkbuf::score [result 0 9.5 7.25]
} -result 9.5

test clkbuf-score-2 {the score is the larger corner, SS worse} -body {
    ::weft::bench::clkbuf::score [result 0 7.25 9.5]
} -result 9.5

# Operating difference

test clkbuf-operating-1 {the operating difference is the larger corner, TT worse} -body {
    ::weft::bench::clkbuf::operating [result 0 8.0 8.0 120.0 170.0 19.0 1.75 0.5]
} -result 1.75

test clkbuf-operating-2 {the operating difference is the larger corner, SS worse} -body {
    ::weft::bench::clkbuf::operating [result 0 8.0 8.0 120.0 170.0 19.0 0.5 1.75]
} -result 1.75

test clkbuf-operating-3 {a corner without operating_pct is an error, never a difference of 0} -body {
    ::weft::bench::clkbuf::operating [without [result 4 8.0 8.0] ss_100C_1v60 operating_pct]
} -returnCodes error -result {candidate c004 has no operating_pct at ss_100C_1v60}

test clkbuf-operating-4 {an operating_pct that is not a number is an error} -body {
    ::weft::bench::clkbuf::operating [result 4 8.0 8.0 120.0 170.0 19.0 nan 1.0]
} -returnCodes error -result {candidate c004 has operating_pct 'nan' at tt_025C_1v80, not a number of at least 0}

# Choice

test clkbuf-best-1 {within 9%, the lower energy wins, in both orders} -body {
    list [chosen [result 0 8.0 8.5 110.0] [result 1 3.0 2.0 130.0]] [chosen [result 0 3.0 2.0 130.0] [result 1 8.0 8.5 110.0]]
} -result {0 1}

test clkbuf-best-2 {9.0001% with less energy loses to 8.9999% with more, in both orders} -body {
    list [chosen [result 0 9.0001 5.0 100.0] [result 1 5.0 8.9999 150.0]] \
        [chosen [result 0 5.0 8.9999 150.0] [result 1 9.0001 5.0 100.0]]
} -result {1 0}

test clkbuf-best-3 {exactly 9% ranks by energy} -body {
    chosen [result 0 8.0 8.0 150.0] [result 1 9.0 9.0 100.0]
} -result 1

test clkbuf-best-4 {10.0001% is never chosen, however little energy it draws, in both orders} -body {
    list [chosen [result 0 10.0001 5.0 50.0] [result 1 9.9 9.9 200.0]] [chosen [result 0 9.9 9.9 200.0] [result 1 5.0 10.0001 50.0]]
} -result {1 0}

test clkbuf-best-5 {exactly 10% may be chosen} -body {
    chosen [result 0 10.0 10.0 150.0] [result 1 10.0001 5.0 100.0]
} -result 0

test clkbuf-best-6 {none within 10% is an error that names the least} -body {
    ::weft::bench::clkbuf::best [list [result 0 10.0001 5.0 50.0] [result 1 12.0 3.0 40.0]]
} -returnCodes error -result {no candidate has a worst_pct within 10% at both CI corners; the least is c000, 10.0001%}

test clkbuf-best-7 {none within 9%: the least worst wins over less energy, in both orders} -body {
    list [chosen [result 0 9.8 9.0 100.0] [result 1 9.5 9.5 150.0]] [chosen [result 0 9.5 9.5 150.0] [result 1 9.8 9.0 100.0]]
} -result {1 0}

test clkbuf-best-8 {none within 9% and equal worst: the lower energy wins, in both orders} -body {
    list [chosen [result 0 9.5 9.0 150.0] [result 1 9.5 9.0 100.0]] [chosen [result 0 9.5 9.0 100.0] [result 1 9.5 9.0 150.0]]
} -result {1 0}

test clkbuf-best-9 {equal energy falls to the smaller area, in both orders} -body {
    list [chosen [result 0 8.0 8.0 120.0 170.0 21.0] [result 1 7.0 7.0 120.0 190.0 19.0]] \
        [chosen [result 0 7.0 7.0 120.0 190.0 19.0] [result 1 8.0 8.0 120.0 170.0 21.0]]
} -result {1 0}

test clkbuf-best-10 {equal energy and area fall to the shorter delay, in both orders} -body {
    list [chosen [result 0 8.0 8.0 120.0 180.0] [result 1 7.0 7.0 120.0 170.0]] \
        [chosen [result 0 7.0 7.0 120.0 170.0] [result 1 8.0 8.0 120.0 180.0]]
} -result {1 0}

test clkbuf-best-11 {equal in every figure, the earlier candidate wins} -body {
    list [chosen [result 3 8.0 8.0] [result 5 8.0 8.0]] [chosen [result 5 8.0 8.0] [result 3 8.0 8.0]]
} -result {3 3}

test clkbuf-best-12 {a candidate without energy is an error, never a score of 0} -body {
    chosen [result 0 8.0 8.0 120.0] [dict remove [result 1 3.0 3.0] energy]
} -returnCodes error -result {candidate c001 has no energy}

test clkbuf-best-13 {a candidate without energy is an error even where it could not win} -body {
    chosen [result 0 8.0 8.0 120.0] [dict remove [result 1 12.0 12.0] energy]
} -returnCodes error -result {candidate c001 has no energy}

test clkbuf-best-14 {an energy of 0 is an error} -body {
    chosen [result 0 8.0 8.0 0] [result 1 3.0 3.0]
} -returnCodes error -result {candidate c000 has energy '0', not a positive number}

test clkbuf-best-15 {no candidate at all is an error} -body {
    ::weft::bench::clkbuf::best {}
} -returnCodes error -result {no candidate to choose from}

test clkbuf-rank-1 {within 9% and 2%, the lower energy wins over the lower operating difference, in both orders} -body {
    list [chosen [balanced 0 8.0 1.5 100.0] [balanced 1 8.0 0.5 130.0]] \
        [chosen [balanced 0 8.0 0.5 130.0] [balanced 1 8.0 1.5 100.0]]
} -result {0 1}

test clkbuf-rank-2 {within 9%, a dearer candidate within 2% wins over a cheaper one at 3%, in both orders} -body {
    list [chosen [balanced 0 8.0 3.0 100.0] [balanced 1 8.0 1.0 130.0]] \
        [chosen [balanced 0 8.0 1.0 130.0] [balanced 1 8.0 3.0 100.0]]
} -result {1 0}

test clkbuf-rank-3 {a cheaper candidate at 2.01% loses to a dearer one at 1.99%, in both orders} -body {
    list [chosen [balanced 0 8.0 2.01 100.0] [balanced 1 8.0 1.99 150.0]] \
        [chosen [balanced 0 8.0 1.99 150.0] [balanced 1 8.0 2.01 100.0]]
} -result {1 0}

test clkbuf-rank-4 {2.01% at SS alone takes a candidate out of the energy ranking} -body {
    chosen [result 0 8.0 8.0 100.0 170.0 19.0 1.0 2.01] [result 1 8.0 8.0 150.0 170.0 19.0 1.99 1.99]
} -result 1

test clkbuf-rank-5 {exactly 2% ranks by energy} -body {
    chosen [balanced 0 8.0 1.0 150.0] [balanced 1 8.0 2.0 100.0]
} -result 1

test clkbuf-rank-6 {none within 2%: the least operating difference wins over less energy, in both orders} -body {
    list [chosen [balanced 0 8.0 3.0 100.0] [balanced 1 8.0 2.5 150.0]] \
        [chosen [balanced 0 8.0 2.5 150.0] [balanced 1 8.0 3.0 100.0]]
} -result {1 0}

test clkbuf-rank-7 {none within 2%: only candidates within 9% count, so 9.5% at 0.5% loses to 8% at 3%, in both orders} -body {
    list [chosen [balanced 0 9.5 0.5 100.0] [balanced 1 8.0 3.0 150.0]] \
        [chosen [balanced 0 8.0 3.0 150.0] [balanced 1 9.5 0.5 100.0]]
} -result {1 0}

test clkbuf-rank-8 {none within 2% and equal operating difference: the lower energy wins, in both orders} -body {
    list [chosen [balanced 0 8.0 3.0 150.0] [balanced 1 7.0 3.0 100.0]] \
        [chosen [balanced 0 7.0 3.0 100.0] [balanced 1 8.0 3.0 150.0]]
} -result {1 0}

test clkbuf-rank-9 {none within 9%: the least worst wins whatever its operating difference} -body {
    list [chosen [balanced 0 9.8 0.5 100.0] [balanced 1 9.5 4.0 150.0]] \
        [chosen [balanced 0 9.5 4.0 150.0] [balanced 1 9.8 0.5 100.0]]
} -result {1 0}

test clkbuf-rank-10 {10.0001% is never chosen, however small its operating difference} -body {
    chosen [balanced 0 10.0001 0.0 50.0] [balanced 1 9.9 5.0 200.0]
} -result 1

test clkbuf-rank-11 {a candidate without an operating figure is an error, even where it could not win} -body {
    chosen [balanced 0 8.0 1.0 120.0] [without [balanced 1 12.0 1.0 90.0] tt_025C_1v80 operating_pct]
} -returnCodes error -result {candidate c001 has no operating_pct at tt_025C_1v80}

test clkbuf-leader-1 {the search starts from the least worst when none is within 10%} -body {
    dict get [::weft::bench::clkbuf::leader [list [result 0 14.0 5.0 50.0] [result 1 11.0 12.0 90.0]]] index
} -result 1

test clkbuf-reason-1 {the reason counts the candidates within 9% and 2%} -body {
    set results [list [result 0 8.0 8.0 120.0] [result 1 7.0 7.0 110.0] [result 2 9.5 9.5 90.0] [balanced 3 8.0 2.5 80.0]]
    ::weft::bench::clkbuf::reason $results [::weft::bench::clkbuf::best $results]
} -result {It draws the least energy of the candidates whose worst_pct is at most 9% and operating_pct at most 2% at both CI corners (2 of 4).}

test clkbuf-reason-3 {the reason says when none within 9% is within 2%} -body {
    set results [list [balanced 0 8.0 3.0 120.0] [balanced 1 7.0 2.5 130.0] [balanced 2 9.5 1.0 90.0]]
    ::weft::bench::clkbuf::reason $results [::weft::bench::clkbuf::best $results]
} -result {No candidate within 9% has an operating_pct within 2%, and it has the least operating_pct of those within 9% (2 of 3).}

test clkbuf-reason-2 {the reason says when none is within 9%} -body {
    set results [list [result 0 9.8 8.0 120.0] [result 1 9.5 7.0 110.0] [result 2 10.5 9.5 90.0]]
    ::weft::bench::clkbuf::reason $results [::weft::bench::clkbuf::best $results]
} -result {No candidate is within 9%, and it has the least worst_pct of those within 10% (2 of 3).}

# Whether drive 4's entry is replaced

test clkbuf-replace-1 {less energy but more area in the same tier is not written} -body {
    ::weft::bench::clkbuf::replaces [result 0 8.0 8.0 141.0 180.0 20.78] [result 5 8.0 8.0 120.0 180.0 20.79]
} -result {0 {c005 has worst 8.00% and operating 1.00% and draws 120.00 fJ at 20.79 um2, the current entry (c000) 8.00%, 1.00%, 141.00 fJ and 20.78 um2, so the choice ranks ahead of it but takes more area}}

test clkbuf-replace-2 {less energy at an equal area is written} -body {
    ::weft::bench::clkbuf::replaces [result 0 8.0 8.0 141.0 180.0 20.78] [result 5 8.0 8.0 120.0 180.0 20.78]
} -result {1 {c005 has worst 8.00% and operating 1.00% and draws 120.00 fJ at 20.78 um2, the current entry (c000) 8.00%, 1.00%, 141.00 fJ and 20.78 um2, so the choice ranks ahead of it at an equal or smaller area}}

test clkbuf-replace-3 {less energy at a smaller area is written} -body {
    lindex [::weft::bench::clkbuf::replaces [result 0 8.0 8.0 141.0 180.0 20.78] [result 5 8.0 8.0 120.0 180.0 17.58]] 0
} -result 1

test clkbuf-replace-4 {equal energy at a smaller area ranks ahead and is written} -body {
    lindex [::weft::bench::clkbuf::replaces [result 0 8.0 8.0 141.0 180.0 20.78] [result 5 8.0 8.0 141.0 180.0 17.58]] 0
} -result 1

test clkbuf-replace-5 {the current entry chosen again is not written} -body {
    ::weft::bench::clkbuf::replaces [result 0 8.0 8.0 141.0] [result 0 8.0 8.0 141.0]
} -result {0 {the current entry (c000) is itself the choice}}

test clkbuf-replace-6 {a current entry past the limit gives way to a balanced choice of more energy and area} -body {
    ::weft::bench::clkbuf::replaces [result 0 7.7 12.59 141.0 180.0 20.78] [result 5 8.0 8.0 150.0 180.0 22.0]
} -result {1 {c005 has worst 8.00% and operating 1.00% and draws 150.00 fJ at 22.00 um2, the current entry (c000) 12.59%, 1.00%, 141.00 fJ and 20.78 um2, so the choice is better balanced}}

test clkbuf-replace-7 {a choice within 2% operating replaces one at 2.01%, in either energy order} -body {
    list [lindex [::weft::bench::clkbuf::replaces [result 0 8.0 8.0 120.0 180.0 19.0 2.01 1.0] [result 5 8.0 8.0 141.0 180.0 21.0 2.0 2.0]] 0] \
        [lindex [::weft::bench::clkbuf::replaces [result 0 8.0 8.0 141.0 180.0 19.0 2.01 1.0] [result 5 8.0 8.0 120.0 180.0 21.0 2.0 2.0]] 0]
} -result {1 1}

test clkbuf-replace-8 {a choice that does not rank ahead of the entry is not written} -body {
    ::weft::bench::clkbuf::replaces [result 0 8.0 8.0 120.0 180.0 19.0] [result 5 8.0 8.0 141.0 180.0 17.0]
} -result {0 {c005 has worst 8.00% and operating 1.00% and draws 141.00 fJ at 17.00 um2, the current entry (c000) 8.00%, 1.00%, 120.00 fJ and 19.00 um2, so the choice does not rank ahead of it}}

# Points, keys and entries

test clkbuf-key-1 {defaults stay out of the key, other values go in} -body {
    keys [list [point 1660 1430 5] [point 1660 1430 1 300 2 500] [point 1660 1430 0 150 1 500]]
} -result {{X4 S2 T4 L5 460/1660 460/1430} {X4 S2 T4 L1 LL500 460/1660:l300:s2 460/1430} {X4 S2 T4 L0 460/1660 460/1430}}

test clkbuf-key-2 {unequal N and P gates go in as ln and lp, equal ones as l, in both orders} -body {
    keys [list [point 1660 1430 0 {300 200}] [point 1660 1430 0 {150 250}] [point 1660 1430 0 {250 250}]]
} -result {{X4 S2 T4 L0 460/1660:ln300:lp200 460/1430} {X4 S2 T4 L0 460/1660:ln150:lp250 460/1430} {X4 S2 T4 L0 460/1660:l250 460/1430}}

test clkbuf-sizing-1 {the entry leaves out the keys at their defaults} -body {
    list [::weft::bench::clkbuf::sizing [point 1660 1430 5]] [::weft::bench::clkbuf::sizing [point 1660 1430 1 300 2 500]]
} -result {{stages {{wn 460 wp 1660} {wn 460 wp 1430}} taper 4 load 5} {stages {{wn 460 wp 1660 l 300 stack 2} {wn 460 wp 1430}} taper 4 load 1 load_l 500}}

test clkbuf-sizing-2 {an entry turned into a point and back is the same, with its other keys kept} -body {
    set entry {stages {{wn 605 wp 1660 l 300 pitch 460} {wn 605 wp 1430}} taper 4 load 1 load_l 500}
    set point [::weft::bench::clkbuf::point 4 2 $entry]
    list [::weft::bench::clkbuf::key $point] [::weft::bench::clkbuf::sizing $point]
} -result {{X4 S2 T4 L1 LL500 605/1660:l300:pitch460 605/1430} {stages {{wn 605 wp 1660 l 300 pitch 460} {wn 605 wp 1430}} taper 4 load 1 load_l 500}}

test clkbuf-sizing-3 {an entry with an N and P gate pair, or one of them beside l, comes back as its pair} -body {
    set pair {stages {{wn 460 wp 1215 ln 300 lp 200} {wn 460 wp 1100}} taper 4 load 0}
    set one {stages {{wn 460 wp 1215 l 200 ln 300} {wn 460 wp 1100}} taper 4 load 0}
    set same {stages {{wn 460 wp 1215 ln 200 lp 200} {wn 460 wp 1100}} taper 4 load 0}
    lmap entry [list $pair $one $same] {::weft::bench::clkbuf::sizing [::weft::bench::clkbuf::point 4 2 $entry]}
} -result {{stages {{wn 460 wp 1215 ln 300 lp 200} {wn 460 wp 1100}} taper 4 load 0} {stages {{wn 460 wp 1215 ln 300 lp 200} {wn 460 wp 1100}} taper 4 load 0} {stages {{wn 460 wp 1215 l 200} {wn 460 wp 1100}} taper 4 load 0}}

# Coarse grids

set current {stages {{wn 605 wp 1660} {wn 605 wp 1430}} taper 4 load 5}

test clkbuf-coarse-1 {drive 4 has at most 40 candidates, the current entry first, each once} -body {
    set points [::weft::bench::clkbuf::coarse 4 $current]
    list [expr {[llength $points] <= 40}] [lindex [keys $points] 0] [llength [lsort -unique [keys $points]]] [llength $points]
} -result {1 {X4 S2 T4 L5 605/1660 605/1430} 37 37}

test clkbuf-coarse-2 {drive 16 has at most 24 candidates, each once} -body {
    set points [::weft::bench::clkbuf::coarse 16]
    list [expr {[llength $points] <= 24}] [llength [lsort -unique [keys $points]]] [llength $points]
} -result {1 22 22}

test clkbuf-coarse-3 {every new candidate has two stages on the unit's N, a narrower N only in a series first stage of one unit, and a longer N gate where the two differ} -body {
    set bad {}
    foreach drive {4 16} {
        foreach point [lrange [::weft::bench::clkbuf::coarse $drive $current] [expr {$drive == 4}] end] {
            lassign [dict get $point widths] first last
            if {[dict get $point stages] != 2 || [llength [dict get $point widths]] != 2
                    || [dict get $last wn] != 460 || [dict get $last ln] != 150 || [dict get $last lp] != 150
                    || [dict get $first wn] ni {420 440 460}
                    || ([dict get $first wn] != 460 && [dict get $first stack] != 2)
                    || [dict get $last stack] != 1
                    || [dict get $first ln] < [dict get $first lp]
                    || ([dict get $first stack] != 1 && [::weft::bench::clkbuf::first_units $point] != 1)} {
                lappend bad [::weft::bench::clkbuf::key $point]
            }
        }
    }
    set bad
} -result {}

test clkbuf-coarse-7 {both drives try unequal N and P gates, and drive 4 a series stage with them} -body {
    set found {}
    foreach drive {4 16} {
        set pairs 0
        set series 0
        foreach point [::weft::bench::clkbuf::coarse $drive $current] {
            set first [lindex [dict get $point widths] 0]
            if {[dict get $first ln] != [dict get $first lp]} {
                incr pairs
                incr series [expr {[dict get $first stack] > 1}]
            }
        }
        lappend found $pairs $series
    }
    set found
} -result {10 2 4 0}

test clkbuf-coarse-4 {drive 16 tries first stages of 4, 2 and 1 units} -body {
    lsort -real -unique [lmap point [::weft::bench::clkbuf::coarse 16] {::weft::bench::clkbuf::first_units $point}]
} -result {1.0 2.0 4.0}

test clkbuf-coarse-5 {a drive without a grid is refused} -body {
    ::weft::bench::clkbuf::coarse 8
} -returnCodes error -result {no coarse grid for drive 8 (drives: 4, 16)}

test clkbuf-coarse-6 {drive 4 without the current entry is refused} -body {
    ::weft::bench::clkbuf::coarse 4
} -returnCodes error -result {drive 4 starts from the current two-stage entry, and none was given}

# Neighbours

test clkbuf-neighbours-1 {one step each way on each P width, the first N width, the load, the first stage's N and P gates and the load's gate} -body {
    keys [::weft::bench::clkbuf::neighbours [point 1660 1450 5 200 1 500] {wp 40 wn 20 load 1 l 50 load_l 200}]
} -result {{X4 S2 T4 L5 LL500 460/1620:l200 460/1450} {X4 S2 T4 L5 LL500 460/1700:l200 460/1450} {X4 S2 T4 L5 LL500 460/1660:l200 460/1410} {X4 S2 T4 L5 LL500 460/1660:l200 460/1490} {X4 S2 T4 L5 LL500 440/1660:l200 460/1450} {X4 S2 T4 L5 LL500 480/1660:l200 460/1450} {X4 S2 T4 L4 LL500 460/1660:l200 460/1450} {X4 S2 T4 L6 LL500 460/1660:l200 460/1450} {X4 S2 T4 L5 LL500 460/1660:ln150:lp200 460/1450} {X4 S2 T4 L5 LL500 460/1660:ln250:lp200 460/1450} {X4 S2 T4 L5 LL500 460/1660:ln200:lp150 460/1450} {X4 S2 T4 L5 LL500 460/1660:ln200:lp250 460/1450} {X4 S2 T4 L5 LL300 460/1660:l200 460/1450} {X4 S2 T4 L5 LL700 460/1660:l200 460/1450}}

test clkbuf-neighbours-2 {no load below zero, no gate below 150 nm, no load gate without a load, widths on the grid} -body {
    keys [::weft::bench::clkbuf::neighbours [point 1660 1450 0] {wp 22 wn 20 load 1 l 50 load_l 200}]
} -result {{X4 S2 T4 L0 460/1640 460/1450} {X4 S2 T4 L0 460/1680 460/1450} {X4 S2 T4 L0 460/1660 460/1430} {X4 S2 T4 L0 460/1660 460/1470} {X4 S2 T4 L0 440/1660 460/1450} {X4 S2 T4 L0 480/1660 460/1450} {X4 S2 T4 L1 460/1660 460/1450} {X4 S2 T4 L0 460/1660:ln200:lp150 460/1450} {X4 S2 T4 L0 460/1660:ln150:lp200 460/1450}}

# Search steps

test clkbuf-search-1 {a single first stage steps N by 40 nm down to 10 nm over the given rounds} -body {
    set search [::weft::bench::clkbuf::search [point 1215 1100 0] 3]
    list [dict get $search steps wn] [dict get $search least wn] [dict get $search rounds] [dict get $search steps wp]
} -result {40 10 3 80}

test clkbuf-search-2 {a series first stage steps N by 20 nm down to 5 nm over twice the rounds} -body {
    set search [::weft::bench::clkbuf::search [point 1215 1100 0 150 2] 3]
    list [dict get $search steps wn] [dict get $search least wn] [dict get $search rounds] [dict get $search steps wp]
} -result {20 5 6 80}

test clkbuf-search-3 {rounds that are not a positive integer are refused} -body {
    ::weft::bench::clkbuf::search [point 1215 1100 0] 0
} -returnCodes error -result {rounds must be a positive integer, got '0'}

# What the generator drew

test clkbuf-drawn-1 {a cell drawn as asked gives no difference} -body {
    set point [point 1660 1430 5]
    ::weft::bench::clkbuf::drawn $point [::weft::cells::buffer clkbuf 4 2 [::weft::bench::clkbuf::sizing $point]]
} -result {}

test clkbuf-drawn-2 {a gate length that the cell does not have is told} -body {
    set description [dict create stages [list [dict create l 150 ln 150 lp 150] [dict create l 150 ln 150 lp 150]] loads {}]
    ::weft::bench::clkbuf::drawn [point 1660 1430 0 300] $description
} -result {stage 1 is drawn with an N gate of 150 nm, not 300 nm}

test clkbuf-drawn-5 {a P gate that the cell does not have is told} -body {
    set description [dict create stages [list [dict create l 300 ln 300 lp 300] [dict create l 150 ln 150 lp 150]] loads {}]
    ::weft::bench::clkbuf::drawn [point 1660 1430 0 {300 200}] $description
} -result {stage 1 is drawn with a P gate of 300 nm, not 200 nm}

test clkbuf-drawn-6 {a cell that gives no per-type lengths fails} -body {
    set description [dict create stages [list [dict create l 150] [dict create l 150]] loads {}]
    ::weft::bench::clkbuf::drawn [point 1660 1430 0] $description
} -result {stage 1 of the cell gives no ln}

test clkbuf-drawn-3 {a stack that the cell does not have is told} -body {
    set description [dict create stages [list [dict create l 150 ln 150 lp 150] [dict create l 150 ln 150 lp 150]] loads {}]
    ::weft::bench::clkbuf::drawn [point 1660 1430 0 150 2] $description
} -result {stage 1 is drawn with stack 1, not 2}

test clkbuf-drawn-4 {a load gate length that the cell does not have is told} -body {
    set description [dict create stages [list [dict create l 150 ln 150 lp 150] [dict create l 150 ln 150 lp 150]] loads [list [dict create l 150]]]
    ::weft::bench::clkbuf::drawn [point 1660 1430 2 150 1 500] $description
} -result {the load on n1 is drawn with l 150 nm, not 500 nm}

# Balance bench output

test clkbuf-figures-1 {the four figures are read} -body {
    ::weft::bench::clkbuf::figures "weft: balance\nworst_pct = 9.75\nmisses = 0\nclock_worst_pct = 6.5\noperating_pct = 1.25\n"
} -result {worst_pct 9.75 misses 0 clock_worst_pct 6.5 operating_pct 1.25}

test clkbuf-figures-2 {a missing figure fails} -body {
    ::weft::bench::clkbuf::figures "worst_pct = 9.75\nmisses = 0\noperating_pct = 1.25\n"
} -returnCodes error -result {balance bench printed no clock_worst_pct}

test clkbuf-figures-3 {a garbled figure fails} -body {
    ::weft::bench::clkbuf::figures "worst_pct = nan%\nmisses = 0\nclock_worst_pct = 6.5\noperating_pct = 1.25\n"
} -returnCodes error -result {balance bench printed 'worst_pct = nan%', not a number}

test clkbuf-figures-4 {a figure printed twice fails} -body {
    ::weft::bench::clkbuf::figures "worst_pct = 9\nworst_pct = 8\nmisses = 0\nclock_worst_pct = 6.5\noperating_pct = 1.25\n"
} -returnCodes error -result {balance bench printed worst_pct twice}

test clkbuf-figures-5 {output without operating_pct, as the bench printed it before, fails} -body {
    ::weft::bench::clkbuf::figures "worst_pct = 9.75\nmisses = 0\nclock_worst_pct = 6.5\n"
} -returnCodes error -result {balance bench printed no operating_pct}

# Small-load delay and energy

set rows {
    {0.01 0.0005 0.150 0.160 50.0 40.0}
    {0.1224745 0.0005 0.170 0.180 60.0 50.0}
    {0.1224745 0.0016 0.175 0.185 62.0 51.0}
    {0.1224745 0.0160 0.215 0.225 70.0 55.0}
}

test clkbuf-delay-1 {the small-load delay is the mean at 0.1225 ns and 0.5 fF, in ps} -body {
    format %.3f [::weft::bench::clkbuf::small_delay $rows]
} -result 175.000

test clkbuf-delay-2 {rows without the point fail} -body {
    ::weft::bench::clkbuf::small_delay [lrange $rows 0 0]
} -returnCodes error -match glob -result {balance table has no point*}

test clkbuf-energy-1 {the energy at 0.1225 ns and 8.8 fF is halfway in load, plus C VDD^2 at 1.8 V} -body {
    # (66 + 53) fJ + 0.0088 pF x 3.24 V^2 = 119 + 28.512 fJ
    format %.3f [::weft::bench::clkbuf::energy $rows 0.0088]
} -result 147.512

test clkbuf-energy-2 {rows without energies fail} -body {
    ::weft::bench::clkbuf::energy [lmap row $rows {lrange $row 0 3}] 0.0088
} -returnCodes error -result {row 1 has 4 fields, expected 6 (slew_ns load_pF rise_ns fall_ns rise_energy_fJ fall_energy_fJ)}

# Sizing table writer

set sizing {# weft sizing table

namespace eval ::weft::sizing {
    variable unit [dict create wn 605 wp 1660 l 150]

    # Clock buffers, old record of drive 4:
    # two stages c050, 8.58%; four stages c093, 6.45%.
    variable clkbuf [dict create \
        4 [dict create \
            2 [dict create stages {{wn 605 wp 1660} {wn 605 wp 1430}} taper 4 load 5] \
            4 [dict create stages {{wn 605 wp 1660} {wn 605 wp 1450} {wn 605 wp 1490} {wn 605 wp 1450}} taper 1.5874 load 9]]]

    # Buffers, their record
    variable buf [dict create \
        2 [dict create stages {{wn 605 wp 1400} {wn 605 wp 1080}} taper 2 load 0]]
}}

# Evaluate a sizing text and return its clkbuf and buf tables
proc tables {text} {
    namespace eval ::weft::sizing {}
    set saved [list $::weft::sizing::clkbuf $::weft::sizing::buf $::weft::sizing::unit]
    try {
        eval $text
        list $::weft::sizing::clkbuf $::weft::sizing::buf
    } finally {
        lassign $saved ::weft::sizing::clkbuf ::weft::sizing::buf ::weft::sizing::unit
    }
}

set wide [::weft::bench::clkbuf::sizing [::weft::bench::clkbuf::grid_point 16 8 1 1660 1430 250 1 500]]

test clkbuf-write-1 {writing drive 16 keeps both entries of drive 4, its record and the buffers} -body {
    set text [::weft::bench::clkbuf::write_sizing $sizing 16 $wide {drive 16 record}]
    lassign [tables $text] clkbuf buf
    list [dict get $clkbuf 4] [dict get $clkbuf 16] [dict get $buf 2 taper] \
        [regexp -line {^    # CLKBUFX4: Clock buffers, old record of drive 4:$} $text] \
        [regexp -line {^    # two stages c050, 8.58%; four stages c093, 6.45%.$} $text] \
        [regexp -line {^    # CLKBUFX16: drive 16 record$} $text] [string match "*# Buffers, their record*" $text]
} -result {{2 {stages {{wn 605 wp 1660} {wn 605 wp 1430}} taper 4 load 5} 4 {stages {{wn 605 wp 1660} {wn 605 wp 1450} {wn 605 wp 1490} {wn 605 wp 1450}} taper 1.5874 load 9}} {2 {stages {{wn 460 wp 1660 l 250} {wn 460 wp 1430}} taper 8 load 1 load_l 500}} 2 1 1 1 1}

test clkbuf-write-2 {writing drive 4 then replaces its two-stage entry and record, and keeps its four-stage entry and drive 16} -body {
    set text [::weft::bench::clkbuf::write_sizing $sizing 16 $wide {drive 16 record}]
    set entry [::weft::bench::clkbuf::sizing [point 1660 1300 1 300 2 500]]
    set text [::weft::bench::clkbuf::write_sizing $text 4 $entry [string repeat "new drive 4 record " 12]]
    lassign [tables $text] clkbuf
    set longest [tcl::mathfunc::max {*}[lmap line [split $text \n] {
        expr {[string match "    #*" $line] ? [string length $line] : 0}
    }]]
    list [dict get $clkbuf 4 2] [dict get $clkbuf 4 4 load] [dict get $clkbuf 16 2 taper] \
        [string match "*old record*" $text] [regexp -all -line {^    # CLKBUFX4: new drive 4 record new} $text] \
        [regexp -all {new drive 4 record} [string map [list "\n    # " " "] $text]] \
        [regexp -line {^    # CLKBUFX16: drive 16 record$} $text] [expr {$longest <= 100}]
} -result {{stages {{wn 460 wp 1660 l 300 stack 2} {wn 460 wp 1300}} taper 4 load 1 load_l 500} 9 8 0 1 12 1 1}

test clkbuf-write-3 {a written table reads back the same, records included} -body {
    set text [::weft::bench::clkbuf::write_sizing $sizing 16 $wide {drive 16 record}]
    set again [::weft::bench::clkbuf::write_sizing $text 16 $wide {drive 16 record}]
    expr {$again eq $text}
} -result 1

test clkbuf-write-4 {a table keyed by stage count alone is refused} -body {
    ::weft::bench::clkbuf::write_sizing "    variable clkbuf \[dict create \\\n        2 \[dict create stages {{wn 605 wp 1660} {wn 605 wp 1430}} taper 4 load 5\]\]" 16 $wide {x}
} -returnCodes error -result {sizing table's clkbuf entry under 2 is not keyed by stage count; the study reads a table keyed by drive and then stage count}

test clkbuf-write-5 {a table without the entry fails} -body {
    ::weft::bench::clkbuf::write_sizing "namespace eval ::weft::sizing {\n    variable unit {}\n}" 16 $wide {x}
} -returnCodes error -result {sizing table has no 'variable clkbuf' entry}

test clkbuf-write-6 {an entry that never closes fails} -body {
    ::weft::bench::clkbuf::write_sizing "    variable clkbuf \[dict create \\\n        4 \[dict create" 16 $wide {x}
} -returnCodes error -result {sizing table's clkbuf entry does not end}

test clkbuf-write-7 {an unmarked comment over two drives is refused} -body {
    ::weft::bench::clkbuf::write_sizing "    # some words\n    variable clkbuf \[dict create 4 {2 {stages {}}} 16 {2 {stages {}}}\]" 16 $wide {x}
} -returnCodes error -result {sizing table's clkbuf comment names no drive, and the table holds drives 4, 16}

# Report sections

set old_report "# Clock buffer sizing study\n\nWritten by an earlier run on CLKBUFX4's netlists.\n\n| run |\n|---|\n| c000 |\n"

test clkbuf-report-1 {a report from before the sections becomes the section of the drive it names} -body {
    ::weft::bench::clkbuf::merge_report $old_report 16 "drive 16 body" "How it works."
} -result {# Clock buffer sizing study

How it works.

## CLKBUFX4

Written by an earlier run on CLKBUFX4's netlists.

| run |
|---|
| c000 |

## CLKBUFX16

drive 16 body
}

test clkbuf-report-2 {writing drive 4 keeps drive 16's section, and drive 16 keeps drive 4's} -body {
    set text [::weft::bench::clkbuf::merge_report $old_report 16 "drive 16 body" "How it works."]
    set text [::weft::bench::clkbuf::merge_report $text 4 "drive 4 body" "How it works now."]
    set text [::weft::bench::clkbuf::merge_report $text 16 "drive 16 again" "How it works now."]
} -result {# Clock buffer sizing study

How it works now.

## CLKBUFX4

drive 4 body

## CLKBUFX16

drive 16 again
}

test clkbuf-report-3 {no report yet gives the one section} -body {
    ::weft::bench::clkbuf::merge_report "" 4 "body" "How."
} -result "# Clock buffer sizing study\n\nHow.\n\n## CLKBUFX4\n\nbody\n"

test clkbuf-report-4 {a report without sections that names two drives is refused} -body {
    ::weft::bench::clkbuf::merge_report "# Clock buffer sizing study\n\nCLKBUFX4 and CLKBUFX16\n" 4 "body" "How."
} -returnCodes error -result {report has no drive sections and names CLKBUFX16, CLKBUFX4, not one}

test clkbuf-report-5 {a report with one drive's section twice is refused} -body {
    ::weft::bench::clkbuf::merge_report "# Clock buffer sizing study\n\n## CLKBUFX4\n\na\n\n## CLKBUFX4\n\nb\n" 16 "body" "How."
} -returnCodes error -result {report holds two sections of CLKBUFX4}

# Options

test clkbuf-options-1 {the drive and the first candidates are read, and -rounds may be 0} -body {
    ::weft::bench::sizing::options {-drive 16 -rounds 0 -first 2} 8 {drive 4 first 0}
} -result {jobs 4 rounds 0 write 0 drive 16 first 2}

test clkbuf-options-2 {a drive of 0 is refused} -body {
    ::weft::bench::sizing::options {-drive 0} 8 {drive 4 first 0}
} -returnCodes error -result {-drive needs a positive integer, got '0'}

test clkbuf-options-3 {the study stops with exit status 1 on a drive without a grid} -body {
    list [catch {exec [info nameofexecutable] [file join $::test_root bench sizing clkbuf.tcl] -drive 8} message] \
        [lindex [split $message \n] 0]
} -result {1 {clkbuf study: -drive must be one of 4, 16, got '8'}}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {[info script] eq $::argv0 && $failed} {
    exit 1
}
