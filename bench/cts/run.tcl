#!/usr/bin/env tclsh
# weft clock tree study

set bench [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $bench]]
source [file join $bench cts.tcl]
source [file join $bench report.tcl]

proc fail {message} {
    puts stderr "cts: $message"
    exit 1
}

set command [join [list tclsh bench/cts/run.tcl {*}$argv]]
set started [clock seconds]

# Check the options and inputs before anything is written
try {
    set options [::weft::bench::cts::options $argv [dict create platform sky130hs liberty "" \
        flop sky130_fd_sc_hs__dfxtp_1 work [file join $root build cts] report [file join $root reports cts.md]]]
    set settings [::weft::bench::cts::check $options $root]
} on error message {
    fail $message
}
set work [file normalize [dict get $options work]]
set report [file normalize [dict get $options report]]

# Start both flows, each on two cores
set sides [dict create \
    weft [list [dict get $::weft::bench::cts::weft_buffers] $::weft::bench::cts::weft_root] \
    hs [list [dict get $settings hs_buffers] [dict get $settings hs_root]]]
set runs {}
foreach {side buffers} $sides {
    lassign $buffers list root_buffer
    set home [file join $work $side]
    set base [file join logs [dict get $settings platform] cts_bank base]
    file mkdir $home
    set ::env(WEFT_ROOT) $root
    set ::env(CTS_BUFFERS) $list
    set ::env(CTS_ROOT_BUFFER) $root_buffer
    set targets [list [file join $home $base 6_report.log] \
        [file join $home results [dict get $settings platform] cts_bank base 6_final.gds]]
    set log [file join $work $side.log]
    set status [file join $work $side.status]
    file delete $status
    puts "cts: $side flow, clock buffers $list, root $root_buffer, log [file join build cts $side.log]"
    exec sh -c {log=$1; status=$2; shift 2; make "$@" >"$log" 2>&1; echo $? >"$status"} sh $log $status \
        -C [dict get $settings flow] DESIGN_CONFIG=[file join $bench config.mk] WORK_HOME=$home NUM_CORES=2 \
        "LIB_FILES=[dict get $settings liberty] [dict get $settings weft_liberty]" {*}$targets &
    dict set runs $side [dict create log $log home $home status $status]
}

# Wait for both flows
set waiting [dict keys $runs]
while {[llength $waiting] > 0} {
    after 2000
    foreach side $waiting {
        set status [dict get $runs $side status]
        if {![file exists $status]} {
            continue
        }
        set channel [open $status]
        set code [string trim [read $channel]]
        close $channel
        set waiting [lsearch -all -inline -not $waiting $side]
        if {$code ne "0"} {
            fail "the $side flow failed (make exit $code), see [dict get $runs $side log]"
        }
        puts "cts: $side flow done"
    }
}
foreach side [dict keys $runs] {
    set home [dict get $runs $side home]
    set results [file join $home results [dict get $settings platform] cts_bank base]
    foreach name {6_final.v 6_final.spef 5_route.sdc 6_final.odb 6_final.gds} {
        if {![file exists [file join $results $name]]} {
            fail "the $side flow wrote no $name, see [dict get $runs $side log]"
        }
    }
}

# Measure both blocks in OpenSTA
set figures {}
foreach side [dict keys $runs] {
    set home [dict get $runs $side home]
    set results [file join $home results [dict get $settings platform] cts_bank base]
    set out [file join $home measure]
    file mkdir $out
    set ::env(CTS_LIBERTY) [list [dict get $settings liberty] [dict get $settings weft_liberty]]
    set ::env(CTS_NETLIST) [file join $results 6_final.v]
    set ::env(CTS_SDC) [file join $results 5_route.sdc]
    set ::env(CTS_SPEF) [file join $results 6_final.spef]
    set ::env(CTS_OUT) $out
    puts "cts: measuring the $side block"
    if {[catch {exec sta -no_init -exit [file join $bench measure.tcl] >[file join $out sta.log] 2>@1} message]} {
        fail "OpenSTA failed on the $side block ($message), see [file join $out sta.log]"
    }
    try {
        dict set figures $side [::weft::bench::cts::gather $home $out [dict get $settings platform]]
    } on error message {
        fail "$side: $message"
    }
}

# Judge both routed blocks with signoff's routed check
set judged {}
foreach side [dict keys $runs] {
    set judge [list signoff run signoff/cts.toml --only routed -D side=$side -D work=$work]
    set json [file join $root build signoff cts-$side report.json]
    file delete $json
    puts "cts: [join $judge]"
    catch {exec -ignorestderr sh -c {cd "$1" && shift && exec "$@"} sh $root {*}$judge \
        >[file join $work signoff_$side.log] 2>@1}
    try {
        dict set judged $side [::weft::bench::cts::routed_items $json]
    } on error message {
        fail "$side: $message, see [file join $work signoff_$side.log]"
    }
}

# Write the report
set seconds [expr {[clock seconds] - $started}]
set run [dict create command $command date [clock format $started -format "%Y-%m-%d %H:%M" ] \
    seconds $seconds platform [dict get $settings platform] liberty [dict get $settings liberty] \
    flow [dict get $settings flow]]
try {
    set text [::weft::bench::cts::report $run $figures $judged]
} on error message {
    fail $message
}
file mkdir [file dirname $report]
set temporary $report.tmp[pid]
set channel [open $temporary w]
puts -nonewline $channel $text
close $channel
file rename -force $temporary $report
puts "cts: wrote $report in $seconds s"
