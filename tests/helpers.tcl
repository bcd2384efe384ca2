# weft test helpers

set ::test_root [file dirname [file dirname [file normalize [info script]]]]

# Copy the parts of the project that gen needs into a fresh folder
proc copy_project {dir} {
    file delete -force $dir
    file mkdir $dir
    foreach part {bin src tech signoff block} {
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

# Write a header of the tt models at 25 C and a 1.8 V supply, as signoff gives a command bench
proc model_header {path} {
    set handle [open $path w]
    puts $handle "* tt models at 25 C, for the tests"
    puts $handle [join [::weft::models::cards tt 25] \n]
    puts $handle ".param vdd=1.8"
    close $handle
    return $path
}

# Measure a cell's rise and fall delay at one slew and load with .meas in a plain deck, in ns
#   sense: positive when the output follows the input, negative when it opposes it
proc reference_delays {folder header netlist cell sense slew load} {
    file mkdir $folder
    set ramp [expr {$slew / 0.6}]
    set edges [expr {$sense eq "positive" ? {RISE FALL} : {FALL RISE}}]
    set deck [list "reference delays of $cell" \
        ".include \"$header\"" ".include \"$netlist\"" \
        "vpwr vpwr 0 1.8" \
        [format "vin a 0 pwl(0 0 0.1n 0 %.7gn 1.8 %.7gn 1.8 %.7gn 0)" \
            [expr {0.1 + $ramp}] [expr {5.1 + $ramp}] [expr {5.1 + 2 * $ramp}]] \
        "x1 a y vpwr 0 $cell" "cload y 0 ${load}p" \
        [format ".tran 1p %.7gn 0 1p" [expr {10.1 + 2 * $ramp}]] \
        ".meas tran rise_delay TRIG v(a) VAL=0.9 [lindex $edges 0]=1 TARG v(y) VAL=0.9 RISE=1" \
        ".meas tran fall_delay TRIG v(a) VAL=0.9 [lindex $edges 1]=1 TARG v(y) VAL=0.9 FALL=1" \
        ".end"]
    foreach {name text} [list reference.sp [join $deck \n]\n .spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\n"] {
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    set here [pwd]
    cd $folder
    try {
        set output [exec ngspice -b reference.sp 2>@1]
    } finally {
        cd $here
    }
    set delays {}
    foreach name {rise_delay fall_delay} {
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
            error "reference deck in $folder measured no $name:\n$output"
        }
        lappend delays [expr {$value * 1e9}]
    }
    return $delays
}
