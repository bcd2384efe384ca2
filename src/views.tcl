# weft view writer

namespace eval ::weft::views {
    # Magic stamps the save time into a .mag; a fixed stamp keeps rebuilt views equal
    variable timestamp 1700000000
}

# Write every view of one cell into build/cells/CELL, or into FOLDER/CELL
proc ::weft::views::generate {cell {folder ""}} {
    set name [dict get $cell name]
    if {[catch {::weft::layout::plan $cell} plan]} {
        ::weft::cli::fail $plan
    }

    # a folder of the caller's keeps its own logs, so that studies can build side by side
    if {$folder eq ""} {
        set cells [::weft::env::path build cells]
        set logs [::weft::env::path build log $name]
    } else {
        set cells [file normalize [::weft::env::path $folder]]
        set logs [file join $cells log $name]
    }
    set final [file join $cells $name]
    set temp [file join $cells .$name.partial]
    set work [file join $temp work]
    file delete -force $temp
    file mkdir $work
    puts "weft: generating $name in [::weft::views::relative $final]"

    if {[catch {
        # schematic, symbol and netlists
        write_file [file join $temp $name.sch] [::weft::schematic::sch_text $cell]
        write_file [file join $temp $name.sym] [::weft::schematic::sym_text $cell]
        ::weft::schematic::netlist $cell [file join $temp $name.sch] [file join $temp $name.spice]
        write_file [file join $temp $name.cdl] \
            [::weft::schematic::cdl_text $cell [read_file [file join $temp $name.spice]]]

        # layout, stream and abstract
        ::weft::layout::run_magic [::weft::layout::script $cell $plan $work] $work
        foreach view {mag gds lef} {
            set path [file join $work $name.$view]
            if {![file exists $path]} {
                error "magic wrote no $name.$view, see [file join $work magic.log]"
            }
            file rename $path [file join $temp $name.$view]
        }
        pin_timestamp [file join $temp $name.mag]
        tidy_lef [file join $temp $name.lef]
    } message]} {
        file delete -force $logs
        file mkdir [file dirname $logs]
        file rename $work $logs
        file delete -force $temp
        error "$name: $message (logs in [::weft::views::relative $logs])"
    }

    # swap the finished views in whole
    file delete -force $work
    file delete -force $final
    file rename $temp $final
    foreach path [lsort [glob -directory $final *]] {
        puts "  [::weft::views::relative $path]"
    }
}

# Replace Magic's save time with the fixed stamp
proc ::weft::views::pin_timestamp {path} {
    variable timestamp
    set text [read_file $path]
    if {![regsub -line {^timestamp [0-9]+$} $text "timestamp $timestamp" text]} {
        error "$path has no timestamp line"
    }
    write_file $path $text
}

# Remove the nwell and pwell geometry from Magic's LEF. The sky130hs technology LEF
# has no well layers, and OpenROAD drops a whole pin that names one (ODB-0176).
# Magic's NOWIREEXTENSIONATPIN goes too, because OpenROAD warns that LEF 5.6 made it
# obsolete (ODB-0220).
proc ::weft::views::tidy_lef {path} {
    set kept {}
    set skipping 0
    set obstruction ""
    foreach line [split [read_file $path] \n] {
        set bare [string trim $line]
        if {[regexp {^NOWIREEXTENSIONATPIN\M} $bare]} {
            continue
        }

        # skip a well layer's shapes up to the next layer or END
        if {[regexp {^LAYER\s+(\S+)\s*;$} $bare -> layer]} {
            set skipping [expr {$layer in {nwell pwell}}]
        } elseif {[regexp {^END\M} $bare]} {
            set skipping 0
        }
        if {$skipping} {
            continue
        }

        # hold an OBS block back, and leave it out if no layer is left in it
        if {$bare eq "OBS"} {
            set obstruction [list $line]
            continue
        }
        if {$obstruction ne ""} {
            lappend obstruction $line
            if {$bare eq "END"} {
                if {[lsearch -regexp $obstruction {^\s*LAYER\s}] >= 0} {
                    lappend kept {*}$obstruction
                }
                set obstruction ""
            }
            continue
        }
        lappend kept $line
    }
    if {$obstruction ne ""} {
        error "$path has an OBS block without END"
    }
    write_file $path [join $kept \n]
}

# Path relative to the project root where it lies inside
proc ::weft::views::relative {path} {
    set root [::weft::env::path]
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Read a whole file
proc ::weft::views::read_file {path} {
    set handle [open $path r]
    fconfigure $handle -translation lf
    set text [read $handle]
    close $handle
    return $text
}

# Write a whole file with unix line ends
proc ::weft::views::write_file {path text} {
    set handle [open $path w]
    fconfigure $handle -translation lf
    puts -nonewline $handle $text
    close $handle
}
