# Characterisation timing split

namespace eval ::weft::bench::timing {
    # Lines that rusage prints after a transient mark, with their keys and kinds
    variable statistics {
        {Transient analysis time} ngspice_transient double
        {Transient timepoints} timepoints integer
        {Accepted timepoints} accepted integer
        {Rejected timepoints} rejected integer
        {Transient iterations} iterations integer
    }

    # The shell's count of a session's processor time may exceed the marks' last reading by
    # ngspice's exit and the mark processes themselves, at most this share plus this many seconds
    variable exit_share 0.1
    variable exit_seconds 0.5

    # Resolution of the marks' readings: 10 ms ticks of processor time, 1 ms of ngspice's clock
    variable tick 0.01

    # A single-threaded step's processor time must lie between this share of its wall time and
    # the wall time itself, so a clock that runs at half or twice the rate fails
    variable least_share 0.5

    # ngspice's own transient analysis time against the marks' wall time around the tran line
    variable least_transient_share 0.8

    # Wall time that a mark's shell process may take, outside ngspice's processor time
    variable mark_seconds 0.02

    # A session's processor time by its split, transients and the rest, against the session's own
    # wall time in its progress line; ngspice's exit and the marks' processes lie outside the split
    variable least_session_share 0.7

    # Mark script that the deck's shell lines run: it prints ngspice's user and system time in
    # clock ticks. ngspice expands every $ in a control line, so the script is a file, and it reads
    # /proc with builtins alone so that a mark costs one shell.
    variable mark_script {mark=$1
process=$PPID
while [ "$process" -gt 1 ]; do
    read -r name < /proc/$process/comm
    read -r line < /proc/$process/stat
    set -- $line
    if [ "$name" = ngspice ]; then
        echo "weft-cpu $mark ${14} ${15} @HERTZ@"
        exit 0
    fi
    process=$4
done
echo "weft-cpu $mark has no ngspice process"
exit 1
}
}

# Deck lines of one mark; a transient's mark adds ngspice's statistics of the run
proc ::weft::bench::timing::mark {name {transient 0}} {
    set lines [list "echo weft-timing $name" "rusage totalcputime" "shell sh timing.sh $name"]
    if {$transient} {
        lappend lines "rusage trantime tranpoints accept rejected traniter"
    }
    return $lines
}

# Add marks to a characterisation deck: after loading, after the operating points, and before
# and after each point's transient and its wrdata
proc ::weft::bench::timing::instrument {deck} {
    set lines [split $deck \n]
    set out {}
    set control 0
    set operating 0
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $index]
        if {$line eq ".control"} {
            lappend out $line {*}[mark load]
            set control 1
            continue
        }
        if {!$control} {
            lappend out $line
            continue
        }
        if {!$operating && ([string match {\* slew *} $line] || $line eq ".endc")} {
            lappend out {*}[mark operating]
            set operating 1
        }

        # Name each transient after the wrdata that follows it
        if {[regexp {^tran\s} $line]} {
            set point ""
            for {set ahead [expr {$index + 1}]} {$ahead < $count} {incr ahead} {
                set next [lindex $lines $ahead]
                if {[regexp {^wrdata point_([0-6])_([0-6])(\s|$)} $next -> slew load]} {
                    set point ${slew}_$load
                    break
                }
                if {[regexp {^(tran\s|\.endc)} $next]} {
                    break
                }
            }
            if {$point eq ""} {
                error "deck has a transient without its point's wrdata: '$line'"
            }
            lappend out {*}[mark setup_$point] $line {*}[mark transient_$point 1]
            continue
        }

        # A session of ties alone has no vectors to write, and ngspice refuses a bare wrdata
        if {[regexp {^wrdata point_([0-6])_([0-6])(.*)$} $line -> slew load vectors]} {
            if {[string trim $vectors] ne ""} {
                lappend out $line
            }
            lappend out {*}[mark write_${slew}_$load]
            continue
        }
        lappend out $line
    }
    if {!$control || !$operating} {
        error "deck has no .control block to mark"
    }
    return [join $out \n]
}

# Read every mark of a session log in order, each a dict of name, clock, wall and cpu in s, and
# for a transient ngspice's statistics
proc ::weft::bench::timing::parse {text} {
    variable statistics
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line ne ""} {
            lappend lines $line
        }
    }
    set marks {}
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $index]
        if {![regexp {^weft-timing (\S+)$} $line -> name]} {
            if {[string match weft-* $line]} {
                error "log line '$line' stands outside a mark"
            }
            continue
        }

        # ngspice's clock, then the kernel's processor time
        set wall_line [lindex $lines [incr index]]
        if {![regexp {^Total (elapsed|CPU) time \(seconds\) = ([0-9]+\.[0-9]+)$} $wall_line -> clock wall]} {
            error "mark $name has no rusage line after it (found '$wall_line')"
        }
        set cpu_line [lindex $lines [incr index]]
        if {![regexp {^weft-cpu (\S+) ([0-9]+) ([0-9]+) ([1-9][0-9]*)$} $cpu_line -> own user system hertz]
                || $own ne $name} {
            error "mark $name has no processor time after it (found '$cpu_line')"
        }
        set mark [dict create name $name clock [string tolower $clock] wall [expr {double($wall)}] \
            cpu [expr {(wide($user) + wide($system)) / double($hertz)}]]

        # Statistics of the transient just run
        if {[string match transient_* $name]} {
            foreach {label key kind} $statistics {
                set stat_line [lindex $lines [incr index]]
                if {![regexp "^[string map {( \\( ) \\)} $label] = (\\S+)\$" $stat_line -> value]
                        || ![string is $kind -strict $value]} {
                    error "mark $name has no '$label' line after it (found '$stat_line')"
                }
                dict set mark $key [expr {$value}]
            }
        }
        lappend marks $mark
    }
    return $marks
}

# Names of the marks that a session of the given points prints, in order
proc ::weft::bench::timing::expected {points} {
    set names {load operating}
    foreach point $points {
        set name [join $point _]
        lappend names setup_$name transient_$name write_$name
    }
    return $names
}

# Split a session's marks into its steps: loading, operating points, and each point's setup
# (alterparam and reset), transient and write, each with processor and wall time in s
proc ::weft::bench::timing::split_session {marks points} {
    set names [expected $points]
    set found [lmap mark $marks {dict get $mark name}]
    foreach name $names {
        if {$name ni $found} {
            error "log lacks the mark $name"
        }
    }
    if {$found ne $names} {
        error "log holds the marks '[join $found]', expected '[join $names]'"
    }

    # Every reading must follow its last
    set last [dict create cpu 0.0 wall 0.0]
    set clocks {}
    foreach mark $marks {
        foreach key {cpu wall} {
            if {[dict get $mark $key] < [dict get $last $key]} {
                error "mark [dict get $mark name] reads $key [dict get $mark $key] s, before the mark above it"
            }
        }
        if {[dict get $mark clock] ni $clocks} {
            lappend clocks [dict get $mark clock]
        }
        set last $mark
    }
    if {[llength $clocks] != 1} {
        error "log mixes the clocks [join $clocks { and }]"
    }

    # Take each step as the difference of two marks
    set table [dict create start [dict create cpu 0.0 wall 0.0]]
    foreach mark $marks {
        dict set table [dict get $mark name] $mark
    }
    set result [dict create clock [lindex $clocks 0] \
        load [between $table start load] operating [between $table load operating]]
    set previous operating
    set sums [dict create]
    foreach part {setup transient write} {
        dict set sums $part [dict create cpu 0.0 wall 0.0]
    }
    dict set sums ngspice_transient 0.0
    set rows [dict create]
    foreach point $points {
        set name [join $point _]
        set row [dict create]
        foreach part {setup transient write} from [list $previous setup_$name transient_$name] {
            set figures [between $table $from ${part}_$name]
            dict set row $part $figures
            foreach key {cpu wall} {
                dict set sums $part $key [expr {[dict get $sums $part $key] + [dict get $figures $key]}]
            }
        }
        foreach key {ngspice_transient timepoints accepted rejected iterations} {
            dict set row $key [dict get $table transient_$name $key]
        }
        dict set sums ngspice_transient [expr {[dict get $sums ngspice_transient] + [dict get $row ngspice_transient]}]
        dict set rows $point $row
        set previous write_$name
    }
    dict set result points $rows
    dict set result sums $sums
    dict set result last [dict create cpu [dict get $last cpu] wall [dict get $last wall]]
    return $result
}

# Processor and wall time from one mark to another
proc ::weft::bench::timing::between {table from to} {
    dict create cpu [expr {[dict get $table $to cpu] - [dict get $table $from cpu]}] \
        wall [expr {[dict get $table $to wall] - [dict get $table $from wall]}]
}

# Processor time of the children that the shell's times builtin printed, user and system, in s
proc ::weft::bench::timing::children {text} {
    set pattern {^([0-9]+)m([0-9]+\.[0-9]+)s ([0-9]+)m([0-9]+\.[0-9]+)s$}
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] != 10} {
        error "the shell printed no times of its own and its children"
    }
    lassign [lrange $found 6 end] user_minutes user_seconds system_minutes system_seconds
    scan "$user_minutes $system_minutes" %d%d user_whole system_whole
    expr {60.0 * ($user_whole + $system_whole) + $user_seconds + $system_seconds}
}

# The session's processor time by its last mark against the shell's count of the whole ngspice process
proc ::weft::bench::timing::check_processor {what marked counted} {
    variable exit_share
    variable exit_seconds
    variable tick
    if {$counted < $marked - $tick || $counted > (1.0 + $exit_share) * $marked + $exit_seconds} {
        error [format "%s: the marks count %.2f s of processor time, the shell %.2f s" $what $marked $counted]
    }
    format "%s: processor time %.2f s by the marks, %.2f s by the shell's times" $what $marked $counted
}

# ngspice's clock at the last mark against the session's wall time from its progress line
proc ::weft::bench::timing::check_wall {what marked seconds} {
    variable exit_share
    variable exit_seconds
    if {$marked > $seconds + 0.05 || $seconds > (1.0 + $exit_share) * $marked + $exit_seconds} {
        error [format "%s: ngspice's clock reads %.2f s at the last mark, the session took %.2f s" $what $marked $seconds]
    }
    format "%s: wall time %.2f s by ngspice's clock at the last mark, %.2f s by the session" $what $marked $seconds
}

# A single-threaded step's processor time against its wall time, which holds the given count of marks
proc ::weft::bench::timing::check_share {what processor wall {marks 0}} {
    variable least_share
    variable mark_seconds
    variable tick
    if {$processor > $wall + 2 * $tick || $processor < $least_share * ($wall - $mark_seconds * $marks) - 2 * $tick} {
        error [format "%s: %.2f s of processor time in %.2f s of wall time" $what $processor $wall]
    }
    format "%s: %.2f s of processor time in %.2f s of wall time" $what $processor $wall
}

# ngspice's own transient analysis time against the marks' wall time around the tran lines
proc ::weft::bench::timing::check_transients {what own wall count} {
    variable least_transient_share
    variable mark_seconds
    if {$own > $wall + 0.01 || $own < $least_transient_share * ($wall - $mark_seconds * $count)} {
        error [format "%s: ngspice counts %.2f s of transient analysis, its clock %.2f s around the tran lines" $what $own $wall]
    }
    format "%s: ngspice counts %.2f s of transient analysis, its clock %.2f s around the tran lines" $what $own $wall
}

# The summed transient processor time of a session and the rest of its split against the
# session's own wall time, which holds the given count of marks
proc ::weft::bench::timing::check_session {what transients rest seconds marks} {
    variable least_session_share
    variable mark_seconds
    variable tick
    foreach value [list $transients $rest $seconds] {
        if {![string is double -strict $value] || $value < 0 || $seconds <= 0} {
            error "$what: '$transients' s of transients and '$rest' s besides against '$seconds' s of session is not a measurement"
        }
    }
    set split [expr {$transients + $rest}]
    if {$split > $seconds + $tick || $split < $least_session_share * ($seconds - $mark_seconds * $marks)} {
        error [format "%s: the split counts %.2f s of processor time (%.2f s of it in transients), the session took %.2f s" \
            $what $split $transients $seconds]
    }
    format "%s: the split counts %.2f s of processor time, %.2f s of it in transients, in the session's %.1f s (%.1f%%)" \
        $what $split $transients $seconds [expr {100.0 * $split / $seconds}]
}

# Each cell's share of the all-cell transients at the sample points
#   alone: dict of cell to dict of point to processor time; together: dict of point to processor time
proc ::weft::bench::timing::shares {alone together} {
    set shares [dict create]
    dict for {cell times} $alone {
        set own 0.0
        set all 0.0
        dict for {point seconds} $times {
            if {![dict exists $together $point]} {
                error "$cell ran alone at point $point, which the all-cell session did not run"
            }
            set own [expr {$own + $seconds}]
            set all [expr {$all + [dict get $together $point]}]
        }
        if {$all <= 0} {
            error "the all-cell transients at $cell's points take no processor time"
        }
        dict set shares $cell [expr {$own / $all}]
    }
    return $shares
}

# Cell of the largest share; the first listed wins a tie
proc ::weft::bench::timing::costliest {shares} {
    if {![dict size $shares]} {
        error "no cell ran alone"
    }
    set best ""
    dict for {cell share} $shares {
        if {$best eq "" || $share > [dict get $shares $best]} {
            set best $cell
        }
    }
    return $best
}

# Read the first pass of a written report: the count and wall time of its progress line, its
# totals, and the sum of its per-point transient processor times, which must cover that count
proc ::weft::bench::timing::report_figures {text} {
    set number {[0-9]+(?:\.[0-9]+)?}
    if {![regexp -line "^weft: corner (\\S+) simulated, (\[0-9\]+) transients in ($number) s\$" $text -> corner count seconds]} {
        error "report has no progress line of its session"
    }
    set totals [table $text "| step (processor s) |"]
    set steps [dict create]
    foreach row [dict get $totals rows] {
        dict set steps [lindex $row 0] [lindex $row 1]
    }
    foreach step {{loading models and netlists} {operating points} {setup of points (alterparam, reset)} transients {writing waveforms}} {
        if {![dict exists $steps $step] || ![string is double -strict [dict get $steps $step]]} {
            error "report's totals have no figure for $step"
        }
    }

    set points [table $text "| pass | slew (ns) |"]
    set column [lsearch -exact [dict get $points header] "transient (s)"]
    if {$column < 0} {
        error "report's point table has no transient column"
    }
    set rows 0
    set transients 0.0
    foreach row [dict get $points rows] {
        if {[lindex $row 0] ne "1"} {
            continue
        }
        set value [lindex $row $column]
        if {![string is double -strict $value]} {
            error "report's point table has '$value' for a transient"
        }
        set transients [expr {$transients + $value}]
        incr rows
    }
    if {$rows != $count} {
        error "report's point table holds $rows points of the first pass, its progress line $count"
    }
    if {abs($transients - [dict get $steps transients]) > 0.01 * $count} {
        error [format "report's points sum to %.2f s of transients, its totals say %s s" $transients [dict get $steps transients]]
    }
    set rest [expr {[dict get $steps {loading models and netlists}] + [dict get $steps {operating points}]
        + [dict get $steps {setup of points (alterparam, reset)}] + [dict get $steps {writing waveforms}]}]
    dict create corner $corner count $count seconds $seconds transients $transients rest $rest
}

# Header and rows of the markdown table whose header line begins as given
proc ::weft::bench::timing::table {text start} {
    set header {}
    set rows {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside} {
            if {[string first $start $line] == 0} {
                set inside 1
                set header [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
            }
            continue
        }
        if {![string match |* $line]} {
            break
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[lindex $cells 0] eq "---"} {
            continue
        }
        if {[llength $cells] != [llength $header]} {
            error "report has a garbled row '$line'"
        }
        lappend rows $cells
    }
    if {!$inside} {
        error "report has no table '$start'"
    }
    if {![llength $rows]} {
        error "report's table '$start' has no rows"
    }
    dict create header $header rows $rows
}
