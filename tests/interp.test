# Interpolation bench tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root src weft.tcl]
source [file join $::test_root bench char interp_procs.tcl]

set cases [file join $::test_root tests cases interp]
set work [scratch interp]
set tt [lindex [::weft::corners::select tt_025C_1v80] 0]

# Run the bench, returning {status output}
proc bench {args} {
    puts "interp.tcl [join $args]"
    flush stdout
    set status [catch {exec tclsh [file join $::test_root bench char interp.tcl] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

# Run the bench on a case Liberty into a fresh folder; returns {status output written}
proc refused {args} {
    set out [file join $::work out]
    file delete -force $out
    lassign [bench {*}$args -out $out] status output
    list $status $output [file exists $out]
}

proc entry {table s l pct} {
    dict create cell INVX1 table $table slew_index $s load_index $l pct $pct
}

# Midpoints

test interp-midpoints-1 {arithmetic midpoints of a small index} -body {
    ::weft::bench::interp::midpoints {0.01 0.03 0.07 0.15}
} -result {0.02 0.05 0.11}

test interp-midpoints-2 {two entries give one midpoint, one entry none} -body {
    list [::weft::bench::interp::midpoints {0.0005 0.0013}] \
        [catch {::weft::bench::interp::midpoints {0.0005}} message] $message
} -result {0.0009 1 {index '0.0005' has 1 entries, so it has no interval}}

test interp-midpoints-3 {an index out of order or with a word is refused} -body {
    list [catch {::weft::bench::interp::midpoints {0.01 0.05 0.03}} first] $first \
        [catch {::weft::bench::interp::midpoints {0.01 x 0.03}} second] $second
} -result {1 {index is not strictly increasing (0.05 then 0.03)} 1 {index entry 'x' is not a number}}

test interp-midpoints-4 {the midpoints of the TT Liberty's INVX1 tables} -body {
    set cell [lindex [::weft::bench::interp::describe [file join $cases invx1_tt.lib] \
        {{name INVX1 drive 1 sense negative}}] 0]
    list [dict get $cell slews] [dict get $cell loads] [llength [::weft::bench::interp::points $cell]]
} -result {{0.0165253 0.03809175 0.0878037 0.20239265 0.4665268 1.0753714} {0.000916792 0.0024452385 0.006521863 0.0173949065 0.046395145 0.123743655} 36}

# Error formula

test interp-error-1 {the error is the Liberty's distance from simulation in percent of simulation} -body {
    list [format %.6f [::weft::bench::interp::error_pct 0.105 0.100]] \
        [format %.6f [::weft::bench::interp::error_pct 0.100 0.105]] \
        [format %.6f [::weft::bench::interp::error_pct 0.095 0.100]]
} -result {5.000000 4.761905 5.000000}

test interp-error-2 {a simulation of zero is refused, and one just above zero is taken} -body {
    list [catch {::weft::bench::interp::error_pct 0.1 0} message] $message \
        [expr {[::weft::bench::interp::error_pct 0.1 1e-12] > 0}]
} -result {1 {simulated value 0 is not positive, so no error can be taken against it} 1}

test interp-error-3 {a value that is not a number is refused} -body {
    list [catch {::weft::bench::interp::error_pct 0.1 nan5} first] $first \
        [catch {::weft::bench::interp::error_pct {} 0.1} second] $second
} -result {1 {simulation value 'nan5' is not a number} 1 {Liberty value '' is not a number}}

# Worst of the errors

test interp-worst-1 {the worst error first} -body {
    set picked [::weft::bench::interp::worst [list [entry cell_rise 4 5 3.2] [entry cell_rise 0 0 1.5] [entry cell_rise 2 2 0.4]]]
    list [dict get $picked pct] [dict get $picked slew_index] [dict get $picked load_index]
} -result {3.2 4 5}

test interp-worst-2 {the worst error last} -body {
    set picked [::weft::bench::interp::worst [list [entry cell_rise 2 2 0.4] [entry cell_rise 0 0 1.5] [entry cell_rise 4 5 3.2]]]
    list [dict get $picked pct] [dict get $picked slew_index] [dict get $picked load_index]
} -result {3.2 4 5}

test interp-worst-3 {no errors, or an entry without a number, are refused} -body {
    list [catch {::weft::bench::interp::worst {}} first] $first \
        [catch {::weft::bench::interp::worst [list [entry cell_rise 0 0 1.0] [entry cell_rise 0 1 high]]} second] \
        [string match "entry * has no numeric pct" $second] \
        [catch {::weft::bench::interp::worst [list {cell INVX1 table cell_rise}]} third] \
        [string match "entry * has no numeric pct" $third]
} -result {1 {no errors to take the worst of} 1 1 1 1}

test interp-summary-1 {each table's worst and the worst of all, with their points, in either order} -body {
    set entries [list [entry cell_rise 5 0 2.5] [entry cell_fall 0 0 0.1] [entry rise_transition 1 1 1.1] \
        [entry fall_transition 2 2 0.2] [entry cell_rise 0 5 0.3] [entry cell_fall 3 4 2.9] \
        [entry rise_transition 4 4 0.6] [entry fall_transition 5 5 1.7]]
    set result {}
    foreach order [list $entries [lreverse $entries]] {
        set summary [::weft::bench::interp::summary $order]
        foreach table {cell_rise cell_fall rise_transition fall_transition all} {
            lappend result [dict get $summary $table pct] \
                [dict get $summary $table slew_index],[dict get $summary $table load_index]
        }
        lappend result [::weft::bench::interp::figure_line INVX1 $summary]
    }
    set result
} -result {2.5 5,0 2.9 3,4 1.1 1,1 1.7 5,5 2.9 3,4 {INVX1.worst_pct = 2.9000} 2.5 5,0 2.9 3,4 1.1 1,1 1.7 5,5 2.9 3,4 {INVX1.worst_pct = 2.9000}}

test interp-summary-2 {a cell with no errors of one table is refused} -body {
    list [catch {::weft::bench::interp::summary [list [entry cell_rise 0 0 1.0] [entry cell_fall 0 0 1.0] \
        [entry rise_transition 0 0 1.0]]} message] $message
} -result {1 {no errors of fall_transition}}

# Comparison with the tables

test interp-compare-1 {a 2 x 2 table is read at its centre, the mean of its corners} -body {
    set table [dict create index_1 {0.1 0.3} index_2 {0.001 0.003} values {{0.10 0.20} {0.30 0.40}}]
    set cell [dict create name INVX1 slews {0.2} loads {0.002} tables [dict create \
        cell_rise $table cell_fall $table rise_transition $table fall_transition $table]]
    set measured [dict create {0 0} [dict create cell_rise 0.24 cell_fall 0.25 rise_transition 0.30 fall_transition 0.20]]
    lmap entry [::weft::bench::interp::compare $cell $measured] {
        format "%s %.6f %.6f" [dict get $entry table] [dict get $entry liberty] [dict get $entry pct]
    }
} -result {{cell_rise 0.250000 4.166667} {cell_fall 0.250000 0.000000} {rise_transition 0.250000 16.666667} {fall_transition 0.250000 25.000000}}

test interp-compare-2 {a point without a simulated table is refused} -body {
    set measured [dict create {0 0} [dict create cell_rise 0.24 cell_fall 0.25 rise_transition 0.30]]
    list [catch {::weft::bench::interp::compare $cell $measured} message] $message
} -result {1 {INVX1 at slew 0.2 ns, load 0.002 pF has no simulated fall_transition}}

# Tables that one session cannot take

# INVX1's group of the case Liberty under another name, with one text replaced in every table
proc renamed_group {name from to} {
    set text [slurp [file join $::cases invx1_tt.lib]]
    set start [string first "    cell (\"INVX1\")" $text]
    set group [string range $text $start [string last "\n\}" $text]]
    string map [list "cell (\"INVX1\")" "cell (\"$name\")" $from $to] $group
}

# Case Liberty with INVX1 and further groups, written into the scratch folder
proc library_with {file args} {
    set text [slurp [file join $::cases invx1_tt.lib]]
    set end [string last "\n\}" $text]
    set path [file join $::work $file]
    set handle [open $path w]
    puts -nonewline $handle "[string range $text 0 $end][join $args {}]\n\}\n"
    close $handle
    return $path
}

test interp-liberty-1 {a copy of INVX1 under another name and drive is taken beside it} -body {
    set path [library_with same.lib [renamed_group INVX2 {} {}]]
    set cells [::weft::bench::interp::describe $path {{name INVX1 drive 1 sense negative} {name INVX2 drive 2 sense negative}}]
    list [llength $cells] [expr {[dict get [lindex $cells 0] slews] eq [dict get [lindex $cells 1] slews]}]
} -result {2 1}

test interp-liberty-2 {a cell whose slews differ from the first cell's is refused} -body {
    set path [library_with slews.lib [renamed_group INVX2 {"0.01, 0.0230506} {"0.011, 0.0230506}]]
    list [catch {::weft::bench::interp::describe $path {{name INVX1 drive 1 sense negative} {name INVX2 drive 2 sense negative}}} message] \
        [string match "*: INVX2 has other slews than INVX1, and one session takes one list" $message]
} -result {1 1}

test interp-liberty-3 {a cell whose loads differ from those of another cell of its drive is refused} -body {
    set path [library_with loads.lib [renamed_group BUFX1 {"0.0005, 0.001333584} {"0.0006, 0.001333584}]]
    set both [list {name INVX1 drive 1 sense negative} {name BUFX1 drive 1 sense positive}]
    set apart [list {name INVX1 drive 1 sense negative} {name BUFX1 drive 2 sense positive}]
    list [catch {::weft::bench::interp::describe $path $both} message] \
        [string match "*: BUFX1 has other loads than the cells of drive 1 before it" $message] \
        [llength [::weft::bench::interp::describe $path $apart]]
} -result {1 1 2}

test interp-liberty-4 {a cell whose tables differ in their indices is refused} -body {
    set text [slurp [file join $cases invx1_tt.lib]]
    set at [string first "cell_fall (" $text]
    set changed [string replace $text $at [expr {$at + 200}] \
        [string map {{"0.01, } {"0.011, }} [string range $text $at [expr {$at + 200}]]]]
    set path [file join $work indices.lib]
    set handle [open $path w]
    puts -nonewline $handle $changed
    close $handle
    list [catch {::weft::bench::interp::describe $path {{name INVX1 drive 1 sense negative}}} message] \
        [string match "*: cell_fall of INVX1 has another index_1 than cell_rise" $message]
} -result {1 1}

# Bad input to the command

test interp-cli-1 {a Liberty without one of the tables is refused and nothing is written} -body {
    refused -cells INVX1 -liberty [file join $cases missing_table.lib]
} -match glob -result {1 {interp: reading *
interp: *missing_table.lib: pin Y of cell INVX1 related to A has no cell_fall table} 0}

test interp-cli-2 {a Liberty cut off inside a table is refused and nothing is written} -body {
    refused -cells INVX1 -liberty [file join $cases garbled_truncated.lib]
} -match glob -result {1 {interp: reading *
interp: *garbled_truncated.lib: group at line 52 has no closing brace} 0}

test interp-cli-3 {a Liberty with a value that is not a number is refused and nothing is written} -body {
    refused -cells INVX1 -liberty [file join $cases garbled_value.lib]
} -match glob -result {1 {interp: reading *
interp: *garbled_value.lib: cell_rise of pin Y of cell INVX1 related to A (line 116) has a non-numeric value '0.08O278223' in row 3} 0}

test interp-cli-4 {a cell that the Liberty lacks is refused} -body {
    refused -cells INVX1,INVX2 -liberty [file join $cases invx1_tt.lib]
} -match glob -result {1 {interp: reading *
interp: *invx1_tt.lib has no cell INVX2} 0}

test interp-cli-5 {a Liberty of another corner is refused} -body {
    refused -corner ss_100C_1v60 -cells INVX1 -liberty [file join $cases invx1_tt.lib]
} -match glob -result {1 {interp: reading *
interp: *invx1_tt.lib holds library weft__tt_025C_1v80, not weft__ss_100C_1v60} 0}

test interp-cli-6 {a missing Liberty is refused} -body {
    refused -cells INVX1 -liberty [file join $cases absent.lib]
} -match glob -result {1 {interp: Liberty file *absent.lib does not exist} 0}

test interp-cli-7 {an unknown corner, a selection and an unknown cell are refused} -body {
    set result {}
    foreach options {{-corner nokit_025C_1v80} {-corner ci} {-cells NAND2}} {
        lassign [refused {*}$options] status output written
        lappend result $status [lindex [split $output \n] 0] $written
    }
    set result
} -match glob -result {1 {interp: corners: unknown corner 'nokit_025C_1v80'*} 0 1 {interp: -corner takes one corner name, got 'ci'} 0 1 {interp: unknown cell 'NAND2'*} 0}

test interp-cli-8 {a cell without timing, a cell twice and no cell are refused} -body {
    set result {}
    foreach cells {TIEHI INVX1,INVX1 ,} {
        lassign [refused -cells $cells] status output written
        lappend result $status $output $written
    }
    set result
} -result {1 {interp: TIEHI has no timing arc, so it has no table to interpolate} 0 1 {interp: -cells names INVX1 twice} 0 1 {interp: -cells names no cell} 0}

test interp-cli-9 {an unknown option, an option twice and an option without a value are refused} -body {
    set result {}
    foreach options {{-slew 0.1} {-corner tt_025C_1v80 -corner tt_025C_1v80} {-cells}} {
        lassign [bench {*}$options] status output
        lappend result $status [lindex [split $output \n] 0]
    }
    set result
} -result {1 {interp: unknown option '-slew'} 1 {interp: -corner is given twice} 1 {interp: -cells needs a value}}

test interp-cli-10 {without ngspice on PATH the run stops before anything is written} -body {
    set project [scratch interp-project]
    foreach part {bin src tech bench block signoff} {
        file copy [file join $::test_root $part] [file join $project $part]
    }
    file mkdir [file join $project build cells INVX1]
    file copy [file join $::test_root cells INVX1 INVX1.lef] [file join $project build cells INVX1 INVX1.lef]
    set out [file join $project out]
    set status [catch {exec env PATH=[file join $project bin] [info nameofexecutable] \
        [file join $project bench char interp.tcl] -cells INVX1 -liberty [file join $cases invx1_tt.lib] \
        -out $out 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    list $status [lindex [split $output \n] end] [file exists $out]
} -result {1 {interp: ngspice is not on PATH} 0}

# Second simulation

# Plain deck of the extracted INVX1 with .meas: delays at 50% and transitions from 20% to 80%, in ns
proc plain_figures {folder header netlist slew load} {
    file mkdir $folder
    set ramp [expr {$slew / 0.6}]
    set deck [list "plain deck of INVX1" ".include \"$header\"" ".include \"$netlist\"" \
        "vpwr vpwr 0 1.8" \
        [format "vin a 0 pwl(0 0 0.1n 0 %.7gn 1.8 %.7gn 1.8 %.7gn 0)" \
            [expr {0.1 + $ramp}] [expr {5.1 + $ramp}] [expr {5.1 + 2 * $ramp}]] \
        "x1 a y vpwr 0 INVX1" "cload y 0 ${load}p" \
        [format ".tran 1p %.7gn 0 1p" [expr {10.1 + 2 * $ramp}]] \
        ".meas tran cell_fall TRIG v(a) VAL=0.9 RISE=1 TARG v(y) VAL=0.9 FALL=1" \
        ".meas tran cell_rise TRIG v(a) VAL=0.9 FALL=1 TARG v(y) VAL=0.9 RISE=1" \
        ".meas tran fall_transition TRIG v(y) VAL=1.44 FALL=1 TARG v(y) VAL=0.36 FALL=1" \
        ".meas tran rise_transition TRIG v(y) VAL=0.36 RISE=1 TARG v(y) VAL=1.44 RISE=1" \
        ".end"]
    foreach {name text} [list plain.sp [join $deck \n]\n .spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\n"] {
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    set here [pwd]
    cd $folder
    try {
        set output [exec ngspice -b plain.sp 2>@1]
    } finally {
        cd $here
    }
    set figures [dict create]
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
            error "plain deck in $folder measured no $name:\n$output"
        }
        dict set figures $name [expr {$value * 1e9}]
    }
    return $figures
}

test interp-sim-1 {INVX1 at the midpoint of slew interval 5 and load interval 0: the bench against a plain deck} -body {
    set cell [lindex [::weft::bench::interp::describe [file join $cases invx1_tt.lib] \
        {{name INVX1 drive 1 sense negative}}] 0]
    dict set cell netlist [file join $cases INVX1.spice]
    set slew [lindex [dict get $cell slews] 5]
    set load [lindex [dict get $cell loads] 0]
    puts "interp: INVX1 at $slew ns and $load pF in the bench"
    set measured [dict get [::weft::bench::interp::simulate [list $cell] $tt [file join $work session] {{5 0}} \
        tests/interp.test] INVX1 {5 0}]
    puts "interp: the same point in a plain deck"
    set plain [plain_figures [file join $work plain] [model_header [file join $work header.spice]] \
        [file join $cases INVX1.spice] $slew $load]
    set result {}
    foreach {key share} {cell_rise 0.01 cell_fall 0.01 rise_transition 0.02 fall_transition 0.02} {
        set bench [dict get $measured $key]
        set second [dict get $plain $key]
        puts [format "interp: %s %.2f ps in the bench, %.2f ps in the plain deck" $key [expr {$bench * 1000}] [expr {$second * 1000}]]
        lappend result [expr {abs($bench - $second) <= $share * $second}]
    }
    set result
} -result {1 1 1 1}

test interp-sim-2 {the point's rise and fall lie further apart than the bounds of interp-sim-1} -body {
    list [expr {abs([dict get $plain cell_rise] - [dict get $plain cell_fall]) > 0.02 * [dict get $plain cell_fall]}] \
        [expr {abs([dict get $plain rise_transition] - [dict get $plain fall_transition]) > 0.04 * [dict get $plain fall_transition]}]
} -result {1 1}

test interp-sim-3 {weft char's slews and loads are back in place after the session} -body {
    list [lindex $::weft::char::slews 5] [lindex [::weft::char::loads 1] 0]
} -result {0.6507428000 0.0005}

file delete -force $work [file join [file dirname $work] weft-test-[pid]-interp-project]
cleanupTests
