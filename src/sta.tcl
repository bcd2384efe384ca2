# weft OpenSTA runs

namespace eval ::weft::sta {}

# Run a script in OpenSTA in a work folder; any warning or error stops the run
proc ::weft::sta::run {script work} {
    if {[auto_execok sta] eq ""} {
        error "sta is not on PATH"
    }
    file mkdir $work
    set path [file join $work sta.tcl]
    ::weft::views::write_file $path $script
    set log [file join $work sta.log]
    set status [catch {exec sta -no_init -no_splash -exit $path < /dev/null 2>@1} output]
    ::weft::views::write_file $log $output\n
    set problems [regexp -all -inline -line {^\s*(?:Warning|Error)\M.*$} $output]
    if {$status || [llength $problems]} {
        if {![llength $problems]} {
            set problems [list "sta exited with an error"]
        }
        error "OpenSTA: [join $problems "; "] (log in $log)"
    }
    return $output
}

# Read one Liberty file a corner into one session; returns corner -> library name
#   libraries: a list of {corner path} pairs
proc ::weft::sta::read_corners {libraries work} {
    if {![llength $libraries]} {
        error "no Liberty files to read"
    }
    set corners {}
    foreach pair $libraries {
        lassign $pair corner path
        if {![file isfile $path]} {
            error "Liberty file $path is missing"
        }
        lappend corners $corner
    }
    set lines [list "define_corners [join $corners]" "set seen {}"]
    foreach pair $libraries {
        lassign $pair corner path
        lappend lines "read_liberty -corner $corner [list [file normalize $path]]" \
            "foreach lib \[get_libs *\] \{" \
            "    set name \[get_name \$lib\]" \
            "    if \{\$name ni \$seen\} \{ lappend seen \$name; puts \"corner $corner library \$name\" \}" \
            "\}"
    }
    set output [run [join $lines \n]\n $work]

    set names [dict create]
    foreach {-> corner name} [regexp -all -inline -line {^corner (\S+) library (\S+)$} $output] {
        dict set names $corner $name
    }
    if {[dict size $names] != [llength $corners]} {
        error "OpenSTA named [dict size $names] libraries for [llength $corners] corners (log in [file join $work sta.log])"
    }
    return $names
}
