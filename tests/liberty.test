# weft Liberty writer and library merge tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root src weft.tcl]

set corner [lindex [::weft::corners::select tt_025C_1v80] 0]
set slews $::weft::char::slews
set loads [::weft::char::loads 1]

# Tables whose every entry differs, so that a swapped row, column or group shows
proc tables {} {
    set tables [dict create]
    set offset 0
    foreach group {cell_rise rise_transition cell_fall fall_transition rise_power fall_power} {
        set rows {}
        for {set s 0} {$s < 7} {incr s} {
            set row {}
            for {set l 0} {$l < 7} {incr l} {
                lappend row [expr {$offset + 0.01 * $s + 0.001 * $l}]
            }
            lappend rows $row
        }
        dict set tables $group $rows
        incr offset
    }
    return $tables
}

# Write a one-inverter library into a scratch file
proc write_library {name tables} {
    set cell [::weft::liberty::logic_cell INVX1 inv negative 6.3936 $::slews $::loads $tables \
        {low 0.5 high 600} {rise 0.0032 fall 0.0031}]
    set path [file join [scratch liberty-$name] weft__tt_025C_1v80.lib]
    set handle [open $path w]
    puts -nonewline $handle [::weft::liberty::library $::corner [list $cell \
        [::weft::liberty::physical_cell TAP 3.1968]]]
    close $handle
    return $path
}

test liberty-write-1 {each table reads back from its own group, rows by slew and columns by load} -body {
    set path [write_library round [tables]]
    set result {}
    foreach group {cell_rise rise_transition cell_fall fall_transition rise_power fall_power} offset {0 1 2 3 4 5} {
        set table [::weft::libtable::read $path INVX1 Y $group A]
        lappend result [expr {abs([lindex [dict get $table values] 2 5] - ($offset + 0.025)) < 1e-9}]
    }
    set result
} -result {1 1 1 1 1 1}

test liberty-write-2 {the indices are the table's slews in ns and the cell's loads in pF} -body {
    set table [::weft::libtable::read [write_library index [tables]] INVX1 Y cell_rise A]
    list [lindex [dict get $table index_1] 3] [lindex [dict get $table index_2] 0] \
        [format %.4f [lindex [dict get $table index_2] end]]
} -result {0.1224745 0.0005 0.1800}

test liberty-write-3 {units, thresholds, corner and the pins of the cells} -body {
    set text [slurp [write_library header [tables]]]
    lmap pattern {
        {time_unit : "1ns";} {capacitive_load_unit (1.0000000000, "pf");} {leakage_power_unit : "1nW";}
        {slew_lower_threshold_pct_rise : 20;} {slew_upper_threshold_pct_fall : 80;}
        {input_threshold_pct_rise : 50;} {voltage : 1.8;} {temperature : 25;}
        {library ("weft__tt_025C_1v80")} {function : "(!A)";} {timing_sense : "negative_unate";}
        {pg_pin ("VPWR")} {pg_pin ("VGND")} {cell ("TAP")} {cell_leakage_power : 300.25;}
    } {expr {[string first $pattern $text] >= 0}}
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test liberty-write-4 {a table with a short row fails} -body {
    set tables [tables]
    dict set tables cell_fall [lreplace [dict get $tables cell_fall] 2 2 {1 2 3}]
    write_library short $tables
} -returnCodes error -result "cell_fall holds a row of 3 values for 7 loads"

test liberty-write-5 {a table with a missing row fails} -body {
    set tables [tables]
    dict set tables rise_power [lrange [dict get $tables rise_power] 0 5]
    write_library missing $tables
} -returnCodes error -result "rise_power holds 6 rows for 7 slews"

test liberty-write-6 {a table entry that is not a number fails} -body {
    set tables [tables]
    dict set tables cell_rise [lreplace [dict get $tables cell_rise] 0 0 {0.1 0.2 nan? 0.4 0.5 0.6 0.7}]
    write_library garbled $tables
} -returnCodes error -result "cell_rise holds 'nan?', which is not a number"

# A buffer's group

proc group {name sense {kind buf}} {
    join [::weft::liberty::logic_cell $name $kind $sense 5.0 $::slews $::loads [tables] \
        {low 0.5 high 600} {rise 0.0032 fall 0.0031}] \n
}

test liberty-buffer-1 {a buffer's group is positive_unate with function A} -body {
    set text [group BUFX2 positive]
    concat [regexp -all -inline {timing_sense : "[a-z_]+";} $text] [regexp -all -inline {function : "[^"]*";} $text]
} -result {{timing_sense : "positive_unate";} {function : "A";}}

test liberty-buffer-2 {apart from the name, sense and function a buffer's group is the inverter's} -body {
    string map {BUFX2 INVX1 positive_unate negative_unate {function : "A";} {function : "(!A)";} weft_buf weft_inv} \
        [group BUFX2 positive]
} -result [group INVX1 negative inv]

test liberty-buffer-3 {an unknown sense is refused} -body {
    group BUFX2 non_unate
} -returnCodes error -result "BUFX2 has sense 'non_unate', expected negative or positive"

# Footprints, one a function

# Footprint lines of a written group, and whether the first comes right after the area
proc footprints {lines} {
    set found [lsearch -all -inline -regexp $lines {cell_footprint}]
    set area [lsearch -regexp $lines {^ +area : }]
    list $found [string match "*cell_footprint*" [lindex $lines $area+1]]
}

test liberty-footprint-1 {inverters, buffers and clock buffers each carry their function's footprint once, after the area} -body {
    lmap {name kind sense} {INVX1 inv negative BUFX2 buf positive CLKBUFX4 clkbuf positive} {
        footprints [::weft::liberty::logic_cell $name $kind $sense 5.0 $::slews $::loads [tables] \
            {low 0.5 high 600} {rise 0.0032 fall 0.0031}]
    }
} -result {{{{        cell_footprint : "weft_inv";}} 1} {{{        cell_footprint : "weft_buf";}} 1} {{{        cell_footprint : "weft_clkbuf";}} 1}}

test liberty-footprint-2 {each tie carries its own footprint once, after the area} -body {
    lmap {name kind pin function} {TIEHI tiehi HI 1 TIELO tielo LO 0} {
        footprints [::weft::liberty::tie_cell $name $kind $pin $function 6.3936 0]
    }
} -result {{{{        cell_footprint : "weft_tiehi";}} 1} {{{        cell_footprint : "weft_tielo";}} 1}}

test liberty-footprint-3 {TAP and FILLX1 carry no footprint} -body {
    lmap {name area} {TAP 3.1968 FILLX1 1.5984} {
        regexp -all {cell_footprint} [join [::weft::liberty::physical_cell $name $area] \n]
    }
} -result {0 0}

test liberty-footprint-4 {the footprint follows the kind of each release cell's description} -body {
    lmap name {INVX1 INVX2 INVX4 INVX8 BUFX2 BUFX8 CLKBUFX4 CLKBUFX16 TIEHI TIELO TAP FILLX1} {
        set kind [dict get [::weft::cells::lookup $name] kind]
        if {[catch {::weft::liberty::footprint $name $kind} footprint]} {
            set footprint none
        }
        list $name $footprint
    }
} -result {{INVX1 weft_inv} {INVX2 weft_inv} {INVX4 weft_inv} {INVX8 weft_inv} {BUFX2 weft_buf} {BUFX8 weft_buf} {CLKBUFX4 weft_clkbuf} {CLKBUFX16 weft_clkbuf} {TIEHI weft_tiehi} {TIELO weft_tielo} {TAP none} {FILLX1 none}}

test liberty-footprint-5 {a clock buffer written with the buffer's kind takes the buffer's footprint, whatever its name} -body {
    regexp -inline {cell_footprint : "[a-z_]+";} [group CLKBUFX4 positive buf]
} -result {{cell_footprint : "weft_buf";}}

test liberty-footprint-6 {a kind without a footprint is refused} -body {
    ::weft::liberty::footprint FILLX1 fill
} -returnCodes error -result "FILLX1 is of kind 'fill', which has no footprint (known: inv, buf, clkbuf, tiehi, tielo)"

test liberty-footprint-7 {a tie kind for a logic cell, a logic kind for a tie and an empty kind are refused} -body {
    list [catch {group INVX1 negative tiehi} first] $first \
        [catch {::weft::liberty::tie_cell TIEHI inv HI 1 6.3936 0} second] $second \
        [catch {group BUFX2 positive {}} third] $third
} -result {1 {INVX1 is of kind 'tiehi', expected inv, buf or clkbuf} 1 {TIEHI is of kind 'inv', expected tiehi or tielo} 1 {BUFX2 is of kind '', expected inv, buf or clkbuf}}

test liberty-loads-1 {loads run in equal ratios from 0.5 fF to 0.18 pF per unit of drive} -body {
    set four [::weft::char::loads 4]
    list [lindex $four 0] [lindex $four end] \
        [format %.4f [expr {[lindex $four 1] / [lindex $four 0]}]] \
        [format %.4f [expr {[lindex $four end] / [lindex $four end-1]}]]
} -result {0.0005 0.72 3.3604 3.3604}

# The library merge refuses what it cannot build from

set project [copy_project [scratch liberty-project]]

test liberty-lib-1 {weft lib refuses a corner with no Liberty} -body {
    lassign [run_weft $project lib INVX1 -corners tt_025C_1v80 -out [file join $project out]] status output
    list $status [string match "*no Liberty for corner tt_025C_1v80*run weft char first*" $output] \
        [file exists [file join $project out]]
} -result {1 1 0}

test liberty-lib-2 {weft lib refuses a Liberty that lacks one of the cells} -body {
    file mkdir [file join $project build lib]
    file copy -force [write_library lacks [tables]] [file join $project build lib weft__tt_025C_1v80.lib]
    lassign [run_weft $project lib INVX1 INVX4 -corners tt_025C_1v80 -out [file join $project out]] status output
    list $status [string match "*has no cell INVX4*" $output] [file exists [file join $project out]]
} -result {1 1 0}

test liberty-lib-3 {weft lib refuses a cell with no generated views} -body {
    lassign [run_weft $project lib INVX1 -corners tt_025C_1v80 -out [file join $project out]] status output
    list $status [string match "*INVX1 has no LEF*" $output] [file exists [file join $project out]]
} -result {1 1 0}

test liberty-lib-4 {weft lib refuses a list without the typical corner, an unknown corner and an unknown option} -body {
    set typical [file join $project build lib weft__tt_025C_1v80.lib]
    file rename -force $typical $typical.saved
    file copy -force $typical.saved [file join $project build lib weft__ss_100C_1v60.lib]
    set missing [lindex [run_weft $project lib INVX1 -corners ss_100C_1v60] 1]
    file rename -force $typical.saved $typical
    list [string match "*no tt_025C_1v80 Liberty*" $missing] \
        [lindex [run_weft $project lib INVX1 -corners nokit_025C_1v80] 0] \
        [lindex [run_weft $project lib INVX1 -jobs 2] 0]
} -result {1 1 1}

test liberty-lib-5 {the Verilog delays are the TT tables' at 0.1224745 ns and 10 fF} -body {
    puts "liberty: generating INVX1 in [file tail $project]"
    lassign [run_weft $project gen inv -drive 1] status output
    if {$status} {
        error "weft gen failed:\n$output"
    }
    lassign [run_weft $project lib INVX1 -corners tt_025C_1v80 -out [file join $project out]] status output
    if {$status} {
        error "weft lib failed:\n$output"
    }
    set verilog [slurp [file join $project build cells INVX1 INVX1.v]]
    regexp {\(A -=> Y\) = \(([0-9.]+), ([0-9.]+)\);} $verilog -> rise fall

    # Rows 3 and 4 of the test tables hold s = 3 exactly; 10 fF lies between loads 3 and 4
    set l3 [lindex $loads 3]
    set l4 [lindex $loads 4]
    set share [expr {(0.010 - $l3) / ($l4 - $l3)}]
    set expected_rise [expr {0.03 + 0.001 * (3 + $share)}]
    set expected_fall [expr {2.03 + 0.001 * (3 + $share)}]
    list [format %.4f $expected_rise] $rise [format %.4f $expected_fall] $fall \
        [lsort [glob -tails -directory [file join $project out] *]]
} -result {0.0330 0.0330 2.0330 2.0330 {weft.lef weft.v weft__tt_025C_1v80.lib}}

file delete -force $project

cleanupTests
