# Gate length, contact pitch and stack tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::test_root src weft.tcl]
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}

set base [scratch gate]
set rules $::weft::template::rules
set pband [expr {[dict get $rules pband_top] - [dict get $rules pband_bottom]}]
set unit [list wn 605 wp $pband]

# A two-stage clock buffer entry whose first stage carries more keys, with more entry keys
proc entry {first args} {
    dict merge [dict create stages [list [dict merge $::unit $first] $::unit] taper 4 load 0] $args
}

# Gate length, pitch and stack of each stage and then each load
proc gates {cell} {
    lmap element [concat [dict get $cell stages] [dict get $cell loads]] {
        list [dict get $element l] [dict get $element pitch] [dict get $element stack]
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

# Least x distance from a diffusion contact to a poly rectangle beside it, in nm
proc contact_gap {plan} {
    set least ""
    foreach cut [concat [layer $plan ndiffc] [layer $plan pdiffc]] {
        lassign $cut cx1 cy1 cx2 cy2
        foreach poly [layer $plan poly] {
            lassign $poly px1 py1 px2 py2
            if {$py2 <= $cy1 || $py1 >= $cy2} { continue }
            set gap [expr {$px1 >= $cx2 ? $px1 - $cx2 : $cx1 - $px2}]
            if {$least eq "" || $gap < $least} { set least $gap }
        }
    }
    return $least
}

# A project copy whose clock buffer entry has this first stage and these more entry keys
proc project_with {name first {extra {}}} {
    set dir [copy_project [file join $::base $name]]
    set text [string map [list @FIRST@ $first @EXTRA@ $extra] \
        [slurp [file join $::test_root tests cases gate sizing.tcl]]]

    # the table's P widths of 1.66 um filled the first template's P band; take the current band's
    set text [string map [list "wp 1660" "wp $::pband"] $text]
    set handle [open [file join $dir tech sizing.tcl] w]
    puts -nonewline $handle $text
    close $handle
    return $dir
}

# Run weft in a folder and report status, whether it wrote anything and its first line
proc outcome {dir args} {
    lassign [run_weft $dir {*}$args] status output
    puts "  weft $args: [lindex [split $output \n] 0]"
    list $status [file exists [file join $dir build]] [lindex [split $output \n] 0]
}

# Pitch arithmetic

foreach {name length stack pitch} {
    unit        150 1 430
    long        300 1 580
    odd-five    305 1 590
    just-over   155 1 440
    stack-two   150 2 790
    stack-three 155 3 1170
} {
    test pitch-$name "a stack of $stack gates of $length nm takes a pitch of $pitch nm" -body {
        ::weft::cells::pitch_for $length $stack
    } -result $pitch
}

# Refusals in a sizing entry

foreach {name drive sizing message} [list \
    length-short  4 [entry {l 145}] {CLKBUFX4 stage 1: gate length 0.145 um is below the models' shortest, 0.15 um} \
    length-half   4 [entry {l 152.5}] {CLKBUFX4 stage 1: gate length 152.5 nm is off the 5 nm grid} \
    length-off    4 [entry {l 152}] {CLKBUFX4 stage 1: gate length 152 nm is off the 5 nm grid} \
    length-word   4 [entry {l long}] {CLKBUFX4 stage 1: gate length must be a positive number of nm, got 'long'} \
    pitch-short   4 [entry {l 300 pitch 570}] {CLKBUFX4 stage 1: contact pitch 570 nm cannot hold a gate of 0.3 um, which needs 580 nm} \
    pitch-five    4 [entry {pitch 435}] {CLKBUFX4 stage 1: contact pitch 435 nm is not a multiple of 10 nm} \
    pitch-stack   4 [entry {stack 2 pitch 780}] {CLKBUFX4 stage 1: contact pitch 780 nm cannot hold a stack of 2 gates of 0.15 um, which needs 790 nm} \
    stack-zero    4 [entry {stack 0}] {CLKBUFX4 stage 1: stack must be a positive integer, got '0'} \
    stack-fingers 8 [entry {stack 2}] {CLKBUFX8 stage 1: a stack of 2 is drawn with one N and one P finger, but the stage takes 2 N and 2 P fingers} \
    load-short    4 [entry {} load 1 load_l 145] {CLKBUFX4 load on n1: gate length 0.145 um is below the models' shortest, 0.15 um} \
    stage-key     4 [entry {lenght 300}] {CLKBUFX4: stage 1 of the sizing entry has an unknown key 'lenght' (known: wn, wp, l, stack, pitch)} \
    entry-key     4 [entry {} load_length 300] {CLKBUFX4: sizing entry has an unknown key 'load_length' (known: stages, taper, load, load_l)} \
] {
    test bad-$name "a sizing entry with $name is refused" -body {
        ::weft::cells::buffer clkbuf $drive 2 $sizing
    } -returnCodes error -result $message
}

test stack-finger-either {a stack is refused when only the P side needs a second finger} -body {
    ::weft::cells::buffer clkbuf 4 2 [entry {wn 605 wp 2430 stack 2}]
} -returnCodes error -result {CLKBUFX4 stage 1: a stack of 2 is drawn with one N and one P finger, but the stage takes 1 N and 2 P fingers}

# Accepted limits and the description

test length-least {a gate of exactly 0.15 um is accepted with the template's pitch} -body {
    lindex [gates [::weft::cells::buffer clkbuf 4 2 [entry {l 150}]]] 0
} -result {150 430 1}

test pitch-least {a pitch of exactly what the length needs is accepted, and a wider one kept} -body {
    list [lindex [gates [::weft::cells::buffer clkbuf 4 2 [entry {l 300 pitch 580}]]] 0] \
        [lindex [gates [::weft::cells::buffer clkbuf 4 2 [entry {l 300 pitch 600}]]] 0]
} -result {{300 580 1} {300 600 1}}

test describe-elements {every stage and load carries its own length, pitch and stack} -body {
    gates [::weft::cells::buffer clkbuf 4 2 [entry {l 300 stack 2} load 2 load_l 500]]
} -result {{300 1090 2} {150 430 1} {500 780 1}}

test describe-defaults {an inverter, a tie and a plain buffer take the unit's length and the least pitch} -body {
    list [gates [dict merge [::weft::cells::describe inv -drive 2] {loads {}}]] \
        [gates [dict merge [::weft::cells::describe tiehi] {loads {}}]] \
        [gates [::weft::cells::buffer clkbuf 4 2 [entry {} load 1]]]
} -result {{{150 430 1}} {{150 430 1}} {{150 430 1} {150 430 1} {150 430 1}}}

test describe-inv-length {an inverter's -l sets its length in um and the pitch follows} -body {
    gates [dict merge [::weft::cells::describe inv -drive 1 -l 0.3] {loads {}}]
} -result {{300 580 1}}

foreach {name value message} {
    short 0.145  {gate length 0.145 um is below the models' shortest, 0.15 um}
    half  0.1525 {-l 0.1525 um is off the 5 nm grid}
    word  long   {-l must be a length in um, got 'long'}
} {
    test inv-length-$name "an inverter's -l $value is refused" -body {
        ::weft::cells::describe inv -drive 1 -l $value
    } -returnCodes error -result $message
}

# Layout plans

test plan-contact-space {every gate keeps exactly the gate space to its nearest diffusion contact} -body {
    lmap sizing [list [entry {}] [entry {l 155}] [entry {l 300}] [entry {l 305 pitch 700}] \
            [entry {stack 2}] [entry {} load 2 load_l 500]] {
        contact_gap [::weft::layout::plan [::weft::cells::buffer clkbuf 4 2 $sizing]]
    }
} -result {55 55 55 55 55 55}

test plan-odd-length {a 155 nm gate starts the gate space after its contact and ends on the grid} -body {
    set plan [::weft::layout::plan [::weft::cells::buffer clkbuf 4 2 [entry {l 155}]]]
    set first [lindex [dict get $plan elements] 0]
    set x0 [dict get $first x]
    set gates [lmap box [layer $plan poly] {
        if {[lindex $box 1] == [dict get $::weft::template::rules nband_bottom] - 130} { list [expr {[lindex $box 0] - $x0}] [expr {[lindex $box 2] - $x0}] } else { continue }
    }]
    lindex $gates 0
} -result {140 295}

test plan-stack {a stack of two puts two gates 0.21 um apart between the column's contacts, with no contact between} -body {
    set plan [::weft::layout::plan [::weft::cells::buffer clkbuf 4 2 [entry {stack 2}]]]
    set first [lindex [dict get $plan elements] 0]
    set x0 [dict get $first x]
    set gates [lmap box [layer $plan poly] {
        if {[lindex $box 1] == [dict get $::weft::template::rules nband_bottom] - 130} { list [expr {[lindex $box 0] - $x0}] [expr {[lindex $box 2] - $x0}] } else { continue }
    }]
    set between [lmap box [concat [layer $plan ndiffc] [layer $plan pdiffc]] {
        set middle [expr {([lindex $box 0] + [lindex $box 2]) / 2 - $x0}]
        if {$middle > 0 && $middle < 790} { set middle } else { continue }
    }]
    list [lrange $gates 0 1] $between
} -result {{{140 290} {500 650}} {}}

test plan-widths {sites of a plain clock buffer and of its longer, stacked and loaded variants} -body {
    lmap sizing [list [entry {}] [entry {l 300}] [entry {stack 2}] [entry {} load 2] \
            [entry {} load 2 load_l 500] [entry {l 300 stack 2} load 1 load_l 800]] {
        ::weft::layout::sites [::weft::cells::buffer clkbuf 4 2 $sizing]
    }
} -result {9 9 10 11 12 13}

# Schematic of a stacked stage

test netlist-stack {a stack of two netlists as two pfets in series from VPWR and two nfets in series to VGND} -body {
    set cell [::weft::cells::buffer clkbuf 4 2 [entry {stack 2 l 300}]]
    set folder [file join $::base schematic CLKBUFX4]
    file mkdir $folder
    puts "  netlisting CLKBUFX4 with a stacked first stage in $folder"
    ::weft::views::write_file $folder/CLKBUFX4.sch [::weft::schematic::sch_text $cell]
    ::weft::schematic::netlist $cell $folder/CLKBUFX4.sch $folder/CLKBUFX4.spice
    set result {}
    foreach card [::weft::schematic::cards [::weft::views::read_file $folder/CLKBUFX4.spice]] {
        set words [regexp -all -inline {\S+} $card]
        if {[string match XM* [lindex $words 0]]} {
            lappend result [concat [lrange $words 0 5] [lsearch -all -inline -regexp $words {^(L|W|mult)=}]]
        }
    }
    join $result \n
} -result [join {
    {XMP1_1 n1 A s1p1 VPWR sky130_fd_pr__pfet_01v8 L=0.3 W=1.215 mult=1}
    {XMN1_1 n1 A s1n1 VGND sky130_fd_pr__nfet_01v8 L=0.3 W=0.605 mult=1}
    {XMP1_2 s1p1 A VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.3 W=1.215 mult=1}
    {XMN1_2 s1n1 A VGND VGND sky130_fd_pr__nfet_01v8 L=0.3 W=0.605 mult=1}
    {XMP2 Y n1 VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=1.215 mult=4}
    {XMN2 Y n1 VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.605 mult=4}} \n]

test cdl-stack {the CDL view keeps the series devices and their inner nodes} -body {
    set cell [::weft::cells::buffer clkbuf 4 2 [entry {stack 2 l 300}]]
    set text [::weft::schematic::cdl_text $cell \
        [::weft::views::read_file [file join $::base schematic CLKBUFX4 CLKBUFX4.spice]]]
    lsearch -all -inline -glob [split $text \n] {MM?1_*}
} -result {{MMP1_1 n1 A s1p1 VPWR pfet_01v8 m=1 w=1.215 l=0.3} {MMN1_1 n1 A s1n1 VGND nfet_01v8 m=1 w=0.605 l=0.3} {MMP1_2 s1p1 A VPWR VPWR pfet_01v8 m=1 w=1.215 l=0.3} {MMN1_2 s1n1 A VGND VGND nfet_01v8 m=1 w=0.605 l=0.3}}

test netlist-stack-missing {a netlist with one device of a stack missing fails the netlist check} -body {
    set cell [::weft::cells::buffer clkbuf 4 2 [entry {stack 2 l 300}]]
    set text [::weft::views::read_file [file join $::base schematic CLKBUFX4 CLKBUFX4.spice]]
    regsub -all -line {^XMN1_2 .*\n(\+.*\n)*} $text {} text
    ::weft::schematic::check_netlist test $cell $text
} -returnCodes error -result {test: devices are 'XMN1_1 XMN2 XMP1_1 XMP1_2 XMP2', expected 'XMN1_1 XMN1_2 XMN2 XMP1_1 XMP1_2 XMP2'}

# Refusals through weft gen

foreach {name first extra message} {
    length-short  {wn 605 wp 1215 l 145}   {} {CLKBUFX4 stage 1: gate length 0.145 um is below the models' shortest, 0.15 um}
    length-half   {wn 605 wp 1215 l 152.5} {} {CLKBUFX4 stage 1: gate length 152.5 nm is off the 5 nm grid}
    pitch-short   {wn 605 wp 1215 l 300 pitch 570} {} {CLKBUFX4 stage 1: contact pitch 570 nm cannot hold a gate of 0.3 um, which needs 580 nm}
    pitch-five    {wn 605 wp 1215 pitch 435} {} {CLKBUFX4 stage 1: contact pitch 435 nm is not a multiple of 10 nm}
    stack-fingers {wn 1210 wp 2430 stack 2} {} {CLKBUFX4 stage 1: a stack of 2 is drawn with one N and one P finger, but the stage takes 2 N and 2 P fingers}
    load-short    {wn 605 wp 1215} {load_l 145} {CLKBUFX4 load on n1: gate length 0.145 um is below the models' shortest, 0.15 um}
} {
    test gen-$name "weft gen clkbuf refuses an entry with $name, exits 1 and writes nothing" -body {
        outcome [project_with $name $first $extra] gen clkbuf -drive 4
    } -result [list 1 0 "weft: $message"]
}

foreach {name value message} {
    short 0.145  {gate length 0.145 um is below the models' shortest, 0.15 um}
    half  0.1525 {-l 0.1525 um is off the 5 nm grid}
} {
    test gen-inv-$name "weft gen inv -l $value exits 1 and writes nothing" -body {
        outcome [copy_project [file join $::base inv-$name]] gen inv -drive 1 -l $value
    } -result [list 1 0 "weft: $message"]
}

test gen-inv-least {weft gen inv -l 0.15 writes the same views as the unit's own length} -body {
    set dir [copy_project [file join $::base inv-least]]
    set views {}
    foreach words {{gen inv -drive 1} {gen inv -drive 1 -l 0.15}} {
        lassign [run_weft $dir {*}$words] status output
        if {$status} { error $output }
        set files {}
        foreach file [tree [file join $dir build cells INVX1]] {
            if {[file extension $file] eq ".gds"} { continue }
            lappend files $file [slurp [file join $dir build cells INVX1 $file]]
        }
        lappend views $files
    }
    list [llength [lindex $views 0]] [expr {[lindex $views 0] eq [lindex $views 1]}]
} -result {12 1}

test gen-entry-least {weft gen clkbuf accepts a first stage of exactly 0.15 um and a long-channel load} -body {
    set dir [project_with least {wn 605 wp 1215 l 150} {load_l 500}]
    lassign [run_weft $dir gen clkbuf -drive 4] status output
    if {$status} { error $output }
    set text [slurp [file join $dir build cells CLKBUFX4 CLKBUFX4.cdl]]
    lsearch -all -inline -regexp [split $text \n] {^MM[NP][13] }
} -result {{MMP1 n1 A VPWR VPWR pfet_01v8 m=1 w=1.215 l=0.15} {MMN1 n1 A VGND VGND nfet_01v8 m=1 w=0.605 l=0.15} {MMP3 VPWR n1 VPWR VPWR pfet_01v8 m=1 w=1.215 l=0.5} {MMN3 VGND n1 VGND VGND nfet_01v8 m=1 w=0.605 l=0.5}}

file delete -force $base
cleanupTests
