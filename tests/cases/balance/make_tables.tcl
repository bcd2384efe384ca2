#!/usr/bin/env tclsh
# Balance bench test tables

set here [file dirname [file normalize [info script]]]
set slews {0.01 0.0230506 0.0531329 0.1224745 0.2823108 0.6507428 1.5}
set loads {0.0005 0.001680211 0.005646216 0.01897367 0.06375951 0.2142588 0.72}

# The operating region tests bound the load at 0.04885 pF, between the fifth and sixth load
set operating_loads {0.0005 0.001680211 0.005646216 0.01897367 0.04884 0.04886 0.72}

# Build a table whose points differ by 1% to 4%, each by a different amount, with energies that
# grow with slew and load
proc base {{loads ""}} {
    if {$loads eq ""} {
        set loads $::loads
    }
    set rows {}
    foreach slew $::slews s {0 1 2 3 4 5 6} {
        foreach load $loads l {0 1 2 3 4 5 6} {
            set mean [expr {0.05 + 0.02 * $s + 0.1 * $l}]
            set pct [expr {1.0 + 0.3 * $s + 0.2 * $l}]
            lappend rows [list $slew $load [format %.6f [expr {$mean * (1 + $pct / 200.0)}]] \
                [format %.6f [expr {$mean * (1 - $pct / 200.0)}]] \
                [format %.4f [expr {60.0 + 2.0 * $s + 0.5 * $l}]] [format %.4f [expr {50.0 + 1.5 * $s + 0.25 * $l}]]]
        }
    }
    return $rows
}

# Set the rise and fall delay of one point, by slew and load index
proc point {rows s l rise fall} {
    lset rows [expr {7 * $s + $l}] 2 $rise
    lset rows [expr {7 * $s + $l}] 3 $fall
    return $rows
}

# Set one field of one row
proc field {rows row column value} {
    lset rows $row $column $value
    return $rows
}

# Write a table with its header line, then each row
proc write {name rows {header "slew_ns\tload_pF\trise_ns\tfall_ns\trise_energy_fJ\tfall_energy_fJ"}} {
    set handle [open [file join $::here $name] w]
    if {$header ne ""} {
        puts $handle $header
    }
    foreach row $rows {
        puts $handle [join $row \t]
    }
    close $handle
    puts "make_tables: wrote $name"
}

# Limit cases
write just_over.tsv [point [base] 2 3 0.21001 0.18999]
write just_under.tsv [point [base] 2 3 0.20999 0.19001]
write exactly_ten.tsv [point [base] 2 3 0.21 0.19]

# The same difference either way round
write rise_over.tsv [point [base] 3 3 0.214 0.186]
write fall_over.tsv [point [base] 3 3 0.186 0.214]

# The worst point first, then last
write worst_first.tsv [point [point [base] 0 0 0.214 0.186] 6 6 0.212 0.188]
write worst_last.tsv [point [point [base] 0 0 0.212 0.188] 6 6 0.214 0.186]

# A worse point at 0.6507428 ns, and the clock range's worst at 0.2823108 ns
write clock.tsv [point [point [base] 5 2 0.215 0.185] 4 1 0.206 0.194]

# Energies of either sign and zero, which the figures ignore
write energy_signs.tsv [field [field [base] 0 5 -2.4988] 1 4 0.0000]

# Garbled tables
write non_number.tsv [point [base] 3 3 0.2x4 0.186]
write energy_non_number.tsv [field [base] 30 4 nan]
write four_columns.tsv [lmap row [base] {lrange $row 0 3}] "slew_ns\tload_pF\trise_ns\tfall_ns"
write short_energy.tsv [lreplace [base] 40 40 [lrange [lindex [base] 40] 0 4]]
write short_row.tsv [lreplace [base] 10 10 [lrange [lindex [base] 10] 0 2]]
write no_header.tsv [base] ""
write missing_point.tsv [lreplace [base] 24 24]
write repeated_point.tsv [lreplace [base] 24 24 [lindex [base] 23]]

# Operating region tables, in the folder beside this one
set operating [base $operating_loads]

# 6% just inside the region at 0.2823108 ns and 0.04884 pF, 9% just past its load at 0.04886 pF
# and 8% past its slew at 0.6507428 ns
write ../balance_operating/edge.tsv [point [point [point $operating 4 4 0.206 0.194] 4 5 0.209 0.191] 5 4 0.208 0.192]

# 7% with the fall slower and 5% with the rise slower, the larger first, then the same swapped
write ../balance_operating/larger_first.tsv [point [point $operating 0 0 0.193 0.207] 4 4 0.205 0.195]
write ../balance_operating/larger_last.tsv [point [point $operating 0 0 0.195 0.205] 4 4 0.207 0.193]
