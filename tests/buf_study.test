# Buffer study tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root src weft.tcl]
source [file join $::test_root bench sizing buf_study.tcl]
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}

set base [scratch buf_study]
set cases [file join $::test_root tests cases buf_study]

# Make a result of one drive with its delays in ps, area and its driver's delay in ps
proc result {index tr tf {area 20.0} {drive 8} {driver 30.0}} {
    dict create index $index tr_ps $tr tf_ps $tf load_ff 80.0 input_ff 10.0 driver_ps $driver area $area \
        point [::weft::bench::buf::point $drive 2 1400 1400]
}

proc chosen {args} {
    dict get [::weft::bench::buf::best $args 8] index
}

# Rise and fall limit

test buf-limit-1 {rise and fall 5.02% apart are refused, whichever is slower} -body {
    list [::weft::bench::buf::feasible [result 0 102.51 97.49]] [::weft::bench::buf::feasible [result 0 97.49 102.51]] \
        [dict get [::weft::bench::buf::figures [result 0 102.51 97.49]] pct]
} -result {0 0 5.02}

test buf-limit-2 {rise and fall 4.98% apart are kept, whichever is slower} -body {
    list [::weft::bench::buf::feasible [result 0 102.49 97.51]] [::weft::bench::buf::feasible [result 0 97.51 102.49]] \
        [dict get [::weft::bench::buf::figures [result 0 102.49 97.51]] pct]
} -result {1 1 4.98}

test buf-limit-3 {rise and fall exactly 5% apart are kept} -body {
    ::weft::bench::buf::feasible [result 0 102.5 97.5]
} -result 1

test buf-figures-1 {the mean and the difference, as printed} -body {
    ::weft::bench::buf::figures [result 0 150.0 140.0]
} -result {mean 145.00 pct 6.90 driven 175.00}

# Choice

test buf-best-1 {the shorter mean delay wins, in both orders} -body {
    list [chosen [result 0 141.0 139.0] [result 1 151.0 149.0]] [chosen [result 0 151.0 149.0] [result 1 141.0 139.0]]
} -result {0 1}

test buf-best-2 {equal mean delays fall to the smaller area, in both orders} -body {
    list [chosen [result 0 141.0 139.0 22.0] [result 1 139.0 141.0 19.5]] \
        [chosen [result 0 139.0 141.0 19.5] [result 1 141.0 139.0 22.0]]
} -result {1 0}

test buf-best-driven-1 {a faster candidate loses to a slower one whose input costs its driver less, in both orders} -body {
    list [chosen [result 0 141.0 139.0 20.0 8 40.0] [result 1 146.0 144.0 20.0 8 30.0]] \
        [chosen [result 0 146.0 144.0 20.0 8 30.0] [result 1 141.0 139.0 20.0 8 40.0]]
} -result {1 0}

test buf-best-driven-2 {a candidate without its driver's delay is an error} -body {
    chosen [result 0 151.0 149.0] [dict remove [result 1 141.0 139.0] driver_ps]
} -returnCodes error -result {candidate c001 has no driver_ps}

test buf-best-3 {a faster candidate outside the limit is passed over} -body {
    chosen [result 0 110.0 90.0] [result 1 151.0 149.0]
} -result 1

test buf-best-4 {each drive is chosen among its own candidates} -body {
    dict get [::weft::bench::buf::best [list [result 0 100.0 100.0 20.0 2] [result 1 151.0 149.0]] 2] index
} -result 0

test buf-best-5 {a drive with no kept candidate fails} -body {
    ::weft::bench::buf::best [list [result 0 110.0 90.0] [result 1 100.0 100.0 20.0 2]] 8
} -returnCodes error -result {no candidate of BUFX8 rises and falls within 5% of their mean}

test buf-best-6 {a candidate without a rise delay is an error, not a score of 0} -body {
    chosen [result 0 151.0 149.0] [dict remove [result 1 141.0 139.0] tr_ps]
} -returnCodes error -result {candidate c001 has no tr_ps}

test buf-best-7 {a zero delay is an error} -body {
    chosen [result 0 0 0] [result 1 141.0 139.0]
} -returnCodes error -result {candidate c000 has tr_ps '0', not a positive number}

test buf-best-8 {a garbled area is an error} -body {
    chosen [result 0 141.0 139.0 nan] [result 1 141.0 139.0]
} -returnCodes error -result {candidate c000 has area 'nan', not a positive number}

# Neighbours

test buf-neighbours-1 {one step each way on each stage's P width, on the 5 nm grid} -body {
    lmap point [::weft::bench::buf::neighbours [::weft::bench::buf::point 8 2.5 1400 1100] 42] {
        ::weft::bench::buf::key $point
    }
} -result {{X8 T2.5 460/1360 460/1100} {X8 T2.5 460/1440 460/1100} {X8 T2.5 460/1400 460/1060} {X8 T2.5 460/1400 460/1140}}

# Deck and its measurements

test buf-load-1 {the load is 4 unit inverters of the output stage's widths for each unit of drive, each with its own output} -body {
    set lines [::weft::bench::buf::load [::weft::bench::buf::point 8 2 1100 1700]]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines end] \
        [llength [lsort -unique [lmap line $lines {lindex $line 1}]]]
} -result {64 {xln1 q1 yl 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.46 ad=0.1334 as=0.1334 pd=1.5 ps=1.5} {xlp1 q1 yl vpwr vpwr sky130_fd_pr__pfet_01v8 l=0.15 w=1.7 ad=0.493 as=0.493 pd=3.98 ps=3.98} {xlp32 q32 yl vpwr vpwr sky130_fd_pr__pfet_01v8 l=0.15 w=1.7 ad=0.493 as=0.493 pd=3.98 ps=3.98} 32}

test buf-deck-1 {Y follows A: each delay runs from an edge of A to the same edge of Y, on one thread} -body {
    set text [::weft::bench::buf::deck BUFX2 [file join $cases BUFWEAK.spice] [::weft::bench::buf::point 2 2 1400 1400] "* models" 1.8]
    list [regexp -all -line {^meas tran tr trig v\(a\) val=0.9 rise=1 targ v\(y\) val=0.9 rise=1$} $text] \
        [regexp -all -line {^meas tran tf trig v\(a\) val=0.9 fall=1 targ v\(y\) val=0.9 fall=1$} $text] \
        [regexp -all -line {^set num_threads=1$} $text] [regexp -all -line {^xdut a y vpwr 0 BUFX2$} $text]
} -result {1 1 1 1}

test buf-deck-2 {the ramp's own source gives the input's charge over each edge} -body {
    set text [::weft::bench::buf::deck BUFX2 [file join $cases BUFWEAK.spice] [::weft::bench::buf::point 2 2 1400 1400] "* models" 1.8]
    list [regexp -all -line {^vin a 0 pwl\(} $text] \
        [regexp -all -line {^meas tran qin_rise integ i\(vin\) from=0 to=} $text] \
        [regexp -all -line {^meas tran qin_fall integ i\(vin\) from=} $text]
} -result {1 1 1}

set measured {tr 1.5e-10 tf 1.4e-10 settle_low 0 settle_high 1.8 qrise 1.8e-13 qfall -1.62e-13 qin_rise -1.9e-14 qin_fall 1.7e-14}

test buf-delays-1 {delays in ps, and the load and input in fF, from the charge of each edge} -body {
    ::weft::bench::buf::delays $measured 1.8
} -result {tr_ps 150.00 tf_ps 140.00 load_ff 95.00 input_ff 10.00}

test buf-delays-2 {a missing measurement fails} -body {
    ::weft::bench::buf::delays [dict remove $measured qfall] 1.8
} -returnCodes error -result {the deck measured no qfall}

test buf-delays-3 {a charge of the wrong sign fails} -body {
    ::weft::bench::buf::delays [dict replace $measured qfall 1e-15] 1.8
} -returnCodes error -result {the load took a charge of 1.8e-13 C on the rise and 1e-15 C on the fall, not one each way}

test buf-delays-4 {an input charge of the wrong sign fails, on either edge} -body {
    list [catch {::weft::bench::buf::delays [dict replace $measured qin_fall -1e-16] 1.8} one] $one \
        [catch {::weft::bench::buf::delays [dict replace $measured qin_rise 1e-16] 1.8} two] $two
} -result {1 {the input took a charge of 1.9e-14 C on the rise and 1e-16 C on the fall, not one each way} 1 {the input took a charge of -1e-16 C on the rise and -1.7e-14 C on the fall, not one each way}}

test buf-delays-5 {a missing input charge fails} -body {
    ::weft::bench::buf::delays [dict remove $measured qin_rise] 1.8
} -returnCodes error -result {the deck measured no qin_rise}

# Driver's delay into the input, against INVX1's table in the committed TT Liberty

set liberty [file join $::test_root lib weft__tt_025C_1v80.lib]

# INVX1's mean delay in ps at the study's slew and one load index of its table
proc table_mean {index} {
    set sum 0.0
    foreach name {cell_rise cell_fall} {
        set table [::weft::libtable::read $::liberty INVX1 Y $name A]
        set row [lsearch -real [dict get $table index_1] 0.1224745]
        set sum [expr {$sum + [lindex [dict get $table values] $row $index]}]
    }
    list [expr {1000.0 * [lindex [dict get $table index_2] $index]}] [expr {500.0 * $sum}]
}

test buf-driver-1 {on a load of the table, the driver's delay is the mean of INVX1's rise and fall there} -body {
    lassign [table_mean 2] load expected
    expr {abs([::weft::bench::buf::driver_delay $liberty $load] - $expected) < 0.006}
} -result 1

test buf-driver-2 {halfway between two loads of the table, it is halfway between their delays} -body {
    lassign [table_mean 1] low low_delay
    lassign [table_mean 2] high high_delay
    set delay [::weft::bench::buf::driver_delay $liberty [expr {($low + $high) / 2.0}]]
    list [expr {abs($delay - ($low_delay + $high_delay) / 2.0) < 0.006}] [expr {$high_delay > $low_delay}]
} -result {1 1}

test buf-driver-3 {an input of 0 fF or not a number fails} -body {
    list [catch {::weft::bench::buf::driver_delay $liberty 0} one] $one [catch {::weft::bench::buf::driver_delay $liberty nan} two] $two
} -result {1 {input capacitance '0' fF is not a positive number} 1 {input capacitance 'nan' fF is not a positive number}}

test buf-driver-4 {a missing Liberty fails} -body {
    ::weft::bench::buf::driver_delay [file join $base none.lib] 5.0
} -returnCodes error -match glob -result {*none.lib*}

test buf-parse-1 {an integral's result line is read, and a cut one fails} -body {
    set good "qrise               =  6.75729e-14 from=  0.00000e+00 to=  4.30412e-09"
    list [::weft::bench::delay::parse $good qrise {} deck log] \
        [catch {::weft::bench::delay::parse "qrise = 6.75729e-14 from=" qrise {} deck log}]
} -result {{qrise 6.75729e-14} 1}

# Simulation, against a plain deck with a capacitor and against the Liberty

set header [file join $base header.spice]
model_header $header
set corner [::weft::bench::sizing::corner tt_025C_1v80]

# Run the study's deck on a netlist and return its delays and load
proc study_deck {name netlist point folder} {
    set text [::weft::bench::buf::deck $name $netlist $point \
        [::weft::bench::sizing::header $::corner tests/buf_study.test] 1.8]
    set figures [::weft::bench::delay::run $text $folder delay $::weft::bench::buf::names $::weft::bench::buf::levels]
    ::weft::bench::delay::check_settled $figures 1.8 [::weft::bench::delay::settle point] $folder/delay.sp $folder/delay.log
    ::weft::bench::buf::delays $figures 1.8
}

test buf-sim-1 {each delay is a plain deck's with a capacitor of the measured load, within 4%, and Y rises later than it falls} -body {
    set netlist [file join $cases BUFWEAK.spice]
    set study [study_deck BUFWEAK $netlist [::weft::bench::buf::point 4 4 1660 830] [file join $base weak]]
    lassign [reference_delays [file join $base reference] $header $netlist BUFWEAK positive 0.1224745 \
        [expr {[dict get $study load_ff] / 1000.0}]] rise fall
    set rise [expr {$rise * 1000.0}]
    set fall [expr {$fall * 1000.0}]
    puts [format "  study tr %.2f tf %.2f ps, load %.2f fF; plain deck rise %.2f fall %.2f ps" \
        [dict get $study tr_ps] [dict get $study tf_ps] [dict get $study load_ff] $rise $fall]
    list [expr {abs([dict get $study tr_ps] / $rise - 1) < 0.04}] [expr {abs([dict get $study tf_ps] / $fall - 1) < 0.04}] \
        [expr {[dict get $study tr_ps] > 1.15 * [dict get $study tf_ps]}] [expr {$rise > 1.15 * $fall}]
} -result {1 1 1 1}

test buf-sim-2 {4 unit loads at the unit's widths take 4 times INVX1's input capacitance in the TT Liberty, within 15%} -body {
    set study [study_deck BUFWEAK [file join $cases BUFWEAK.spice] [::weft::bench::buf::point 1 1 1215 1215] [file join $base unit]]
    set text [::weft::views::read_file [file join $::test_root lib weft__tt_025C_1v80.lib]]
    set start [string first "cell (INVX1)" $text]
    regexp -start $start {\n\s*capacitance : ([0-9.]+);} $text -> pin
    set expected [expr {4 * $pin * 1000.0}]
    puts [format "  load %.2f fF, 4 x INVX1 %.2f fF" [dict get $study load_ff] $expected]
    expr {abs([dict get $study load_ff] / $expected - 1) < 0.15}
} -result 1

test buf-sim-3 {the committed BUFX2 takes the input capacitance of its A pin in the TT Liberty, within 15%} -body {
    set entry [dict get $::weft::sizing::buf 2]
    set point [dict create drive 2 taper [dict get $entry taper] widths [dict get $entry stages]]
    set study [study_deck BUFX2 [file join $::test_root cells BUFX2 BUFX2.spice] $point [file join $base bufx2]]
    set text [::weft::views::read_file $liberty]
    set start [string first "cell (BUFX2)" $text]
    regexp -start $start {\n\s*capacitance : ([0-9.]+);} $text -> pin
    set expected [expr {$pin * 1000.0}]
    puts [format "  input %.2f fF, BUFX2's A %.2f fF" [dict get $study input_ff] $expected]
    expr {abs([dict get $study input_ff] / $expected - 1) < 0.15}
} -result 1

# Runner

# Write a candidate script that fails on a taper of 3 and writes a result otherwise
set script [file join $base fake.tcl]
::weft::views::write_file $script {
set folder [lindex $argv 1]
set handle [open [file join $folder point.txt] r]
set point [read $handle]
close $handle
if {[dict get $point taper] == 3} {
    puts stderr "candidate [file tail $folder]: magic crashed"
    exit 1
}
set handle [open [file join $folder result.txt] w]
puts $handle "tr_ps 100.00 tf_ps 101.00 load_ff 50.00 area 20.0"
close $handle
}

test runner-run-1 {every candidate's result is read, with its index and point} -body {
    set points [list [::weft::bench::buf::point 2 2 1100 1100] [::weft::bench::buf::point 2 2.5 1100 1100]]
    set results [::weft::bench::sizing::run [file join $base pool1] $script $points 4 2 ::weft::bench::buf::key]
    lmap result $results {list [dict get $result index] [::weft::bench::buf::key [dict get $result point]] [dict get $result tr_ps]}
} -setup {
    file mkdir [file join $base pool1]
} -result {{4 {X2 T2 460/1100 460/1100} 100.00} {5 {X2 T2.5 460/1100 460/1100} 100.00}}

test runner-run-2 {a candidate whose run fails ends the study with its name} -body {
    set points [list [::weft::bench::buf::point 2 2 1100 1100] [::weft::bench::buf::point 8 3 1100 1100]]
    ::weft::bench::sizing::run [file join $base pool2] $script $points 0 2 ::weft::bench::buf::key
} -setup {
    file mkdir [file join $base pool2]
} -returnCodes error -match glob -result {candidate c001 (X8 T3 460/1100 460/1100) has no result; see *pool2/c001}

test runner-collect-1 {a garbled result ends the study} -body {
    set folder [file join $base collect c000]
    file mkdir $folder
    ::weft::views::write_file [file join $folder result.txt] "tr_ps \{100"
    ::weft::bench::sizing::collect [list $folder] [list [::weft::bench::buf::point 2 2 1100 1100]] 0 ::weft::bench::buf::key
} -returnCodes error -match glob -result {candidate c000 (X2 T2 460/1100 460/1100) has a garbled result in *}

test runner-pool-1 {the pool reports a failed candidate} -body {
    set folders [::weft::bench::sizing::folders [file join $base pool3] [list [::weft::bench::buf::point 2 3 1100 1100]] 0]
    lindex [::weft::bench::sizing::pool [file join $base pool3] $script $folders 1] 0
} -setup {
    file mkdir [file join $base pool3]
} -result 1

test runner-balance-1 {a balance run without its table fails} -body {
    ::weft::balance::figures [file join $base nowhere balance_table.tsv]
} -returnCodes error -match glob -result {balance table *nowhere/balance_table.tsv is missing}

# Kit balance and the sizing table

set kit_output {| corner | worst_pct | misses | clock_worst_pct |
|---|---|---|---|
| tt_025C_1v80 | 12.5 | 3 | 8.1 |
| ss_100C_1v60 | 9.0 | 0 | 6.2 |

Loads: 0.0005, 0.5 pF}

test buf-kit-1 {the kit's rows are read by corner} -body {
    ::weft::bench::buf::kit_figures $kit_output {tt_025C_1v80 ss_100C_1v60}
} -result {tt_025C_1v80 {worst_pct 12.5 misses 3 clock_worst_pct 8.1} ss_100C_1v60 {worst_pct 9.0 misses 0 clock_worst_pct 6.2}}

test buf-kit-2 {a missing corner fails} -body {
    ::weft::bench::buf::kit_figures [string map {ss_100C_1v60 ss_other} $kit_output] {tt_025C_1v80 ss_100C_1v60}
} -returnCodes error -result {kit balance printed no row for ss_100C_1v60}

test buf-kit-3 {a garbled row fails} -body {
    ::weft::bench::buf::kit_figures [string map {"| 12.5 |" "| nan% |"} $kit_output] {tt_025C_1v80 ss_100C_1v60}
} -returnCodes error -result {kit balance printed a garbled row '| tt_025C_1v80 | nan% | 3 | 8.1 |'}

test buf-kit-4 {a corner printed twice fails} -body {
    ::weft::bench::buf::kit_figures [string map {ss_100C_1v60 tt_025C_1v80} $kit_output] {tt_025C_1v80 ss_100C_1v60}
} -returnCodes error -result {kit balance printed tt_025C_1v80 twice}

set sizing {namespace eval ::weft::sizing {
    # Clock buffers
    variable clkbuf [dict create \
        2 [dict create stages {{wn 605 wp 1660} {wn 605 wp 1430}} taper 4 load 5]]

    # Buffers, old record
    variable buf [dict create \
        2 [dict create stages {{wn 605 wp 1660} {wn 605 wp 1660}} taper 2 load 0]]
}}

test buf-rewrite-1 {the buf entry is keyed by drive, its comments replaced and the clkbuf entry kept} -body {
    set chosen [dict create 8 [::weft::bench::buf::point 8 2.5 1200 1300] 2 [::weft::bench::buf::point 2 2 1100 1400]]
    set text [::weft::bench::sizing::rewrite $sizing buf [::weft::bench::buf::block $chosen {{new record}}]]
    namespace eval ::weft::sizing {}
    eval $text
    list [dict get $::weft::sizing::buf 2] [dict get $::weft::sizing::buf 8] [string match "*old record*" $text] \
        [string match "*# new record*" $text] [dict get $::weft::sizing::clkbuf 2 load]
} -result {{stages {{wn 460 wp 1100} {wn 460 wp 1400}} taper 2 load 0} {stages {{wn 460 wp 1200} {wn 460 wp 1300}} taper 2.5 load 0} 0 1 5}

test buf-rewrite-2 {a table without a buf entry fails} -body {
    ::weft::bench::sizing::rewrite "namespace eval ::weft::sizing {\n    variable clkbuf {}\n}" buf x
} -returnCodes error -result {sizing table has no 'variable buf' entry}

file delete -force $base
# The studies' shared options

test buf-options-1 {no option gives four jobs, the study's rounds and no write} -body {
    ::weft::bench::sizing::options {} 6
} -result {jobs 4 rounds 6 write 0}

test buf-options-2 {given options replace the defaults} -body {
    ::weft::bench::sizing::options {-write -rounds 2 -jobs 3} 8
} -result {jobs 3 rounds 2 write 1}

test buf-options-3 {a -jobs of 0 is refused} -body {
    list [catch {::weft::bench::sizing::options {-jobs 0} 6} message] $message
} -result {1 {-jobs needs a positive integer, got '0'}}

test buf-options-4 {a -rounds with no value is refused} -body {
    list [catch {::weft::bench::sizing::options {-rounds} 6} message] $message
} -result {1 {-rounds needs a whole number, got ''}}

test buf-options-7 {a -rounds of 0 runs the coarse grid alone, and -1 is refused} -body {
    list [dict get [::weft::bench::sizing::options {-rounds 0} 6] rounds] \
        [catch {::weft::bench::sizing::options {-rounds -1} 6} message] $message
} -result {0 1 {-rounds needs a whole number, got '-1'}}

test buf-options-8 {an option of another study is refused} -body {
    list [catch {::weft::bench::sizing::options {-drive 4} 6} message] $message
} -result {1 {unknown option '-drive'}}

test buf-options-5 {an unknown option is refused} -body {
    list [catch {::weft::bench::sizing::options {-frob} 6} message] $message
} -result {1 {unknown option '-frob'}}

test buf-options-6 {the study scripts stop with exit status 1 on a bad option} -body {
    set buf [catch {exec [info nameofexecutable] [file join $::test_root bench sizing buf.tcl] -jobs 0} one]
    set clock [catch {exec [info nameofexecutable] [file join $::test_root bench sizing clkbuf.tcl] -frob} two]
    list $buf [lindex [split $one \n] 0] $clock [lindex [split $two \n] 0]
} -result {1 {buf study: -jobs needs a positive integer, got '0'} 1 {clkbuf study: unknown option '-frob'}}

cleanupTests
