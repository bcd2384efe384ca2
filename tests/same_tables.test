# Liberty table comparison bench tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set reference [file join $::test_root tests cases same_tables reference.lib]
set work [scratch same-tables]

# Run the bench, returning {status output} with the scratch folder cut from paths
proc same {args} {
    puts "same_tables.tcl [join $args]"
    flush stdout
    set status [catch {exec tclsh [file join $::test_root bench char same_tables.tcl] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status [string map [list $::work/ ""] $output]]
}

# A copy of the reference with each given text, which must occur once, replaced
proc variant {name args} {
    set text [::weft::views::read_file $::reference]
    foreach {old new} $args {
        set count [expr {([string length $text] - [string length [string map [list $old ""] $text]]) / [string length $old]}]
        if {$count != 1} {
            error "'$old' occurs $count times in the reference"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $::work $name.lib]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A value of the reference scaled by a factor, as the library writes it
proc scaled {value factor} {
    format %.8g [expr {$value * $factor}]
}

# Row of one kind in an output
proc row {output kind} {
    lindex [regexp -inline -line "^\\| $kind \\|.*\$" $output] 0
}

source [file join $::test_root src weft.tcl]

# INVX1's and INVX2's cell_rise at the first point, and INVX1's rise capacitance
set invx1_rise 0.017735867
set invx2_rise 0.01427048
set invx1_capacitance 0.0025204312

test same-1 {a library against itself differs nowhere and passes} -body {
    lassign [same $reference $reference] status output
    list $status [regexp -all {\| 0\.0000% \|} $output] [string match "*every figure lies within 0.5%*" $output]
} -result {0 8 1}

test same-2 {a value 0.501% off misses the limit of 0.5% and fails} -body {
    set path [variant over $invx1_rise [scaled $invx1_rise 1.00501]]
    lassign [same $reference $path] status output
    list $status [row $output cell_rise] [string match "*1 kinds differ by more than 0.5%*" $output]
} -result {1 {| cell_rise | 98 | 0.5010% | INVX1 / pin Y / timing related_pin=A cell_rise 0,0 | 0.017735867 | 0.017824724 |} 1}

test same-3 {a value 0.499% off lies within the limit and passes} -body {
    set path [variant under $invx1_rise [scaled $invx1_rise 0.99501]]
    lassign [same $reference $path] status output
    list $status [lindex [split [row $output cell_rise] |] 3]
} -result {0 { 0.4990% }}

test same-4 {the worst of two differences is the greater, INVX2's when it is the greater} -body {
    set path [variant first $invx1_rise [scaled $invx1_rise 1.002] $invx2_rise [scaled $invx2_rise 1.003]]
    lassign [same $reference $path] status output
    list $status [lrange [split [row $output cell_rise] |] 3 4]
} -result {0 {{ 0.3000% } { INVX2 / pin Y / timing related_pin=A cell_rise 0,0 }}}

test same-5 {the worst of two differences is the greater, INVX1's when it is the greater} -body {
    set path [variant second $invx1_rise [scaled $invx1_rise 1.003] $invx2_rise [scaled $invx2_rise 1.002]]
    lassign [same $reference $path] status output
    list $status [lrange [split [row $output cell_rise] |] 3 4]
} -result {0 {{ 0.3000% } { INVX1 / pin Y / timing related_pin=A cell_rise 0,0 }}}

test same-6 {a pin capacitance is compared as its own kind, and -limit sets the limit} -body {
    set path [variant capacitance $invx1_capacitance [scaled $invx1_capacitance 1.01]]
    lassign [same -limit 2 $reference $path] status output
    list $status [lrange [split [row $output pin_capacitance] |] 3 4]
} -result {0 {{ 1.0000% } { INVX1 / pin A rise_capacitance }}}

test same-7 {a garbled value fails with the file and place, and prints no table} -body {
    set path [variant garbled $invx1_rise 0.0177x5867]
    lassign [same $reference $path] status output
    list $status [string match "*garbled.lib: INVX1 / pin Y / timing related_pin=A cell_rise values is '0.0177x5867', not a number*" $output] \
        [string match "*| kind |*" $output]
} -result {1 1 0}

test same-8 {a figure that the new file lacks fails} -body {
    set path [variant lacking "            rise_capacitance : $invx1_capacitance;\n" ""]
    lassign [same $reference $path] status output
    list $status [string match "*lacking.lib lacks 'INVX1 / pin A rise_capacitance'*" $output]
} -result {1 1}

test same-9 {a changed table index fails} -body {
    set path [variant index "0.18\");\n                    values(\"$invx1_rise" "0.19\");\n                    values(\"$invx1_rise"]
    lassign [same $reference $path] status output
    list $status [string match "*cell_rise index_2 differs*" $output]
} -result {1 1}

test same-10 {a missing file, an unpaired file and a bad limit are refused} -body {
    list [lindex [same $reference [file join $work none.lib]] 0] [lindex [same $reference] 0] \
        [lindex [same -limit x $reference $reference] 0]
} -result {1 1 1}

file delete -force $work
cleanupTests
