# weft balance bench tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root src weft.tcl]

set cases [file join $::test_root tests cases balance]
set operating_cases [file join $::test_root tests cases balance_operating]
set tt_liberty [file join $::test_root lib weft__tt_025C_1v80.lib]
set scratch [scratch balance]
set ::weft::balance::results [file join $scratch results]

proc figures {name {operating_load ""}} {
    ::weft::balance::figures [file join $::cases $name] $operating_load
}

proc summary {name} {
    set figures [figures $name]
    list [dict get $figures worst_pct] [dict get $figures misses] [dict get $figures clock_worst_pct]
}

# Limit and percentage

test balance-limit-1 {a point just over 10% is a miss} -body {
    summary just_over.tsv
} -result {10.01 1 10.01}

test balance-limit-2 {a point just under 10% is no miss} -body {
    summary just_under.tsv
} -result {9.99 0 9.99}

test balance-limit-3 {a point at exactly 10% is no miss} -body {
    summary exactly_ten.tsv
} -result {10.0 0 10.0}

test balance-limit-4 {the limit is one variable} -body {
    set saved $::weft::balance::limit
    set ::weft::balance::limit 10.02
    try {
        dict get [figures just_over.tsv] misses
    } finally {
        set ::weft::balance::limit $saved
    }
} -result 0

test balance-order-1 {rise above fall and fall above rise give the same percentage} -body {
    list [::weft::balance::percent 0.214 0.186] [::weft::balance::percent 0.186 0.214]
} -result {14.0 14.0}

test balance-order-2 {tables with the worst point's delays either way round give the same figures} -body {
    list [summary rise_over.tsv] [summary fall_over.tsv]
} -result {{14.0 1 14.0} {14.0 1 14.0}}

test balance-worst-1 {the worst point is found when it comes first} -body {
    summary worst_first.tsv
} -result {14.0 2 14.0}

test balance-worst-2 {the worst point is found when it comes last} -body {
    summary worst_last.tsv
} -result {14.0 2 12.0}

test balance-clock-1 {clock_worst_pct ignores a worse point at 0.6507428 ns and counts the one at 0.2823108 ns} -body {
    summary clock.tsv
} -result {15.0 1 6.0}

# Energy columns

test balance-energy-1 {a negative and a zero internal energy are read as they stand} -body {
    set rows [::weft::balance::read_table [file join $cases energy_signs.tsv]]
    list [lindex $rows 0] [lindex $rows 1]
} -result {{0.01 0.0005 0.05025 0.04975 60.0 -2.4988} {0.01 0.001680211 0.1509 0.1491 0.0 50.25}}

test balance-energy-2 {the energies leave the figures as they are} -body {
    list [summary energy_signs.tsv] [summary just_under.tsv]
} -result {{4.0 0 3.4} {9.99 0 9.99}}

test balance-energy-3 {a row turns the measurement's energies in pJ into fJ} -body {
    ::weft::balance::row 0.1224745000 0.01897367 [dict create cell_rise 0.1234567 cell_fall 0.1 \
        rise_power 0.0595505 fall_power -0.0024988 rise_transition 0.05 fall_transition 0.04]
} -result {0.1224745 0.01897367 0.123457 0.100000 59.5505 -2.4988}

# Cell description

test balance-cell-1 {a candidate's own description gives the bench its drive and sense, with no table entry} -body {
    set description [::weft::cells::buffer clkbuf 12 2 [dict create stages {{wn 605 wp 1660} {wn 605 wp 1430}} taper 4 load 0]]
    ::weft::balance::bench_cell CLKBUFX12 $description
} -result {name CLKBUFX12 drive 12 sense positive}

test balance-cell-2 {a library cell is described from its name} -body {
    ::weft::balance::cell INVX2
} -result {name INVX2 drive 2 sense negative}

# Operating region, bounded in these tables at 0.04885 pF, between their loads 0.04884 and 0.04886 pF

proc operating {name {load 0.04885}} {
    set figures [::weft::balance::figures [file join $::operating_cases $name] $load]
    list [dict get $figures operating_pct] [dict get $figures operating_point]
}

test balance-operating-1 {a point just inside the load bound is counted, one just past it and one at the next slew are not} -body {
    set figures [::weft::balance::figures [file join $operating_cases edge.tsv] 0.04885]
    list [dict get $figures worst_pct] [dict get $figures clock_worst_pct] [dict get $figures operating_pct] \
        [dict get $figures operating_point] [dict get $figures operating_load]
} -result {9.0 9.0 6.0 {0.2823108 0.04884 0.206 0.194} 0.04885}

test balance-operating-2 {a bound just past 0.04886 pF takes in the 9% point} -body {
    operating edge.tsv 0.04887
} -result {9.0 {0.2823108 0.04886 0.209 0.191}}

test balance-operating-3 {a bound just below 0.04884 pF leaves out the 6% point} -body {
    set result [operating edge.tsv 0.04883]
    list [expr {[lindex $result 0] < 3.0}] [lindex $result 1 1]
} -result {1 0.01897367}

test balance-operating-4 {a slew bound just below 0.2823108 ns leaves out the 6% point, one just above keeps it} -body {
    set saved $::weft::balance::clock_slew
    try {
        set ::weft::balance::clock_slew 0.28221
        set outside [operating edge.tsv]
        set ::weft::balance::clock_slew 0.28222
        set inside [operating edge.tsv]
    } finally {
        set ::weft::balance::clock_slew $saved
    }
    list [expr {[lindex $outside 0] < 3.0}] [lindex $outside 1 0] [lindex $inside 0]
} -result {1 0.1224745 6.0}

test balance-operating-5 {the larger of 7% and 5% wins, first or last, with either edge slower} -body {
    list [operating larger_first.tsv] [operating larger_last.tsv]
} -result {{7.0 {0.01 0.0005 0.193 0.207}} {7.0 {0.2823108 0.04884 0.207 0.193}}}

test balance-operating-6 {without a bound the figures leave operating_pct out, as the kit's cells need} -body {
    dict exists [::weft::balance::figures [file join $operating_cases edge.tsv]] operating_pct
} -result 0

test balance-operating-7 {a bound below every load of the table fails} -body {
    ::weft::balance::figures [file join $operating_cases edge.tsv] 0.0004
} -returnCodes error -match glob -result "balance table */edge.tsv has no point at an input slew up to 0.2823 ns and a load up to 0.0004 pF, so no operating_pct"

test balance-operating-8 {a bound of 0 or not a number fails} -body {
    list [catch {::weft::balance::figures [file join $operating_cases edge.tsv] 0} zero] $zero \
        [catch {::weft::balance::figures [file join $operating_cases edge.tsv] 49fF} text] $text
} -result {1 {operating load '0' is not a positive load in pF} 1 {operating load '49fF' is not a positive load in pF}}

test balance-operating-9 {a missing or garbled table fails with a bound too} -body {
    list [catch {figures none.tsv 0.04885} missing] [string match "*none.tsv is missing" $missing] \
        [catch {figures short_row.tsv 0.04885} short] [string match "*line 12 has 3 fields, expected 6" $short]
} -result {1 1 1 1}

test balance-operating-10 {the bound is 4 energy loads of the cell, about 38 fF for CLKBUFX4} -body {
    set description [::weft::cells::lookup CLKBUFX4]
    set bound [::weft::balance::operating_load CLKBUFX4 $description]
    set energy [::weft::energy::load $description]
    puts [format "balance: CLKBUFX4 energy load %.3f fF, operating bound %.3f fF" [expr {$energy * 1000}] [expr {$bound * 1000}]]
    list [expr {abs($bound - 4 * $energy) < 1e-12}] [expr {$bound > 0.030 && $bound < 0.045}]
} -result {1 1}

test balance-operating-11 {a cell without a stage description fails, never giving a bound} -body {
    ::weft::balance::operating_load BUFTEST [dict create name BUFTEST kind buf drive 4]
} -returnCodes error -result {BUFTEST has no stage description, so the balance bench has no energy load to bound operating_pct}

test balance-operating-12 {a missing Liberty fails the bound} -body {
    ::weft::balance::operating_load CLKBUFX4 [::weft::cells::lookup CLKBUFX4] [file join $scratch none.lib]
} -returnCodes error -match glob -result {operating_pct of CLKBUFX4 needs its energy load: */none.lib: no such file}

# A real CLKBUFX4 table at TT beside the committed TT Liberty at the point that gives operating_pct.
# A swapped edge or a factor of 2 in either delay moves the percentage far past the tolerance.
test balance-operating-13 {operating_pct of CLKBUFX4 at TT within 0.5 points or 10% of the TT Liberty at its point} -body {
    set bound [::weft::balance::operating_load CLKBUFX4 [::weft::cells::lookup CLKBUFX4]]
    set figures [::weft::balance::figures [file join $::test_root tests cases study_energy CLKBUFX4_tt.tsv] $bound]
    lassign [dict get $figures operating_point] slew load rise fall
    set liberty_rise [::weft::libtable::interpolate [::weft::libtable::read $tt_liberty CLKBUFX4 Y cell_rise A] $slew $load]
    set liberty_fall [::weft::libtable::interpolate [::weft::libtable::read $tt_liberty CLKBUFX4 Y cell_fall A] $slew $load]
    set liberty_pct [::weft::balance::percent $liberty_rise $liberty_fall]
    set pct [dict get $figures operating_pct]
    puts [format "balance: CLKBUFX4 operating_pct %.4f %% at %s ns, %s pF (rise %.6f, fall %.6f ns); Liberty rise %.6f, fall %.6f ns, %.4f %%" \
        $pct $slew $load $rise $fall $liberty_rise $liberty_fall $liberty_pct]
    list [expr {$slew <= 0.2824 && $load <= $bound}] [expr {($rise > $fall) == ($liberty_rise > $liberty_fall)}] \
        [expr {abs($pct - $liberty_pct) <= 0.5 || abs($pct - $liberty_pct) <= 0.1 * $liberty_pct}]
} -result {1 1 1}

# Printed lines

test balance-lines-1 {four figure lines, then one line a missing point} -body {
    ::weft::balance::lines [figures worst_first.tsv 0.05]
} -result {{worst_pct = 14.0000} {misses = 2} {clock_worst_pct = 14.0000} {operating_pct = 14.0000} {miss at slew 0.01 ns, load 0.0005 pF: rise 0.214000 ns, fall 0.186000 ns, 14.0000 %} {miss at slew 1.5 ns, load 0.72 pF: rise 0.212000 ns, fall 0.188000 ns, 12.0000 %}}

test balance-lines-2 {a table with no miss prints the four figures alone} -body {
    ::weft::balance::lines [figures just_under.tsv 0.05]
} -result {{worst_pct = 9.9900} {misses = 0} {clock_worst_pct = 9.9900} {operating_pct = 9.9900}}

test balance-lines-3 {figures without operating_pct print no lines} -body {
    ::weft::balance::lines [figures just_under.tsv]
} -returnCodes error -match glob -result {key "operating_pct" not known in dictionary}

# Missing and garbled tables

test balance-bad-1 {a missing table fails} -body {
    figures none.tsv
} -returnCodes error -match glob -result "balance table */none.tsv is missing"

test balance-bad-2 {a field that is not a number fails} -body {
    figures non_number.tsv
} -returnCodes error -match glob -result "balance table */non_number.tsv line 26: '0.2x4' is not a number"

test balance-bad-3 {a short row fails} -body {
    figures short_row.tsv
} -returnCodes error -match glob -result "balance table */short_row.tsv line 12 has 3 fields, expected 6"

test balance-bad-4 {a table without its header line fails} -body {
    figures no_header.tsv
} -returnCodes error -match glob -result "balance table */no_header.tsv begins with '0.01*', not the header *"

test balance-bad-5 {a table that lacks one of the 49 points fails} -body {
    figures missing_point.tsv
} -returnCodes error -match glob -result "balance table */missing_point.tsv holds 48 points at 7 loads, expected 49 at 7"

test balance-bad-6 {a table that holds a point twice fails} -body {
    figures repeated_point.tsv
} -returnCodes error -match glob -result "balance table */repeated_point.tsv line 26 repeats the point at slew 0.1224745 ns, load 0.005646216 pF"

test balance-bad-8 {an energy that is not a number fails} -body {
    figures energy_non_number.tsv
} -returnCodes error -match glob -result "balance table */energy_non_number.tsv line 32: 'nan' is not a number"

test balance-bad-9 {a row without its fall energy fails} -body {
    figures short_energy.tsv
} -returnCodes error -match glob -result "balance table */short_energy.tsv line 42 has 5 fields, expected 6"

test balance-bad-10 {a table of delays alone, without the energy columns, fails} -body {
    figures four_columns.tsv
} -returnCodes error -match glob -result "balance table */four_columns.tsv begins with 'slew_ns\tload_pF\trise_ns\tfall_ns', not the header 'slew_ns\tload_pF\trise_ns\tfall_ns\trise_energy_fJ\tfall_energy_fJ'"

test balance-bad-7 {a garbled table writes no markdown and gives no lines} -body {
    set environment [dict create corner tt_025C_1v80 vdd 1.8 temp 25 dir $scratch]
    set status [catch {::weft::balance::summarise BUFTEST $environment [file join $cases short_row.tsv] 0.05} lines]
    list $status [string match "*fields*" $lines] [file exists [file join $::weft::balance::results BUFTEST__tt_025C_1v80.md]]
} -result {1 1 0}

test balance-markdown-1 {a good table writes the run's markdown with its figures and misses} -body {
    set environment [dict create corner tt_025C_1v80 vdd 1.8 temp 25 dir $scratch]
    set lines [::weft::balance::summarise BUFTEST $environment [file join $cases worst_last.tsv] 0.05]
    set text [slurp [file join $::weft::balance::results BUFTEST__tt_025C_1v80.md]]
    list [llength $lines] [lindex [split $text \n] 0] [regexp -all -line {^\| [0-9.]+ \| [0-9.]+ \|} $text] \
        [string match "*| worst_pct | 14.0000 |*| misses | 2 |*| clock_worst_pct | 12.0000 |*| operating_pct | 12.0000 |*" $text] \
        [string match "*loads up to 50.00 fF, 4 times the energy load. Its largest difference is at 0.01 ns and 0.0005 pF*" $text]
} -result {6 {## BUFTEST at tt_025C_1v80} 2 1 1}

# One table point against a plain deck with .meas, on a hand-written buffer

set header [model_header [file join $scratch header.spice]]
set buffer [file join $cases buffer.spice]
set bench [file join $scratch bench]
file mkdir $bench
file copy $header [file join $bench header.spice]

test balance-meas-1 {rise, fall and percentage at 0.0230506 ns and 0.2142588 pF within 1% of .meas} -body {
    array set ::env [list SIGNOFF_HEADER [file join $bench header.spice] SIGNOFF_NETLIST $buffer SIGNOFF_DIR $bench \
        SIGNOFF_CORNER tt_025C_1v80 SIGNOFF_VDD 1.8 SIGNOFF_TEMP 25]
    try {
        set environment [::weft::balance::environment]
    } finally {
        foreach name $::weft::balance::environment {
            unset ::env($name)
        }
    }
    set cell [dict create name BUFTEST drive 4 sense positive]
    puts "balance: BUFTEST at one point, bench and reference deck"
    lassign [lindex [::weft::balance::simulate $cell $environment {{1 5}}] 0] slew load rise fall rise_energy fall_energy
    lassign [reference_delays [file join $scratch reference] $header $buffer BUFTEST positive $slew $load] \
        meas_rise meas_fall
    set pct [::weft::balance::percent $rise $fall]
    set meas_pct [::weft::balance::percent $meas_rise $meas_fall]
    puts [format "balance: bench rise %.4f ns, fall %.4f ns, %.3f %%; .meas rise %.4f ns, fall %.4f ns, %.3f %%" \
        $rise $fall $pct $meas_rise $meas_fall $meas_pct]
    list $slew $load [expr {abs($rise - $meas_rise) <= 0.01 * $meas_rise}] \
        [expr {abs($fall - $meas_fall) <= 0.01 * $meas_fall}] [expr {abs($pct - $meas_pct) <= 0.01 * $meas_pct}]
} -result {0.0230506 0.2142588 1 1 1}

# A slip of a factor 1000 in either direction puts the internal energy outside these bounds
test balance-meas-3 {the point's internal energy lies between 1 fJ and the load's C VDD^2 of 694 fJ} -body {
    puts [format "balance: internal energy rise %.3f fJ, fall %.3f fJ" $rise_energy $fall_energy]
    set internal [expr {$rise_energy + $fall_energy}]
    list [expr {$internal > 1.0}] [expr {$internal < 0.2142588 * 1.8 * 1.8 * 1000.0}]
} -result {1 1}

test balance-meas-2 {the session leaves signoff's own files in the bench's folder} -body {
    list [file exists [file join $bench header.spice]] [file exists [file join $bench session.sp]] \
        [file exists [file join $bench point_1_5]]
} -result {1 1 1}

# The command

set project [copy_project [scratch balance-project]]

# Give the copy the committed TT Liberty, which the bench reads for its operating load
file mkdir [file join $project lib]
file copy $tt_liberty [file join $project lib]
set bench_env [dict create SIGNOFF_HEADER $header SIGNOFF_NETLIST [file join $::test_root tests cases char no_model.spice] \
    SIGNOFF_DIR [file join $scratch command] SIGNOFF_CORNER tt_025C_1v80 SIGNOFF_VDD 1.8 SIGNOFF_TEMP 25]

# Run weft balance in the scratch project with the bench's environment, less the names given
proc run_balance {environment unset args} {
    dict for {name value} $environment {
        if {$name ni $unset} {
            set ::env($name) $value
        }
    }
    file delete -force [dict get $environment SIGNOFF_DIR]
    file mkdir [dict get $environment SIGNOFF_DIR]
    try {
        run_weft $::project balance {*}$args
    } finally {
        dict for {name value} $environment {
            unset -nocomplain ::env($name)
        }
    }
}

# Files that a refused or failed run must not leave
proc written {} {
    list [tree [dict get $::bench_env SIGNOFF_DIR]] [file exists [file join $::project build]] \
        [file exists [file join $::project reports]]
}

test balance-cli-1 {no cell is refused} -body {
    lassign [run_balance $bench_env {}] status output
    list $status [string match "*balance needs exactly one cell name*" $output] {*}[written]
} -result {1 1 {} 0 0}

test balance-cli-2 {an unknown cell is refused} -body {
    lassign [run_balance $bench_env {} INVY1] status output
    list $status [string match "*unknown cell 'INVY1'*" $output] {*}[written]
} -result {1 1 {} 0 0}

test balance-cli-3 {without SIGNOFF_NETLIST the bench is refused} -body {
    lassign [run_balance $bench_env SIGNOFF_NETLIST INVX1] status output
    list $status [string match "*SIGNOFF_NETLIST is not set*" $output] {*}[written]
} -result {1 1 {} 0 0}

test balance-cli-4 {a cell without an arc is refused} -body {
    lassign [run_balance $bench_env {} TAP] status output
    list $status [string match "*TAP has no arc from A to Y*" $output] {*}[written]
} -result {1 1 {} 0 0}

test balance-cli-5 {a netlist without the cell's subcircuit is refused} -body {
    lassign [run_balance [dict replace $bench_env SIGNOFF_NETLIST $buffer] {} INVX1] status output
    list $status [string match "*has no '.subckt INVX1 A Y VPWR VGND' line*" $output] {*}[written]
} -result {1 1 {} 0 0}

test balance-cli-6 {an ngspice error fails the bench with no figure lines} -body {
    lassign [run_balance $bench_env {} INVX1] status output
    list $status [string match "*deck *session.sp, log *session.log*" $output] [regexp {_pct =|misses =} $output] \
        [glob -nocomplain -directory [file join $project build balance] *.md]
} -result {1 1 0 {}}

test balance-cli-7 {a failed measurement fails the bench with no figure lines} -body {
    set environment [dict replace $bench_env SIGNOFF_NETLIST [file join $::test_root tests cases char stuck.spice]]
    lassign [run_balance $environment {} INVX1] status output
    list $status [string match "*its starting rail*" $output] [regexp {_pct =|misses =} $output] \
        [glob -nocomplain -directory [file join $project build balance] *.md]
} -result {1 1 0 {}}

test balance-env-1 {a supply that is not a number is refused} -body {
    lassign [run_balance [dict replace $bench_env SIGNOFF_VDD 1v8] {} INVX1] status output
    list $status [string match "*SIGNOFF_VDD '1v8' is not a supply in V*" $output] {*}[written]
} -result {1 1 {} 0 0}

test balance-cli-8 {an unknown option is refused} -body {
    lassign [run_balance $bench_env {} -cells INVX1] status output
    list $status [string match "*unknown option '-cells' of balance*" $output]
} -result {1 1}

test balance-cli-9 {-results without a folder is refused} -body {
    lassign [run_balance $bench_env {} INVX1 -results] status output
    list $status [string match "*-results needs a folder*" $output] {*}[written]
} -result {1 1 {} 0 0}

test balance-cli-10 {-results naming no folder is refused} -body {
    lassign [run_balance $bench_env {} INVX1 -results [file join $project nofolder]] status output
    list $status [string match "*-results names * which is not a folder*" $output] {*}[written]
} -result {1 1 {} 0 0}

test balance-cli-11 {a failed run with -results leaves no list in that folder} -body {
    set folder [file join $scratch own_results]
    file mkdir $folder
    lassign [run_balance $bench_env {} INVX1 -results $folder] status output
    list $status [glob -nocomplain -directory $folder *.md] [file exists [file join $project build balance]]
} -result {1 {} 0}

# The report

test balance-cli-12 {without the committed TT Liberty the bench fails before it simulates, with no figure lines} -body {
    set copied [file join $project lib weft__tt_025C_1v80.lib]
    file rename $copied $copied.away
    try {
        lassign [run_balance $bench_env {} INVX1] status output
    } finally {
        file rename $copied.away $copied
    }
    list $status [string match "*operating_pct of INVX1 needs its energy load: *weft__tt_025C_1v80.lib: no such file*" $output] \
        [regexp {_pct =|misses =} $output] {*}[written]
} -result {1 1 0 {} 0 0}

test balance-cli-13 {a cell without a stage description fails before it simulates, with no figure lines} -body {
    array set ::env [list SIGNOFF_HEADER [file join $bench header.spice] SIGNOFF_NETLIST $buffer \
        SIGNOFF_DIR [file join $scratch nostages] SIGNOFF_CORNER tt_025C_1v80 SIGNOFF_VDD 1.8 SIGNOFF_TEMP 25]
    file mkdir [file join $scratch nostages]
    try {
        set status [catch {::weft::balance::main BUFTEST [dict create name BUFTEST kind buf drive 4]} message]
    } finally {
        foreach name $::weft::balance::environment {
            unset ::env($name)
        }
    }
    list $status $message [tree [file join $scratch nostages]] \
        [file exists [file join $::weft::balance::results BUFTEST__tt_025C_1v80.md]]
} -result {1 {BUFTEST has no stage description, so the balance bench has no energy load to bound operating_pct} {} 0}

test balance-report-1 {the report with no results fails} -body {
    file delete -force [file join $project build balance]
    lassign [run_weft $project balance -report] status output
    list $status [string match "*no bench results in build/balance*" $output] [file exists [file join $project reports balance.md]]
} -result {1 1 0}

test balance-report-2 {the report gathers every run's markdown under a heading that names the runs} -body {
    set folder [file join $project build balance]
    file mkdir $folder
    foreach corner {tt_025C_1v80 ss_100C_1v60} {
        set handle [open [file join $folder CLKBUFX4__$corner.md] w]
        puts $handle "## CLKBUFX4 at $corner\n\nrun at $corner"
        close $handle
    }
    lassign [run_weft $project balance -report] status output
    set text [slurp [file join $project reports balance.md]]
    list $status [lindex [split $text \n] 0] \
        [string match "*Generated by `weft balance -report`*for CLKBUFX4 at ss_100C_1v60, tt_025C_1v80*" $text] \
        [regexp -all -line {^## CLKBUFX4 at} $text]
} -result {0 {# Rise and fall delay balance} 1 2}

file delete -force $project $scratch

set failed $::tcltest::numTests(Failed)
cleanupTests
if {[info script] eq $::argv0 && $failed} {
    exit 1
}
