# weft device models

namespace eval ::weft::models {
    # Nested .lib sections deeper than this are taken for a loop
    variable max_depth 8
}

# Find the kit's combined model library
proc ::weft::models::library {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "model library $path is missing"
    }
    return $path
}

# Write out a section of a model library as .param cards and .include lines
proc ::weft::models::section {path name {depth 0}} {
    variable max_depth
    if {$depth > $max_depth} {
        error "model sections nest deeper than $max_depth at $path section $name"
    }
    if {![file readable $path]} {
        error "model library $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # Find the section's body
    set start [lsearch -regexp [split $text \n] "^\\.lib\\s+[string map {. \\.} $name]\\s*\$"]
    if {$start < 0} {
        error "model library $path has no section $name"
    }
    set folder [file dirname [file normalize $path]]
    set lines {}
    set closed 0
    set open_card 0
    set after_link 1
    foreach line [lrange [split $text \n] $start+1 end] {
        set words [lmap word [regexp -all -inline {\S+} $line] {string trim $word "\"'"}]
        set first [string tolower [lindex $words 0]]

        # Skip comments and blank lines, which ngspice drops before it joins + lines to the card above
        if {$first eq "" || [string index $first 0] eq "*"} {
            continue
        }

        # Refuse a + line after .lib or .include, because ngspice joins it to that line or to the last
        # card of the file read there, which the lines written here cannot reproduce
        if {[string index $first 0] eq "+" && $after_link} {
            error "model library $path: cannot read '[string trim $line]' after a .lib or .include line"
        }
        set after_link 0

        switch -regexp -- $first {
            {^\.endl$} {
                set closed 1
                break
            }
            {^\.lib$} {
                if {[llength $words] == 2} {
                    break
                }
                if {[llength $words] != 3} {
                    error "model library $path: cannot read '$line'"
                }
                lappend lines {*}[section [file join $folder [lindex $words 1]] [lindex $words 2] [expr {$depth + 1}]]
                set after_link 1
            }
            {^\.inc(lude)?$} {
                if {[llength $words] != 2} {
                    error "model library $path: cannot read '$line'"
                }
                lappend lines ".include [file normalize [file join $folder [lindex $words 1]]]"
                set after_link 1
            }
            {^\.} {
                lappend lines [string trim $line]
                set open_card 1
                continue
            }
            {^\+} {
                if {$open_card} {
                    lappend lines [string trim $line]
                    continue
                }

                # ngspice joins a + line to any line above it, so one that continues a line left
                # out here (a device line, say) is left out with it
            }
        }
        set open_card 0
    }
    if {!$closed} {
        error "model library $path: section $name does not end in .endl"
    }
    return $lines
}

# List the model cards of a process corner at a temperature, written out so that no .lib is parsed
proc ::weft::models::cards {process temp {path {}}} {
    if {$process ni {tt ss ff sf fs}} {
        error "unknown process '$process' (known: tt, ss, ff, sf, fs)"
    }
    if {![string is double -strict $temp]} {
        error "temperature '$temp' is not a number"
    }
    if {$path eq {}} {
        set path [library]
    }
    set lines [section $path $process]
    lappend lines ".temp $temp"
    return $lines
}

# Find the lines of an ngspice log that make its results worthless; lines matching skip are left to the caller
proc ::weft::models::log_errors {output {skip ""}} {
    set pattern {^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|unable to open|could not find|too (few|many) parameters for subcircuit|unknown subckt|no such vector|not found|undefined}
    set found {}
    foreach line [split $output \n] {
        if {$skip ne "" && [regexp -nocase $skip $line]} {
            continue
        }
        if {[regexp -nocase $pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}
