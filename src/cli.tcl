# weft command line

namespace eval ::weft::cli {
    variable usage {usage: weft COMMAND ...
  weft gen inv -drive D [-wn UM] [-wp UM] [-l UM]
                                            inverter INVXD, gate length -l in um (default 0.15)
  weft gen buf -drive D                     two-stage buffer BUFXD
  weft gen clkbuf -drive D [-stages S]      clock buffer CLKBUFXD of S stages, S even (default 2)
  weft gen tiehi                            TIEHI, HI tied to VPWR through a pfet
  weft gen tielo                            TIELO, LO tied to VGND through an nfet
  weft gen tap                              TAP, three sites of taps
  weft gen fill -width N                    FILLXN, N sites
  weft check CELL ...                       template check, then signoff's drawn items of these cells
  weft check -template CELL ...             template check only
  weft char CELL ... -corners ci|all|NAME,... [-jobs N] [-out DIR]
                                            extract, simulate and write weft__CORNER.lib into DIR
                                            (default build/lib)
  weft lib CELL ... [-corners ci|all|NAME,...] [-out DIR]
                                            Verilog of each cell, and LEF, Liberty and Verilog
                                            merged into DIR (default lib)
  weft balance CELL [-results DIR]          rise and fall delay balance over the table, as a
                                            signoff command bench (SIGNOFF_* environment); the
                                            list goes to DIR (default build/balance)
  weft balance -report                      gather build/balance/*.md into reports/balance.md
  weft tie CELL                             level of TIEHI or TIELO under 64 INVX1 inputs and
                                            10 uA, as a signoff command bench (SIGNOFF_* environment)
  weft kit CELL                             energy per cycle, area and slower edge of CLKBUFX4 or
                                            CLKBUFX16 beside the kit's clkbuf_4 or clkbuf_16, as a
                                            signoff command bench (SIGNOFF_* environment)
  weft block CELL ... [-out DIR] [-jobs N]   fan-out tree of the drawn cells on weft, hd and hs,
                                            placed, routed and timed, with the skew report, into DIR
                                            (default build/block)
  weft sheet CELL ... [-out DIR] [-lib DIR] datasheet of each cell, its pictures and plot, and the
                                            index README.md into DIR (default build/datasheets),
                                            from the Liberty and LEF in DIR of -lib (default lib)
  options of gen: -kit NAME (default: $PDK, else sky130A)}
}

# Run one command line and return the exit status
proc ::weft::cli::main {argv} {
    variable usage
    if {[catch {dispatch $argv} message options]} {
        puts stderr "weft: $message"
        if {[info exists ::env(WEFT_TRACE)]} {
            puts stderr [dict get $options -errorinfo]
        }
        return 1
    }
    return 0
}

# Raise an error that the user caused
proc ::weft::cli::fail {message} {
    return -code error -errorcode {WEFT USAGE} $message
}

# Pick the command
proc ::weft::cli::dispatch {argv} {
    variable usage
    set command [lindex $argv 0]
    set rest [lrange $argv 1 end]
    switch -- $command {
        gen {
            gen {*}$rest
        }
        check {
            check {*}$rest
        }
        char {
            char {*}$rest
        }
        lib {
            lib {*}$rest
        }
        balance {
            balance {*}$rest
        }
        tie {
            tie {*}$rest
        }
        kit {
            kit {*}$rest
        }
        block {
            block {*}$rest
        }
        sheet {
            sheet {*}$rest
        }
        help - -h - --help {
            puts $usage
        }
        "" {
            fail "no command given\n$usage"
        }
        default {
            fail "unknown command '$command'\n$usage"
        }
    }
}

# Generate one cell after checking every input
proc ::weft::cli::gen {args} {
    variable usage
    if {[llength $args] < 1} {
        fail "gen needs a cell kind\n$usage"
    }
    set kind [lindex $args 0]
    set words [lrange $args 1 end]

    # take the kit option out before the cell options
    set kit ""
    if {[info exists ::env(PDK)]} {
        set kit $::env(PDK)
    }
    set rest {}
    for {set i 0} {$i < [llength $words]} {incr i} {
        set word [lindex $words $i]
        if {$word eq "-kit"} {
            incr i
            if {$i >= [llength $words]} {
                fail "-kit needs a kit name"
            }
            set kit [lindex $words $i]
        } else {
            lappend rest $word
        }
    }
    if {$kit eq ""} {
        set kit sky130A
    }

    if {[catch {::weft::cells::describe $kind {*}$rest} cell]} {
        fail $cell
    }
    ::weft::env::require $kit
    ::weft::views::generate $cell
}

# Check cells after reading the options
proc ::weft::cli::check {args} {
    variable usage
    set template_only 0
    set names {}
    foreach word $args {
        if {$word eq "-template"} {
            set template_only 1
        } elseif {[string index $word 0] eq "-"} {
            fail "unknown option '$word' of check\n$usage"
        } elseif {$word ni $names} {
            lappend names $word
        }
    }
    if {![llength $names]} {
        fail "check needs at least one cell name\n$usage"
    }
    ::weft::check::cells $names $template_only
}

# Characterise cells after reading the options
proc ::weft::cli::char {args} {
    variable usage
    set spec ""
    set jobs 2
    set out ""
    set names {}
    for {set i 0} {$i < [llength $args]} {incr i} {
        set word [lindex $args $i]
        switch -- $word {
            -corners - -jobs - -out {
                incr i
                if {$i >= [llength $args]} {
                    fail "$word needs a value\n$usage"
                }
                set [dict get {-corners spec -jobs jobs -out out} $word] [lindex $args $i]
            }
            default {
                if {[string index $word 0] eq "-"} {
                    fail "unknown option '$word' of char\n$usage"
                }
                if {$word ni $names} {
                    lappend names $word
                }
            }
        }
    }
    if {![llength $names]} {
        fail "char needs at least one cell name\n$usage"
    }
    if {$spec eq ""} {
        fail "char needs -corners ci, all or a list of corner names\n$usage"
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        fail "-jobs must be a positive integer, got '$jobs'"
    }
    foreach name $names {
        if {[catch {::weft::cells::lookup $name} message]} {
            fail $message
        }
    }
    if {[catch {::weft::corners::select $spec} message]} {
        fail $message
    }
    if {$out ne ""} {
        set out [file normalize $out]
    }
    ::weft::char::main $names $spec $jobs $out
}

# Merge the library views after reading the options
proc ::weft::cli::lib {args} {
    variable usage
    set spec ci
    set out [::weft::env::path lib]
    set names {}
    for {set i 0} {$i < [llength $args]} {incr i} {
        set word [lindex $args $i]
        switch -- $word {
            -corners - -out {
                incr i
                if {$i >= [llength $args]} {
                    fail "$word needs a value\n$usage"
                }
                set [dict get {-corners spec -out out} $word] [lindex $args $i]
            }
            default {
                if {[string index $word 0] eq "-"} {
                    fail "unknown option '$word' of lib\n$usage"
                }
                if {$word ni $names} {
                    lappend names $word
                }
            }
        }
    }
    if {![llength $names]} {
        fail "lib needs at least one cell name\n$usage"
    }
    foreach name $names {
        if {[catch {::weft::cells::lookup $name} message]} {
            fail $message
        }
    }
    if {[catch {::weft::lib::main $names $spec [file normalize $out]} message]} {
        fail $message
    }
}

# Run the balance bench on one cell, or gather its results
proc ::weft::cli::balance {args} {
    variable usage
    if {$args eq "-report"} {
        if {[catch {::weft::balance::report} message]} {
            fail $message
        }
        return
    }
    set names {}
    set results ""
    for {set i 0} {$i < [llength $args]} {incr i} {
        set word [lindex $args $i]
        if {$word eq "-results"} {
            incr i
            if {$i >= [llength $args]} {
                fail "-results needs a folder\n$usage"
            }
            set results [file normalize [lindex $args $i]]
            if {![file isdirectory $results]} {
                fail "-results names [lindex $args $i], which is not a folder"
            }
        } elseif {[string index $word 0] eq "-"} {
            fail "unknown option '$word' of balance\n$usage"
        } else {
            lappend names $word
        }
    }
    if {[llength $names] != 1} {
        fail "balance needs exactly one cell name\n$usage"
    }
    set ::weft::balance::results $results
    ::weft::balance::main [lindex $names 0]
}

# Run the tie bench on one tie cell
proc ::weft::cli::tie {args} {
    variable usage
    foreach word $args {
        if {[string index $word 0] eq "-"} {
            fail "unknown option '$word' of tie\n$usage"
        }
    }
    if {[llength $args] != 1} {
        fail "tie needs exactly one cell name, TIEHI or TIELO\n$usage"
    }
    if {[catch {::weft::tie::cell [lindex $args 0]} message]} {
        fail $message
    }
    ::weft::tie::main [lindex $args 0]
}

# Run the kit comparison bench on one clock buffer
proc ::weft::cli::kit {args} {
    variable usage
    foreach word $args {
        if {[string index $word 0] eq "-"} {
            fail "unknown option '$word' of kit\n$usage"
        }
    }
    if {[llength $args] != 1} {
        fail "kit needs exactly one cell name, CLKBUFX4 or CLKBUFX16\n$usage"
    }
    if {[catch {::weft::kit::pair [lindex $args 0]} message]} {
        fail $message
    }
    ::weft::kit::main [lindex $args 0]
}

# Build and time the fan-out block after reading the options
proc ::weft::cli::block {args} {
    variable usage
    set out [::weft::env::path build block]
    set jobs 2
    set names {}
    for {set i 0} {$i < [llength $args]} {incr i} {
        set word [lindex $args $i]
        switch -- $word {
            -out - -jobs {
                incr i
                if {$i >= [llength $args]} {
                    fail "$word needs a value\n$usage"
                }
                set [dict get {-out out -jobs jobs} $word] [lindex $args $i]
            }
            default {
                if {[string index $word 0] eq "-"} {
                    fail "unknown option '$word' of block\n$usage"
                }
                if {$word ni $names} {
                    lappend names $word
                }
            }
        }
    }
    if {![llength $names]} {
        fail "block needs the drawn cells' names\n$usage"
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        fail "-jobs must be a positive integer, got '$jobs'"
    }
    if {[catch {::weft::block::plan $names} message]} {
        fail $message
    }
    ::weft::block::main $names [file normalize $out] $jobs
}

# Write datasheets after reading the options
proc ::weft::cli::sheet {args} {
    variable usage
    set out [::weft::env::path build datasheets]
    set lib_dir [::weft::env::path lib]
    set names {}
    for {set i 0} {$i < [llength $args]} {incr i} {
        set word [lindex $args $i]
        switch -- $word {
            -out - -lib {
                incr i
                if {$i >= [llength $args]} {
                    fail "$word needs a folder\n$usage"
                }
                set [dict get {-out out -lib lib_dir} $word] [lindex $args $i]
            }
            default {
                if {[string index $word 0] eq "-"} {
                    fail "unknown option '$word' of sheet\n$usage"
                }
                if {$word ni $names} {
                    lappend names $word
                }
            }
        }
    }
    if {![llength $names]} {
        fail "sheet needs at least one cell name\n$usage"
    }
    if {![file isdirectory $lib_dir]} {
        fail "-lib names $lib_dir, which is not a folder"
    }
    if {[file exists $out] && ![file isdirectory $out]} {
        fail "-out names $out, which is not a folder"
    }
    ::weft::sheet::main $names [file normalize $out] [file normalize $lib_dir]
}
