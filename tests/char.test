# weft characterisation tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root src weft.tcl]

set cases [file join $::test_root tests cases char]
set tt [lindex [::weft::corners::select tt_025C_1v80] 0]

# Scratch project with INVX1 generated and extracted by signoff
set project [copy_project [scratch char-project]]
puts "char: generating INVX1 in [file tail $project]"
lassign [run_weft $project gen inv -drive 1] status output
if {$status} {
    error "weft gen inv -drive 1 failed:\n$output"
}
puts "char: extracting INVX1 with signoff"
set here [pwd]
cd $project
set status [catch {exec signoff extract signoff/weft.toml INVX1 2>@1} output]
cd $here
if {$status} {
    error "signoff extract failed:\n$output"
}
set netlist [file join $project build extracted INVX1.spice]

# Run one session at TT over some table points and return its result
proc session {name cells points {fixed 0}} {
    set folder [file join $::project sessions $name]
    set session [dict create folder $folder corner $::tt cells $cells points $points fixed $fixed]
    puts "char: session $name, [llength $points] points"
    lindex [::weft::char::run [list $session] 1] 0
}

proc inverter {name path} {
    dict create name $name netlist $path drive 1 sense negative
}

proc buffer {name path} {
    dict create name $name netlist $path drive 4 sense positive
}

# Second simulation at a fixed 1 ps step

test char-fixed-1 {INVX1 at 0.1224745 ns and the fourth load: default step within 1 ps of a fixed 1 ps step} -body {
    set cells [list [inverter INVX1 $netlist]]
    set default [dict get [session default $cells {{3 3}}] points {3 3} INVX1]
    set fixed [dict get [session fixed $cells {{3 3}} 1] points {3 3} INVX1]
    set result {}
    foreach key {cell_rise cell_fall rise_transition fall_transition} {
        set gap [expr {abs([dict get $default $key] - [dict get $fixed $key]) * 1000.0}]
        puts [format "char: %s %.2f ps, at 1 ps %.2f ps" $key \
            [expr {[dict get $default $key] * 1000}] [expr {[dict get $fixed $key] * 1000}]]
        lappend result [expr {$gap <= 1.0}]
    }
    set result
} -result {1 1 1 1}

# Hand calculations: a known capacitor added to the input, then inside the output

set hand [session hand [list [inverter INVX1 $netlist] [inverter INVX1PIN [file join $cases pin_5f.spice]] \
    [inverter INVX1OUT [file join $cases out_20f.spice]]] {{3 2} {3 5}}]
set plain [dict get $hand points {3 2} INVX1]
set vdd [dict get $tt vdd]

test char-hand-1 {5 fF on the input adds 5 fF of pin capacitance, charge over swing, on each edge} -body {
    set pin [dict get $hand points {3 2} INVX1PIN]
    lmap key {rise_capacitance fall_capacitance} {
        set added [expr {([dict get $pin $key] - [dict get $plain $key]) * 1000.0}]
        puts [format "char: %s of INVX1 %.3f fF, %.3f fF added" $key [expr {[dict get $plain $key] * 1000}] $added]
        expr {abs($added - 5.0) < 0.05}
    }
} -result {1 1}

test char-hand-2 {20 fF inside the output adds CV2 to the rising output's energy and nothing to the falling one} -body {
    set out [dict get $hand points {3 2} INVX1OUT]
    set expected [expr {20e-3 * $vdd * $vdd}]
    set rise [expr {[dict get $out rise_power] - [dict get $plain rise_power]}]
    set fall [expr {[dict get $out fall_power] - [dict get $plain fall_power]}]
    puts [format "char: CV2 of 20 fF is %.2f fJ; rise energy grew %.2f fJ, fall energy %.2f fJ" \
        [expr {$expected * 1000}] [expr {$rise * 1000}] [expr {$fall * 1000}]]
    list [expr {abs($rise - $expected) < 0.05 * $expected}] [expr {abs($fall) < 0.05 * $expected}]
} -result {1 1}

test char-hand-3 {the load's CV2 is taken out: the rising output's energy barely moves with the load} -body {
    set far [dict get $hand points {3 5} INVX1]
    set loads [::weft::char::loads 1]
    set swing [expr {([lindex $loads 5] - [lindex $loads 2]) * $vdd * $vdd}]
    set moved [expr {[dict get $far rise_power] - [dict get $plain rise_power]}]
    puts [format "char: load CV2 grows %.2f fJ, rise energy moves %.2f fJ" [expr {$swing * 1000}] [expr {$moved * 1000}]]
    expr {abs($moved) < 0.05 * $swing}
} -result 1

test char-hand-4 {leakage is the supply current times VDD in each state, the higher with A high} -body {
    set low [dict get $hand leakage_low INVX1]
    set high [dict get $hand leakage_high INVX1]
    list [expr {$low > 0 && $high > $low}] [expr {$high < 100.0}]
} -result {1 1}

# Timing sense from the cell description's kind

test char-sense-1 {inverters are negative, buffers and clock buffers positive, taps and fillers have no arc} -body {
    lmap kind {inv buf clkbuf tap fill} {
        ::weft::char::sense [dict create name CELL$kind kind $kind ports {A Y VPWR VGND}]
    }
} -result {negative positive positive none none}

test char-sense-2 {a kind without a known sense is refused} -body {
    ::weft::char::sense [dict create name LATX1 kind latch]
} -returnCodes error -result "LATX1 is of kind 'latch', whose timing sense weft does not know"

# A hand-written buffer: its output rises on the rising input

set buffer_netlist [file join $::test_root tests cases balance buffer.spice]
set buffers [session buffer [list [buffer BUFTEST $buffer_netlist] \
    [buffer BUFTESTOUT [file join $cases buffer_out_20f.spice]]] {{1 5} {3 2}}]

test char-buffer-1 {cell_rise is the output-rising edge: rise and fall delay within 1% of .meas} -body {
    set point [dict get $buffers points {1 5} BUFTEST]
    set folder [file join $::project reference]
    file mkdir $folder
    lassign [reference_delays $folder [model_header [file join $folder header.spice]] $buffer_netlist \
        BUFTEST positive 0.0230506 [lindex [::weft::char::loads 4] 5]] rise fall
    puts [format "char: BUFTEST cell_rise %.4f ns, cell_fall %.4f ns; .meas rise %.4f ns, fall %.4f ns" \
        [dict get $point cell_rise] [dict get $point cell_fall] $rise $fall]
    list [expr {abs([dict get $point cell_rise] - $rise) <= 0.01 * $rise}] \
        [expr {abs([dict get $point cell_fall] - $fall) <= 0.01 * $fall}]
} -result {1 1}

test char-buffer-2 {20 fF inside a buffer's output adds CV2 to the rising output's energy and nothing to the falling one} -body {
    set plain [dict get $buffers points {3 2} BUFTEST]
    set out [dict get $buffers points {3 2} BUFTESTOUT]
    set expected [expr {20e-3 * $vdd * $vdd}]
    set rise [expr {[dict get $out rise_power] - [dict get $plain rise_power]}]
    set fall [expr {[dict get $out fall_power] - [dict get $plain fall_power]}]
    puts [format "char: CV2 of 20 fF is %.2f fJ; BUFTEST rise energy grew %.2f fJ, fall energy %.2f fJ" \
        [expr {$expected * 1000}] [expr {$rise * 1000}] [expr {$fall * 1000}]]
    list [expr {abs($rise - $expected) < 0.05 * $expected}] [expr {abs($fall) < 0.05 * $expected}]
} -result {1 1}

test char-buffer-3 {a buffer measured as an inverter finds its output at the starting rail after the last retry} -body {
    session buffer-negative [list [dict replace [buffer BUFTEST $buffer_netlist] sense negative]] {{0 0}}
} -returnCodes error -match glob -result "BUFTEST at slew 0.01* its starting rail, when the rising input's window ends*"

test char-buffer-4 {the buffer's Liberty group is positive_unate with function A and the buffer footprint} -body {
    set point [dict get $buffers points {1 5} BUFTEST]
    set result [dict create leakage_low [dict get $buffers leakage_low] leakage_high [dict get $buffers leakage_high]]
    foreach index [::weft::char::table_points] {
        dict set result points $index BUFTEST $point
    }
    set text [join [dict get [::weft::char::groups $result [list [dict create name BUFTEST kind buf drive 4 sense positive area 5.0]]] BUFTEST] \n]
    list [regexp -all {timing_sense : "positive_unate";} $text] [regexp -all {function : "A";} $text] \
        [regexp {negative_unate|!A\)} $text] [regexp -all -inline {cell_footprint : "[a-z_]+";} $text]
} -result {1 1 0 {{cell_footprint : "weft_buf";}}}

# Failures of a session name the deck and the log

test char-fail-1 {an ngspice error stops the session} -body {
    session no-model [list [inverter INVX1 [file join $cases no_model.spice]]] {{0 0}}
} -returnCodes error -match glob -result "*(deck */session.sp, log */session.log)"

test char-fail-2 {an output that never falls fails after the last retry} -body {
    session stuck [list [inverter INVX1 [file join $cases stuck.spice]]] {{0 0}}
} -returnCodes error -match glob -result "INVX1 at slew 0.01* output at * its starting rail, when the rising input's window ends*(deck */session.sp, log */session.log)"

test char-fail-3 {a missing waveform file stops the measurement} -body {
    set cells [list [inverter INVX1 $netlist]]
    set folder [file join $::project sessions default]
    file delete [file join $folder point_3_3]
    ::weft::char::collect [dict create corner $::tt cells $cells points {{3 3}}] $folder
} -returnCodes error -match glob -result "waveform file */point_3_3 is missing (deck *, log *)"

# Outputs that settle late: their points run again with the window doubled, three times at most

test char-settle-1 {an output with a 1 ns time constant settles once the window is stretched} -body {
    set result [session slow [list [inverter INVX1 $netlist] [inverter INVX1SLOW [file join $cases slow_1n.spice]]] {{0 0}}]
    list [expr {[dict get $result stretch] > 1}] [expr {[dict get $result stretch] <= 8}]
} -result {1 1}

test char-settle-7 {an output that has not left its starting rail when the first window ends runs again and is measured} -body {
    set result [session late [list [inverter INVX1 $netlist] [inverter INVX1LATE [file join $cases late_3n.spice]]] {{0 0}}]
    set delay [dict get $result points {0 0} INVX1LATE cell_fall]
    puts [format "char: INVX1LATE fall delay %.3f ns at %d times the window" $delay [dict get $result stretch]]
    list [expr {[dict get $result stretch] > 1}] [expr {$delay > 1.0 && $delay < 3.0}]
} -result {1 1}

test char-settle-4 {only the points that did not settle run again, and the result holds every point} -body {
    set saved $::weft::char::progress
    set log [file join $::project settle4.txt]
    set ::weft::char::progress [open $log w]
    try {
        set result [session partial [list [inverter INVX1 $netlist] [inverter INVX1LATE [file join $cases late_800p.spice]]] {{0 0} {0 6}}]
    } finally {
        close $::weft::char::progress
        set ::weft::char::progress $saved
    }
    list [lsort [dict keys [dict get $result points]]] [expr {[dict get $result stretch] > 1}] \
        [regexp {corner tt_025C_1v80: 1 points did not settle} [::weft::views::read_file $log]] \
        [dict exists $result unsettled]
} -result {{{0 0} {0 6}} 1 1 0}

test char-settle-5 {the second edge waits four times the output's own delay: exactly four passes, just short does not} -body {
    list [::weft::char::waited 0.8e-9 0.2e-9] [::weft::char::waited 0.7999e-9 0.2e-9] \
        [::weft::char::waited 0.2e-9 0.8e-9] [::weft::char::waited 4e-9 0.2e-9]
} -result {1 0 0 1}

test char-settle-6 {an output that crossed before the input ramp ended asks for no wait} -body {
    list [::weft::char::waited 0.4e-9 -0.1e-9] [::weft::char::waited 0.0 -1e-9]
} -result {1 1}

test char-settle-2 {an output with a 10 ns time constant fails after the last retry, at 8 times the window} -body {
    session never [list [inverter INVX1 $netlist] [inverter INVX1STUCK [file join $cases slow_10n.spice]]] {{0 0}}
} -returnCodes error -match glob -result "INVX1STUCK at slew 0.01* not within * of its rails*"

test char-settle-3 {the retry count is a count: a first window of 1.65 ns grows to 13.2 ns and no further} -body {
    list [format %.4g [dict get [::weft::char::timing 0.01 0 1] settle]] \
        [format %.4g [dict get [::weft::char::timing 0.01 0 8] settle]] [expr {1 << $::weft::char::settle_retries}]
} -result {1.65 13.2 8}

test char-settle-8 {the settling time grows with the load in proportion, from 1.65 ns to 19.6 ns at the largest load} -body {
    lmap place {0 0.5 1} {format %.4g [::weft::char::settle $place]}
} -result {1.65 2.549 19.6}

# Largest time step: a twentieth of the ramp between 1 ps and 10 ps, or a hundredth of the settling time
# unless a long ramp fills the window

test char-step-1 {the ramp's step holds its limits: 1 ps below 20 ps of ramp, 10 ps above 200 ps} -body {
    lmap ramp {0.0199 0.02 0.0201 0.1 0.1999 0.2 0.2001} {format %.5g [::weft::char::step $ramp 0 0]}
} -result {1 1 1.005 5 9.995 10 10}

test char-step-2 {a settling time past 100 times the ramp's step takes over, and just short of it does not} -body {
    lmap settle {0.9999 1.0 1.0001} {format %.5g [::weft::char::step 0.2 0 $settle]}
} -result {10 10 10.001}

test char-step-5 {a ramp just past 1 ns keeps its own step while the settling time is at most three ramps} -body {
    lmap {ramp settle} {1.0 2.0 1.001 2.0 1.001 3.0 1.001 3.004 0.999 2.0} {format %.5g [::weft::char::step $ramp 0 $settle]}
} -result {20 10 10 30.04 20}

test char-step-3 {a fixed run keeps 1 ps whatever its window} -body {
    list [::weft::char::step 1.5 1 10.6] [::weft::char::step 0.01 1 1.6]
} -result {1 1}

test char-step-4 {each point's transient in the deck takes the step of its own window} -body {
    set deck [::weft::char::deck [dict create corner $::tt cells [list [inverter INVX1 $netlist]] \
        points {{0 0} {0 6} {6 3} {6 6}} fixed 0 models {}]]
    regexp -all -inline -line {^tran .*$} $deck
} -result {{tran 16.5p 3.483333n 0 16.5p} {tran 196p 39.38333n 0 196p} {tran 10p 10.24737n 0 10p} {tran 196p 44.35n 0 196p}}

# Charge from an integrator: what its capacitor gained and what its resistor drained

test char-charge-1 {a level that stands still still counts the current that its resistor drains} -body {
    format %.6g [::weft::char::charge {0 1e-9 2e-9} {0.1 0.1 0.1} 0 2e-9]
} -result 2e-19

test char-charge-2 {a level that climbs counts C times its rise, and one that falls a negative charge} -body {
    list [format %.6g [::weft::char::charge {0 1e-9 2e-9} {0 0 1e-3} 1e-9 2e-9]] \
        [format %.6g [::weft::char::charge {0 1e-9 2e-9} {1e-3 0 0} 0 1e-9]]
} -result {1e-12 -1e-12}

test char-charge-3 {a window past the end of the waveform is refused} -body {
    ::weft::char::charge {0 1e-9 2e-9} {0 0 1e-3} 1e-9 2.1e-9
} -returnCodes error -match glob -result "time 2.1e-09 lies outside the waveform*"

# The command: bad input writes no Liberty

# Put the stand-in for signoff extract first on PATH of a weft run
proc run_char {netlist args} {
    set bin [file join $::project fake]
    file mkdir $bin
    file copy -force [file join $::cases fake_signoff] [file join $bin signoff]
    set saved $::env(PATH)
    set ::env(PATH) $bin:$saved
    set ::env(WEFT_TEST_NETLIST) $netlist
    try {
        run_weft $::project char {*}$args
    } finally {
        set ::env(PATH) $saved
        unset ::env(WEFT_TEST_NETLIST)
    }
}

# Leave an old Liberty file where a failed run must remove it
proc old_liberty {} {
    set path [file join $::project build lib weft__tt_025C_1v80.lib]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "/* old */"
    close $handle
    return $path
}

test char-cli-1 {an unknown corner is refused} -body {
    lassign [run_weft $project char INVX1 -corners tt_025C_9v99] status output
    list $status [string match "*unknown corner*tt_025C_9v99*" $output]
} -result {1 1}

test char-cli-2 {a cell name that weft does not know is refused} -body {
    lassign [run_weft $project char INVY1 -corners ci] status output
    list $status [string match "*unknown cell 'INVY1'*" $output]
} -result {1 1}

test char-cli-3 {a cell with no generated views is refused} -body {
    lassign [run_weft $project char INVX4 -corners tt_025C_1v80] status output
    list $status [string match "*INVX4 has no LEF*run weft gen*" $output]
} -result {1 1}

test char-cli-4 {no -corners, a bad -jobs and no cells are refused} -body {
    list [lindex [run_weft $project char INVX1] 0] \
        [lindex [run_weft $project char INVX1 -corners ci -jobs 0] 0] \
        [lindex [run_weft $project char -corners ci] 0]
} -result {1 1 1}

test char-cli-5 {a cell with no extracted netlist stops the run and leaves no Liberty} -body {
    set old [old_liberty]
    lassign [run_char "" INVX1 -corners tt_025C_1v80] status output
    list $status [string match "*INVX1 has no extracted netlist*" $output] [file exists $old]
} -result {1 1 0}

test char-cli-6 {an ngspice error stops the run, names the deck and log, and leaves no Liberty} -body {
    set old [old_liberty]
    lassign [run_char [file join $cases no_model.spice] INVX1 -corners tt_025C_1v80] status output
    list $status [string match "*deck *session.sp, log *session.log*" $output] [file exists $old]
} -result {1 1 0}

test char-cli-7 {a failed measurement stops the run, names the deck and log, and leaves no Liberty} -body {
    set old [old_liberty]
    lassign [run_char [file join $cases stuck.spice] INVX1 -corners tt_025C_1v80] status output
    list $status [string match "*its starting rail, when the rising input*deck *session.sp, log *session.log*" $output] [file exists $old]
} -result {1 1 0}

file delete -force $project

set failed $::tcltest::numTests(Failed)
# Measuring in a process of its own

proc measuring {name outcome {script {exit 0}}} {
    set folder [file join $::project measuring $name]
    file delete -force $folder
    file mkdir $folder
    if {$outcome ne ""} {
        ::weft::char::write_file [file join $folder measure_result.txt] $outcome
    }
    set channel [open [list | [info nameofexecutable] << $script 2>@1] r]
    set status [catch {::weft::char::measure_result $folder $channel ""} result options]
    list $status $result [expr {$status ? [dict get $options -errorcode] : "NONE"}]
}

test char-apart-1 {a measuring process's result is read back} -body {
    measuring ok {ok {corner tt leakage_low 1}}
} -result {0 {corner tt leakage_low 1} NONE}

test char-apart-2 {an error from the measuring process comes back with its message and code} -body {
    measuring coded {error {WEFT GARBLED} {point_3_3 line 9 is garbled}}
} -result {1 {point_3_3 line 9 is garbled} {WEFT GARBLED}}

test char-apart-3 {a process that wrote no result fails and passes on what it printed} -body {
    lrange [measuring none "" {puts "no session"; exit 1}] 0 0
} -result {1}

test char-apart-4 {a garbled result file fails} -body {
    lrange [measuring garbled {maybe {x}}] 0 1
} -match glob -result {1 {measuring * wrote a garbled result to *measure_result.txt}}

test char-apart-5 {a process that fails after writing a result still fails} -body {
    lrange [measuring crashed {ok {x 1}} {exit 3}] 0 1
} -match glob -result {1 {measuring * failed (*}}

test char-apart-6 {the measuring script refuses a wrong argument count} -body {
    list [catch {exec [info nameofexecutable] [file join $::test_root src collect.tcl] one} message] \
        [lindex [split $message \n] 0]
} -result {1 {usage: tclsh src/collect.tcl SESSION RESULT}}

# The order in which corners start

test char-order-1 {the lowest supply starts first, whichever way the corners are listed} -body {
    set low [dict create corner [dict create vdd 1.28]]
    set high [dict create corner [dict create vdd 1.8]]
    set middle [dict create corner [dict create vdd 1.6]]
    list [::weft::char::order [list $high $low $middle]] [::weft::char::order [list $low $middle $high]]
} -result {{1 2 0} {0 1 2}}

test char-order-2 {corners of equal supply keep their order} -body {
    set one [dict create corner [dict create vdd 1.8 name a]]
    set two [dict create corner [dict create vdd 1.8 name b]]
    ::weft::char::order [list $one $two [dict create corner [dict create vdd 1.6]]]
} -result {2 0 1}

cleanupTests
if {[info script] eq $::argv0 && $failed} {
    exit 1
}
