# Outer weft rows

# Remove the weft9t rows at the bottom and top of the core. A weft cell beside an hs tap
# there leaves an nsdm neck of 0.19 um in the bottom row and a psdm neck in the top row.
set block [ord::get_db_block]
set rows [lmap row [$block getRows] {
    expr {[[$row getSite] getName] eq "weft9t" ? $row : [continue]}
}]
if {[llength $rows] == 0} {
    error "rows: the core has no weft9t rows"
}
set heights [lsort -integer -unique [lmap row $rows {lindex [$row getOrigin] 1}]]
set lowest [lindex $heights 0]
set highest [lindex $heights end]
set removed 0
foreach row $rows {
    set y [lindex [$row getOrigin] 1]
    if {$y == $lowest || $y == $highest} {
        odb::dbRow_destroy $row
        incr removed
    }
}
set unit [$block getDbUnitsPerMicron]
puts "rows: removed $removed weft9t rows at y = [expr {double($lowest) / $unit}] and [expr {double($highest) / $unit}] um, [expr {[llength $rows] - $removed}] remain"
