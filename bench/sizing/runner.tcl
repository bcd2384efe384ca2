# Sizing study runner

namespace eval ::weft::bench::sizing {}

# Read a study's options into jobs, rounds and write, and any extra positive whole-number options
# given by name and default, and check that its tools are on PATH
proc ::weft::bench::sizing::options {words rounds {extra {}}} {
    set given [dict merge [dict create jobs 4 rounds $rounds write 0] $extra]
    set counted [concat -jobs -rounds [lmap name [dict keys $extra] {string cat - $name}]]
    for {set i 0} {$i < [llength $words]} {incr i} {
        set word [lindex $words $i]
        if {$word in $counted} {
            incr i
            set value [lindex $words $i]
            if {$word eq "-rounds"} {
                if {![string is integer -strict $value] || $value < 0} {
                    error "-rounds needs a whole number, got '$value'"
                }
            } elseif {![string is integer -strict $value] || $value < 1} {
                error "$word needs a positive integer, got '$value'"
            }
            dict set given [string range $word 1 end] [expr {$value}]
        } elseif {$word eq "-write"} {
            dict set given write 1
        } else {
            error "unknown option '$word'"
        }
    }
    foreach tool {ngspice signoff magic xschem xargs} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    return $given
}

# Model header of one corner, as signoff hands it to a bench
proc ::weft::bench::sizing::header {corner origin} {
    set lines [list "* Models of [dict get $corner name], written by $origin"]
    lappend lines {*}[::weft::models::cards [dict get $corner process] [dict get $corner temp]]
    return [join $lines \n]\n
}

# Look up one corner of the corner table by name
proc ::weft::bench::sizing::corner {name} {
    foreach corner [::weft::corners::select $name] {
        return $corner
    }
    error "corner table has no $name"
}

# Make a fresh folder for each point, numbered from first, with the point in point.txt
proc ::weft::bench::sizing::folders {work points first} {
    set folders {}
    set index $first
    foreach point $points {
        set folder [file join $work [format c%03d $index]]
        file delete -force $folder
        file mkdir $folder
        ::weft::char::write_file [file join $folder point.txt] $point
        lappend folders $folder
        incr index
    }
    return $folders
}

# Extract one candidate cell as signoff does, into its folder, and return the netlist
proc ::weft::bench::sizing::extract {root folder cells name} {
    set here [pwd]
    cd $root
    try {
        set status [catch {exec signoff extract signoff/weft.toml -D cells=$cells \
            --to [file join $folder extracted] --out [file join $folder signoff] $name \
            >& [file join $folder extract.log]} message]
    } finally {
        cd $here
    }
    set netlist [file join $folder extracted $name.spice]
    if {$status} {
        error "signoff extract failed ($message), see [file join $folder extract.log]"
    }
    if {![file readable $netlist]} {
        error "signoff extract wrote no $netlist"
    }
    ::weft::char::check_netlist $netlist $name
    return $netlist
}

# Run the balance bench on a netlist at each CI corner, each in a folder of its own, and
# return each corner's figures and table file; command runs the bench, weft balance unless given
proc ::weft::bench::sizing::balance {root folder name netlist origin {command ""}} {
    if {![llength $command]} {
        set command [list tclsh [file join $root bin weft] balance $name]
    }
    set result [dict create]
    foreach corner [::weft::corners::select ci] {
        set run [file join $folder [dict get $corner name]]
        file delete -force $run
        file mkdir $run
        ::weft::char::write_file [file join $run header.spice] [header $corner $origin]
        set env [list SIGNOFF_HEADER=[file join $run header.spice] SIGNOFF_NETLIST=$netlist \
            SIGNOFF_DIR=$run SIGNOFF_CORNER=[dict get $corner name] \
            SIGNOFF_PROCESS=[dict get $corner process] SIGNOFF_VDD=[dict get $corner vdd] \
            SIGNOFF_TEMP=[dict get $corner temp] SIGNOFF_SEED=1]
        if {[catch {exec env {*}$env {*}$command -results $run 2>@1} output]} {
            error "balance bench failed at [dict get $corner name] in $run:\n$output"
        }
        ::weft::char::write_file [file join $run balance.out] $output
        dict set result [dict get $corner name] [dict create output $output \
            table [file join $run balance_table.tsv]]
    }
    return $result
}

# Run script with -candidate on each folder, jobs at a time, and return the pool's status and message
proc ::weft::bench::sizing::pool {work script folders jobs {mode -candidate}} {
    set list [file join $work queue.txt]
    ::weft::char::write_file $list [join $folders \n]\n
    set status [catch {exec xargs -P $jobs -I@ tclsh $script $mode @ < $list >@ stdout 2>@ stderr} message]
    list $status $message
}

# Read each folder's result.txt, numbered from first, with its index and point added
proc ::weft::bench::sizing::collect {folders points first describe} {
    set results {}
    set index $first
    foreach folder $folders point $points {
        set path [file join $folder result.txt]
        set name [format c%03d $index]
        if {![file readable $path]} {
            error "candidate $name ([{*}$describe $point]) has no result; see $folder"
        }
        set result [::weft::views::read_file $path]
        if {[catch {dict size $result}]} {
            error "candidate $name ([{*}$describe $point]) has a garbled result in $path"
        }
        dict set result index $index
        dict set result point $point
        lappend results $result
        incr index
    }
    return $results
}

# Set up, run and read one batch of candidates; describe names a point in messages
proc ::weft::bench::sizing::run {work script points first jobs describe} {
    set folders [folders $work $points $first]
    lassign [pool $work $script $folders $jobs] status message
    set results [collect $folders $points $first $describe]
    if {$status} {
        error "a candidate failed: $message"
    }
    return $results
}

# Text of a sizing table variable for chosen points by key (drive or stage count), with the run's record
proc ::weft::bench::sizing::entries {variable chosen record} {
    set lines [lmap line $record {string trimright "    # $line"}]
    set entries {}
    foreach key [lsort -integer [dict keys $chosen]] {
        set point [dict get $chosen $key]
        set widths [lmap stage [dict get $point widths] {
            format "{wn %d wp %d}" [dict get $stage wn] [dict get $stage wp]
        }]
        set load [expr {[dict exists $point load] ? [dict get $point load] : 0}]
        lappend entries [format "        %d \[dict create stages {%s} taper %s load %s\]" \
            $key [join $widths " "] [dict get $point taper] $load]
    }
    lappend lines "    variable $variable \[dict create \\"
    lappend lines [join $entries " \\\n"]\]
    return [join $lines \n]
}

# Replace one entry of the sizing table, with the comment lines just above it
proc ::weft::bench::sizing::rewrite {text name block} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines "^\\s*variable\\s+$name\\s"]
    if {$start < 0} {
        error "sizing table has no 'variable $name' entry"
    }
    set end $start
    while {![info complete [join [lrange $lines $start $end] \n]\n]} {
        incr end
        if {$end >= [llength $lines]} {
            error "sizing table's $name entry does not end"
        }
    }
    while {$start > 0 && [regexp {^\s*#} [lindex $lines $start-1]]} {
        incr start -1
    }
    return [join [concat [lrange $lines 0 $start-1] [split $block \n] [lrange $lines $end+1 end]] \n]
}
