# weft tool and kit checks

namespace eval ::weft::env {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Stop unless the kit and every tool that gen runs are here
proc ::weft::env::require {kit} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        ::weft::cli::fail "PDK_ROOT is not set; it must name the folder that holds sky130A"
    }
    if {![file isdirectory $::env(PDK_ROOT)]} {
        ::weft::cli::fail "PDK_ROOT '$::env(PDK_ROOT)' is not a folder"
    }
    if {![file isdirectory [file join $::env(PDK_ROOT) $kit]]} {
        ::weft::cli::fail "kit '$kit' is not under PDK_ROOT ($::env(PDK_ROOT))"
    }
    if {$kit ne "sky130A"} {
        ::weft::cli::fail "kit '$kit' is not supported; weft draws for sky130A"
    }
    foreach file {
        libs.tech/magic/sky130A.magicrc
        libs.tech/xschem/xschemrc
    } {
        if {![file exists [file join $::env(PDK_ROOT) $kit $file]]} {
            ::weft::cli::fail "kit file $file is missing under $::env(PDK_ROOT)/$kit"
        }
    }
    foreach tool {magic xschem} {
        if {[auto_execok $tool] eq ""} {
            ::weft::cli::fail "$tool is not on PATH"
        }
    }
}

# Path inside the project
proc ::weft::env::path {args} {
    variable root
    return [file join $root {*}$args]
}
