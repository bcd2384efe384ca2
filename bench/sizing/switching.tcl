#!/usr/bin/env tclsh
# First-stage switching point

set bench [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $bench]]
source [file join $root src weft.tcl]

namespace eval ::weft::bench::switching {
    # Pairs of the clock buffer study's first stage: N and P gate length, stack of both devices,
    # then N and P width of one unit, all in nm. Each width is split into the fingers that the
    # template's bands give it, as the generator draws them.
    variable pairs {
        {150 150 1 605 1660} {150 150 1 460 1215} {150 150 1 420 1215}
        {200 200 1 460 1215} {300 300 1 460 1215}
        {200 150 1 460 1215} {300 150 1 460 1215} {300 200 1 460 1215} {400 200 1 460 1215}
        {500 250 1 460 1215} {150 200 1 460 1215}
        {150 150 2 460 1215} {150 150 2 420 1215} {200 150 2 460 1215} {250 150 2 460 1215}
    }

    # Corners of the table: name, process, temperature in C, supply in V
    variable corners {{tt_025C_1v80 tt 25 1.80} {ss_100C_1v60 ss 100 1.60}}
}

# Deck of one pair: a DC sweep of the input, and the input where the output equals it
proc ::weft::bench::switching::deck {pair corner} {
    lassign $pair ln lp stack wn wp
    lassign $corner name process temp vdd
    set devices [::weft::cells::devices "switching pair" 1 $wn $wp]
    if {$stack > 1 && ([dict get $devices nf_n] > 1 || [dict get $devices nf_p] > 1)} {
        error "a stack of $stack is drawn with one N and one P finger, and $wn/$wp nm takes more"
    }
    set lines [list "* weft first-stage switching point, $name" {*}[::weft::models::cards $process $temp]]
    lappend lines ".temp $temp" "vdd vdd 0 $vdd" "vin a 0 0"
    foreach {type model rail body length} [list p pfet_01v8 vdd vdd $lp n nfet_01v8 0 0 $ln] {
        set w [expr {[dict get $devices w$type] / 1000.0}]
        set l [expr {$length / 1000.0}]
        set count [dict get $devices nf_$type]
        set from $rail
        for {set k 1} {$k <= $stack} {incr k} {
            set to [expr {$k == $stack ? "y" : "$type$k"}]
            lappend lines "x$type$k $to a $from $body sky130_fd_pr__$model w=$w l=$l m=$count"
            set from $to
        }
    }
    lappend lines ".dc vin 0 $vdd 0.0005" ".control" "run" "meas dc vm when v(y)=v(a)" ".endc" ".end"
    join $lines \n
}

# Read the switching point from ngspice's output
proc ::weft::bench::switching::parse {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^\s*vm\s*=\s*(\S+)} $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "ngspice printed [llength $found] switching points, one was expected"
    }
    set value [lindex $found 0]
    if {![regexp "^$::weft::wave::number\$" $value]} {
        error "ngspice printed the switching point '$value', not a number"
    }
    expr {double($value)}
}

# Simulate one pair at one corner in a folder and return the switching point in V
proc ::weft::bench::switching::run {pair corner folder} {
    file mkdir $folder
    set path [file join $folder [join $pair _]_[lindex $corner 0].sp]
    ::weft::char::write_file $path [deck $pair $corner]\n
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "ngspice failed on $path: $output"
    }
    parse $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv]} {
        puts stderr "usage: tclsh bench/sizing/switching.tcl"
        exit 1
    }
    set folder [file join $root build bench switching]
    puts "| N L (nm) | P L (nm) | stack | N (nm) | P (nm) | fingers N / P | TT (V) | TT share of VDD | SS (V) | SS share of VDD |"
    puts "|---|---|---|---|---|---|---|---|---|---|"
    foreach pair $::weft::bench::switching::pairs {
        set cells {}
        foreach corner $::weft::bench::switching::corners {
            if {[catch {::weft::bench::switching::run $pair $corner $folder} vm]} {
                puts stderr "switching: $vm"
                exit 1
            }
            lappend cells [format %.4f $vm] [format %.4f [expr {$vm / [lindex $corner 3]}]]
        }
        set devices [::weft::cells::devices "switching pair" 1 [lindex $pair 3] [lindex $pair 4]]
        set fingers [format "%d x %d / %d x %d" [dict get $devices nf_n] [dict get $devices wn] \
            [dict get $devices nf_p] [dict get $devices wp]]
        puts "| [join $pair { | }] | $fingers | [join $cells { | }] |"
    }
}
