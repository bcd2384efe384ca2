# weft delay bench tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root bench delay delay.tcl]

set cases [file join $::test_root tests cases delay]

# Copy the bench into a scratch project, so that every run writes there
proc bench_project {name {parts {bench src}}} {
    set dir [scratch $name]
    foreach part $parts {
        file copy [file join $::test_root $part] [file join $dir $part]
    }
    return $dir
}

# Run a bench command of a scratch project, returning {status output}
proc run_bench {dir script args} {
    set status [catch {exec tclsh [file join $dir bench delay $script] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

# Read the figures of a bench's result line, in ps
proc figures_of {cell output} {
    set number {[0-9]+\.[0-9]+}
    if {![regexp -line "^$cell tf_ps = ($number) tr_ps = ($number)(?: slew_rise_ps = ($number) slew_fall_ps = ($number))?\$" \
            $output -> fall rise slew_rise slew_fall]} {
        error "no result line for $cell in:\n$output"
    }
    return [dict create tf $fall tr $rise slew_rise $slew_rise slew_fall $slew_fall]
}

# Run the point or fanout-of-4 bench and return its figures
proc bench_figures {dir cell args} {
    lassign [run_bench $dir run.tcl {*}$args] status output
    if {$status} {
        error "bench failed:\n$output"
    }
    set figures [figures_of $cell $output]
    puts "delay: [lindex $args 0] $cell[expr {"-fixed" in $args ? " at a fixed 1 ps step" : ""}]: $figures"
    return $figures
}

# Build ngspice measurement lines from name and value pairs
proc output_of {pairs} {
    set lines {"Circuit: weft delay point" "No. of Data Rows : 1009"}
    foreach {name value} $pairs {
        if {[string match settle_* $name]} {
            lappend lines [format "%-20s=  %s" $name $value]
        } else {
            lappend lines [format "%-20s=  %s targ=  2.610352e-10 trig=  2.019165e-10" $name $value]
        }
    }
    lappend lines "Note: Simulation executed from .control section "
    return [join $lines \n]
}

set point_names [::weft::bench::delay::names point]
set levels {settle_low settle_high}
set good {tf 5.911870e-11 tr 5.970234e-11 slew_rise 1.222998e-10 slew_fall 1.223004e-10
          settle_low 8.158986e-07 settle_high 1.800000e+00}

# Parse the point deck's measurement lines
proc parse_pairs {pairs} {
    ::weft::bench::delay::parse [output_of $pairs] $::point_names $::levels deck.sp deck.log
}

# Models

test delay-models-1 {a section is written out with nested sections followed and whole paths} -body {
    ::weft::bench::delay::section [file join $cases models top.lib.spice] tt
} -result [list \
    ".param corner_factor=1" ".param mismatch_factor=1" "+ skew=0" \
    ".include [file join $cases models cards tt.spice]" \
    ".param inner_factor=3" \
    ".include [file join $cases cards inner.spice]" \
    ".include [file join $cases models cards common.spice]"]

test delay-models-2 {a missing section fails} -body {
    ::weft::bench::delay::section [file join $cases models top.lib.spice] ff
} -returnCodes error -match glob -result "*has no section ff"

test delay-models-3 {a section cut off by the next one fails} -body {
    ::weft::bench::delay::section [file join $cases models top.lib.spice] cut
} -returnCodes error -match glob -result "*section cut does not end in .endl"

test delay-models-4 {a section cut off by the end of the file fails} -body {
    ::weft::bench::delay::section [file join $cases models top.lib.spice] open
} -returnCodes error -match glob -result "*section open does not end in .endl"

test delay-models-5 {a section that calls itself fails} -body {
    ::weft::bench::delay::section [file join $cases models top.lib.spice] loop
} -returnCodes error -match glob -result "*nest deeper than*"

test delay-models-6 {the kit's tt and ss corners load without .lib, from files that exist} -body {
    set result {}
    foreach corner {tt ss} {
        set lines [::weft::bench::delay::models $corner]
        set missing [lmap line $lines {
            if {![regexp {^\.include (\S+)$} $line -> path] || [file exists $path]} continue
            set path
        }]
        lappend result $corner [lindex $lines end] \
            [llength [lsearch -all -regexp $lines {^\.lib\s}]] \
            [llength [lsearch -all -regexp $lines "^\\.include .*/parameters_fet_$corner\\.spice\$"]] $missing
    }
    set result
} -result {tt {.temp 25} 0 1 {} ss {.temp 100} 0 1 {}}

test delay-models-7 {an unknown corner fails} -body {
    ::weft::bench::delay::models ff
} -returnCodes error -result "unknown corner 'ff' (known: tt, ss)"

# Decks

test delay-deck-1 {a point deck holds the corner's supply and temperature, the load and signoff's options} -body {
    set deck [::weft::bench::delay::point_deck weak_p [file join $cases weak_p.spice] 0.1223 10 ss 0]
    list [regexp -line {^vpwr vpwr 0 1\.60?$} $deck] [regexp -line {^\.temp 100$} $deck] \
        [regexp -line {^cload y 0 1e-14$} $deck] [regexp -line {^xdut a y vpwr 0 weak_p$} $deck] \
        [regexp -line {^\.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0\.15$} $deck] \
        [regexp -line {^set num_threads=1$} $deck]
} -result {1 1 1 1 1 1}

test delay-deck-2 {the default step ties the largest step to the print step, -fixed takes 1 ps} -body {
    set default [::weft::bench::delay::point_deck weak_p [file join $cases weak_p.spice] 0.1223 10 tt 0]
    set fixed [::weft::bench::delay::point_deck weak_p [file join $cases weak_p.spice] 0.1223 10 tt 1]
    regexp -line {^tran (\S+) \S+ 0 (\S+)$} $default -> print largest
    list [expr {$print eq $largest}] [regexp -line {^tran 1p \S+ 0 1p$} $fixed]
} -result {1 1}

test delay-deck-3 {the input ramp takes slew / 0.6 from rail to rail} -body {
    set deck [::weft::bench::delay::point_deck weak_p [file join $cases weak_p.spice] 0.3 10 tt 0]
    regexp -line {^vin a 0 pwl\((.*)\)$} $deck -> points
    set times [lmap {time level} $points {string trimright $time n}]
    list [format %.6f [expr {[lindex $times 2] - [lindex $times 1]}]] \
        [format %.6f [expr {[lindex $times 4] - [lindex $times 3]}]] \
        [lmap {time level} $points {set level}]
} -result {0.500000 0.500000 {0 0 1.8 1.8 0 0}}

test delay-deck-4 {the fanout-of-4 deck holds the shaping stage, the stage under test, 4 loads and 16 behind them} -body {
    set deck [::weft::bench::delay::fo4_deck INVX1 [file join $cases weak_p.spice] 0]
    list [llength [regexp -all -inline -line {^x\S+ \S+ \S+ vpwr 0 INVX1$} $deck]] \
        [regexp -line {^xshape in a vpwr 0 INVX1$} $deck] [regexp -line {^xdut a y vpwr 0 INVX1$} $deck] \
        [llength [regexp -all -inline -line {^xload\d y b\d } $deck]] \
        [llength [regexp -all -inline -line {^xload\d\d b\d c\d\d } $deck]]
} -result {22 1 1 4 16}

# Parser

test delay-parse-1 {every figure is read} -body {
    parse_pairs $good
} -result {tf 5.911870e-11 tr 5.970234e-11 slew_rise 1.222998e-10 slew_fall 1.223004e-10 settle_low 8.158986e-07 settle_high 1.800000e+00}

test delay-parse-2 {tf and tr in either order give the same figures} -body {
    set swapped [list tr 5.970234e-11 tf 5.911870e-11 {*}[lrange $good 4 end]]
    set first [parse_pairs $good]
    set second [parse_pairs $swapped]
    list [dict get $first tf] [dict get $first tr] [dict get $second tf] [dict get $second tr]
} -result {5.911870e-11 5.970234e-11 5.911870e-11 5.970234e-11}

test delay-parse-3 {a missing line fails} -body {
    parse_pairs [dict remove $good tr]
} -returnCodes error -result "no result line for tr (deck deck.sp, log deck.log)"

test delay-parse-4 {a garbled number fails} -body {
    parse_pairs [dict replace $good tf 5.9x1870e-11]
} -returnCodes error -match glob -result "garbled result line 'tf *= *5.9x1870e-11 targ=*' (deck deck.sp, log deck.log)"

test delay-parse-5 {an empty value fails} -body {
    ::weft::bench::delay::parse "tf = \n[output_of [dict remove $good tf]]" $::point_names $::levels deck.sp deck.log
} -returnCodes error -match glob -result "garbled result line 'tf =' *"

test delay-parse-6 {a failed measurement fails} -body {
    set output "[output_of [dict remove $good tf]]\n meas tran tf trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1 failed!"
    ::weft::bench::delay::parse $output $::point_names $::levels deck.sp deck.log
} -returnCodes error -match glob -result "measurement tf failed: *(deck deck.sp, log deck.log)"

test delay-parse-7 {the error line of a failed measurement alone fails} -body {
    set output "[output_of [dict remove $good tr]]\nError: measure  tr  trig(TARG) : out of interval"
    ::weft::bench::delay::parse $output $::point_names $::levels deck.sp deck.log
} -returnCodes error -match glob -result "measurement tr failed: *"

test delay-parse-8 {a figure reported twice fails} -body {
    parse_pairs [concat $good {tf 5.911870e-11}]
} -returnCodes error -result "tf reported twice (deck deck.sp, log deck.log)"

test delay-parse-9 {a zero delay fails} -body {
    parse_pairs [dict replace $good tr 0.000000e+00]
} -returnCodes error -match glob -result "tr = 0.000000e+00 is not a positive time *"

test delay-parse-10 {a negative delay fails} -body {
    parse_pairs [dict replace $good tf -1.000000e-12]
} -returnCodes error -match glob -result "tf = -1.000000e-12 is not a positive time *"

test delay-parse-11 {a zero input slew fails} -body {
    parse_pairs [dict replace $good slew_fall 0]
} -returnCodes error -match glob -result "slew_fall = 0 is not a positive time *"

test delay-parse-12 {a settled level may be zero or below} -body {
    dict get [parse_pairs [dict replace $good settle_low -3.2e-06]] settle_low
} -result -3.2e-06

# Settling

set vdd 1.8
test delay-settled-1 {Y just inside 2% of the supply at both rails passes} -body {
    ::weft::bench::delay::check_settled {settle_low 0.0359 settle_high 1.7641} $vdd 4.0 deck.sp deck.log
} -result {}

test delay-settled-2 {Y just above 2% of the supply before the rise fails} -body {
    ::weft::bench::delay::check_settled {settle_low 0.0361 settle_high 1.8} $vdd 4.0 deck.sp deck.log
} -returnCodes error -match glob -result "Y is still at 0.0361 V 4 ns after it started to fall*"

test delay-settled-3 {Y just below 98% of the supply at the end fails} -body {
    ::weft::bench::delay::check_settled {settle_low 0 settle_high 1.7639} $vdd 4.0 deck.sp deck.log
} -returnCodes error -match glob -result "Y is still at 1.764 V 4 ns after it started to rise*"

# ngspice errors

test delay-errors-1 {error lines are found, failed measurements and warnings are left to the parser} -body {
    ::weft::bench::delay::errors [join {
        "Circuit: weft delay point"
        "Warning: vector tf is not available"
        "Error: measure  tf  trig(TARG) : out of interval"
        "Error: unknown subckt: xdut a y vpwr 0 invx9"
        "doAnalyses: TRAN:  Timestep too small; time = 1e-10"
        "tf                  =  5.911870e-11"
    } \n]
} -result {{Error: unknown subckt: xdut a y vpwr 0 invx9} {doAnalyses: TRAN:  Timestep too small; time = 1e-10}}

test delay-run-1 {a deck that ngspice reports an error on fails, naming the deck and log} -body {
    set dir [scratch delay-run]
    set text "weft delay run check\n.include [file join $dir missing.spice]\nvpwr vpwr 0 1.8\nr1 vpwr 0 1k\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    ::weft::bench::delay::run $text [file join $dir run] check {tf tr} {}
} -cleanup {
    file delete -force $dir
} -returnCodes error -match regexp -result {^ngspice (reported|failed) .*\(deck .*/run/check\.sp, log .*/run/check\.log\)$}

# Bad command lines

set project [bench_project delay-bad]
set rc [file join $cases rc_inverter.spice]
set bad_commands [list \
    {} \
    {sweep -cell rc_inverter} \
    [list point -cell rc_inverter -netlist $rc -slew 1 -load 10 -fanout 4] \
    [list point -cell rc_inverter -netlist $rc -slew 1] \
    [list point -cell rc_inverter -netlist $rc -slew 1 -load] \
    [list point -cell rc_inverter -netlist $rc -slew 1 -load 10 -load 20] \
    [list point -cell rc_inverter -netlist [file join $cases nothing.spice] -slew 1 -load 10] \
    [list point -cell INVX4 -netlist $rc -slew 1 -load 10] \
    [list point -cell bad_ports -netlist [file join $cases bad_ports.spice] -slew 1 -load 10] \
    [list point -cell rc_inverter -netlist $rc -slew 0 -load 10] \
    [list point -cell rc_inverter -netlist $rc -slew -1 -load 10] \
    [list point -cell rc_inverter -netlist $rc -slew 1 -load ten] \
    [list point -cell rc_inverter -netlist $rc -slew 1 -load 1e] \
    [list point -cell rc_inverter -netlist $rc -slew Inf -load 10] \
    [list point -cell rc_inverter -netlist $rc -slew 1 -load 10 -corner ff] \
    [list fo4 -cell rc_inverter -netlist $rc -slew 1] \
    [list fo4 -cell rc_inverter -netlist $rc -corner ss] \
    [list fo4 -netlist $rc]]
set index 0
foreach command $bad_commands {
    incr index
    test delay-command-$index "run.tcl refuses '$command' and writes nothing" -body {
        lassign [run_bench $project run.tcl {*}$command] status output
        list $status [regexp {^delay: \S} $output] [file exists [file join $project build]]
    } -result {1 1 0}
}

test delay-command-messages {the refusals say what is wrong} -body {
    set messages {}
    foreach command [lrange $bad_commands 1 end] {
        lappend messages [lindex [split [lindex [run_bench $project run.tcl {*}$command] 1] \n] 0]
    }
    lmap message $messages {regsub {/\S*/} $message {.../}}
} -result {{delay: unknown mode 'sweep'} {delay: unknown option '-fanout' for point} {delay: option -load is required} {delay: option -load needs a value} {delay: option -load given twice} {delay: netlist .../nothing.spice is missing or unreadable} {delay: netlist .../rc_inverter.spice has no '.subckt INVX4 A Y VPWR VGND' line} {delay: netlist .../bad_ports.spice has no '.subckt bad_ports A Y VPWR VGND' line} {delay: -slew must be a positive number, got '0'} {delay: -slew must be a positive number, got '-1'} {delay: -load must be a positive number, got 'ten'} {delay: -load must be a positive number, got '1e'} {delay: -slew must be a positive number, got 'Inf'} {delay: unknown corner 'ff' (known: tt, ss)} {delay: unknown option '-slew' for fo4} {delay: unknown option '-corner' for fo4} {delay: option -cell is required}}

test delay-extract-1 {extract.tcl refuses bad arguments and writes nothing} -body {
    set out [file join $project out INVX4.spice]
    set result {}
    foreach command [list {INVX4 c} [list INVX4 lc $out] [list INVX4 rc $out]] {
        lassign [run_bench $project extract.tcl {*}$command] status output
        lappend result $status [lindex [split $output \n] 0]
    }
    list {*}$result [file exists [file join $project out]] [file exists [file join $project build]]
} -result {1 {extract: expected 3 arguments, got 2} 1 {extract: parasitics must be c or rc, got 'lc'} 1 {extract: build/cells/INVX4/INVX4.mag is missing (run make all)} 0 0}

test delay-extract-2 {extract.tcl fails clearly when signoff is not on PATH} -body {
    set path $::env(PATH)
    set ::env(PATH) [file dirname [info nameofexecutable]]
    try {
        lassign [run_bench $project extract.tcl INVX4 rc [file join $project out INVX4.spice]] status output
    } finally {
        set ::env(PATH) $path
    }
    list $status $output [file exists [file join $project out]]
} -result {1 {extract: signoff is not on PATH} 0}

test delay-extract-3 {a failed extraction fails clearly and writes no netlist} -setup {
    set dir [bench_project delay-extract-bad {bench src signoff tech}]
    file mkdir [file join $dir build cells BAD]
    close [open [file join $dir build cells BAD BAD.mag] w]
    close [open [file join $dir build cells BAD BAD.lef] w]
    set handle [open [file join $dir build cells BAD BAD.spice] w]
    puts $handle ".subckt BAD A Y VPWR VGND\n.ends"
    close $handle
} -body {
    lassign [run_bench $dir extract.tcl BAD c [file join $dir out BAD.spice]] status output
    list $status [regexp {extract: signoff extract failed: 'FAIL +BAD: .*' \(log .*extract\.log\)} $output] \
        [file exists [file join $dir out]]
} -cleanup {
    file delete -force $dir
} -result {1 1 0}

file delete -force $project

# Hand calculation and the sense of the edges

set project [bench_project delay-ideal]

test delay-rc-1 {an ideal inverter through 1 kohm into 10 fF is delayed by RC = 10 ps on both edges} -body {
    set figures [bench_figures $project rc_inverter point -cell rc_inverter -netlist $rc -slew 1 -load 10]
    list [expr {abs([dict get $figures tf] - 10) <= 0.5}] [expr {abs([dict get $figures tr] - 10) <= 0.5}]
} -result {1 1}

test delay-rc-2 {the input's 20% to 80% time is the asked slew within 1 ps on both edges} -body {
    set figures [bench_figures $project rc_inverter point -cell rc_inverter -netlist $rc -slew 0.25 -load 10]
    list [expr {abs([dict get $figures slew_rise] - 250) <= 1}] [expr {abs([dict get $figures slew_fall] - 250) <= 1}]
} -result {1 1}

test delay-weak-p {a weak P makes the output's rise far slower than its fall} -body {
    set figures [bench_figures $project weak_p point -cell weak_p -netlist [file join $cases weak_p.spice] -slew 0.1223 -load 10]
    expr {[dict get $figures tr] > 2 * [dict get $figures tf]}
} -result 1

test delay-window-1 {an output that never crosses 50% in the run fails and prints no figures} -body {
    lassign [run_bench $project run.tcl point -cell rc_inverter -netlist $rc -slew 1 -load 100000] status output
    puts "delay: rc_inverter at 100 pF: [lindex [split $output \n] end]"
    list $status [regexp {measurement t[fr] failed} $output] [regexp {tf_ps} $output]
} -result {1 1 0}

test delay-window-2 {an output that crosses 50% but does not settle before the next edge fails} -body {
    lassign [run_bench $project run.tcl point -cell rc_inverter -netlist $rc -slew 1 -load 2000] status output
    list $status [regexp {Y is still at \S+ V 4 ns after it started to fall} $output] [regexp {tf_ps} $output]
} -result {1 1 0}

file delete -force $project

# Second simulation on extracted netlists

set project [bench_project delay-extracted {bin src tech signoff bench block}]

# Generate a cell and extract it, in the scratch project and never in the project's own build
proc extract {cell parasitics} {
    if {![regexp {^INVX(\d+)$} $cell -> drive]} {
        error "no drive in the name $cell"
    }
    puts "delay: generating $cell in [file tail $::project]"
    lassign [run_weft $::project gen inv -drive $drive] status output
    if {$status} {
        error "weft gen inv -drive $drive failed:\n$output"
    }
    set out [file join $::project nets ${cell}_$parasitics.spice]
    lassign [run_bench $::project extract.tcl $cell $parasitics $out] status output
    puts "delay: [lindex [split $output \n] end]"
    if {$status} {
        error "extraction of $cell failed:\n$output"
    }
    return $out
}

test delay-fixed-point {INVX4 with RC at 0.1223 ns and 10 fF: the default step is within 1 ps of a fixed 1 ps step} -body {
    set netlist [extract INVX4 rc]
    set default [bench_figures $project INVX4 point -cell INVX4 -netlist $netlist -slew 0.1223 -load 10]
    set fixed [bench_figures $project INVX4 point -cell INVX4 -netlist $netlist -slew 0.1223 -load 10 -fixed]
    lmap edge {tf tr} {expr {abs([dict get $default $edge] - [dict get $fixed $edge]) <= 1}}
} -result {1 1}

test delay-fixed-fo4 {INVX1 with RC at fanout 4: the default step is within 1 ps of a fixed 1 ps step} -body {
    set netlist [extract INVX1 rc]
    set default [bench_figures $project INVX1 fo4 -cell INVX1 -netlist $netlist]
    set fixed [bench_figures $project INVX1 fo4 -cell INVX1 -netlist $netlist -fixed]
    lmap edge {tf tr} {expr {abs([dict get $default $edge] - [dict get $fixed $edge]) <= 1}}
} -result {1 1}

file delete -force $project

# Report and exit non-zero on a failure when run alone
set failed $::tcltest::numTests(Failed)
cleanupTests
if {[info script] eq $::argv0 && $failed} {
    exit 1
}
