#!/usr/bin/env tclsh
# weft sizing bench

set bench [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $bench]]
source [file join $bench sizing.tcl]
source [file join $root tech template.tcl]

proc fail {message} {
    puts stderr "sizing: $message"
    exit 1
}

# Write a file under a temporary name, then rename it
proc write_file {path text} {
    set temporary $path.tmp[pid]
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# Read the options
foreach word $argv {
    fail "unknown option '$word' (usage: tclsh bench/sizing/run.tcl)"
}

set deck [file join $bench inv_fo4.sp]
set run_dir [file join $root build bench sizing]
set log [file join $run_dir inv_fo4.log]
set corner "TT 1.80 V 25 C"

try {
    # Check the deck against the template
    set channel [open $deck]
    set deck_text [read $channel]
    close $channel
    set ratios [::weft::bench::sizing::deck_ratios $deck_text]
    set rules $::weft::template::rules
    set total [expr {[dict get $rules nband_top] - [dict get $rules nband_bottom]
                     + [dict get $rules pband_top] - [dict get $rules pband_bottom]}]
    set deck_total [::weft::bench::sizing::deck_total $deck_text]
    if {$deck_total != $total} {
        error "deck splits $deck_total nm, the template's bands hold $total nm"
    }

    # Check the tools and models
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; it must name the folder that holds sky130A"
    }
    set deck_text [string map [list @PDK_ROOT@ $::env(PDK_ROOT)] $deck_text]
    if {![regexp -line {^\.lib\s+(\S+)} $deck_text -> models]} {
        error "deck has no .lib line"
    }
    if {![file readable $models]} {
        error "model library $models is missing (is the sky130A PDK installed?)"
    }
} on error message {
    fail $message
}

# Run the sweep in the bench's own folder, on the deck with the kit's path put in
file mkdir $run_dir
write_file [file join $run_dir inv_fo4.sp] $deck_text
set deck [file join $run_dir inv_fo4.sp]
puts "sizing: running ngspice on [file join bench sizing inv_fo4.sp] in [file join build bench sizing]"
puts "sizing: [llength $ratios] ratios, $corner, N + P = $total nm"
cd $run_dir
set status [catch {exec ngspice -b $deck >$log.tmp 2>@1} message]
file rename -force $log.tmp $log
if {$status} {
    fail "ngspice failed ($message), see $log"
}

# Read the results and find the crossing
set channel [open $log]
set output [read $channel]
close $channel
try {
    set rows [::weft::bench::sizing::parse $output $ratios]
    set ratio [::weft::bench::sizing::crossing $rows]
    lassign [::weft::bench::sizing::split_unit $ratio $total [dict get $rules grid]] wn wp
    lassign [list $wn $wp] split_n split_p

    # a unit is one finger in each band, so a side that overflows its band takes the band whole
    lassign [::weft::bench::sizing::fit_bands $wn $wp $ratio \
        [expr {[dict get $rules nband_top] - [dict get $rules nband_bottom]}] \
        [expr {[dict get $rules pband_top] - [dict get $rules pband_bottom]}] [dict get $rules grid]] wn wp side
    set capped [dict get {"" "" n "N fills its band" p "P fills its band"} $side]
    set least [dict get $rules min_width]
    if {$wn < $least || $wp < $least} {
        error "unit N $wn nm / P $wp nm falls below the models' smallest width, $least nm"
    }
} on error message {
    fail "$message (log: $log)"
}

puts ""
puts [::weft::bench::sizing::table $rows]
puts ""
puts [format "tr = tf at P/N %.3f" $ratio]
puts [format "split of the band total: N %.3f um, P %.3f um" \
    [expr {$split_n / 1000.0}] [expr {$split_p / 1000.0}]]
if {$capped ne ""} {
    puts "the split overflows a band, so $capped and the other side keeps the ratio"
}
puts [format "unit: N %.3f um, P %.3f um (wn %d wp %d nm)" \
    [expr {$wn / 1000.0}] [expr {$wp / 1000.0}] $wn $wp]

puts "sizing: this sweep is on schematic devices; the unit in tech/sizing.tcl comes from the layout study's sweep on extracted netlists"
