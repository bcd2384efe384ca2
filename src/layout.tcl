# weft layout generator

namespace eval ::weft::layout {
    variable shapes {}
    variable labels {}

    # kit rule values that the drawing uses, in nm
    variable kit [dict create \
        cut             170 \
        diff_enclosure  40 \
        end_enclosure   60 \
        li_end          80 \
        endcap          130 \
        poly_side       50 \
        poly_end        80 \
        bar_half        75 \
        pad_shift       75]
}

# Read one kit rule value
proc ::weft::layout::kit {name} {
    variable kit
    return [dict get $kit $name]
}

# Read one template rule
proc ::weft::layout::rule {name} {
    return [dict get $::weft::template::rules $name]
}

# Add a rectangle in nanometres
proc ::weft::layout::rect {layer x1 y1 x2 y2} {
    variable shapes
    foreach value [list $x1 $y1 $x2 $y2] {
        if {$value % [rule grid] != 0} {
            error "layout: $layer edge $value nm is off the [rule grid] nm grid"
        }
    }
    lappend shapes [list $layer $x1 $y1 $x2 $y2]
}

# Add a port label on a rectangle
proc ::weft::layout::port {name layer x1 y1 x2 y2 class use} {
    variable labels
    lappend labels [list $name $layer $x1 $y1 $x2 $y2 $class $use]
}

# Snap a length down to the grid
proc ::weft::layout::snap {value} {
    set grid [rule grid]
    return [expr {int(floor(double($value) / $grid)) * $grid}]
}

# Cell width in sites for a cell description
proc ::weft::layout::sites {cell} {
    if {[dict exists $cell sites]} {
        return [dict get $cell sites]
    }
    set columns 0
    foreach stage [dict get $cell stages] {
        incr columns [expr {max([dict get $stage nf_n], [dict get $stage nf_p])}]
    }
    set need [expr {[rule contact_pitch] * $columns + 2 * [rule diff_margin]}]
    return [expr {($need + [rule site_width] - 1) / [rule site_width]}]
}

# Contact positions along a finger of the given band
proc ::weft::layout::contact_rows {bottom top} {
    set enclosure [kit end_enclosure]
    set cut [kit cut]
    set usable [expr {$top - $bottom - 2 * $enclosure}]
    set count [expr {($usable + $cut) / (2 * $cut)}]
    if {$count < 1} {
        error "layout: finger from $bottom to $top nm holds no contact"
    }
    set span [expr {$count * $cut + ($count - 1) * $cut}]
    set start [snap [expr {$bottom + $enclosure + ($usable - $span) / 2}]]
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        lappend rows [expr {$start + 2 * $cut * $i}]
    }
    return $rows
}

# Rails, taps and well shared by every cell
proc ::weft::layout::frame {width taps} {
    set height [rule height]
    set half [expr {[rule rail_width] / 2}]
    set tap [expr {[rule tap_height] / 2}]

    # metal1 rails on the cell edges
    rect metal1 0 [expr {-$half}] $width $half
    rect metal1 0 [expr {$height - $half}] $width [expr {$height + $half}]
    port VGND metal1 0 [expr {-$half}] $width $half inout ground
    port VPWR metal1 0 [expr {$height - $half}] $width [expr {$height + $half}] inout power

    # nwell past both sides, as wide as the row's n tap needs
    set over [rule well_overhang]
    rect nwell [expr {-$over}] [rule nwell_bottom] [expr {$width + $over}] [expr {$height + $tap + $over}]
    if {!$taps} {
        return
    }

    # tap strips centred on the rails, tied through li1 and mcon
    rect locali 0 [expr {-$tap}] $width $tap
    rect locali 0 [expr {$height - $tap}] $width [expr {$height + $tap}]
    rect psubdiff 0 [expr {-$tap}] $width $tap
    rect nsubdiff 0 [expr {$height - $tap}] $width [expr {$height + $tap}]
    set c [expr {[kit cut] / 2}]
    for {set x [rule li1_offset]} {$x < $width} {incr x [rule li1_pitch]} {
        foreach layer {psubdiffcont viali} {
            rect $layer [expr {$x - $c}] [expr {-$c}] [expr {$x + $c}] $c
        }
        foreach layer {nsubdiffcont viali} {
            rect $layer [expr {$x - $c}] [expr {$height - $c}] [expr {$x + $c}] [expr {$height + $c}]
        }
    }
}

# Implant mask hints, in the same horizontal bands for every cell
proc ::weft::layout::implants {width} {
    set height [rule height]
    set split [rule implant_split]
    set low [expr {([rule tap_height] / 2 + [rule nband_bottom]) / 2}]
    set high [expr {$height - ([rule tap_height] / 2 + $height - [rule pband_top]) / 2}]
    set low [snap $low]
    set high [snap $high]
    set left [expr {-[rule implant_overhang]}]
    set right [expr {$width + [rule implant_overhang]}]
    set psdm [list $left [expr {-$low}] $right $low  $left $split $right $high]
    set nsdm [list $left $low $right $split  $left $high $right [expr {2 * $height - $high}]]
    return [dict create psdm $psdm nsdm $nsdm]
}

# One inverting stage: fingers, gate contact and output
proc ::weft::layout::stage {stage x0} {
    set pitch [rule contact_pitch]
    set half_gate [expr {[dict get $stage l] / 2}]
    set nf_n [dict get $stage nf_n]
    set nf_p [dict get $stage nf_p]
    set columns [expr {max($nf_n, $nf_p)}]
    set nbottom [rule nband_bottom]
    set ntop [expr {$nbottom + [dict get $stage wn]}]
    set ptop [rule pband_top]
    set pbottom [expr {$ptop - [dict get $stage wp]}]
    set gate_y [rule gate_contact_y]
    set height [rule height]
    set c [expr {[kit cut] / 2}]
    set pad_half [expr {$c + [kit li_end]}]

    if {$ntop > [rule nband_top] || $pbottom < [rule pband_bottom]} {
        error "layout: finger widths [dict get $stage wn]/[dict get $stage wp] nm exceed the template's bands"
    }

    # diffusion of each device, contact to contact
    set diff_half [expr {$c + [kit diff_enclosure]}]
    rect ndiff [expr {$x0 - $diff_half}] $nbottom [expr {$x0 + $pitch * $nf_n + $diff_half}] $ntop
    rect pdiff [expr {$x0 - $diff_half}] $pbottom [expr {$x0 + $pitch * $nf_p + $diff_half}] $ptop

    # gate columns and the poly bar that joins them
    set bar_y1 [expr {$gate_y - [kit bar_half]}]
    set bar_y2 [expr {$gate_y + [kit bar_half]}]
    for {set j 0} {$j < $columns} {incr j} {
        set xg [expr {$x0 + $pitch * $j + $pitch / 2}]
        set y1 [expr {$j < $nf_n ? $nbottom - [kit endcap] : $bar_y1}]
        set y2 [expr {$j < $nf_p ? $ptop + [kit endcap] : $bar_y2}]
        rect poly [expr {$xg - $half_gate}] $y1 [expr {$xg + $half_gate}] $y2
    }
    set pc_x [expr {$x0 + [kit pad_shift]}]
    set poly_x [expr {$c + [kit poly_side]}]
    set poly_y [expr {$c + [kit poly_end]}]
    set last_gate [expr {$x0 + $pitch * ($columns - 1) + $pitch / 2}]
    rect poly [expr {$pc_x - $poly_x}] $bar_y1 [expr {$last_gate + $half_gate}] $bar_y2

    # gate contact and input pad
    rect poly [expr {$pc_x - $poly_x}] [expr {$gate_y - $poly_y}] [expr {$pc_x + $poly_x}] [expr {$gate_y + $poly_y}]
    rect polycont [expr {$pc_x - $c}] [expr {$gate_y - $c}] [expr {$pc_x + $c}] [expr {$gate_y + $c}]
    set pad_left [expr {min($pc_x - $c, [rule li1_offset] - $c)}]
    set pad [list $pad_left [expr {$gate_y - $pad_half}] [expr {$pc_x + $c}] [expr {$gate_y + $pad_half}]]
    rect locali {*}$pad
    port [dict get $stage in] locali {*}$pad input signal

    # source and drain contacts, li1 running 80 nm past the end cuts
    set nrows [contact_rows $nbottom $ntop]
    set prows [contact_rows $pbottom $ptop]
    set n_first [lindex $nrows 0]
    set n_last [expr {[lindex $nrows end] + [kit cut]}]
    set p_first [lindex $prows 0]
    set p_last [expr {[lindex $prows end] + [kit cut]}]
    set drains {}
    for {set j 0} {$j <= $columns} {incr j} {
        set xc [expr {$x0 + $pitch * $j}]
        set has_n [expr {$j <= $nf_n}]
        set has_p [expr {$j <= $nf_p}]
        if {$has_n} {
            foreach y $nrows {
                rect ndiffc [expr {$xc - $c}] $y [expr {$xc + $c}] [expr {$y + [kit cut]}]
            }
        }
        if {$has_p} {
            foreach y $prows {
                rect pdiffc [expr {$xc - $c}] $y [expr {$xc + $c}] [expr {$y + [kit cut]}]
            }
        }
        if {$j % 2 == 0} {
            if {$has_n} {
                rect locali [expr {$xc - $c}] 0 [expr {$xc + $c}] [expr {$n_last + [kit li_end]}]
            }
            if {$has_p} {
                rect locali [expr {$xc - $c}] [expr {$p_first - [kit li_end]}] [expr {$xc + $c}] $height
            }
        } else {
            set y1 [expr {$has_n ? $n_first - [kit li_end] : $gate_y - $c}]
            set y2 [expr {$has_p ? $p_last + [kit li_end] : $gate_y + $c}]
            rect locali [expr {$xc - $c}] $y1 [expr {$xc + $c}] $y2
            lappend drains $xc
        }
    }

    # output bar across the drains, reaching an li1 track
    set left [expr {[lindex $drains 0] - $c}]
    set right [expr {[lindex $drains end] + $c}]
    set track [track_in $left $right]
    if {$track eq ""} {
        set right [expr {[next_track $right] + $c}]
    }
    set bar [list $left [expr {$gate_y - $pad_half}] $right [expr {$gate_y + $pad_half}]]
    rect locali {*}$bar
    port [dict get $stage out] locali {*}$bar output signal
    return [expr {$x0 + $pitch * $columns}]
}

# First li1 track centre inside a span, or empty
proc ::weft::layout::track_in {left right} {
    set pitch [rule li1_pitch]
    set offset [rule li1_offset]
    set k [expr {int(ceil(double($left - $offset) / $pitch))}]
    set x [expr {$offset + $k * $pitch}]
    return [expr {$x <= $right ? $x : ""}]
}

# Next li1 track centre at or after a position
proc ::weft::layout::next_track {position} {
    set pitch [rule li1_pitch]
    set offset [rule li1_offset]
    set k [expr {int(ceil(double($position - $offset) / $pitch))}]
    return [expr {$offset + $k * $pitch}]
}

# Plan every shape of a cell
proc ::weft::layout::plan {cell} {
    variable shapes {}
    variable labels {}
    set width [expr {[sites $cell] * [rule site_width]}]
    frame $width [expr {[dict get $cell kind] ne "fill"}]

    set stages [dict get $cell stages]
    if {[llength $stages]} {
        set columns 0
        foreach stage $stages {
            incr columns [expr {max([dict get $stage nf_n], [dict get $stage nf_p])}]
        }
        set x [snap [expr {($width - [rule contact_pitch] * $columns) / 2}]]
        foreach stage $stages {
            set x [stage $stage $x]
        }
    }
    return [dict create width $width shapes $shapes labels $labels \
        implants [implants $width]]
}

# Write the Magic script that paints a plan and saves every view
proc ::weft::layout::script {cell plan dir} {
    set name [dict get $cell name]
    set width [dict get $plan width]
    set height [rule height]
    set lines {}
    lappend lines "drc off" "snap internal" "cellname rename (UNNAMED) $name"

    # paint in plan order so that poly over diffusion makes the devices
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x1 y1 x2 y2
        lappend lines [format "box values %d %d %d %d" \
            [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}]]
        lappend lines "paint $layer"
    }

    # ports in the cell's own order
    set index 0
    foreach port [dict get $cell ports] {
        incr index
        set found 0
        foreach label [dict get $plan labels] {
            lassign $label text layer x1 y1 x2 y2 class use
            if {$text ne $port} {
                continue
            }
            set found 1
            lappend lines [format "box values %d %d %d %d" \
                [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}]]
            lappend lines "label $text c $layer" "select area label" \
                "port make $index" "port class $class" "port use $use" "select clear"
        }
        if {!$found} {
            error "layout: port $port of $name has no shape"
        }
    }

    # abstract and mask properties
    set kind [dict get $cell kind]
    set class [dict get {inv CORE buf CORE clkbuf CORE tap {CORE WELLTAP} fill {CORE SPACER}} $kind]
    lappend lines "property LEFclass {$class}" \
        "property LEFsite [rule site_name]" \
        "property LEFsymmetry {X Y}" \
        [format "property FIXED_BBOX {0 0 %d %d}" [expr {$width / 5}] [expr {$height / 5}]]
    foreach {mask boxes} [dict get $plan implants] {
        set units {}
        foreach value $boxes {
            lappend units [expr {$value / 5}]
        }
        lappend lines "property MASKHINTS_[string toupper $mask] [join $units]"
    }

    # views
    lappend lines "select top cell" \
        "cd [list $dir]" \
        "save $name" \
        "gds write $name.gds" \
        "extract all" \
        "lef write $name.lef" \
        "quit -noprompt"
    return [join $lines \n]\n
}

# Run Magic on a script in a folder
proc ::weft::layout::run_magic {script dir} {
    set path [file join $dir paint.tcl]
    set handle [open $path w]
    puts -nonewline $handle $script
    close $handle
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $path < /dev/null >& [file join $dir magic.log]} message]} {
        error "layout: magic failed ($message), see [file join $dir magic.log]"
    }
}
