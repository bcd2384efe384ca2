# weft release steps

namespace eval ::weft::release {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Release one's cells, and the views of each that the bundle carries
    variable cells {INVX1 INVX2 INVX4 INVX8 BUFX2 BUFX8 CLKBUFX4 CLKBUFX16 TIEHI TIELO TAP FILLX1}
    variable views {gds lef cdl spice v}

    # Corners of the release's Liberty, from the corner table
    variable corner_count 21
}

# Rows of a pending list: every line that is neither blank nor a comment
proc ::weft::release::pending_rows {path} {
    if {![file readable $path]} {
        error "pending list $path is missing"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    foreach line $lines {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend rows $line
        }
    }
    return $rows
}

# Names of the Liberty files in a folder
proc ::weft::release::liberty_names {folder} {
    if {![file isdirectory $folder]} {
        error "Liberty folder $folder is missing"
    }
    lsort [lmap path [glob -nocomplain -directory $folder weft__*.lib] {file tail $path}]
}

# Files that differ between a fresh and a committed Liberty folder, with the reason for each
proc ::weft::release::differences {fresh committed} {
    set fresh_names [liberty_names $fresh]
    set committed_names [liberty_names $committed]
    if {[llength $committed_names] == 0} {
        error "$committed holds no weft Liberty"
    }
    set found {}
    foreach name $committed_names {
        if {$name ni $fresh_names} {
            lappend found "$name is not in $fresh"
        } elseif {[content [file join $fresh $name]] ne [content [file join $committed $name]]} {
            lappend found "$name differs"
        }
    }
    foreach name $fresh_names {
        if {$name ni $committed_names} {
            lappend found "$name is not committed"
        }
    }
    return $found
}

# Bytes of a file
proc ::weft::release::content {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# Version number from the VERSION file
proc ::weft::release::version {path} {
    if {![file readable $path]} {
        error "version file $path is missing"
    }
    set version [string trim [content $path]]
    if {![regexp {^[0-9]+\.[0-9]+\.[0-9]+$} $version]} {
        error "version file $path holds '$version', not a number of the form 1.0.0"
    }
    return $version
}

# Files of the bundle as {source name} pairs, the name relative to the bundle's folder
proc ::weft::release::contents {} {
    variable root
    variable cells
    variable views
    variable corner_count
    set files {}
    # The GDS is built and never committed; the other views are the committed ones, which the
    # sign-off holds equal to a fresh build
    foreach cell $cells {
        foreach view $views {
            set folder [expr {$view eq "gds" ? [file join $root build cells $cell] : [file join $root cells $cell]}]
            lappend files [list [file join $folder $cell.$view] cells/$cell/$cell.$view]
        }
    }
    lappend files [list [file join $root lib weft.lef] lib/weft.lef] [list [file join $root lib weft.v] lib/weft.v]
    set corners [liberty_names [file join $root lib corners]]
    if {[llength $corners] != $corner_count} {
        error "lib/corners holds [llength $corners] weft Liberty files, not $corner_count"
    }
    foreach name $corners {
        lappend files [list [file join $root lib corners $name] lib/$name]
    }
    set sheets [lsort [glob -nocomplain -directory [file join $root doc datasheets] *]]
    foreach cell $cells {
        if {[file join $root doc datasheets $cell.md] ni $sheets} {
            error "doc/datasheets/$cell.md is missing"
        }
    }
    foreach path $sheets {
        lappend files [list $path datasheets/[file tail $path]]
    }
    lappend files [list [file join $root VERSION] VERSION]
    foreach pair $files {
        if {![file isfile [lindex $pair 0]]} {
            error "[lindex $pair 0] is missing; run make all and make corners first"
        }
    }
    return $files
}

# Write the bundle folder and its tarball into a folder; returns the tarball's path
proc ::weft::release::bundle {out} {
    variable root
    set version [version [file join $root VERSION]]
    set name weft-$version
    set files [contents]
    file mkdir $out

    # Build in a scratch folder so that a failure leaves nothing behind
    set scratch [file join $out .$name.partial]
    file delete -force $scratch
    file mkdir [file join $scratch $name]
    try {
        set sums {}
        foreach pair $files {
            lassign $pair source target
            set path [file join $scratch $name $target]
            file mkdir [file dirname $path]
            file copy $source $path
            lappend sums "[sha256 $path]  $target"
        }
        set channel [open [file join $scratch $name SHA256SUMS] w]
        puts -nonewline $channel [join [lsort -index 1 $sums] \n]\n
        close $channel

        # A fixed order, owner and time keep the tarball the same for the same files
        exec tar --sort=name --owner=0 --group=0 --numeric-owner --mtime=@0 \
            -C $scratch -cf [file join $scratch $name.tar] $name
        exec gzip -n -9 [file join $scratch $name.tar]
        file delete -force [file join $out $name] [file join $out $name.tar.gz]
        file rename [file join $scratch $name] [file join $out $name]
        file rename [file join $scratch $name.tar.gz] [file join $out $name.tar.gz]
    } finally {
        file delete -force $scratch
    }
    return [file join $out $name.tar.gz]
}

# SHA-256 of a file
proc ::weft::release::sha256 {path} {
    lindex [exec sha256sum $path] 0
}

# Run one step: pending FILE, same FRESH COMMITTED, or bundle OUT
proc ::weft::release::main {arguments} {
    set usage "usage: tclsh src/release.tcl pending FILE | same FRESH COMMITTED | bundle OUT"
    lassign $arguments step
    switch -- $step {
        pending {
            if {[llength $arguments] != 2} {
                error $usage
            }
            set rows [pending_rows [lindex $arguments 1]]
            if {[llength $rows] > 0} {
                set count [expr {[llength $rows] == 1 ? "1 row" : "[llength $rows] rows"}]
                error "[lindex $arguments 1] holds $count, so no release is cut:\n  [join $rows "\n  "]"
            }
            puts "release: [lindex $arguments 1] holds no row"
        }
        same {
            if {[llength $arguments] != 3} {
                error $usage
            }
            lassign $arguments - fresh committed
            set found [differences $fresh $committed]
            if {[llength $found] > 0} {
                error "the fresh Liberty in $fresh differs from the committed in $committed:\n  [join $found "\n  "]"
            }
            puts "release: the [llength [liberty_names $committed]] Liberty files in $fresh equal the committed ones"
        }
        bundle {
            if {[llength $arguments] != 2} {
                error $usage
            }
            set out [file normalize [lindex $arguments 1]]
            set tarball [bundle $out]
            puts "release: wrote [file rootname [file rootname $tarball]] and $tarball ([file size $tarball] bytes)"
        }
        default {
            error $usage
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::weft::release::main $argv} message]} {
        puts stderr "release: $message"
        exit 1
    }
}
