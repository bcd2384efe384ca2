# Buffer and clock buffer generator tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root src weft.tcl]
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}

# Use the tests' own sizing table, here and in every copy of the project. Its P widths of 1.66 um
# filled the first template's P band, so they become the current band's, one finger a unit.
set rules $::weft::template::rules
set pband [expr {[dict get $rules pband_top] - [dict get $rules pband_bottom]}]
set sizing_text [string map [list "wp 1660" "wp $pband"] \
    [slurp [file join $::test_root tests cases buffer sizing.tcl]]]
eval $sizing_text
proc copy_buffer_project {dir} {
    copy_project $dir
    set handle [open [file join $dir tech sizing.tcl] w]
    puts -nonewline $handle $::sizing_text
    close $handle
    return $dir
}

set base [scratch buffer]
set project [copy_buffer_project [file join $base project]]

set unit [list wn 605 wp $pband]
set plain [dict create stages [list $unit $unit] taper 4 load 0]

# Run gen in the scratch project and report status, whether it wrote anything, and the message form
proc refused {args} {
    lassign [run_weft $::project {*}$args] status output
    puts "  weft $args: $output"
    set wrote [file exists [file join $::project build]]
    list $status $wrote [string match "weft: *" $output]
}

# First line of what a refused gen printed, without the note that exec adds
proc message {args} {
    lindex [split [lindex [run_weft $::project {*}$args] 1] \n] 0
}

# A sizing entry of two stages with other per-unit widths, taper or load
proc sizing {args} {
    dict merge $::plain $args
}

# Units of each stage, printed without trailing zeros
proc units {cell} {
    lmap stage [dict get $cell stages] { format %g [dict get $stage units] }
}

# Fingers and finger widths of each stage, N then P
proc fingers {cell {key stages}} {
    lmap stage [dict get $cell $key] {
        list [dict get $stage nf_n] [dict get $stage wn] [dict get $stage nf_p] [dict get $stage wp]
    }
}

# Rectangles of one layer in a plan, left to right
proc layer {plan name} {
    set found {}
    foreach shape [dict get $plan shapes] {
        if {[lindex $shape 0] eq $name} {
            lappend found [lrange $shape 1 end]
        }
    }
    lsort -integer -index 0 $found
}

# Join diffusion rectangles that touch or overlap along x into runs
proc runs {boxes} {
    set merged {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        if {[llength $merged] && $x1 <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $x2)}]
        } else {
            lappend merged [list $x1 $x2]
        }
    }
    return $merged
}

# Bad input on the command line

foreach {name words} {
    stages-odd       {gen clkbuf -drive 4 -stages 3}
    stages-one       {gen clkbuf -drive 4 -stages 1}
    stages-zero      {gen clkbuf -drive 4 -stages 0}
    stages-negative  {gen clkbuf -drive 4 -stages -2}
    stages-fraction  {gen clkbuf -drive 4 -stages 2.5}
    stages-decimal   {gen clkbuf -drive 4 -stages 2.0}
    stages-word      {gen clkbuf -drive 4 -stages two}
    stages-missing   {gen clkbuf -drive 4 -stages}
    stages-on-buf    {gen buf -drive 4 -stages 2}
    stages-no-entry  {gen clkbuf -drive 16 -stages 6}
    drive-no-entry   {gen clkbuf -drive 8}
    buf-no-entry     {gen buf -drive 4}
    first-too-narrow {gen buf -drive 2}
    four-too-narrow  {gen clkbuf -drive 4 -stages 4}
    buf-drive-zero   {gen buf -drive 0}
    clkbuf-no-drive  {gen clkbuf}
} {
    test bad-$name "weft $words exits 1 with a message and writes nothing" -body {
        refused {*}$words
    } -result {1 0 1}
}

test stages-message {an odd stage count names the rule} -body {
    message gen clkbuf -drive 4 -stages 3
} -result {weft: -stages must be an even integer of at least 2, got '3'}

test no-entry-message {a stage count without a sizing entry names the drives and stage counts there are} -body {
    message gen clkbuf -drive 16 -stages 6
} -result {weft: gen clkbuf: tech/sizing.tcl has no clkbuf entry for drive 16 with 6 stages (entries: drive 4 with 2 or 4 stages, drive 16 with 2 or 4 stages)}

test no-drive-message {a clock buffer drive without a sizing entry names the drives and stage counts there are} -body {
    message gen clkbuf -drive 8
} -result {weft: gen clkbuf: tech/sizing.tcl has no clkbuf entry for drive 8 (entries: drive 4 with 2 or 4 stages, drive 16 with 2 or 4 stages)}

test buf-no-entry-message {a buffer drive without a sizing entry names the entries there are} -body {
    message gen buf -drive 4
} -result {weft: gen buf: tech/sizing.tcl has no buf entry for drive 4 (entries: 2, 8)}

test narrow-first-message {a first stage below 0.42 um names the stage and the models' smallest width} -body {
    message gen buf -drive 2
} -result {weft: BUFX2 stage 1: N width 0.305 um is below the models' smallest, 0.42 um}

# Descriptions

test units-two-stages {drive 4 with taper 4 has stages of 1 and 4 units} -body {
    units [::weft::cells::buffer clkbuf 4 2 $::plain]
} -result {1 4}

test units-four-stages {drive 16 of four stages with taper 2 has 2, 4, 8 and 16 units} -body {
    set cell [::weft::cells::describe clkbuf -drive 16 -stages 4]
    list [units $cell] [lmap stage [dict get $cell stages] { list [dict get $stage in] [dict get $stage out] }]
} -result {{2 4 8 16} {{A n1} {n1 n2} {n2 n3} {n3 Y}}}

test units-fraction {a fraction of a unit rounds each total width to the 5 nm grid} -body {
    set cell [::weft::cells::buffer clkbuf 4 2 [sizing stages {{wn 420 wp 850} {wn 420 wp 850}} taper 3]]
    list [units $cell] [lindex [fingers $cell] 0]
} -result {{1.33333 4} {1 560 1 1135}}

test describe-table {describe reads the table's entry, and buffer with that entry gives the same description} -body {
    set table [dict get $::weft::sizing::clkbuf 4 2]
    list [expr {[::weft::cells::describe clkbuf -drive 4] eq [::weft::cells::buffer clkbuf 4 2 $table]}] \
        [expr {[::weft::cells::describe buf -drive 8] eq \
            [::weft::cells::buffer buf 8 2 [dict get $::weft::sizing::buf 8]]}]
} -result {1 1}

test describe-buf-drive {each buffer drive takes its own entry} -setup {
    set saved $::weft::sizing::buf
    set ::weft::sizing::buf [dict create \
        2 [sizing taper 2 stages {{wn 605 wp 1100} {wn 605 wp 1400}}] \
        8 [sizing taper 3 stages {{wn 605 wp 1700} {wn 605 wp 2000}}]]
} -body {
    list [units [::weft::cells::describe buf -drive 2]] [fingers [::weft::cells::describe buf -drive 2]] \
        [units [::weft::cells::describe buf -drive 8]] [fingers [::weft::cells::describe buf -drive 8]]
} -cleanup {
    set ::weft::sizing::buf $saved
} -result {{1 2} {{1 605 1 1100} {2 605 3 930}} {2.66667 8} {{3 535 4 1130} {8 605 14 1140}}}

test describe-clkbuf-drive {a clock buffer takes the entry of its drive and then of its stage count} -setup {
    set saved $::weft::sizing::clkbuf
    set ::weft::sizing::clkbuf [dict create \
        4 [dict create 2 [sizing taper 4 stages {{wn 605 wp 1100} {wn 605 wp 1400}}]] \
        16 [dict create 2 [sizing taper 2 stages {{wn 605 wp 1700} {wn 605 wp 1200}}]]]
} -body {
    list [units [::weft::cells::describe clkbuf -drive 4]] [fingers [::weft::cells::describe clkbuf -drive 4]] \
        [units [::weft::cells::describe clkbuf -drive 16]] [lindex [fingers [::weft::cells::describe clkbuf -drive 16]] 0]
} -cleanup {
    set ::weft::sizing::clkbuf $saved
} -result {{1 4} {{1 605 1 1100} {4 605 5 1120}} {8 16} {8 605 12 1130}}

test describe-ports {a buffer has the inverter's ports, function A and its own kind} -body {
    set cell [::weft::cells::describe buf -drive 8]
    lmap key {name kind drive ports inputs outputs function loads} { dict get $cell $key }
} -result {BUFX8 buf 8 {A Y VPWR VGND} A Y A {}}

test lookup-buffers {lookup knows BUFXn and CLKBUFXn, the latter at the table's two stages} -body {
    set buf [::weft::cells::lookup BUFX8]
    set clock [::weft::cells::lookup CLKBUFX16]
    list [dict get $buf kind] [dict get $buf drive] [dict get $clock kind] [dict get $clock drive] \
        [llength [dict get $clock stages]]
} -result {buf 8 clkbuf 16 2}

test ratio-below-one {P/N below 1 puts more fingers on N than on P} -body {
    fingers [::weft::cells::buffer clkbuf 4 2 [sizing stages {{wn 1700 wp 650} {wn 1700 wp 650}}]]
} -result {{3 565 1 650} {12 565 3 865}}

test first-stage-least {a first stage of exactly 0.42 um is accepted} -body {
    lindex [fingers [::weft::cells::buffer clkbuf 4 2 [sizing stages [list {wn 420 wp 1000} $::unit]]]] 0
} -result {1 420 1 1000}

test first-stage-past-least {a first stage 5 nm under 0.42 um is refused} -body {
    ::weft::cells::buffer clkbuf 4 2 [sizing stages [list {wn 415 wp 1000} $::unit]]
} -returnCodes error -result {CLKBUFX4 stage 1: N width 0.415 um is below the models' smallest, 0.42 um}

test finger-past-least {a total above 0.42 um that splits into fingers below it is refused} -body {
    ::weft::cells::buffer clkbuf 4 2 [sizing stages [list {wn 650 wp 1660} $::unit]]
} -returnCodes error -result {CLKBUFX4 stage 1: N width 0.650 um splits into no fingers between 0.42 um and the band's 0.605 um}

test load-two {load 2 on a one-unit first stage adds two plain units of gate on n1} -body {
    set cell [::weft::cells::buffer clkbuf 4 2 [sizing load 2]]
    set device [lindex [dict get $cell loads] 0]
    list [llength [dict get $cell loads]] [dict get $device net] [format %g [dict get $device units]] \
        [fingers $cell loads] \
        [expr {[dict get $device nf_n] * [dict get $device wn]}] [expr {[dict get $device nf_p] * [dict get $device wp]}]
} -result {1 n1 2 {{2 605 2 1215}} 1210 2430}

test load-scales-first-stage {load 2 on a four-unit first stage adds eight plain units} -body {
    set device [lindex [dict get [::weft::cells::buffer clkbuf 16 2 [sizing load 2]] loads] 0]
    list [expr {[dict get $device nf_n] * [dict get $device wn]}] [expr {[dict get $device nf_p] * [dict get $device wp]}]
} -result {4840 9720}

test load-too-small {a load whose devices fall below 0.42 um is refused} -body {
    ::weft::cells::buffer clkbuf 4 2 [sizing load 0.5]
} -returnCodes error -result {CLKBUFX4 load on n1: N width 0.305 um is below the models' smallest, 0.42 um}

foreach {name kind drive stages entry message} [list \
    kind-unknown     nand 4 2 $plain {unknown buffer kind 'nand' (known: buf, clkbuf)} \
    drive-zero       clkbuf 0 2 $plain {drive must be a positive integer, got '0'} \
    stages-odd       clkbuf 4 3 $plain {stages must be an even integer of at least 2, got '3'} \
    stages-count     clkbuf 4 4 $plain {CLKBUFX4: sizing entry gives 2 stage widths for 4 stages} \
    taper-zero       clkbuf 4 2 [sizing taper 0] {CLKBUFX4: taper must be a positive number, got '0'} \
    taper-word       clkbuf 4 2 [sizing taper steep] {CLKBUFX4: taper must be a positive number, got 'steep'} \
    load-negative    clkbuf 4 2 [sizing load -1] {CLKBUFX4: load must be zero or a positive number, got '-1'} \
    no-taper         clkbuf 4 2 [dict remove $plain taper] {CLKBUFX4: sizing entry has no taper} \
    garbled-entry    clkbuf 4 2 {stages} {CLKBUFX4: sizing entry has no stages} \
    garbled-width    clkbuf 4 2 [sizing stages [list {wn 605} $unit]] {CLKBUFX4: stage 1 of the sizing entry needs a positive wp in nm, got 'wn 605'} \
    width-word       clkbuf 4 2 [sizing stages [list $unit {wn wide wp 1660}]] {CLKBUFX4: stage 2 of the sizing entry needs a positive wn in nm, got 'wn wide wp 1660'} \
] {
    test bad-entry-$name "buffer refuses $name" -body {
        ::weft::cells::buffer $kind $drive $stages $entry
    } -returnCodes error -result $message
}

# Schematic

test netlist-load {a two-stage buffer with load netlists with n1 between the stages and the load on n1} -body {
    set cell [::weft::cells::buffer clkbuf 4 2 [sizing load 2]]
    set folder [file join $::base schematic CLKBUFX4]
    file mkdir $folder
    puts "  netlisting CLKBUFX4 with load 2 in $folder"
    ::weft::views::write_file $folder/CLKBUFX4.sch [::weft::schematic::sch_text $cell]
    ::weft::schematic::netlist $cell $folder/CLKBUFX4.sch $folder/CLKBUFX4.spice
    set result {}
    foreach card [::weft::schematic::cards [::weft::views::read_file $folder/CLKBUFX4.spice]] {
        set words [regexp -all -inline {\S+} $card]
        switch -glob -- [lindex $words 0] {
            .subckt { lappend result [lrange $words 1 end] }
            XM* { lappend result [concat [lrange $words 0 5] [lsearch -all -inline -regexp $words {^(W|mult)=}]] }
        }
    }
    join $result \n
} -result [join {
    {CLKBUFX4 A Y VPWR VGND}
    {XMP1 n1 A VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.215 mult=1}
    {XMN1 n1 A VGND VGND sky130_fd_pr__nfet_01v8 W=0.605 mult=1}
    {XMP2 Y n1 VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.215 mult=4}
    {XMN2 Y n1 VGND VGND sky130_fd_pr__nfet_01v8 W=0.605 mult=4}
    {XMP3 VPWR n1 VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.215 mult=2}
    {XMN3 VGND n1 VGND VGND sky130_fd_pr__nfet_01v8 W=0.605 mult=2}} \n]

test cdl-load {the CDL view keeps the load devices with their rails} -body {
    set cell [::weft::cells::buffer clkbuf 4 2 [sizing load 2]]
    set text [::weft::schematic::cdl_text $cell \
        [::weft::views::read_file [file join $::base schematic CLKBUFX4 CLKBUFX4.spice]]]
    lsearch -all -inline -glob [split $text \n] {MM?3 *}
} -result {{MMP3 VPWR n1 VPWR VPWR pfet_01v8 m=2 w=1.215 l=0.15} {MMN3 VGND n1 VGND VGND nfet_01v8 m=2 w=0.605 l=0.15}}

test netlist-missing-load {a netlist without the load devices fails the netlist check} -body {
    set cell [::weft::cells::buffer clkbuf 4 2 [sizing load 2]]
    set text [::weft::views::read_file [file join $::base schematic CLKBUFX4 CLKBUFX4.spice]]
    regsub -all -line {^XM.3 .*\n(\+.*\n)*} $text {} text
    ::weft::schematic::check_netlist test $cell $text
} -returnCodes error -result {test: devices are 'XMN1 XMN2 XMP1 XMP2', expected 'XMN1 XMN2 XMN3 XMP1 XMP2 XMP3'}

# Layout plans

test plan-link {one n1 li1 link runs along the pin row from the first stage's output to the second stage's input} -body {
    set plan [::weft::layout::plan [::weft::cells::describe clkbuf -drive 4]]
    lassign [dict get $plan elements] first second
    set links [dict get $plan links]
    lassign [lindex $links 0] net x1 y1 x2 y2
    lassign [dict get $first bar] bar_x1 bar_y1
    lassign [dict get $second pad] -> -> pad_x2 pad_y2
    set contacts [lmap box [layer $plan polycont] { lindex $box 0 }]
    list [llength $links] $net [expr {[list $x1 $y1 $x2 $y2] in [layer $plan locali]}] \
        [expr {$x1 == $bar_x1 && $y1 == $bar_y1 && $x2 == $pad_x2 && $y2 == $pad_y2}] \
        [expr {$x1 > [lindex [dict get $first pad] 2]}] \
        [lmap x $contacts { expr {$x >= $x1 && $x <= $x2} }]
} -result {1 n1 1 1 1 {0 1}}

test plan-odd-break {a one-column first stage ends in a drain, so the diffusion breaks by the diffusion space} -body {
    set plan [::weft::layout::plan [::weft::cells::describe clkbuf -drive 4]]
    lassign [dict get $plan elements] first second
    set result [list [dict get $first columns] [dict get $second gap] [dict get $second shared]]
    foreach name {ndiff pdiff} {
        set pieces [runs [layer $plan $name]]
        lappend result [llength $pieces] [expr {[lindex $pieces 1 0] - [lindex $pieces 0 1]}]
    }
    set result
} -result {1 520 {} 2 270 2 270}

test plan-even-shared {a two-column first stage shares one source column with the next, 0.13 um on} -body {
    set plan [::weft::layout::plan [::weft::cells::describe buf -drive 8]]
    lassign [dict get $plan elements] first second
    set boundary [expr {[dict get $first x] + 430 * [dict get $first columns]}]
    set between [lmap box [layer $plan ndiffc] {
        set middle [expr {([lindex $box 0] + [lindex $box 2]) / 2}]
        if {$middle > $boundary - 215 && $middle < [dict get $second x] + 215} { set middle } else { continue }
    }]
    set between [lsort -unique $between]
    list [dict get $second gap] [dict get $second shared] [llength [runs [layer $plan ndiff]]] \
        [llength $between] [expr {$between == $boundary + 65}]
} -result {130 {n p} 1 1 1}

test plan-short-finger {a device that stops one column short keeps the diffusion space to the next stage} -body {
    set cell [::weft::cells::buffer clkbuf 4 2 [sizing stages [list {wn 2200 wp 3600} $::unit]]]
    set plan [::weft::layout::plan $cell]
    set second [lindex [dict get $plan elements] 1]
    set pieces [runs [layer $plan pdiff]]
    list [lindex [fingers $cell] 0] [dict get $second shared] [llength [runs [layer $plan ndiff]]] \
        [llength $pieces] [expr {[lindex $pieces 1 0] - [lindex $pieces 0 1] >= 270}]
} -result {{4 550 3 1200} n 1 2 1}

test plan-load {the load sits after the first stage, every contact column tied to its rail, and the n1 link runs over it} -body {
    set plan [::weft::layout::plan [::weft::cells::buffer clkbuf 4 2 [sizing load 2]]]
    lassign [dict get $plan elements] first load second
    set left [expr {[dict get $load x] - 215}]
    set right [expr {[dict get $second x] - 65}]
    set columns {}
    foreach {contact rail_edge} {ndiffc 0 pdiffc 3330} {
        foreach box [layer $plan $contact] {
            lassign $box x1
            if {$x1 < $left || $x1 > $right} { continue }
            set tied 0
            foreach wire [layer $plan locali] {
                lassign $wire wx1 wy1 wx2 wy2
                if {$wx1 == $x1 && ($wy1 == $rail_edge || $wy2 == $rail_edge)} { set tied 1 }
            }
            lappend columns [list $contact $x1 $tied]
        }
    }
    set columns [lsort -unique $columns]
    lassign [lindex [dict get $plan links] 0] net x1 -> x2
    list [lmap item [dict get $plan elements] { dict get $item role }] [dict get $load columns] \
        [lsort -unique [lmap column $columns { lindex $column 2 }]] [llength $columns] \
        [expr {$x1 < [dict get $load x] && $x2 > [lindex [dict get $load pad] 2]}] [dict get $plan width]
} -result {{stage load stage} 2 1 6 1 5280}

test plan-four-links {a four-stage clock buffer links n1, n2 and n3, each from one output to the next input} -body {
    set plan [::weft::layout::plan [::weft::cells::describe clkbuf -drive 16 -stages 4]]
    set elements [dict get $plan elements]
    set found {}
    foreach link [dict get $plan links] from [lrange $elements 0 end-1] to [lrange $elements 1 end] {
        lassign $link net x1 -> x2
        lappend found [list $net [expr {$x1 == [lindex [dict get $from bar] 0] && $x2 == [lindex [dict get $to pad] 2]}]]
    }
    set found
} -result {{n1 1} {n2 1} {n3 1}}

test plan-widths {buffer widths in sites} -body {
    lmap cell [list [::weft::cells::describe clkbuf -drive 4] \
        [::weft::cells::buffer clkbuf 4 2 [sizing load 2]] \
        [::weft::cells::describe buf -drive 8] \
        [::weft::cells::describe clkbuf -drive 16] \
        [::weft::cells::describe clkbuf -drive 16 -stages 4]] {
        ::weft::layout::sites $cell
    }
} -result {9 11 13 22 31}

test plan-inside {every buffer's li1 but the rail li1 stays half an li1 space inside the sides and within the edges, and every edge is on the grid} -body {
    set bad {}
    foreach cell [list [::weft::cells::describe clkbuf -drive 4] \
            [::weft::cells::buffer clkbuf 4 2 [sizing load 2]] \
            [::weft::cells::buffer clkbuf 4 2 [sizing stages {{wn 1700 wp 650} {wn 1700 wp 650}}]] \
            [::weft::cells::buffer buf 2 2 [sizing taper 2]] \
            [::weft::cells::describe clkbuf -drive 16 -stages 4]] {
        set plan [::weft::layout::plan $cell]
        set width [dict get $plan width]
        set height [dict get $::weft::template::rules height]
        foreach box [layer $plan locali] {
            lassign $box x1 y1 x2 y2
            if {$box in [list [list 0 -85 $width 85] [list 0 [expr {$height - 85}] $width [expr {$height + 85}]]]} {
                continue
            }
            if {$x1 < 85 || $x2 > $width - 85 || $y1 < 0 || $y2 > $height} { lappend bad [dict get $cell name]:$box }
        }
        foreach shape [dict get $plan shapes] {
            foreach value [lrange $shape 1 end] {
                if {$value % 5} { lappend bad [dict get $cell name]:$shape }
            }
        }
    }
    set bad
} -result {}

test plan-pins {A and Y of each buffer hold a whole mcon on a crossing of an li1 track and a met1 track} -body {
    set rules $::weft::template::rules
    set missing {}
    foreach cell [list [::weft::cells::describe clkbuf -drive 4] \
            [::weft::cells::buffer clkbuf 4 2 [sizing load 2]] \
            [::weft::cells::buffer buf 2 2 [sizing taper 2]] \
            [::weft::cells::describe buf -drive 8] \
            [::weft::cells::describe clkbuf -drive 16 -stages 4]] {
        set plan [::weft::layout::plan $cell]
        foreach label [dict get $plan labels] {
            lassign $label name layer x1 y1 x2 y2
            if {$name ni {A Y}} { continue }
            set hit 0
            for {set x [dict get $rules li1_offset]} {$x < [dict get $plan width]} {incr x [dict get $rules li1_pitch]} {
                for {set k 0} {$k < [dict get $rules tracks]} {incr k} {
                    set y [expr {[dict get $rules met1_offset] + $k * [dict get $rules met1_pitch]}]
                    if {$x - 85 >= $x1 && $x + 85 <= $x2 && $y - 85 >= $y1 && $y + 85 <= $y2} { set hit 1 }
                }
            }
            if {!$hit} { lappend missing [dict get $cell name]/$name }
        }
    }
    set missing
} -result {}

test joint-rules {the gap after an element follows its last column} -body {
    set stage {role stage l 150 pitch 430}
    list [::weft::layout::joint [dict merge $stage {nf_n 1 nf_p 1}]] \
        [::weft::layout::joint [dict merge $stage {nf_n 2 nf_p 2}]] \
        [::weft::layout::joint [dict merge $stage {nf_n 3 nf_p 2}]] \
        [::weft::layout::joint [dict merge $stage {nf_n 4 nf_p 3}]] \
        [::weft::layout::joint [dict merge $stage {nf_n 2 nf_p 4}]] \
        [::weft::layout::joint {role load l 150 pitch 430 nf_n 3 nf_p 3}]
} -result {{520 {}} {130 {n p}} {520 {}} {130 n} {130 p} {130 {n p}}}

# Views

test gen-clkbuf {weft gen clkbuf writes every view of CLKBUFX4 into build/cells} -body {
    set dir [copy_buffer_project [file join $::base gen]]
    lassign [run_weft $dir gen clkbuf -drive 4] status output
    if {$status} { error $output }
    puts "  built CLKBUFX4 in $dir"
    list [tree [file join $dir build cells]] \
        [lindex [split [slurp [file join $dir build cells CLKBUFX4 CLKBUFX4.spice]] \n] 0]
} -result {{CLKBUFX4/CLKBUFX4.cdl CLKBUFX4/CLKBUFX4.gds CLKBUFX4/CLKBUFX4.lef CLKBUFX4/CLKBUFX4.mag CLKBUFX4/CLKBUFX4.sch CLKBUFX4/CLKBUFX4.spice CLKBUFX4/CLKBUFX4.sym} {** sch_path: cells/CLKBUFX4/CLKBUFX4.sch}}

test gen-four-stages {weft gen clkbuf -stages 4 netlists four stages} -body {
    set dir [file join $::base gen]
    lassign [run_weft $dir gen clkbuf -drive 16 -stages 4] status output
    if {$status} { error $output }
    set text [slurp [file join $dir build cells CLKBUFX16 CLKBUFX16.spice]]
    lsort [regexp -all -inline -line {^XM[NP][0-9]+} $text]
} -result {XMN1 XMN2 XMN3 XMN4 XMP1 XMP2 XMP3 XMP4}

test generate-folder {generate takes a folder of the project in place of build/cells} -body {
    set dir [copy_buffer_project [file join $::base folder]]
    set script [file join $::base folder.tcl]
    set handle [open $script w]
    puts $handle [list source [file join $dir src weft.tcl]]
    puts $handle {::weft::views::generate [::weft::cells::buffer clkbuf 4 2 {stages {{wn 605 wp 1660} {wn 605 wp 1660}} taper 4 load 2}] build/sizing/c03}
    close $handle
    set status [catch {exec tclsh $script 2>@1} output]
    if {$status} { error $output }
    puts "  built CLKBUFX4 in $dir/build/sizing/c03"
    list [file exists [file join $dir build cells]] [tree [file join $dir build sizing]] \
        [lindex [split [slurp [file join $dir build sizing c03 CLKBUFX4 CLKBUFX4.spice]] \n] 0]
} -result {0 {c03/CLKBUFX4/CLKBUFX4.cdl c03/CLKBUFX4/CLKBUFX4.gds c03/CLKBUFX4/CLKBUFX4.lef c03/CLKBUFX4/CLKBUFX4.mag c03/CLKBUFX4/CLKBUFX4.sch c03/CLKBUFX4/CLKBUFX4.spice c03/CLKBUFX4/CLKBUFX4.sym} {** sch_path: cells/CLKBUFX4/CLKBUFX4.sch}}

test generate-folder-log {a failed run into a folder leaves its logs there and no partial views} -body {
    set dir [file join $::base folder]
    set saved $::env(PATH)
    set bin [file join $::base broken]
    file mkdir $bin
    set handle [open [file join $bin magic] w]
    puts $handle "#!/bin/sh\nexit 3"
    close $handle
    file attributes [file join $bin magic] -permissions 0755
    set ::env(PATH) $bin:$saved
    try {
        set status [catch {exec tclsh [file join $::base folder.tcl] 2>@1} output]
    } finally {
        set ::env(PATH) $saved
    }
    list $status [file isdirectory [file join $dir build sizing c03 log CLKBUFX4]] \
        [file exists [file join $dir build log]] \
        [glob -nocomplain -directory [file join $dir build sizing c03] -types hidden *.partial]
} -result {1 1 0 {}}

file delete -force $base
cleanupTests
