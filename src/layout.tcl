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
        pad_shift       75 \
        tap_end         120 \
        li_space        170 \
        diff_space      270 \
        poly_space      210]

    # poly.8: a gate whose N and P lengths differ steps in width on the gate contact's bar, and
    # the wider gate keeps its full width at least this far past its diffusion
    dict set kit step_end 130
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

# Refuse a template whose gate contact bar lies too near a band to hold the width step of a gate
proc ::weft::layout::check_step {rules} {
    set gate_y [dict get $rules gate_contact_y]
    set rooms [list N [expr {$gate_y + [kit bar_half] - [dict get $rules nband_top]}] \
        P [expr {[dict get $rules pband_bottom] - $gate_y + [kit bar_half]}]]
    foreach {type room} $rooms {
        if {$room < [kit step_end]} {
            error "template: the poly bar at the gate contact ($gate_y nm) leaves $room nm past the $type band\
                for the width step of a longer $type gate, less than poly.8's [kit step_end] nm"
        }
    }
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
    set need [expr {[rule tap_margin] + [lindex [placement $cell] 1] + [rule side_margin]}]
    return [expr {($need + [rule site_width] - 1) / [rule site_width]}]
}

# Stages in signal order, with the gate loads on n1 beside the first stage
proc ::weft::layout::elements {cell} {
    set loads [expr {[dict exists $cell loads] ? [dict get $cell loads] : {}}]
    set order {}
    set index 0
    foreach stage [dict get $cell stages] {
        lappend order [dict merge $stage {role stage}]
        if {[incr index] == 1} {
            foreach device $loads {
                lappend order [dict merge $device {role load}]
            }
        }
    }
    return $order
}

# Gate columns of one stage or load
proc ::weft::layout::columns {element} {
    return [expr {max([dict get $element nf_n], [dict get $element nf_p])}]
}

# Series gates in each column, one unless the stage is a stack
proc ::weft::layout::stack {element} {
    return [expr {[dict exists $element stack] ? [dict get $element stack] : 1}]
}

# Left edges of a column's gates, from the column's contact centre. The first gate keeps the
# gate space from the contact, and any pitch the gates do not need is left after the last one.
proc ::weft::layout::gate_edges {element xc} {
    set length [dict get $element l]
    set x [expr {$xc + [kit cut] / 2 + [rule gate_space]}]
    set edges {}
    for {set i 0} {$i < [stack $element]} {incr i} {
        lappend edges $x
        incr x [expr {$length + [kit poly_space]}]
    }
    return $edges
}

# A stage's odd contact columns are drains; every column of a load ties to its rail
proc ::weft::layout::drain {element column} {
    return [expr {[dict get $element role] eq "stage" && $column % 2}]
}

# Gap after an element, and the device types whose last contact column it shares with the next
proc ::weft::layout::joint {element} {
    set pitch [dict get $element pitch]
    set count [columns $element]
    set c [expr {[kit cut] / 2}]
    set diff_half [expr {$c + [kit diff_enclosure]}]

    # the next gate pad keeps the poly space from this element's last gate
    set last_gate [expr {[lindex [gate_edges $element 0] end] + [dict get $element l]}]
    set reach [expr {$pitch - $last_gate + [kit pad_shift] - $c - [kit poly_side]}]
    set gap [expr {max(0, [kit poly_space] - $reach)}]

    # a drain or a finger that stops short breaks the diffusion, clear of the next source
    set shared {}
    foreach type {n p} {
        set fingers [dict get $element nf_$type]
        if {$fingers == $count && ![drain $element $count]} {
            lappend shared $type
            continue
        }
        set gap [expr {max($gap, [kit diff_space] + 2 * $diff_half - $pitch * ($count - $fingers))}]
        if {$fingers == $count} {
            set gap [expr {max($gap, [kit li_space] + [kit cut])}]
        }
    }

    # a shared column sits halfway across the gap, so keep both halves on the grid
    set step [expr {2 * [rule grid]}]
    return [list [expr {($gap + $step - 1) / $step * $step}] $shared]
}

# Offset of each element's first contact column, the gap and shared types before it, and the whole span
proc ::weft::layout::placement {cell} {
    set x 0
    set gap 0
    set shared {}
    set places {}
    foreach element [elements $cell] {
        incr x $gap
        lappend places [dict create x $x gap $gap shared $shared columns [columns $element]]
        incr x [expr {[dict get $element pitch] * [columns $element]}]
        lassign [joint $element] gap shared
    }
    return [list $places $x]
}

# Rails and well shared by every cell
proc ::weft::layout::frame {width} {
    set height [rule height]
    set half [expr {[rule rail_width] / 2}]
    set li [expr {[rule rail_li1] / 2}]
    set c [expr {[kit cut] / 2}]

    # metal1 rails on the cell edges
    rect metal1 0 [expr {-$half}] $width $half
    rect metal1 0 [expr {$height - $half}] $width [expr {$height + $half}]
    port VGND metal1 0 [expr {-$half}] $width $half inout ground
    port VPWR metal1 0 [expr {$height - $half}] $width [expr {$height + $half}] inout power

    # rail li1 and mcons centred on the edges, the mcons on the site centre lines as the hs cells have them
    foreach y [list 0 $height] {
        rect locali 0 [expr {$y - $li}] $width [expr {$y + $li}]
        for {set x [rule li1_offset]} {$x < $width} {incr x [rule li1_pitch]} {
            rect viali [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
        }
    }

    # nwell from its lower edge to the top of the cell, side to side
    rect nwell 0 [rule nwell_bottom] $width $height
}

# Run a li1 column from a contact stack into the rail li1 on its edge
proc ::weft::layout::tie {x1 x2 y1 y2 rail} {
    if {$rail eq "VGND"} {
        rect locali $x1 0 $x2 $y2
    } else {
        rect locali $x1 $y1 $x2 [rule height]
    }
}

# Lower edges of contact cuts, two cut widths apart, centred between two limits
proc ::weft::layout::contact_rows {low high} {
    set cut [kit cut]
    set pitch [expr {2 * $cut}]
    set span [expr {$high - $low}]
    set count [expr {($span + $cut) / $pitch}]
    if {$count < 1} {
        error "layout: span from $low to $high nm holds no contact"
    }
    set used [expr {$count * $cut + ($count - 1) * $cut}]
    set start [snap [expr {$low + ($span - $used) / 2}]]
    set cuts {}
    for {set i 0} {$i < $count} {incr i} {
        lappend cuts [expr {$start + $pitch * $i}]
    }
    return $cuts
}

# One tap rectangle with its contacts, tied to its rail
proc ::weft::layout::tap_block {type x1 y1 x2 y2 columns} {
    set c [expr {[kit cut] / 2}]
    set end [kit tap_end]
    set diff [expr {$type eq "p" ? "psubdiff" : "nsubdiff"}]
    set cont [expr {$type eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    set rail [expr {$type eq "p" ? "VGND" : "VPWR"}]
    rect $diff $x1 $y1 $x2 $y2
    set rows [contact_rows [expr {$y1 + $end}] [expr {$y2 - $end}]]
    foreach xm $columns {
        foreach y $rows {
            rect $cont [expr {$xm - $c}] $y [expr {$xm + $c}] [expr {$y + [kit cut]}]
        }
        tie [expr {$xm - $c}] [expr {$xm + $c}] \
            [expr {[lindex $rows 0] - [kit li_end]}] [expr {[lindex $rows end] + [kit cut] + [kit li_end]}] $rail
    }
}

# Well and substrate taps of a cell
proc ::weft::layout::taps {width kind} {
    if {$kind eq "fill"} {
        return
    }

    # column at the left side, or one column in the middle of TAP's islands
    set pl [rule ptap_left]
    set nl [rule ntap_left]
    if {$kind eq "tap"} {
        set pr [expr {$width - $pl}]
        set nr [expr {$width - $nl}]
    } else {
        set pr [rule ptap_right]
        set nr [rule ntap_right]
    }
    tap_block p $pl [rule ptap_bottom] $pr [rule ptap_top] [list [expr {($pl + $pr) / 2}]]
    tap_block n $nl [rule ntap_bottom] $nr [rule ntap_top] [list [expr {($nl + $nr) / 2}]]
}

# Implant mask hints, with edges on the cell boundary
proc ::weft::layout::implants {width kind} {
    set height [rule height]
    set split [rule implant_split]
    set inset [rule tap_inset]
    set psdm [list 0 $split $width $height]
    set nsdm [list 0 0 $width $split]
    if {$kind eq "fill"} {
        return [dict create psdm $psdm nsdm $nsdm]
    }

    # each tap's island stands clear of the split and of the cell edges, so every side shows the plain split
    set left $inset
    set right [expr {$kind eq "tap" ? $width - $inset : [rule tap_column]}]
    set low [expr {$split - $inset}]
    set high [expr {$split + $inset}]
    set top [expr {$height - $inset}]
    set psdm [list 0 $split $left $height  $right $split $width $height \
        $left $split $right $high  $left $top $right $height  $left $inset $right $low]
    set nsdm [list 0 0 $left $split  $right 0 $width $split \
        $left 0 $right $inset  $left $low $right $split  $left $high $right $top]
    return [dict create psdm $psdm nsdm $nsdm]
}

# One inverting stage or gate load: fingers, gate contact, and a stage's output.
# left names the types whose first contact column the element before draws; right, when
# set, moves the last column to x and fits its contacts to both elements' fingers there.
proc ::weft::layout::stage {stage x0 {left {}} {right {}}} {
    if {![dict exists $stage role]} {
        dict set stage role stage
    }
    set load [expr {[dict get $stage role] eq "load"}]
    set diode [expr {[dict exists $stage diode] ? [dict get $stage diode] : ""}]
    set pitch [dict get $stage pitch]
    set length [dict get $stage l]
    lassign [::weft::cells::lengths $stage] ln lp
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
    if {$diode ne "" && ($nf_n != 1 || $nf_p != 1)} {
        error "layout: a tie is drawn with one N and one P finger, got $nf_n and $nf_p"
    }

    # diffusion of each device, contact to contact
    set diff_half [expr {$c + [kit diff_enclosure]}]
    rect ndiff [expr {$x0 - $diff_half}] $nbottom [expr {$x0 + $pitch * $nf_n + $diff_half}] $ntop
    rect pdiff [expr {$x0 - $diff_half}] $pbottom [expr {$x0 + $pitch * $nf_p + $diff_half}] $ptop

    # gate columns and the poly bar that joins them
    set bar_y1 [expr {$gate_y - [kit bar_half]}]
    set bar_y2 [expr {$gate_y + [kit bar_half]}]
    if {$ln != $lp} {
        check_step $::weft::template::rules
    }

    # unequal gates share a left edge, and the wider one runs on through the bar, so the width
    # steps at the bar's edge on the narrower side
    set step [expr {$ln > $lp ? $bar_y2 : $bar_y1}]
    for {set j 0} {$j < $columns} {incr j} {
        set n_gate [expr {$j < $nf_n}]
        set p_gate [expr {$j < $nf_p}]
        set y1 [expr {$n_gate ? $nbottom - [kit endcap] : $bar_y1}]
        set y2 [expr {$p_gate ? $ptop + [kit endcap] : $bar_y2}]
        foreach xg [gate_edges $stage [expr {$x0 + $pitch * $j}]] {
            if {$ln == $lp} {
                rect poly $xg $y1 [expr {$xg + $length}] $y2
                continue
            }
            if {$n_gate} {
                rect poly $xg $y1 [expr {$xg + $ln}] [expr {$p_gate ? $step : $bar_y2}]
            }
            if {$p_gate} {
                rect poly $xg [expr {$n_gate ? $step : $bar_y1}] [expr {$xg + $lp}] $y2
            }
        }
    }
    set pc_x [expr {$x0 + [kit pad_shift]}]
    set poly_x [expr {$c + [kit poly_side]}]
    set poly_y [expr {$c + [kit poly_end]}]
    set last_gate [lindex [gate_edges $stage [expr {$x0 + $pitch * ($columns - 1)}]] end]
    rect poly [expr {$pc_x - $poly_x}] $bar_y1 [expr {$last_gate + $length}] $bar_y2

    # gate contact and input pad
    rect poly [expr {$pc_x - $poly_x}] [expr {$gate_y - $poly_y}] [expr {$pc_x + $poly_x}] [expr {$gate_y + $poly_y}]
    rect polycont [expr {$pc_x - $c}] [expr {$gate_y - $c}] [expr {$pc_x + $c}] [expr {$gate_y + $c}]
    if {$diode eq ""} {
        lassign [pin_span [expr {$gate_y - $pad_half}] [expr {$gate_y + $pad_half}]] pin_y1 pin_y2
        set pad_left [expr {min($pc_x, [previous_track $pc_x]) - $c}]
        set pad [list $pad_left $pin_y1 [expr {$pc_x + $c}] $pin_y2]
    } else {
        # a tie's gate pad is no pin: it only runs over to the diode's drain column
        set pin_y1 [expr {$gate_y - $pad_half}]
        set pin_y2 [expr {$gate_y + $pad_half}]
        set pad [list [expr {$pc_x - $c}] $pin_y1 [expr {$x0 + $pitch + $c}] $pin_y2]
    }
    rect locali {*}$pad
    if {!$load && $diode eq ""} {
        port [dict get $stage in] locali {*}$pad input signal
    }

    # contact rows: drains fill the finger, sources stay clear of the input pad and output bar
    set end [kit end_enclosure]
    set clear [expr {[kit li_space] + [kit li_end]}]
    set n_drain [contact_rows [expr {$nbottom + $end}] [expr {$ntop - $end}]]
    set n_source [contact_rows [expr {$nbottom + $end}] [expr {min($ntop - $end, $pin_y1 - $clear)}]]
    set p_drain [contact_rows [expr {$pbottom + $end}] [expr {$ptop - $end}]]
    set p_source [contact_rows [expr {max($pbottom + $end, $pin_y2 + $clear)}] [expr {$ptop - $end}]]
    set drains {}
    for {set j 0} {$j <= $columns} {incr j} {
        set xc [expr {$x0 + $pitch * $j}]
        set has_n [expr {$j <= $nf_n}]
        set has_p [expr {$j <= $nf_p}]
        set is_drain [drain $stage $j]
        set nrows [expr {$is_drain ? $n_drain : $n_source}]
        set prows [expr {$is_drain ? $p_drain : $p_source}]

        # a tie's output drain stays clear of the gate pad, as a source does
        if {$is_drain && $diode eq "n"} {
            set prows $p_source
        } elseif {$is_drain && $diode eq "p"} {
            set nrows $n_source
        }

        # shared columns: drawn once, between the two elements, inside both fingers
        if {$j == 0} {
            set has_n [expr {$has_n && "n" ni $left}]
            set has_p [expr {$has_p && "p" ni $left}]
        }
        if {$j == $columns && [llength $right]} {
            set xc [dict get $right x]
            set nrows [contact_rows [expr {$nbottom + $end}] \
                [expr {min(min($ntop, [dict get $right ntop]) - $end, $pin_y1 - $clear)}]]
            set prows [contact_rows [expr {max(max($pbottom, [dict get $right pbottom]) + $end, $pin_y2 + $clear)}] \
                [expr {$ptop - $end}]]
        }
        if {!$has_n && !$has_p} {
            continue
        }
        set x1 [expr {$xc - $c}]
        set x2 [expr {$xc + $c}]
        if {$has_n} {
            foreach y $nrows {
                rect ndiffc $x1 $y $x2 [expr {$y + [kit cut]}]
            }
        }
        if {$has_p} {
            foreach y $prows {
                rect pdiffc $x1 $y $x2 [expr {$y + [kit cut]}]
            }
        }
        set n_low [expr {[lindex $nrows 0] - [kit li_end]}]
        set n_high [expr {[lindex $nrows end] + [kit cut] + [kit li_end]}]
        set p_low [expr {[lindex $prows 0] - [kit li_end]}]
        set p_high [expr {[lindex $prows end] + [kit cut] + [kit li_end]}]
        if {!$is_drain} {
            if {$has_n} {
                tie $x1 $x2 $n_low $n_high VGND
            }
            if {$has_p} {
                tie $x1 $x2 $p_low $p_high VPWR
            }
        } elseif {$diode ne ""} {
            # the diode's drain runs into the gate pad, the output's stands alone
            if {$diode eq "n"} {
                rect locali $x1 $n_low $x2 $pin_y2
                rect locali $x1 $p_low $x2 $p_high
                set output [list $p_low $p_high]
            } else {
                rect locali $x1 $pin_y1 $x2 $p_high
                rect locali $x1 $n_low $x2 $n_high
                set output [list $n_low $n_high]
            }
            lappend drains $xc
        } else {
            set y1 [expr {$has_n ? $n_low : $gate_y - $c}]
            set y2 [expr {$has_p ? $p_high : $gate_y + $c}]
            rect locali $x1 $y1 $x2 $y2
            lappend drains $xc
        }
    }

    if {$load} {
        return [dict create pad $pad bar {}]
    }

    # output bar across the drains, holding an mcon landing on an li1 track
    set bar_left [expr {[lindex $drains 0] - $c}]
    set bar_right [expr {[lindex $drains end] + $c}]
    set track [track_in [expr {$bar_left + $c}] [expr {$bar_right - $c}]]
    if {$track eq ""} {
        set bar_right [expr {[next_track $bar_right] + $c}]
    }
    set bar [list $bar_left $pin_y1 $bar_right $pin_y2]
    if {$diode ne ""} {
        set y [met1_track_in {*}$output]
        set bar [list $bar_left [expr {$y - $c}] $bar_right [expr {$y + $c}]]
    }
    rect locali {*}$bar
    port [dict get $stage out] locali {*}$bar output signal
    return [dict create pad $pad bar $bar]
}

# First li1 track centre inside a span, or empty
proc ::weft::layout::track_in {left right} {
    set pitch [rule li1_pitch]
    set offset [rule li1_offset]
    set k [expr {int(ceil(double($left - $offset) / $pitch))}]
    set x [expr {$offset + $k * $pitch}]
    return [expr {$x <= $right ? $x : ""}]
}

# Centre of the met1 track nearest the middle of a span that holds a whole mcon on it
proc ::weft::layout::met1_track_in {low high} {
    set c [expr {[kit cut] / 2}]
    set middle [expr {($low + $high) / 2.0}]
    set best ""
    for {set k 0} {$k < [rule tracks]} {incr k} {
        set track [expr {[rule met1_offset] + $k * [rule met1_pitch]}]
        if {$track - $c < $low || $track + $c > $high} {
            continue
        }
        if {$best eq "" || abs($track - $middle) < abs($best - $middle)} {
            set best $track
        }
    }
    if {$best eq ""} {
        error "layout: span from $low to $high nm holds no mcon on a met1 track"
    }
    return $best
}

# Grow a pin's vertical span until it holds an mcon landing on a met1 track
proc ::weft::layout::pin_span {y1 y2} {
    set c [expr {[kit cut] / 2}]
    set best {}
    for {set k 0} {$k < [rule tracks]} {incr k} {
        set track [expr {[rule met1_offset] + $k * [rule met1_pitch]}]
        set low [expr {min($y1, $track - $c)}]
        set high [expr {max($y2, $track + $c)}]
        set grow [expr {$high - $low - ($y2 - $y1)}]

        # the lower track wins a tie, because the N sources hold fewer contacts to lose
        if {$best eq {} || $grow < [lindex $best 0]} {
            set best [list $grow $low $high]
        }
    }
    return [lrange $best 1 2]
}

# Last li1 track centre at or before a position
proc ::weft::layout::previous_track {position} {
    set pitch [rule li1_pitch]
    set offset [rule li1_offset]
    set k [expr {int(floor(double($position - $offset) / $pitch))}]
    return [expr {$offset + $k * $pitch}]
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
    set kind [dict get $cell kind]
    set width [expr {[sites $cell] * [rule site_width]}]
    frame $width
    taps $width $kind

    # fingers between the tap side and the plain side, centred in the slack
    set elements [elements $cell]
    set drawn {}
    if {[llength $elements]} {
        lassign [placement $cell] places span
        set slack [expr {$width - [rule tap_margin] - $span - [rule side_margin]}]
        set origin [expr {[rule tap_margin] + [snap [expr {$slack / 2}]]}]
        set last [expr {[llength $elements] - 1}]
        for {set i 0} {$i <= $last} {incr i} {
            set element [lindex $elements $i]
            set place [lindex $places $i]
            set x0 [expr {$origin + [dict get $place x]}]
            set right {}
            if {$i < $last && [llength [dict get [lindex $places $i+1] shared]]} {
                set next [lindex $elements $i+1]
                set boundary [expr {$x0 + [dict get $element pitch] * [columns $element]}]
                set right [dict create x [expr {$boundary + [dict get [lindex $places $i+1] gap] / 2}] \
                    ntop [expr {[rule nband_bottom] + [dict get $next wn]}] \
                    pbottom [expr {[rule pband_top] - [dict get $next wp]}]]
            }
            set ends [stage $element $x0 [dict get $place shared] $right]
            dict set place x $x0
            dict set place role [dict get $element role]
            if {[dict exists $element out]} {
                dict set place out [dict get $element out]
            }
            lappend drawn [dict merge $place $ends]
        }
    }

    # join each stage's output to the next stage's input along the pin row, over any loads
    set links {}
    set outputs {}
    foreach item $drawn {
        if {[dict get $item role] eq "stage"} {
            lappend outputs $item
        }
    }
    for {set k 1} {$k < [llength $outputs]} {incr k} {
        set from [lindex $outputs $k-1]
        lassign [dict get $from bar] x1 y1
        lassign [dict get [lindex $outputs $k] pad] -> -> x2 y2
        rect locali $x1 $y1 $x2 $y2
        lappend links [list [dict get $from out] $x1 $y1 $x2 $y2]
    }
    return [dict create width $width shapes $shapes labels $labels \
        implants [implants $width $kind] elements $drawn links $links]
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
    set class [dict get {inv CORE buf CORE clkbuf CORE tiehi {CORE TIEHIGH} tielo {CORE TIELOW}
        tap {CORE WELLTAP} fill {CORE SPACER}} $kind]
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
