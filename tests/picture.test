# Datasheet picture and plot tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set base [scratch picture]
set picture [file join $::test_root src picture.py]
set plot [file join $::test_root src plot.py]
set gds [file join $::test_root build cells INVX1 INVX1.gds]
set sym [file join $::test_root cells INVX1 INVX1.sym]
set data [file join $::test_root tests cases picture plot.tsv]
set layers {nwell diff tap poly licon1 li1 mcon met1}

# Find a Python and say what keeps it from loading a module
proc find_python {variable fallback module} {
    if {[info exists ::env($variable)] && $::env($variable) ne ""} {
        set python $::env($variable)
    } elseif {$fallback ne ""} {
        set python $fallback
    } else {
        return [list "" "$variable is not set"]
    }
    if {![file isfile $python] || ![file executable $python]} {
        return [list $python "$variable names $python, which is not an executable file"]
    }
    if {[catch {exec $python -c "import $module" 2>@1} output]} {
        return [list $python "$python ($variable) cannot import $module: $output"]
    }
    return [list $python ""]
}
lassign [find_python PYTHON_EXE "" klayout.db] layout_python layout_problem
lassign [find_python PLOT_PYTHON /usr/bin/python3 matplotlib] plot_python plot_problem

# Run one script and return {status output}
proc run {which args} {
    if {$which eq "plot"} {
        lassign [list $::plot_python $::plot_problem $::plot] python problem script
    } else {
        lassign [list $::layout_python $::layout_problem $::picture] python problem script
    }
    if {$problem ne ""} {
        error $problem
    }
    puts "picture.test: $which [join $args]"
    set status [catch {exec $python $script {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "$script did not run: $output"
        }
        set status [lindex $code 2]
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

# Every file in a folder, hidden ones too
proc listing {dir} {
    set names {}
    foreach path [glob -nocomplain -directory $dir -types {f hidden} *] {
        lappend names [file tail $path]
    }
    foreach path [glob -nocomplain -directory $dir -types f *] {
        lappend names [file tail $path]
    }
    return [lsort -unique $names]
}

# Run a refused command into an empty folder: {status, last line, files left}
proc refused {which name args} {
    set dir [file join $::base refused-$name]
    file delete -force $dir
    file mkdir $dir
    lassign [run $which {*}[string map [list OUT [file join $dir out.svg]] $args]] status output
    list $status [lindex [split [string trim $output] \n] end] [listing $dir]
}

# Write a file into the scratch folder
proc write_case {name text} {
    set path [file join $::base $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Layer classes of the paths in a layout picture
proc drawn_layers {path} {
    set found {}
    foreach {-> layer} [regexp -all -inline {<path class="([a-z0-9]+)"} [slurp $path]] {
        if {$layer ni $found} {
            lappend found $layer
        }
    }
    return $found
}

# Size of the boundary outline in a layout picture
proc outline {path} {
    regexp {<rect class="boundary" x="-?\d+" y="-?\d+" width="(\d+)" height="(\d+)"} [slurp $path] -> width height
    list $width $height
}

# Texts of a symbol picture
proc texts {path} {
    set found {}
    foreach {-> text} [regexp -all -inline {<text [^>]*>([^<]*)</text>} [slurp $path]] {
        lappend found $text
    }
    return [lsort $found]
}

test layout-python {PYTHON_EXE has the klayout module} -body {
    set layout_problem
} -result {}

test plot-python {PLOT_PYTHON has matplotlib} -body {
    set plot_problem
} -result {}

test layout-gds {the built INVX1 GDS is present} -body {
    file isfile $gds
} -result 1

# Layout

test layout-layers {the INVX1 layout holds a path on every drawn layer, its outline and its pins} -body {
    set first [file join $base INVX1.layout.svg]
    lassign [run picture layout --gds $gds --cell INVX1 --out $first] status output
    set labels [regexp -all -inline {class="label"[^>]*>[^<]*} [slurp $first]]
    set names [lsort [lmap label $labels {lindex [split $label >] end}]]
    list $status [drawn_layers $first] [outline $first] $names
} -result [list 0 $layers {1920 3330} {A VGND VPWR Y}]

test layout-stable {a second layout run writes the same bytes} -body {
    set second [file join $base INVX1.layout.again.svg]
    lassign [run picture layout --gds $gds --cell INVX1 --out $second] status
    list $status [expr {[slurp [file join $base INVX1.layout.svg]] eq [slurp $second]}]
} -result {0 1}

test layout-bbox {without a prBoundary the outline is the cell's bounding box} -body {
    if {$layout_problem ne ""} {
        error $layout_problem
    }
    set bare [file join $base INVX1.bare.gds]
    exec $layout_python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
layout.clear_layer(layout.find_layer(235, 4))
layout.write(sys.argv[2])
} $gds $bare
    set out [file join $base INVX1.bare.svg]
    lassign [run picture layout --gds $bare --cell INVX1 --out $out] status
    list $status [outline $out]
} -result {0 {1920 3920}}

test layout-missing {a missing GDS is refused} -body {
    refused picture layout-missing layout --gds [file join $base nothing.gds] --cell INVX1 --out OUT
} -match glob -result {1 {picture: GDS * is missing} {}}

test layout-not-gds {a file that is not GDS is refused} -body {
    refused picture layout-not-gds layout --gds $sym --cell INVX1 --out OUT
} -match glob -result {1 {picture: GDS * does not begin with a GDS header record} {}}

test layout-truncated {a truncated GDS is refused} -body {
    set cut [file join $base INVX1.cut.gds]
    set handle [open $cut wb]
    puts -nonewline $handle [string range [slurp $gds] 0 299]
    close $handle
    refused picture layout-truncated layout --gds $cut --cell INVX1 --out OUT
} -match glob -result {1 {picture: GDS * is garbled: *} {}}

test layout-no-cell {a GDS without the named cell is refused} -body {
    refused picture layout-no-cell layout --gds $gds --cell INVX2 --out OUT
} -match glob -result {1 {picture: GDS * holds no cell INVX2} {}}

test layout-no-argument {a layout run without --cell is refused} -body {
    refused picture layout-no-argument layout --gds $gds --out OUT
} -match glob -result {1 {picture: the following arguments are required: --cell} {}}

# Symbol

test symbol-pins {the INVX1 symbol names its pins and its cell, and no template field} -body {
    set first [file join $base INVX1.symbol.svg]
    lassign [run picture symbol --sym $sym --out $first] status
    list $status [texts $first] [string first @ [slurp $first]]
} -result {0 {A INVX1 VGND VPWR Y} -1}

test symbol-stable {a second symbol run writes the same bytes} -body {
    set second [file join $base INVX1.symbol.again.svg]
    lassign [run picture symbol --sym $sym --out $second] status
    list $status [expr {[slurp [file join $base INVX1.symbol.svg]] eq [slurp $second]}]
} -result {0 1}

test symbol-missing {a missing symbol is refused} -body {
    refused picture symbol-missing symbol --sym [file join $base nothing.sym] --out OUT
} -match glob -result {1 {picture: symbol * is missing} {}}

test symbol-word {a symbol line with a word for a coordinate is refused} -body {
    set bad [write_case word.sym [string map {{L 4 60 -50 60 50 {}} {L 4 60 -50 sixty 50 {}}} [slurp $sym]]]
    refused picture symbol-word symbol --sym $bad --out OUT
} -match glob -result {1 {picture: symbol * line 11 is garbled: a coordinate 'sixty' is not a number} {}}

test symbol-short {a symbol line one coordinate short is refused} -body {
    set bad [write_case short.sym [string map {{L 4 60 -50 60 50 {}} {L 4 60 -50 60 {}}} [slurp $sym]]]
    refused picture symbol-short symbol --sym $bad --out OUT
} -match glob -result {1 {picture: symbol * line 11 is garbled: * stands where a coordinate should} {}}

test symbol-brace {a symbol with an unclosed brace is refused} -body {
    set bad [write_case brace.sym [string map [list "sim_pinnumber=4\}" sim_pinnumber=4] [slurp $sym]]]
    refused picture symbol-brace symbol --sym $bad --out OUT
} -match glob -result {1 {picture: symbol * line 27: a brace is never closed} {}}

test symbol-tag {a symbol line with an unknown tag is refused} -body {
    set bad [write_case tag.sym "[slurp $sym]Q 4 0 0 1 1 {}\n"]
    refused picture symbol-tag symbol --sym $bad --out OUT
} -match glob -result {1 {picture: symbol * line 28 is garbled: 'Q' is not a record tag} {}}

# Plot

test plot-draws {the plot case draws both panels with every cell named} -body {
    set first [file join $base plot.svg]
    lassign [run plot --data $data --cell INVX1 --out $first] status
    set text [slurp $first]
    set named {}
    foreach name {{INVX1 (weft)} {sky130_fd_sc_hd__inv_1 (hd)} {sky130_fd_sc_hs__inv_1 (hs)}
        {TT, 25 C, 1.80 V} {SS, 100 C, 1.60 V} {input slew 0.1225 ns}} {
        lappend named [expr {[string first $name $text] >= 0}]
    }
    list $status $named
} -result {0 {1 1 1 1 1 1}}

test plot-stable {a second plot run writes the same bytes} -body {
    set second [file join $base plot.again.svg]
    lassign [run plot --data $data --cell INVX1 --out $second] status
    list $status [expr {[slurp [file join $base plot.svg]] eq [slurp $second]}]
} -result {0 1}

# Write the plot case with one change
proc plot_case {name from to} {
    set text [slurp $::data]
    set changed [regsub -all -line -- $from $text $to text]
    if {$changed == 0} {
        error "plot case $name: '$from' matches nothing"
    }
    write_case $name.tsv $text
}

test plot-missing {a missing data file is refused} -body {
    refused plot plot-missing --data [file join $base nothing.tsv] --cell INVX1 --out OUT
} -match glob -result {1 {plot: data * is missing} {}}

test plot-header {a header with two columns swapped is refused} -body {
    refused plot plot-header --data [plot_case header {rise_ps\tfall_ps$} "fall_ps\trise_ps"] --cell INVX1 --out OUT
} -match glob -result {1 {plot: data * line 2: the header is *} {}}

test plot-number {a delay that does not parse is refused} -body {
    refused plot plot-number --data [plot_case number {\t84\.5\t} "\t84.5ps\t"] --cell INVX1 --out OUT
} -match glob -result {1 {plot: data * line 5: rise_ps '84.5ps' is not a number} {}}

test plot-load-zero {a load of 0 fF is refused} -body {
    refused plot plot-load-zero --data [plot_case zero {\t1\.5\t} "\t0\t"] --cell INVX1 --out OUT
} -match glob -result {1 {plot: data * line 3: load_ff 0 is not positive} {}}

test plot-library {an unknown library is refused} -body {
    refused plot plot-library --data [plot_case library {^hs\t} "ls\t"] --cell INVX1 --out OUT
} -match glob -result {1 {plot: data * line 19: library 'ls' is not one of weft, hd, hs} {}}

test plot-corner {an unknown corner is refused} -body {
    refused plot plot-corner --data [plot_case corner {\tss_100C_1v60\t} "\tff_n40C_1v95\t"] --cell INVX1 --out OUT
} -match glob -result {1 {plot: data * line 7: corner 'ff_n40C_1v95' is not one of *} {}}

test plot-no-weft {data without weft rows is refused} -body {
    refused plot plot-no-weft --data [plot_case noweft {^weft\t[^\n]*\n} {}] --cell INVX1 --out OUT
} -match glob -result {1 {plot: data * has no weft rows at tt_025C_1v80} {}}

test plot-no-weft-ss {data without weft rows at SS is refused} -body {
    refused plot plot-no-weft-ss --data [plot_case noweftss {^weft\t[^\t]*\tss_[^\n]*\n} {}] --cell INVX1 --out OUT
} -match glob -result {1 {plot: data * has no weft rows at ss_100C_1v60} {}}

test plot-other-cell {weft rows of another cell are refused} -body {
    refused plot plot-other-cell --data $data --cell INVX2 --out OUT
} -match glob -result {1 {plot: data * line 3: weft cell 'INVX1' is not INVX2} {}}

file delete -force $base
cleanupTests
