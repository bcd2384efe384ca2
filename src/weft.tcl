# weft package loader

set ::weft_root [file dirname [file dirname [file normalize [info script]]]]
foreach file {
    tech/template.tcl
    tech/sizing.tcl
    src/env.tcl
    src/corners.tcl
    src/cells.tcl
    src/layout.tcl
    src/schematic.tcl
    src/views.tcl
    src/libtable.tcl
    src/verilog.tcl
    src/lef.tcl
    src/check.tcl
    src/models.tcl
    src/wave.tcl
    src/liberty.tcl
    src/char.tcl
    src/balance.tcl
    src/energy.tcl
    src/tie.tcl
    src/lib.tcl
    src/sta.tcl
    block/procs.tcl
    src/block.tcl
    src/path.tcl
    src/skew.tcl
    src/kit.tcl
    src/sheet.tcl
    src/cli.tcl
} {
    source [file join $::weft_root $file]
}
unset file
