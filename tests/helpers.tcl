# weft test helpers

set ::test_root [file dirname [file dirname [file normalize [info script]]]]

# Copy the parts of the project that gen needs into a fresh folder
proc copy_project {dir} {
    file delete -force $dir
    file mkdir $dir
    foreach part {bin src tech signoff} {
        file copy [file join $::test_root $part] [file join $dir $part]
    }
    return $dir
}

# Run a weft command in a folder, returning {status output}
proc run_weft {dir args} {
    set status [catch {exec tclsh [file join $dir bin weft] {*}$args 2>@1} output]
    return [list $status $output]
}

# Every file below a folder, relative to it
proc tree {dir} {
    set found {}
    foreach path [glob -nocomplain -directory $dir *] {
        if {[file isdirectory $path]} {
            foreach inner [tree $path] {
                lappend found [file join [file tail $path] $inner]
            }
        } else {
            lappend found [file tail $path]
        }
    }
    return [lsort $found]
}

# Whole file as bytes
proc slurp {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    return $data
}

# Scratch folder for one test file
proc scratch {name} {
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] weft-test-[pid]-$name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}
