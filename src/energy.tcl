# weft energy figures

namespace eval ::weft::energy {
    # The energy point's load is this many units of the cell's own output stage
    variable fanout 4

    # Unit cell and pin whose Liberty capacitance is one unit of input
    variable unit_cell INVX1
    variable unit_pin A

    # Columns of the measured rows that the figures come from
    variable columns {slew_ns load_pF rise_ns fall_ns rise_energy_fJ fall_energy_fJ}
}

# Input capacitance of one unit, in pF, from a Liberty file; the TT library unless told
proc ::weft::energy::unit_capacitance {{liberty ""}} {
    variable unit_cell
    variable unit_pin
    if {$liberty eq ""} {
        set liberty [::weft::env::path lib weft__tt_025C_1v80.lib]
    }
    set cell [::weft::libtable::cell $liberty $unit_cell]

    # Find the one pin group of the input
    set pins {}
    foreach item [dict get $cell items] {
        if {[dict get $item kind] eq "group" && [dict get $item name] eq "pin" && $unit_pin in [dict get $item args]} {
            lappend pins $item
        }
    }
    if {[llength $pins] != 1} {
        error "$liberty: cell $unit_cell has [llength $pins] pin groups of $unit_pin, one is needed"
    }
    set value [::weft::libtable::simple_value $liberty [lindex $pins 0] capacitance]
    if {$value eq ""} {
        error "$liberty: pin $unit_pin of cell $unit_cell has no capacitance"
    }
    if {![regexp $::weft::libtable::number_pattern $value] || $value <= 0} {
        error "$liberty: pin $unit_pin of cell $unit_cell has capacitance '$value', not a positive number"
    }
    return [expr {double($value)}]
}

# Load of a described cell's energy point, in pF: the input of some units of its output stage
proc ::weft::energy::load {description {liberty ""}} {
    variable fanout
    set name [expr {[dict exists $description name] ? [dict get $description name] : "the cell"}]
    if {![dict exists $description stages] || ![llength [dict get $description stages]]} {
        error "$name has no stages, so no output stage to load"
    }
    set stage [lindex [dict get $description stages] end]
    foreach key {nf_n wn nf_p wp} {
        if {![dict exists $stage $key] || ![string is double -strict [dict get $stage $key]]
                || [dict get $stage $key] <= 0} {
            error "output stage of $name has no positive $key"
        }
    }

    # Take the unit count from the stage, or from the drive of a one-stage cell
    if {[dict exists $stage units]} {
        set units [dict get $stage units]
    } elseif {[llength [dict get $description stages]] == 1 && [dict exists $description drive]} {
        set units [dict get $description drive]
    } else {
        error "output stage of $name gives no unit count"
    }
    if {![string is double -strict $units] || $units <= 0} {
        error "output stage of $name has '$units' units, not a positive number"
    }

    # Gate capacitance scales with the gate length too, which the width ratio leaves out
    set unit $::weft::sizing::unit
    set named [dict create ln "an N gate length" lp "a P gate length"]
    if {![dict exists $stage ln] && ![dict exists $stage lp]} {
        set named [dict create l "a gate length"]
    }
    dict for {key what} $named {
        if {[dict exists $stage $key] && [dict get $stage $key] != [dict get $unit l]} {
            error "output stage of $name has $what of [dict get $stage $key] nm, not the unit's [dict get $unit l] nm"
        }
    }

    set width [expr {([dict get $stage nf_n] * [dict get $stage wn] + [dict get $stage nf_p] * [dict get $stage wp]) / double($units)}]
    set unit_width [expr {[dict get $unit wn] + [dict get $unit wp]}]
    expr {$fanout * [unit_capacitance $liberty] * $width / $unit_width}
}

# Delays and energies at one table slew and a load inside the table, linear in load
#   Returns rise_ns, fall_ns, rise_energy_fJ and fall_energy_fJ
proc ::weft::energy::at {rows slew load} {
    variable columns
    set pattern "^$::weft::wave::number\$"
    foreach value [list $slew $load] what {slew load} {
        if {![regexp $pattern $value]} {
            error "$what '$value' is not a number"
        }
    }

    # Check every row, then keep those at the slew
    set slews {}
    set found {}
    set number 0
    foreach row $rows {
        incr number
        if {[llength $row] != [llength $columns]} {
            error "row $number has [llength $row] fields, expected [llength $columns] ([join $columns { }])"
        }
        foreach field $row column $columns {
            if {![regexp $pattern $field]} {
                error "row $number: $column '$field' is not a number"
            }
        }
        lassign $row row_slew row_load
        if {$row_load <= 0} {
            error "row $number: load $row_load pF is not positive"
        }
        if {[lsearch -exact $slews [expr {double($row_slew)}]] < 0} {
            lappend slews [expr {double($row_slew)}]
        }
        if {abs($row_slew - $slew) <= 1e-6 * abs($slew)} {
            lappend found [lmap field $row {expr {double($field)}}]
        }
    }
    if {![llength $found]} {
        error "slew $slew ns is not one of the table's ([join [lsort -real $slews] {, }])"
    }
    set found [lsort -real -index 1 $found]
    for {set k 1} {$k < [llength $found]} {incr k} {
        if {[lindex $found $k 1] == [lindex $found $k-1 1]} {
            error "load [lindex $found $k 1] pF appears twice at slew $slew ns"
        }
    }
    set least [lindex $found 0 1]
    set most [lindex $found end 1]
    if {$load < $least * (1 - 1e-9) || $load > $most * (1 + 1e-9)} {
        error "load $load pF is outside the table's $least to $most pF at slew $slew ns"
    }
    set load [expr {min(max(double($load), $least), $most)}]

    # Interpolate between the two loads around the point
    set below [lindex $found 0]
    set above $below
    foreach row $found {
        if {[lindex $row 1] <= $load} {
            set below $row
        }
        if {[lindex $row 1] >= $load} {
            set above $row
            break
        }
    }
    set span [expr {[lindex $above 1] - [lindex $below 1]}]
    set share [expr {$span > 0 ? ($load - [lindex $below 1]) / $span : 0.0}]
    set result [dict create]
    foreach column [lrange $columns 2 end] low [lrange $below 2 end] high [lrange $above 2 end] {
        dict set result $column [expr {$low + $share * ($high - $low)}]
    }
    return $result
}

# Energy of one whole cycle, in fJ: both edges' internal energy and the load's C VDD^2
proc ::weft::energy::per_cycle {rise_fj fall_fj load_pf vdd} {
    foreach value [list $rise_fj $fall_fj $load_pf $vdd] what {"rise energy" "fall energy" load supply} {
        if {![regexp "^$::weft::wave::number\$" $value]} {
            error "$what '$value' is not a number"
        }
    }
    if {$load_pf < 0} {
        error "load $load_pf pF is negative"
    }
    if {$vdd <= 0} {
        error "supply $vdd V is not positive"
    }
    set energy [expr {$rise_fj + $fall_fj + $load_pf * $vdd * $vdd * 1000.0}]
    if {$energy <= 0} {
        error [format "a cycle draws %.6g fJ from the supply, not a positive energy" $energy]
    }
    return $energy
}
