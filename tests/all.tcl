# weft unit tests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

# Read the known misses: failing cases that stay in and are reported, not gated
set misses {}
set listing [file join $here misses.txt]
if {[file exists $listing]} {
    set handle [open $listing r]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend misses [lindex $line 0]
        }
    }
    close $handle
}

set passed 0
set failed 0
set missed {}
set broken {}
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    puts "== $name"
    flush stdout
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "$name: no tcltest summary, counted as a failure"
        incr failed
        lappend broken $name
        continue
    }
    if {$skip > 0} {
        puts "$name: $skip skipped cases counted as failures"
        incr failed $skip
        lappend broken $name
    }
    incr passed $pass
    foreach {-> test} [regexp -all -inline {==== (\S+) FAILED} $output] {
        if {$test in $misses} {
            lappend missed $test
        } else {
            incr failed
            lappend broken $test
        }
    }
}

if {[llength $missed]} {
    puts "listed misses (failing, kept, not gating): [join $missed {, }]"
}
if {[llength $broken]} {
    puts "failing: [join $broken {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
