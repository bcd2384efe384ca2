# weft tie bench tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root src weft.tcl]

set cases [file join $::test_root tests cases tie]
set scratch [scratch tie]

proc level {name log} {
    ::weft::tie::level [::weft::tie::cell $name] [file join $::cases $log]
}

# Level

test tie-level-1 {HI's level is VPWR less V(HI) on either side of 100 mV, which the bench does not judge} -body {
    lmap log {hi_inside.log hi_exact.log hi_past.log} {level TIEHI $log}
} -result {99.9 100.0 100.1}

test tie-level-2 {LO's level is V(LO) on either side of 100 mV, which the bench does not judge} -body {
    lmap log {lo_inside.log lo_past.log} {level TIELO $log}
} -result {99.9 100.1}

# Sense

test tie-sense-1 {HI is measured from the printed VPWR, not from 1.8 V} -body {
    level TIEHI hi_low_supply.log
} -result 99.9

test tie-sense-2 {HI above VPWR fails} -body {
    level TIEHI hi_beyond.log
} -returnCodes error -match glob -result "ngspice log */hi_beyond.log puts HI 0.2000 mV beyond its rail"

test tie-sense-3 {a TIELO log read for TIEHI fails} -body {
    level TIEHI lo_inside.log
} -returnCodes error -match glob -result "ngspice log */lo_inside.log gives no v(hi)"

test tie-sense-4 {an unknown tie cell is refused} -body {
    ::weft::tie::cell TIEX
} -returnCodes error -result "unknown tie cell 'TIEX' (known: TIEHI, TIELO)"

# Missing and garbled logs

test tie-bad-1 {a missing log fails} -body {
    level TIEHI none.log
} -returnCodes error -match glob -result "ngspice log */none.log is missing"

test tie-bad-2 {a voltage that is not a number fails} -body {
    level TIEHI hi_garbled.log
} -returnCodes error -match glob -result "ngspice log */hi_garbled.log: v(hi) '1.7001x+00' is not a number"

test tie-bad-3 {a log without the output's voltage fails} -body {
    level TIEHI hi_no_output.log
} -returnCodes error -match glob -result "ngspice log */hi_no_output.log gives no v(hi)"

test tie-bad-4 {a log that gives the output's voltage twice fails} -body {
    level TIEHI hi_twice.log
} -returnCodes error -match glob -result "ngspice log */hi_twice.log gives v(hi) 2 times"

test tie-bad-5 {a log with an ngspice error fails} -body {
    level TIEHI hi_error.log
} -returnCodes error -match glob -result "ngspice reported 'Error: unknown subckt: *' in */hi_error.log"

# Deck

set environment [dict create header /kit/header.spice netlist /cells/tie.spice corner tt_025C_1v80 vdd 1.8]

test tie-deck-1 {TIEHI's deck loads HI with 64 INVX1 inputs and draws 10 uA out of HI} -body {
    set deck [::weft::tie::deck [::weft::tie::cell TIEHI] $environment /cells/INVX1.spice]
    list [regexp -all -line {^xload([0-9]+) hi y\1 vpwr 0 INVX1$} $deck] [regexp -all -line {^i} $deck] \
        [regexp -line {^iload hi 0 dc 10u$} $deck] [regexp -line {^xtie hi vpwr 0 TIEHI$} $deck] \
        [regexp -line {^vpwr vpwr 0 1.8$} $deck] [regexp -line {^set num_threads=1$} $deck] \
        [regexp -all -line {^\.include} $deck]
} -result {64 1 1 1 1 1 3}

test tie-deck-2 {TIELO's deck drives 10 uA into LO} -body {
    set deck [::weft::tie::deck [::weft::tie::cell TIELO] $environment /cells/INVX1.spice]
    list [regexp -all -line {^xload([0-9]+) lo y\1 vpwr 0 INVX1$} $deck] [regexp -all -line {^i} $deck] \
        [regexp -line {^iload 0 lo dc 10u$} $deck] [regexp -line {^print v\(lo\) v\(vpwr\)$} $deck]
} -result {64 1 1 1}

# The command

set header [model_header [file join $scratch header.spice]]
set project [copy_project [scratch tie-project]]
file mkdir [file join $project cells INVX1]
file copy [file join $::test_root cells INVX1 INVX1.spice] [file join $project cells INVX1 INVX1.spice]
set bench_env [dict create SIGNOFF_HEADER $header SIGNOFF_NETLIST [file join $cases tiehi.spice] \
    SIGNOFF_DIR [file join $scratch command] SIGNOFF_CORNER tt_025C_1v80 SIGNOFF_VDD 1.8 SIGNOFF_TEMP 25]

# Run weft tie in the scratch project with the bench's environment, less the names given
proc run_tie {environment unset args} {
    dict for {name value} $environment {
        if {$name ni $unset} {
            set ::env($name) $value
        }
    }
    file delete -force [dict get $environment SIGNOFF_DIR]
    file mkdir [dict get $environment SIGNOFF_DIR]
    try {
        run_weft $::project tie {*}$args
    } finally {
        dict for {name value} $environment {
            unset -nocomplain ::env($name)
        }
    }
}

# Files that a refused run must not leave
proc written {} {
    list [tree [dict get $::bench_env SIGNOFF_DIR]] [file exists [file join $::project build]]
}

test tie-cli-1 {no cell is refused} -body {
    lassign [run_tie $bench_env {}] status output
    list $status [string match "*tie needs exactly one cell name*" $output] {*}[written]
} -result {1 1 {} 0}

test tie-cli-2 {a cell that is not a tie cell is refused} -body {
    lassign [run_tie $bench_env {} INVX1] status output
    list $status [string match "*unknown tie cell 'INVX1'*" $output] {*}[written]
} -result {1 1 {} 0}

test tie-cli-3 {without SIGNOFF_NETLIST the bench is refused and prints no figure} -body {
    lassign [run_tie $bench_env SIGNOFF_NETLIST TIEHI] status output
    list $status [string match "*tie runs as a signoff command bench, and SIGNOFF_NETLIST is not set*" $output] \
        [regexp {level_mv} $output] {*}[written]
} -result {1 1 0 {} 0}

test tie-cli-4 {without SIGNOFF_HEADER and SIGNOFF_TEMP the bench is refused and prints no figure} -body {
    lassign [run_tie $bench_env {SIGNOFF_HEADER SIGNOFF_TEMP} TIELO] status output
    list $status [string match "*SIGNOFF_HEADER, SIGNOFF_TEMP are not set*" $output] \
        [regexp {level_mv} $output] {*}[written]
} -result {1 1 0 {} 0}

test tie-cli-5 {a supply that is not a number is refused} -body {
    lassign [run_tie [dict replace $bench_env SIGNOFF_VDD 1v8] {} TIEHI] status output
    list $status [string match "*SIGNOFF_VDD '1v8' is not a supply in V*" $output] {*}[written]
} -result {1 1 {} 0}

test tie-cli-6 {a netlist without the cell's subcircuit is refused} -body {
    lassign [run_tie $bench_env {} TIELO] status output
    list $status [string match "*has no '.subckt TIELO LO VPWR VGND' line*" $output] {*}[written]
} -result {1 1 {} 0}

test tie-cli-7 {a project without the INVX1 netlist is refused} -body {
    set inverter [file join $project cells INVX1 INVX1.spice]
    file rename $inverter $inverter.saved
    try {
        lassign [run_tie $bench_env {} TIEHI] status output
    } finally {
        file rename $inverter.saved $inverter
    }
    list $status [string match "*netlist * is missing*" $output] {*}[written]
} -result {1 1 {} 0}

test tie-cli-8 {an ngspice error fails the bench with no figure} -body {
    lassign [run_tie [dict replace $bench_env SIGNOFF_NETLIST [file join $cases no_model.spice]] {} TIEHI] status output
    list $status [string match "*ngspice failed with 'Error: unknown subckt*(deck *tie.sp, log *tie.log)*" $output] \
        [regexp {level_mv} $output]
} -result {1 1 0}

test tie-cli-9 {an unknown option is refused} -body {
    lassign [run_tie $bench_env {} TIEHI -corner tt] status output
    list $status [string match "*unknown option '-corner' of tie*" $output] {*}[written]
} -result {1 1 {} 0}

# Level against a hand calculation from the tie device's on-resistance, at TT 1.8 V 25 C

# Run a small deck in a folder of its own and return its log
proc ngspice_log {folder lines} {
    file mkdir $folder
    foreach {name text} [list hand.sp [join $lines \n]\n .spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\n"] {
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b -o hand.log hand.sp
    } finally {
        cd $here
    }
    slurp [file join $folder hand.log]
}

# Voltage of one node that a log prints
proc printed {log node} {
    if {![regexp -line "^v\\($node\\) = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
        error "no v($node) in:\n$log"
    }
    return $value
}

# Hand level in mV: 10 uA times the on-resistance of the tie device at 2 mV across it, with its gate at n1
#   device: pfet or nfet; the tie cell's own deck gives n1
proc hand_level {cell netlist device} {
    set name [dict get $cell name]
    set output [string tolower [dict get $cell output]]
    set folder [file join $::scratch hand_$name]
    set load [expr {$device eq "pfet" ? "iload $output 0 dc 10u" : "iload 0 $output dc 10u"}]
    set log [ngspice_log [file join $folder n1] [list "n1 of $name" ".include \"$::header\"" \
        ".include \"$netlist\"" "vpwr vpwr 0 1.8" "xtie $output vpwr 0 $name" $load \
        ".control" "set num_threads=1" "option numdgt=12" "op" "print v(xtie.n1)" ".endc" ".end"]]
    set gate [printed $log xtie.n1]

    # Drain 2 mV from the source, source and body on the device's rail, diffusions as in the tie netlist
    set rail [expr {$device eq "pfet" ? 1.8 : 0}]
    set drain [expr {$device eq "pfet" ? 1.798 : 0.002}]
    set log [ngspice_log [file join $folder device] [list "$device of $name at 2 mV" ".include \"$::header\"" \
        "vs s 0 $rail" "vg g 0 $gate" "vd d 0 $drain" \
        "xdevice d g s s sky130_fd_pr__${device}_01v8 L=0.15 W=[expr {$device eq "pfet" ? 1.66 : 0.605}] nf=1\
            ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'" \
        ".control" "set num_threads=1" "option numdgt=12" "op" "print i(vd)" ".endc" ".end"]]
    if {![regexp -line {^i\(vd\) = (\S+)$} $log -> current] || ![string is double -strict $current]} {
        error "no i(vd) in:\n$log"
    }
    set resistance [expr {0.002 / abs($current)}]
    dict create gate $gate resistance $resistance level [expr {10e-6 * $resistance * 1e3}]
}

# Run the bench on a tie netlist and return its level in mV and its output
proc bench_level {name netlist} {
    lassign [run_tie [dict replace $::bench_env SIGNOFF_NETLIST $netlist] {} $name] status output
    if {$status || ![regexp -line {^level_mv = (\S+)$} $output -> level]} {
        error "weft tie $name failed:\n$output"
    }
    list $level $output
}

foreach {name netlist device} {TIEHI tiehi.spice pfet TIELO tielo.spice nfet} {
    test tie-hand-[string tolower $name] "$name's level is within 25% of 10 uA times the $device's on-resistance" -body {
        set netlist [file join $cases $netlist]
        puts "tie: $name on [file tail $netlist], bench and hand calculation"
        lassign [bench_level $name $netlist] level output
        set hand [hand_level [::weft::tie::cell $name] $netlist $device]
        puts [format "tie: %s bench %.4f mV; %s gate at %.6f V, on-resistance %.1f ohm, hand %.4f mV" $name $level \
            $device [dict get $hand gate] [dict get $hand resistance] [dict get $hand level]]
        list [regexp -all -line {^level_mv = } $output] [regexp -nocase {limit|pass|fail} $output] \
            [expr {abs($level - [dict get $hand level]) <= 0.25 * [dict get $hand level]}]
    } -result {1 0 1}
}

file delete -force $project $scratch

set failed $::tcltest::numTests(Failed)
cleanupTests
if {[info script] eq $::argv0 && $failed} {
    exit 1
}
