# weft waveform measurements

namespace eval ::weft::wave {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Read a table that ngspice's wrdata wrote with one scale column and vector names
#   A transient's scale is time; an operating point's is the first node of the circuit
proc ::weft::wave::read {path names {scale time}} {
    variable number
    if {![file isfile $path] || ![file readable $path]} {
        error "waveform file $path is missing"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set lines [split [string trim $text] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set expected [concat $scale $names]
    if {[string tolower $header] ne [string tolower $expected]} {
        error "waveform file $path has columns '$header', expected '$expected'"
    }

    # Check the shape of every row, then every field
    set count [llength $expected]
    set body [lrange $lines 1 end]
    set row 1
    foreach line $body {
        incr row
        if {[catch {llength $line} fields] || $fields != $count} {
            set fields [llength [regexp -all -inline {\S+} $line]]
            error "waveform file $path line $row has $fields fields, expected $count"
        }
    }
    set values [join $body]
    foreach value $values {
        if {![string is double -strict $value]} {
            set row [expr {[lsearch -exact $values $value] / $count + 2}]
            error "waveform file $path line $row: '$value' is not a number"
        }
    }

    # Keep one list a column
    set variables {}
    for {set index 0} {$index < $count} {incr index} {
        lappend variables column$index
        set list_column$index {}
    }
    foreach $variables $values {
        foreach variable $variables {
            lappend list_$variable [set $variable]
        }
    }
    set columns [lmap variable $variables {set list_$variable}]

    if {$scale ne "time"} {
        if {$row != 2} {
            error "operating point file $path holds [expr {$row - 1}] rows, expected 1"
        }
        set table [dict create $scale [lindex $columns 0]]
        foreach name $names column [lrange $columns 1 end] {
            dict set table $name $column
        }
        return $table
    }
    if {$row < 3} {
        error "waveform file $path holds fewer than two time points"
    }

    # Time must only go forward
    set times [lindex $columns 0]
    set last [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time <= $last} {
            error "waveform file $path: time $time does not follow $last"
        }
        set last $time
    }

    set table [dict create time $times]
    foreach name $names column [lrange $columns 1 end] {
        dict set table $name $column
    }
    return $table
}

# Index of the last time point at or before a time, or 0
proc ::weft::wave::before {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {[lindex $times $high] <= $time} {
        return $high
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Find the first time in [from, to] at which values cross level in the given sense
proc ::weft::wave::crossing {times values level sense from to} {
    if {$sense ni {rise fall}} {
        error "unknown sense '$sense' (known: rise, fall)"
    }
    if {$to <= $from} {
        error "window $from to $to is empty"
    }
    set count [llength $times]
    for {set i [expr {max(1, [before $times $from])}]} {$i < $count} {incr i} {
        set t0 [lindex $times $i-1]
        set t1 [lindex $times $i]
        if {$t1 < $from} {
            continue
        }
        if {$t0 > $to} {
            break
        }
        set v0 [lindex $values $i-1]
        set v1 [lindex $values $i]
        if {$sense eq "rise" ? ($v0 < $level && $v1 >= $level) : ($v0 > $level && $v1 <= $level)} {
            set time [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$time >= $from && $time <= $to} {
                return $time
            }
        }
    }
    error [format "no %s crossing of %.4g between %.6g and %.6g" \
        [expr {$sense eq "rise" ? "rising" : "falling"}] $level $from $to]
}

# Value at a time inside the waveform, interpolated between points
proc ::weft::wave::value_at {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error [format "time %.6g lies outside the waveform (%.6g to %.6g)" \
            $time [lindex $times 0] [lindex $times end]]
    }
    for {set i [expr {max(1, [before $times $time])}]} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $time} {
            set t0 [lindex $times $i-1]
            set v0 [lindex $values $i-1]
            set v1 [lindex $values $i]
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values 0]
}

# Integrate values over [from, to] by the trapezoid rule, cutting the end intervals
proc ::weft::wave::integral {times values from to} {
    if {$to <= $from} {
        error "window $from to $to is empty"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error [format "window %.6g to %.6g lies outside the waveform (%.6g to %.6g)" \
            $from $to [lindex $times 0] [lindex $times end]]
    }
    set sum 0.0
    set count [llength $times]
    for {set i [expr {max(1, [before $times $from])}]} {$i < $count} {incr i} {
        set t0 [lindex $times $i-1]
        set t1 [lindex $times $i]
        if {$t1 <= $from} {
            continue
        }
        if {$t0 >= $to} {
            break
        }
        set v0 [lindex $values $i-1]
        set v1 [lindex $values $i]
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
        set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
        set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
    }
    return $sum
}

# Measure one edge of a cell: input from, output to, in the window [from, to]
#   Each sense is the direction in which that signal moves in the window, rise or fall
proc ::weft::wave::edge {table input output input_sense output_sense vdd from to} {
    foreach sense [list $input_sense $output_sense] {
        if {$sense ni {rise fall}} {
            error "unknown sense '$sense' (known: rise, fall)"
        }
    }
    set times [dict get $table time]
    set in [dict get $table $input]
    set out [dict get $table $output]
    set half [expr {0.5 * $vdd}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]

    # Delay from the input's half swing to the output's
    set start [crossing $times $in $half $input_sense $from $to]
    set middle [crossing $times $out $half $output_sense $from $to]

    # Transitions from 20% to 80% of the swing, in the order that the edge passes them
    lassign [slew $times $out $output_sense $low $high $from $to] first last
    lassign [slew $times $in $input_sense $low $high $from $to] in_first in_last
    return [dict create delay [expr {$middle - $start}] transition [expr {$last - $first}] \
        input_slew [expr {$in_last - $in_first}]]
}

# First and last crossing of an edge through the band between two levels
proc ::weft::wave::slew {times values sense low high from to} {
    if {$sense eq "rise"} {
        set first [crossing $times $values $low rise $from $to]
        return [list $first [crossing $times $values $high rise $first $to]]
    }
    set first [crossing $times $values $high fall $from $to]
    return [list $first [crossing $times $values $low fall $first $to]]
}
