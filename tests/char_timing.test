# Characterisation timing bench tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root src weft.tcl]
source [file join $::test_root bench char timing_split.tcl]

set cases [file join $::test_root tests cases char_timing]
set log [slurp [file join $cases session.log]]
set report [slurp [file join $cases tt_025C_1v80.md]]
set work [scratch char_timing]

# Run the bench, returning {status output}
proc bench {args} {
    puts "timing.tcl [join $args]"
    flush stdout
    set status [catch {exec tclsh [file join $::test_root bench char timing.tcl] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

# The case log with its first match of a pattern replaced
proc edited {pattern replacement} {
    if {![regsub -line $pattern $::log $replacement text]} {
        error "no match of $pattern in the case log"
    }
    return $text
}

# Split of a log at the case's two points, as fixed-point figures
proc figures {text} {
    set split [::weft::bench::timing::split_session [::weft::bench::timing::parse $text] {{0 0} {6 6}}]
    set result [list clock [dict get $split clock]]
    foreach step {load operating} {
        lappend result $step [format "%.3f %.3f" [dict get $split $step cpu] [dict get $split $step wall]]
    }
    dict for {point row} [dict get $split points] {
        foreach part {setup transient write} {
            lappend result "$part $point" [format "%.3f %.3f" [dict get $row $part cpu] [dict get $row $part wall]]
        }
        lappend result "statistics $point" [list [dict get $row ngspice_transient] [dict get $row timepoints] \
            [dict get $row accepted] [dict get $row rejected] [dict get $row iterations]]
    }
    lappend result last [format "%.3f %.3f" [dict get $split last cpu] [dict get $split last wall]]
}

# Marks of a report's first pass: loading, operating points and three a point
proc marks {figures} {
    expr {3 * [dict get $figures count] + 2}
}

# A deck of one inverter and one tie at two points, without the kit's models
proc case_deck {{cells {}} {ties {}}} {
    if {$cells eq {} && $ties eq {}} {
        set cells [list [dict create name INVX1 kind inv drive 1 sense negative netlist /cases/INVX1.spice]]
        set ties [list [dict create name TIEHI kind tiehi output HI netlist /cases/TIEHI.spice]]
    }
    ::weft::char::deck [dict create corner [dict create name tt_025C_1v80 process tt vdd 1.8 temp 25] \
        cells $cells ties $ties points {{0 0} {6 6}} fixed 0 models {{* no models}}]
}

# Reading the log

test char_timing-parse {the case log's marks split into loading, operating points and each point's steps, processor then wall s} -body {
    figures $log
} -result {clock elapsed load {0.240 0.253} operating {0.050 0.054} {setup 0 0} {0.010 0.025} {transient 0 0} {0.040 0.045} {write 0 0} {0.000 0.007} {statistics 0 0} {0.0409697 1076 1046 30 2292} {setup 6 6} {0.020 0.024} {transient 6 6} {0.080 0.087} {write 6 6} {0.000 0.011} {statistics 6 6} {0.0780717 1826 1822 4 4286} last {0.440 0.506}}

test char_timing-parse-sums {the sums of the case log's steps} -body {
    set sums [dict get [::weft::bench::timing::split_session [::weft::bench::timing::parse $log] {{0 0} {6 6}}] sums]
    lmap part {setup transient write} {format %.3f [dict get $sums $part cpu]}
} -result {0.030 0.120 0.000}

test char_timing-parse-missing-rusage {a mark without its rusage line fails} -body {
    ::weft::bench::timing::parse [edited {^Total elapsed time \(seconds\) = 0\.495 $} ""]
} -returnCodes error -result {mark transient_6_6 has no rusage line after it (found 'weft-cpu transient_6_6 43 1 100')}

test char_timing-parse-garbled-rusage {a garbled rusage figure fails} -body {
    ::weft::bench::timing::parse [edited {^Total elapsed time \(seconds\) = 0\.332 $} "Total elapsed time (seconds) = 0.3x2"]
} -returnCodes error -result {mark setup_0_0 has no rusage line after it (found 'Total elapsed time (seconds) = 0.3x2')}

test char_timing-parse-cpu-clock {a build that counts processor time is read as such} -body {
    set text [string map {"Total elapsed time" "Total CPU time"} $log]
    dict get [lindex [::weft::bench::timing::parse $text] 0] clock
} -result cpu

test char_timing-parse-mixed-clocks {a log whose marks read two clocks fails} -body {
    figures [edited {^Total elapsed time (\(seconds\) = 0\.332 )$} {Total CPU time \1}]
} -returnCodes error -result {log mixes the clocks elapsed and cpu}

test char_timing-parse-missing-cpu {a mark without the processor time fails} -body {
    ::weft::bench::timing::parse [edited {^weft-cpu operating .*$} ""]
} -returnCodes error -result {mark operating has no processor time after it (found 'Reset re-loads circuit weft characterisation, corner tt_025c_1v80')}

test char_timing-parse-wrong-cpu {a processor time of another mark fails} -body {
    ::weft::bench::timing::parse [edited {^weft-cpu operating } "weft-cpu load "]
} -returnCodes error -result {mark operating has no processor time after it (found 'weft-cpu load 28 1 100')}

test char_timing-parse-no-process {a mark whose script found no ngspice fails} -body {
    ::weft::bench::timing::parse [edited {^weft-cpu load .*$} "weft-cpu load has no ngspice process"]
} -returnCodes error -result {mark load has no processor time after it (found 'weft-cpu load has no ngspice process')}

test char_timing-parse-missing-statistics {a transient mark without ngspice's statistics fails} -body {
    ::weft::bench::timing::parse [edited {^Rejected timepoints = 30$} ""]
} -returnCodes error -result {mark transient_0_0 has no 'Rejected timepoints' line after it (found 'Transient iterations = 2292')}

test char_timing-parse-garbled-statistics {a garbled statistic fails} -body {
    ::weft::bench::timing::parse [edited {^Transient timepoints = 1826$} "Transient timepoints = 18.26"]
} -returnCodes error -result {mark transient_6_6 has no 'Transient timepoints' line after it (found 'Transient timepoints = 18.26')}

test char_timing-parse-stray {a processor time outside a mark fails} -body {
    ::weft::bench::timing::parse "$log\nweft-cpu load 1 1 100\n"
} -returnCodes error -result {log line 'weft-cpu load 1 1 100' stands outside a mark}

test char_timing-split-missing-mark {a log without one of its marks fails} -body {
    figures [edited {^weft-timing write_0_0\nTotal elapsed time \(seconds\) = 0\.384 \nweft-cpu write_0_0 33 1 100$} ""]
} -returnCodes error -result {log lacks the mark write_0_0}

test char_timing-split-order {marks out of order fail} -body {
    set marks [::weft::bench::timing::parse $log]
    ::weft::bench::timing::split_session [concat [lrange $marks 0 1] [lrange $marks 5 7] [lrange $marks 2 4]] {{0 0} {6 6}}
} -returnCodes error -result {log holds the marks 'load operating setup_6_6 transient_6_6 write_6_6 setup_0_0 transient_0_0 write_0_0', expected 'load operating setup_0_0 transient_0_0 write_0_0 setup_6_6 transient_6_6 write_6_6'}

test char_timing-split-backwards {a reading below the one before fails} -body {
    figures [edited {^weft-cpu write_0_0 33 1 100$} "weft-cpu write_0_0 32 1 100"]
} -returnCodes error -result {mark write_0_0 reads cpu 0.33 s, before the mark above it}

test char_timing-split-extra-point {a log of fewer points than the session's fails} -body {
    ::weft::bench::timing::split_session [::weft::bench::timing::parse $log] {{0 0} {3 3} {6 6}}
} -returnCodes error -result {log lacks the mark setup_3_3}

test char_timing-empty-log {an empty log fails} -body {
    ::weft::bench::timing::split_session [::weft::bench::timing::parse ""] {{0 0}}
} -returnCodes error -result {log lacks the mark load}

# The shell's times

test char_timing-children {the children's user and system time, in s} -body {
    ::weft::bench::timing::children "ngspice said this\n0m0.004000s 0m0.001000s\n4m21.370000s 0m1.250000s\nngspice exit 0 1 2\n"
} -result 262.62

test char_timing-children-missing {output without times fails} -body {
    ::weft::bench::timing::children "0m0.004000s 0m0.001000s\nngspice exit 0 1 2\n"
} -returnCodes error -result {the shell printed no times of its own and its children}

test char_timing-children-garbled {garbled times fail} -body {
    ::weft::bench::timing::children "0m0.004000s 0m0.001000s\n4m21.37s 1.25s\n"
} -returnCodes error -result {the shell printed no times of its own and its children}

# The marked deck

test char_timing-instrument {marks stand after loading, after the operating points and around each transient and wrdata} -body {
    set deck [::weft::bench::timing::instrument [case_deck]]
    lmap line [split $deck \n] {
        expr {[regexp {^(echo weft-timing|tran |wrdata point|\.control|\.endc|rusage trantime)} $line] ? $line : [continue]}
    }
} -match regexp -result {^\.control \{echo weft-timing load\} \{echo weft-timing operating\} \{echo weft-timing setup_0_0\} \{tran 1p 0\.98\d*n 0 1p\} \{echo weft-timing transient_0_0\} \{rusage trantime tranpoints accept rejected traniter\} \{wrdata point_0_0 [^\}]+\} \{echo weft-timing write_0_0\} \{echo weft-timing setup_6_6\} \{tran 10p [0-9.]+n 0 10p\} \{echo weft-timing transient_6_6\} \{rusage trantime tranpoints accept rejected traniter\} \{wrdata point_6_6 [^\}]+\} \{echo weft-timing write_6_6\} \.endc$}

test char_timing-instrument-keeps {the marked deck holds every line of weft's deck in order} -body {
    set deck [case_deck]
    set marked [split [::weft::bench::timing::instrument $deck] \n]
    set kept [lmap line $marked {expr {[regexp {^(echo weft-timing|rusage |shell sh timing\.sh )} $line] ? [continue] : $line}}]
    expr {$kept eq [split $deck \n]}
} -result 1

test char_timing-instrument-ties {a session of ties alone keeps its marks and drops the bare wrdata} -body {
    set deck [case_deck {} [list [dict create name TIEHI kind tiehi output HI netlist /cases/TIEHI.spice]]]
    set marked [::weft::bench::timing::instrument $deck]
    list [regexp -all -line {^wrdata point} $marked] [regexp -all -line {^echo weft-timing write_} $marked]
} -result {0 2}

test char_timing-instrument-no-control {a deck without a control block fails} -body {
    ::weft::bench::timing::instrument "title\n.end\n"
} -returnCodes error -result {deck has no .control block to mark}

test char_timing-instrument-no-wrdata {a transient without its point's wrdata fails} -body {
    ::weft::bench::timing::instrument [regsub -line {^wrdata point_6_6 .*$} [case_deck] ""]
} -returnCodes error -result {deck has a transient without its point's wrdata: 'tran 10p 17.95n 0 10p'}

# Second measurements, each just inside and just past its limits

test char_timing-processor-limits {the shell's count lies between the marks' reading less a tick and 1.1 times it plus 0.5 s} -body {
    lmap counted {99.991 99.989 110.499 110.501} {
        catch {::weft::bench::timing::check_processor case 100.0 $counted}
    }
} -result {0 1 0 1}

test char_timing-processor-message {a processor time that the shell does not match names both} -body {
    ::weft::bench::timing::check_processor case 100.0 200.0
} -returnCodes error -result {case: the marks count 100.00 s of processor time, the shell 200.00 s}

test char_timing-wall-limits {the session's wall time lies between ngspice's clock less 0.05 s and 1.1 times it plus 0.5 s} -body {
    lmap seconds {99.951 99.949 110.499 110.501} {
        catch {::weft::bench::timing::check_wall case 100.0 $seconds}
    }
} -result {0 1 0 1}

test char_timing-share-limits {processor time lies between half the wall time and the wall time, each with two ticks} -body {
    lmap processor {10.019 10.021 4.981 4.979} {
        catch {::weft::bench::timing::check_share case $processor 10.0}
    }
} -result {0 1 0 1}

test char_timing-share-marks {each mark takes 20 ms off the wall time that the lower limit counts} -body {
    lmap processor {4.481 4.479} {
        catch {::weft::bench::timing::check_share case $processor 10.0 50}
    }
} -result {0 1}

test char_timing-share-message {a processor time of twice the wall time names both} -body {
    ::weft::bench::timing::check_share case 20.0 10.0
} -returnCodes error -result {case: 20.00 s of processor time in 10.00 s of wall time}

test char_timing-transient-limits {ngspice's transient time lies between 0.8 times the marks' wall time less 20 ms a mark and that wall time plus 10 ms} -body {
    lmap own {100.009 100.011 79.841 79.839} {
        catch {::weft::bench::timing::check_transients case $own 100.0 10}
    }
} -result {0 1 0 1}

test char_timing-session-limits {the split lies between 0.7 times the session's wall time and that time plus a tick} -body {
    lmap transients {90.009 90.011 60.001 59.999} {
        catch {::weft::bench::timing::check_session case $transients 10.0 100.0 0}
    }
} -result {0 1 0 1}

test char_timing-session-marks {each mark takes 20 ms off the session time that the lower limit counts} -body {
    lmap transients {53.001 52.999} {
        catch {::weft::bench::timing::check_session case $transients 10.0 100.0 500}
    }
} -result {0 1}

test char_timing-session-garbled {a session time that is no number fails} -body {
    ::weft::bench::timing::check_session case 90.0 5.0 abc 0
} -returnCodes error -result {case: '90.0' s of transients and '5.0' s besides against 'abc' s of session is not a measurement}

test char_timing-session-zero {a session of no time fails} -body {
    ::weft::bench::timing::check_session case 0.0 0.0 0.0 0
} -returnCodes error -result {case: '0.0' s of transients and '0.0' s besides against '0.0' s of session is not a measurement}

test char_timing-session-missing {a missing transient sum fails} -body {
    ::weft::bench::timing::check_session case "" 5.0 100.0 0
} -returnCodes error -result {case: '' s of transients and '5.0' s besides against '100.0' s of session is not a measurement}

# The bench's split beside the session's own timing, from one real run

test char_timing-beside-session {the committed run's summed transients and the rest of its split sit beside its progress line} -body {
    set figures [::weft::bench::timing::report_figures $report]
    list [dict get $figures count] [::weft::bench::timing::check_session "committed run" \
        [dict get $figures transients] [dict get $figures rest] [dict get $figures seconds] [marks $figures]]
} -match regexp -result {^49 \{committed run: the split counts [0-9.]+ s of processor time, [0-9.]+ s of it in transients, in the session's [0-9.]+ s \([0-9.]+%\)\}$}

test char_timing-beside-session-doubled {the committed run's transients counted twice fail} -body {
    set figures [::weft::bench::timing::report_figures $report]
    ::weft::bench::timing::check_session "committed run" [expr {2 * [dict get $figures transients]}] \
        [dict get $figures rest] [dict get $figures seconds] [marks $figures]
} -returnCodes error -match glob -result {committed run: the split counts * s of processor time (* s of it in transients), the session took * s}

test char_timing-beside-session-halved {the committed run's transients counted half fail} -body {
    set figures [::weft::bench::timing::report_figures $report]
    ::weft::bench::timing::check_session "committed run" [expr {0.5 * [dict get $figures transients]}] \
        [dict get $figures rest] [dict get $figures seconds] [marks $figures]
} -returnCodes error -match glob -result {committed run: the split counts * s of processor time (* s of it in transients), the session took * s}

test char_timing-report-no-progress {a report without its progress line fails} -body {
    ::weft::bench::timing::report_figures [regsub -all -line {^weft: corner .*$} $report ""]
} -returnCodes error -result {report has no progress line of its session}

test char_timing-report-short {a report whose point table lacks a point fails} -body {
    ::weft::bench::timing::report_figures [regsub -line {^\| 1 \| 0\.01 \| 0 \|.*\n} $report ""]
} -returnCodes error -result {report's point table holds 48 points of the first pass, its progress line 49}

test char_timing-report-garbled {a garbled row fails} -body {
    ::weft::bench::timing::report_figures [regsub -line {^(\| 1 \| 0\.01 \| 0 \|.*) \|$} $report {\1}]
} -returnCodes error -match glob -result {report has a garbled row '| 1 | 0.01 | 0 |*'}

test char_timing-report-disagree {a point table that disagrees with the totals fails} -body {
    ::weft::bench::timing::report_figures [regsub -line {^(\| transients \|) [0-9.]+} $report {\1 1.00}]
} -returnCodes error -match glob -result {report's points sum to * s of transients, its totals say 1.00 s}

# Cell shares

test char_timing-shares {each cell's time alone over the all-cell time at the same points} -body {
    set shares [::weft::bench::timing::shares [dict create INVX1 {{0 0} 1.0 {6 6} 3.0} CLKBUFX16 {{0 0} 2.0 {6 6} 6.0}] \
        {{0 0} 4.0 {6 6} 12.0}]
    dict map {cell share} $shares {format %.3f $share}
} -result {INVX1 0.250 CLKBUFX16 0.500}

test char_timing-costliest-first {the larger share wins when it comes first} -body {
    ::weft::bench::timing::costliest {CLKBUFX16 0.5 INVX1 0.25}
} -result CLKBUFX16

test char_timing-costliest-second {the larger share wins when it comes second} -body {
    ::weft::bench::timing::costliest {INVX1 0.25 CLKBUFX16 0.5}
} -result CLKBUFX16

test char_timing-costliest-none {no cell fails} -body {
    ::weft::bench::timing::costliest {}
} -returnCodes error -result {no cell ran alone}

test char_timing-shares-missing-point {a cell alone at a point that the all-cell session did not run fails} -body {
    ::weft::bench::timing::shares {INVX1 {{3 3} 1.0}} {{0 0} 4.0}
} -returnCodes error -result {INVX1 ran alone at point 3 3, which the all-cell session did not run}

test char_timing-shares-zero {all-cell transients of no time fail} -body {
    ::weft::bench::timing::shares {INVX1 {{0 0} 1.0}} {{0 0} 0.0}
} -returnCodes error -result {the all-cell transients at INVX1's points take no processor time}

# Bad input, refused before anything is written

foreach {name words message} {
    option {-speed 2} {timing: unknown option '-speed'*}
    twice {-corner tt_025C_1v80 -corner ss_100C_1v60} {timing: -corner is given twice*}
    value {-cells} {timing: -cells needs a value*}
    corner {-corner nokit_corner} {timing: corners: unknown corner 'nokit_corner'*}
    corners {-corner ci} {timing: -corner takes one corner name, got 'ci'}
    cell {-cells NOCELL} {timing: unknown cell 'NOCELL'*}
    undrawn {-cells INVX3} {timing: INVX3 has no LEF at build/cells/INVX3/INVX3.lef; run weft gen for it first}
    physical {-cells INVX1,TAP} {timing: TAP has no transistors, so weft char does not simulate it}
    ties {-cells TIEHI} {timing: -cells names no cell with timing, so the session would run no transient}
    double {-cells INVX1,INVX1} {timing: -cells names INVX1 twice}
    empty {-cells ,} {timing: -cells names no cell}
    index {-points 7,0} {timing: -points takes slew and load indices 0 to 6 written S,L, got '7,0'}
    point {-points 3} {timing: -points takes slew and load indices 0 to 6 written S,L, got '3'}
    repeat {-points {1,1 1,1}} {timing: -points names 1,1 twice}
    none {-points { }} {timing: -points names no point}
} {
    test char_timing-refuse-$name "the bench refuses $words with exit 1 and writes nothing" -body {
        set out [file join $::work $name]
        lassign [bench -out $out {*}$words] status output
        list $status [string match $message $output] [file exists $out] $output
    } -match glob -result [list 1 1 0 *]
}

test char_timing-refuse-tool {the bench refuses to run without ngspice on PATH and writes nothing} -body {
    set out [file join $::work tool]
    puts "timing.tcl with an empty PATH"
    set status [catch {exec env PATH=[file join $::work empty] [info nameofexecutable] \
        [file join $::test_root bench char timing.tcl] -out $out 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    list $status $output [file exists $out]
} -result {1 {timing: ngspice is not on PATH} 0}

test char_timing-refuse-kit {the bench refuses to run without PDK_ROOT and writes nothing} -body {
    set out [file join $::work kit]
    puts "timing.tcl without PDK_ROOT"
    set status [catch {exec env -u PDK_ROOT [info nameofexecutable] \
        [file join $::test_root bench char timing.tcl] -out $out 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    list $status $output [file exists $out]
} -result {1 {timing: PDK_ROOT is not set} 0}

file delete -force $work
cleanupTests
