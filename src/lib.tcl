# weft library merge

namespace eval ::weft::lib {
    # The corner whose Liberty gives the Verilog delays
    variable typical tt_025C_1v80

    # Verilog model kind of each cell kind that has a timing arc
    variable models [dict create inv inverter buf buffer clkbuf buffer]
}

# Read a whole file
proc ::weft::lib::slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Merge the cells' LEF, Liberty and Verilog into one folder
proc ::weft::lib::main {names spec out} {
    variable typical
    variable models
    set corners [::weft::corners::select $spec]
    set built [::weft::env::path build lib]

    # Every corner's Liberty must hold every cell
    set liberty [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set path [file join $built weft__$name.lib]
        if {![file readable $path]} {
            error "no Liberty for corner $name at [::weft::views::relative $path]; run weft char first"
        }
        set text [slurp $path]
        foreach cell $names {
            if {[string first "cell (\"$cell\")" $text] < 0} {
                error "[::weft::views::relative $path] has no cell $cell; run weft char for it"
            }
        }
        dict set liberty $name $text
    }
    set source [file join $built weft__$typical.lib]
    if {![file readable $source]} {
        error "no $typical Liberty at [::weft::views::relative $source], which gives the Verilog delays; run weft char -corners $typical"
    }

    # Verilog of each cell, its delays from the typical corner
    set texts [dict create]
    set lefs {}
    foreach cell $names {
        set kind [dict get [::weft::cells::lookup $cell] kind]
        set lef [::weft::env::path build cells $cell $cell.lef]
        if {![file readable $lef]} {
            error "$cell has no LEF at [::weft::views::relative $lef]; run weft gen for it first"
        }
        lappend lefs $lef
        if {[dict exists $models $kind]} {
            dict set texts $cell [::weft::verilog::cell $cell [dict get $models $kind] \
                {*}[::weft::verilog::specify_delays $source $cell]]
        } else {
            dict set texts $cell [::weft::verilog::cell $cell $kind]
        }
    }
    set merged_lef [::weft::lef::merge [::weft::env::path tech weft9t.lef] $lefs]
    set merged_verilog [::weft::verilog::library [dict values $texts]]

    # Write every file under a temporary name, then put them all in place
    file mkdir $out
    set writes [dict create]
    dict for {cell text} $texts {
        dict set writes [::weft::env::path build cells $cell $cell.v] $text
    }
    dict set writes [file join $out weft.v] $merged_verilog
    dict set writes [file join $out weft.lef] $merged_lef
    dict for {name text} $liberty {
        dict set writes [file join $out weft__$name.lib] $text
    }
    dict for {path text} $writes {
        set handle [open $path.tmp[pid] w]
        fconfigure $handle -translation lf
        puts -nonewline $handle $text
        close $handle
    }
    dict for {path text} $writes {
        file rename -force $path.tmp[pid] $path
        puts "weft: wrote [::weft::views::relative $path]"
    }
}
