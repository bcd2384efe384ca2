# Clock tree study arithmetic

namespace eval ::weft::bench::cts {
    # Platforms the study knows, with the Liberty of each and its clock buffers for the reference
    variable platforms {
        sky130hs {
            liberty lib/sky130_fd_sc_hs__tt_025C_1v80.lib
            buffers {sky130_fd_sc_hs__clkbuf_4 sky130_fd_sc_hs__clkbuf_16}
            root sky130_fd_sc_hs__clkbuf_16
        }
    }

    # weft's clock buffers, the root last
    variable weft_buffers {CLKBUFX4 CLKBUFX16}
    variable weft_root CLKBUFX16

    # CTS log lines that the report quotes, by message number
    variable summary_ids {0050 0051 0018 0012 0013 0017 0099 0100 0101 0102 0207}
}

# Whole text of a file
proc ::weft::bench::cts::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Options of the run command, checked for form only
proc ::weft::bench::cts::options {arguments defaults} {
    set options $defaults
    set usage "usage: tclsh bench/cts/run.tcl ?-platform name? ?-liberty file? ?-flop cell? ?-work dir? ?-report file?"
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        set key [string range $word 1 end]
        if {[string index $word 0] ne "-" || ![dict exists $defaults $key]} {
            error "unknown option '$word' ($usage)"
        }
        if {[llength $arguments] == 0} {
            error "option $word needs a value ($usage)"
        }
        set arguments [lassign $arguments value]
        dict set options $key $value
    }
    return $options
}

# Platform settings, or an error naming the known platforms
proc ::weft::bench::cts::platform {name} {
    variable platforms
    if {![dict exists $platforms $name]} {
        error "unknown platform '$name', expected one of: [join [dict keys $platforms] {, }]"
    }
    dict get $platforms $name
}

# Cells of a Liberty file: a dict of name to 1 for a flip-flop and 0 otherwise
proc ::weft::bench::cts::liberty_cells {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "Liberty file $path is missing"
    }
    set text [slurp $path]
    set starts [regexp -all -inline -indices {\mcell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{} $text]
    if {[llength $starts] == 0} {
        error "Liberty file $path holds no cells"
    }
    set cells {}
    set count [expr {[llength $starts] / 2}]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $starts [expr {2 * $index}]] from
        lassign [lindex $starts [expr {2 * $index + 1}]] first last
        set to [expr {$index + 1 < $count ? [lindex $starts [expr {2 * $index + 2}] 0] : [string length $text]}]
        set body [string range $text $from $to]
        dict set cells [string range $text $first $last] [regexp {\mff\s*\(} $body]
    }
    return $cells
}

# Check everything the study needs before any flow starts; returns the settings of the run
proc ::weft::bench::cts::check {options root} {
    variable weft_buffers
    set settings [platform [dict get $options platform]]

    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
        error "FLOW_HOME is not set; it must name the flow folder of OpenROAD-flow-scripts"
    }
    set flow $::env(FLOW_HOME)
    set platform_dir [file join $flow platforms [dict get $options platform]]
    if {![file isfile [file join $flow Makefile]] || ![file isdirectory $platform_dir]} {
        error "FLOW_HOME $flow holds no Makefile or no platform [dict get $options platform]"
    }

    set liberty [dict get $options liberty]
    if {$liberty eq ""} {
        set liberty [file join $platform_dir [dict get $settings liberty]]
    }
    set cells [liberty_cells $liberty]
    set flop [dict get $options flop]
    if {![dict exists $cells $flop]} {
        error "flip-flop cell $flop is not in $liberty"
    }
    if {![dict get $cells $flop]} {
        error "cell $flop in $liberty is no flip-flop"
    }
    foreach buffer [dict get $settings buffers] {
        if {![dict exists $cells $buffer]} {
            error "clock buffer $buffer is not in $liberty"
        }
    }

    set weft_liberty [file join $root lib weft__tt_025C_1v80.lib]
    set weft_cells [liberty_cells $weft_liberty]
    foreach buffer $weft_buffers {
        if {![dict exists $weft_cells $buffer]} {
            error "clock buffer $buffer is not in $weft_liberty"
        }
    }
    set lef [file join $root lib weft.lef]
    if {![file readable $lef]} {
        error "weft's LEF $lef is missing"
    }
    set gds {}
    foreach cell [dict keys $weft_cells] {
        set path [file join $root build cells $cell $cell.gds]
        if {![file readable $path]} {
            error "$path is missing; run make all first"
        }
        lappend gds $path
    }

    foreach tool {make openroad yosys sta signoff} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }

    dict create flow $flow platform [dict get $options platform] liberty $liberty \
        weft_liberty $weft_liberty lef $lef gds $gds flop $flop \
        hs_buffers [dict get $settings buffers] hs_root [dict get $settings root] \
        weft_cells [dict keys $weft_cells]
}

# Leaf arrivals from a table written by measure.tcl: a dict of the clock's rise and fall edge
# times and a list of {pin rise fall} arrivals, all in ns
proc ::weft::bench::cts::read_leaves {path} {
    if {![file readable $path]} {
        error "leaf table $path is missing"
    }
    set lines [split [string trimright [slurp $path] \n] \n]
    if {![regexp {^# clock (\S+) rise (\S+) fall (\S+)$} [lindex $lines 0] -> clock rise_edge fall_edge]
        || ![string is double -strict $rise_edge] || ![string is double -strict $fall_edge]} {
        error "$path:1: not a clock line with its rise and fall edge times"
    }
    if {[lindex $lines 1] ne "pin\trise\tfall"} {
        error "$path:2: not the heading pin, rise, fall"
    }
    set leaves {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 1]]
            || ![string is double -strict [lindex $fields 2]]} {
            error "$path:$number: not a pin with two arrival times"
        }
        lappend leaves $fields
    }
    if {[llength $leaves] == 0} {
        error "$path holds no leaves"
    }
    dict create clock $clock rise_edge $rise_edge fall_edge $fall_edge leaves $leaves
}

# Leaf figures in ns: skew and mean of the rising-edge latencies, mean of the falling-edge
# latencies, and their difference, the duty-cycle distortion. Each latency is taken from the
# source edge that caused it, so the falling one is less the clock's fall time.
proc ::weft::bench::cts::leaf_figures {table} {
    set rises {}
    set falls {}
    foreach leaf [dict get $table leaves] {
        lassign $leaf pin rise fall
        lappend rises [expr {$rise - [dict get $table rise_edge]}]
        lappend falls [expr {$fall - [dict get $table fall_edge]}]
    }
    set count [llength $rises]
    set rise_mean [expr {[tcl::mathop::+ {*}$rises] / double($count)}]
    set fall_mean [expr {[tcl::mathop::+ {*}$falls] / double($count)}]
    set rises [lsort -real $rises]
    set falls [lsort -real $falls]
    dict create sinks $count \
        skew [expr {[lindex $rises end] - [lindex $rises 0]}] \
        fall_skew [expr {[lindex $falls end] - [lindex $falls 0]}] \
        insertion $rise_mean fall_insertion $fall_mean \
        distortion [expr {$rise_mean - $fall_mean}] \
        earliest [lindex $rises 0] latest [lindex $rises end]
}

# Tree cells from a table written by measure.tcl: a dict of cell counts by master, the number of
# levels (most cells on a path from the clock port to a sink) and the number of cells that
# drive nothing
proc ::weft::bench::cts::read_tree {path} {
    if {![file readable $path]} {
        error "tree table $path is missing"
    }
    set lines [split [string trimright [slurp $path] \n] \n]
    if {[lindex $lines 0] ne "kind\tname\tmaster\tdepth\tloads"} {
        error "$path:1: not the heading kind, name, master, depth, loads"
    }
    set counts {}
    set levels 0
    set sinks 0
    set idle {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        lassign [split $line \t] kind name master depth loads
        if {[llength [split $line \t]] != 5 || $kind ni {cell sink}
            || ![string is integer -strict $depth] || ![string is integer -strict $loads]} {
            error "$path:$number: not a tree cell or sink line"
        }
        if {$kind eq "sink"} {
            incr sinks
            set levels [expr {max($levels, $depth)}]
            continue
        }
        dict incr counts $master
        if {$loads == 0} {
            dict incr idle $master
        }
    }
    if {$sinks == 0} {
        error "$path holds no sinks"
    }
    dict create counts $counts levels $levels sinks $sinks idle $idle
}

# Lines of a CTS log that the report quotes, in the log's order
proc ::weft::bench::cts::summary_lines {path} {
    variable summary_ids
    if {![file readable $path]} {
        error "CTS log $path is missing"
    }
    set text [slurp $path]
    set pattern "^\\\[INFO CTS-([join $summary_ids |])\\\].*$"
    set lines [regexp -all -inline -line $pattern $text]
    set quoted {}
    foreach {line id} $lines {
        lappend quoted [string trimright $line]
    }
    foreach id {0099 0102} {
        if {[lsearch -glob $quoted "*CTS-$id*"] < 0} {
            error "CTS log $path has no CTS-$id line"
        }
    }
    return $quoted
}

# Setup skew of report_clock_skew, in ns
proc ::weft::bench::cts::sta_skew {text} {
    if {![regexp -line {^\s*(-?[0-9.]+)\s+setup skew\s*$} $text -> skew]} {
        error "report_clock_skew gave no setup skew line"
    }
    return $skew
}

# Launch and capture pins of report_clock_skew's worst pair, with their latencies in ns
proc ::weft::bench::cts::sta_pair {text} {
    if {![regexp -line {^\s*(-?[0-9.]+)\s+source latency\s+(\S+)\s+\^\s*$} $text -> source source_pin]
        || ![regexp -line {^\s*(-?[0-9.]+)\s+target latency\s+(\S+)\s+\^\s*$} $text -> target target_pin]} {
        error "report_clock_skew gave no rising-edge source and target latency lines"
    }
    dict create source_pin $source_pin source $source target_pin $target_pin target [expr {-$target}]
}

# Least and greatest network latency and the skew of each clock edge in report_clock_latency, in ns
proc ::weft::bench::cts::sta_latency {text} {
    set result {}
    foreach {edge heading} {rise {rise -> rise} fall {fall -> fall}} {
        set start [string first $heading $text]
        if {$start < 0} {
            error "report_clock_latency gave no '$heading' section"
        }
        set section [string range $text $start end]
        set next [string first " -> " $section [string length $heading]]
        if {$next >= 0} {
            set section [string range $section 0 $next]
        }
        if {![regexp -line {^\s*(-?[0-9.]+)\s+(-?[0-9.]+)\s+latency\s*$} $section -> least greatest]
            || ![regexp -line {^\s+(-?[0-9.]+)\s+skew\s*$} $section -> skew]} {
            error "report_clock_latency's '$heading' section has no latency and skew lines"
        }
        dict set result $edge [dict create least $least greatest $greatest skew $skew]
    }
    return $result
}
