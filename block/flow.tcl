# Fan-out block place and route

set started [clock milliseconds]
source [file join [file dirname [file normalize [info script]]] procs.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Read the run's settings
foreach name {BLOCK_LIBRARY BLOCK_NETLIST BLOCK_OUT FLOW_HOME} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "set $name"
    }
}
set library $::env(BLOCK_LIBRARY)
set netlist $::env(BLOCK_NETLIST)
set out [string trimright $::env(BLOCK_OUT) /]
if {[catch {::weft::flow::settings $library $::env(FLOW_HOME)} settings]} {
    fail $settings
}
if {![file isfile tech/template.tcl]} {
    fail "run from the project's root, where tech/template.tcl lies"
}
set platform [dict get $settings platform]
set inputs [list $netlist block/fanout.sdc [dict get $settings tech_lef] [dict get $settings layer_tech] \
    {*}[dict get $settings cell_lefs] {*}[dict get $settings liberty]]
foreach name {make_tracks.tcl pdn.tcl tapcell.tcl setRC.tcl rcx_patterns.rules} {
    lappend inputs [file join $platform $name]
}
foreach path $inputs {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
}
if {[catch {
    set tracks [::weft::flow::read_tracks [file join $platform make_tracks.tcl]]
    set stripes [::weft::flow::read_stripes [file join $platform pdn.tcl]]
    set tap_distance [::weft::flow::read_tap_distance [file join $platform tapcell.tcl]]
} message]} {
    fail $message
}

# Read the views
read_lef [dict get $settings tech_lef]
foreach path [dict get $settings cell_lefs] {
    if {$library ne "weft"} {
        read_lef $path
        continue
    }

    # Stop on any ODB message about weft's own LEF. OpenROAD reads on past a layer
    # that the technology lacks and drops the whole pin that names it.
    tee -variable lef_log [list read_lef $path]
    set problems [::weft::flow::odb_problems $lef_log]
    if {[llength $problems]} {
        fail "$path does not read cleanly:\n[join [lsort -unique $problems] \n]"
    }
}
foreach path [dict get $settings liberty] {
    read_liberty $path
}
read_verilog $netlist
link_design fanout
read_sdc block/fanout.sdc
source [file join $platform setRC.tcl]

# Write into a folder of its own and move it into place at the end
set work $out.partial
file delete -force $work
file mkdir $work
puts "flow: $library tree $netlist into $out"

set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set dbu [$tech getDbUnitsPerMicron]

# Record the tree as written
proc instance_list {block} {
    lsort -index 0 [lmap instance [$block getInsts] {
        list [$instance getName] [[$instance getMaster] getName]
    }]
}
proc connection_list {block} {
    set connections {}
    foreach instance [$block getInsts] {
        foreach term [$instance getITerms] {
            set net [$term getNet]
            if {$net ne "NULL" && [$net getSigType] ni {POWER GROUND}} {
                lappend connections "[$instance getName]/[[$term getMTerm] getName] [$net getName]"
            }
        }
    }
    lsort $connections
}
set tree_instances [instance_list $block]
set tree_connections [connection_list $block]

# Floorplan at 40%, because at 50% the hd core is too narrow for the platform's
# met4 straps and pdngen stops
initialize_floorplan -site [dict get $settings site] -utilization 40 -aspect_ratio 1 -core_space 2

# Make the platform's tracks, with the rule table's values on the layers that it names
if {$library eq "weft"} {
    source tech/template.tcl
    set directions {}
    foreach layer {li1 met1 met2} {
        lappend directions $layer [[$tech findLayer $layer] getDirection]
    }
    if {[catch {::weft::flow::template_tracks $tracks $::weft::template::rules $directions} tracks]} {
        fail $tracks
    }
}
dict for {layer options} $tracks {
    make_tracks $layer {*}$options
}

# Place the pins on the platform's pin layers
place_pins -hor_layers met3 -ver_layers met2

# Insert taps, and end cells where the library has them
set tap_options [list -distance $tap_distance -tapcell_master [dict get $settings tap]]
if {[dict get $settings endcap] ne ""} {
    lappend tap_options -endcap_master [dict get $settings endcap]
}
tapcell {*}$tap_options

# Build the power grid from followpin rails and the platform's met4 and met5 straps
set rail_width [dict get $stripes met1 width]
if {$library eq "weft"} {
    set rail_width [format %.3f [expr {[dict get $::weft::template::rules rail_width] / 1000.0}]]
}
add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met5
add_pdn_stripe -grid grid -layer met1 -width $rail_width -followpins
foreach layer {met4 met5} {
    if {![dict exists $stripes $layer pitch]} {
        fail "the platform's pdn.tcl has no $layer straps"
    }
    add_pdn_stripe -grid grid -layer $layer -width [dict get $stripes $layer width] \
        -pitch [dict get $stripes $layer pitch] -offset [dict get $stripes $layer offset]
}
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}
pdngen

# Place
global_placement -density 0.7
detailed_placement
check_placement -verbose

# Skip clock tree synthesis. The tree has no register sinks and is its own clock tree, OpenROAD
# 26Q2's clock_tree_synthesis crashes on an inverter whose clock output net has no instance load,
# and the variants that do not crash re-buffer every four-load net.

# Fill
filler_placement [dict get $settings fillers]
check_placement -verbose

# Route every net of the tree, clock or not, on met1 to met5, with a fixed seed
set_routing_layers -signal met1-met5 -clock met1-met5
global_route
detailed_route -output_drc [file join $work drc.rpt] -or_seed 7 -verbose 0
if {[catch {::weft::flow::count_drc [file join $work drc.rpt]} drc_count]} {
    fail $drc_count
}

# Check that the routed block holds the tree as written, with taps and fillers only
set physical [list [dict get $settings tap] {*}[dict get $settings fillers]]
if {[dict get $settings endcap] ne ""} {
    lappend physical [dict get $settings endcap]
}
set changes [::weft::flow::instance_changes $tree_instances [instance_list $block] $physical]
if {[connection_list $block] ne $tree_connections} {
    lappend changes "signal connections changed"
}
if {[llength $changes]} {
    fail "the routed block differs from $netlist: [join $changes {; }]"
}

# Write the views
write_def [file join $work fanout.def]
write_db [file join $work fanout.odb]
write_verilog -remove_cells [lsort -unique $physical] [file join $work fanout.v]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file [file join $platform rcx_patterns.rules]
write_spef [file join $work fanout.spef]

# Stream the routed DEF with the cells' own GDS
set masters [dict create]
foreach instance [$block getInsts] {
    dict incr masters [[$instance getMaster] getName]
}
set gds {}
foreach master [lsort [dict keys $masters]] {
    set path [file normalize [string map [list {{cell}} $master] [dict get $settings gds_pattern]]]
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    if {$path ni $gds} {
        lappend gds $path
    }
}
set lefs [lmap path [list [dict get $settings tech_lef] {*}[dict get $settings cell_lefs]] {file normalize $path}]
if {[catch {
    exec klayout -zz -r block/stream.py -rd def_file=[file join $work fanout.def] -rd lefs=[join $lefs ,] \
        -rd gds=[join $gds ,] -rd tech=[dict get $settings layer_tech] -rd top=fanout \
        -rd out=[file join $work fanout.gds] >@ stdout 2>@ stderr
} message]} {
    fail "streaming failed: $message"
}

# Gather the figures
set die [$block getDieArea]
set core [$block getCoreArea]
set square [expr {double($dbu) * $dbu}]
set cell_area 0.0
set physical_area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    set area [expr {[$master getWidth] * [$master getHeight] / $square}]
    if {[$master getName] in $physical} {
        set physical_area [expr {$physical_area + $area}]
    } else {
        set cell_area [expr {$cell_area + $area}]
    }
}
tee -variable wire_report -quiet "report_wire_length -net * -detailed_route -summary"
if {[catch {::weft::flow::sum_wire_length $wire_report} wire_length]} {
    fail $wire_length
}
set figures [dict create \
    library $library \
    die_area_um2 [format %.3f [expr {[$die dx] * [$die dy] / $square}]] \
    core_area_um2 [format %.3f [expr {[$core dx] * [$core dy] / $square}]] \
    cell_area_um2 [format %.3f $cell_area] \
    physical_area_um2 [format %.3f $physical_area] \
    instances [llength [$block getInsts]] \
    masters [dict create {*}[lsort -stride 2 -index 0 $masters]] \
    wire_length_um $wire_length \
    drc_count $drc_count \
    run_time_s [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]]
if {[catch {::weft::flow::format_figures $figures block/flow.tcl} text]} {
    fail $text
}
set handle [open [file join $work figures.tcl] w]
puts -nonewline $handle $text
close $handle
puts -nonewline $text

if {$drc_count > 0} {
    fail "the detailed router left $drc_count violations, listed in [file join $work drc.rpt]"
}
file delete -force $out
file rename $work $out
puts "flow: wrote $out"
