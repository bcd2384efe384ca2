#!/usr/bin/env tclsh
# Operating region test tables

set here [file dirname [file normalize [info script]]]
set slews {0.01 0.0230506 0.0531329 0.1224745 0.2823108 0.6507428 1.5}

# The tests bound the region at 0.04885 pF, between the fifth and sixth load
set loads {0.0005 0.001680211 0.005646216 0.01897367 0.04884 0.04886 0.72}

# Build a table whose points differ by 1% to 4%, each by a different amount
proc base {} {
    set rows {}
    foreach slew $::slews s {0 1 2 3 4 5 6} {
        foreach load $::loads l {0 1 2 3 4 5 6} {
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

# Write a table with its header line, then each row
proc write {name rows} {
    set handle [open [file join $::here $name] w]
    puts $handle "slew_ns\tload_pF\trise_ns\tfall_ns\trise_energy_fJ\tfall_energy_fJ"
    foreach row $rows {
        puts $handle [join $row \t]
    }
    close $handle
    puts "make_tables: wrote $name"
}

# 6% just inside the region at 0.2823108 ns and 0.04884 pF, 9% just past its load at 0.04886 pF
# and 8% past its slew at 0.6507428 ns
write edge.tsv [point [point [point [base] 4 4 0.206 0.194] 4 5 0.209 0.191] 5 4 0.208 0.192]

# 7% with the fall slower and 5% with the rise slower, the larger first, then the same swapped
write larger_first.tsv [point [point [base] 0 0 0.193 0.207] 4 4 0.205 0.195]
write larger_last.tsv [point [point [base] 0 0 0.195 0.205] 4 4 0.207 0.193]
