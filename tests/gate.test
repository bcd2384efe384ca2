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

# Lengths l, ln and lp of each stage and then each load
proc lengths {cell} {
    lmap element [concat [dict get $cell stages] [dict get $cell loads]] {
        list [dict get $element l] [dict get $element ln] [dict get $element lp]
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
    stage-key     4 [entry {lenght 300}] {CLKBUFX4: stage 1 of the sizing entry has an unknown key 'lenght' (known: wn, wp, l, ln, lp, stack, pitch)} \
    entry-key     4 [entry {} load_length 300] {CLKBUFX4: sizing entry has an unknown key 'load_length' (known: stages, taper, load, load_l)} \
] {
    test bad-$name "a sizing entry with $name is refused" -body {
        ::weft::cells::buffer clkbuf $drive 2 $sizing
    } -returnCodes error -result $message
}

test stack-finger-either {a stack is refused when only the P side needs a second finger} -body {
    ::weft::cells::buffer clkbuf 4 2 [entry {wn 605 wp 2430 stack 2}]
} -returnCodes error -result {CLKBUFX4 stage 1: a stack of 2 is drawn with one N and one P finger, but the stage takes 1 N and 2 P fingers}

# Refusals of an N and P length pair

foreach {name first message} {
    n-short     {ln 145 lp 200} {CLKBUFX4 stage 1: N gate length 0.145 um is below the models' shortest, 0.15 um}
    p-short     {ln 200 lp 145} {CLKBUFX4 stage 1: P gate length 0.145 um is below the models' shortest, 0.15 um}
    n-off       {ln 152 lp 200} {CLKBUFX4 stage 1: N gate length 152 nm is off the 5 nm grid}
    p-half      {ln 200 lp 152.5} {CLKBUFX4 stage 1: P gate length 152.5 nm is off the 5 nm grid}
    p-word      {ln 200 lp long} {CLKBUFX4 stage 1: P gate length must be a positive number of nm, got 'long'}
    n-zero      {ln 0 lp 200} {CLKBUFX4 stage 1: N gate length must be a positive number of nm, got '0'}
    l-beside-n  {l 200 ln 145} {CLKBUFX4 stage 1: N gate length 0.145 um is below the models' shortest, 0.15 um}
    l-taken-p   {l 145 ln 200} {CLKBUFX4 stage 1: P gate length 0.145 um is below the models' shortest, 0.15 um}
    pitch-p     {ln 150 lp 200 pitch 470} {CLKBUFX4 stage 1: contact pitch 470 nm cannot hold gates of 0.15 um (N) and 0.2 um (P), which need 480 nm}
    pitch-n     {ln 200 lp 150 pitch 470} {CLKBUFX4 stage 1: contact pitch 470 nm cannot hold gates of 0.2 um (N) and 0.15 um (P), which need 480 nm}
    pitch-stack {ln 150 lp 200 stack 2 pitch 880} {CLKBUFX4 stage 1: contact pitch 880 nm cannot hold stacks of 2 gates of 0.15 um (N) and 0.2 um (P), which need 890 nm}
    pitch-odd   {ln 150 lp 200 pitch 485} {CLKBUFX4 stage 1: contact pitch 485 nm is not a multiple of 10 nm}
    ambiguous   {l 200 ln 150 lp 200} {CLKBUFX4 stage 1: l cannot be given with both ln and lp}
} {
    test pair-$name "a first stage of $first is refused" -body {
        ::weft::cells::buffer clkbuf 4 2 [entry $first]
    } -returnCodes error -result $message
}

test pair-load {the load on n1 takes one length, not a pair} -body {
    ::weft::cells::buffer clkbuf 4 2 [entry {} load 1 load_l {150 200}]
} -returnCodes error -result {CLKBUFX4 load on n1: gate length must be a positive number of nm, got '150 200'}

# Room for the width step on the gate contact's bar

test step-room {the bar must lie poly.8's 130 nm past both bands for a gate that steps in width} -body {
    set rules $::weft::template::rules
    set n_edge [expr {[dict get $rules nband_top] + 130 - 75}]
    set p_edge [expr {[dict get $rules pband_bottom] - 130 + 75}]
    lmap gate_y [list $n_edge [expr {$n_edge - 5}] $p_edge [expr {$p_edge + 5}]] {
        dict set rules gate_contact_y $gate_y
        list $gate_y [catch {::weft::layout::check_step $rules} message] $message
    }
} -result {{935 0 {}} {930 1 {template: the poly bar at the gate contact (930 nm) leaves 125 nm past the N band for the width step of a longer N gate, less than poly.8's 130 nm}} {1785 0 {}} {1790 1 {template: the poly bar at the gate contact (1790 nm) leaves 125 nm past the P band for the width step of a longer P gate, less than poly.8's 130 nm}}}

test step-room-template {the template's bar holds the step on both sides} -body {
    ::weft::layout::check_step $::weft::template::rules
} -result {}

test step-room-entry {a template without room for the step refuses a pair, and still takes equal lengths} -body {
    set saved $::weft::template::rules
    dict set ::weft::template::rules gate_contact_y 930
    try {
        list [catch {::weft::cells::buffer clkbuf 4 2 [entry {ln 200 lp 150}]} message] $message \
            [lindex [lengths [::weft::cells::buffer clkbuf 4 2 [entry {ln 200 lp 200}]]] 0]
    } finally {
        set ::weft::template::rules $saved
    }
} -result {1 {CLKBUFX4 stage 1: template: the poly bar at the gate contact (930 nm) leaves 125 nm past the N band for the width step of a longer N gate, less than poly.8's 130 nm} {200 200 200}}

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

test pair-least {an N or a P gate of exactly 0.15 um is accepted beside a longer one} -body {
    lmap first {{ln 150 lp 200} {ln 200 lp 150}} {
        set stage [lindex [dict get [::weft::cells::buffer clkbuf 4 2 [entry $first]] stages] 0]
        lmap key {l ln lp pitch stack} { dict get $stage $key }
    }
} -result {{200 150 200 480 1} {200 200 150 480 1}}

test pair-pitch-least {a pitch of exactly what the longer gate needs is accepted in both orders} -body {
    lmap first {{ln 150 lp 200 pitch 480} {ln 200 lp 150 pitch 480} {ln 150 lp 200 stack 2 pitch 890}} {
        lindex [gates [::weft::cells::buffer clkbuf 4 2 [entry $first]]] 0
    }
} -result {{200 480 1} {200 480 1} {200 890 2}}

test pair-defaults {ln and lp each take the stage's l, and that the unit's, unless given} -body {
    lmap first {{} {l 250} {ln 200} {lp 200} {l 250 ln 150} {l 250 lp 300} {ln 170 lp 170}} {
        lindex [lengths [::weft::cells::buffer clkbuf 4 2 [entry $first]]] 0
    }
} -result {{150 150 150} {250 250 250} {200 200 150} {200 150 200} {250 150 250} {300 250 300} {170 170 170}}

test describe-lengths {every stage and load carries ln and lp beside l} -body {
    list [lengths [dict merge [::weft::cells::describe inv -drive 1 -l 0.2] {loads {}}]] \
        [lengths [dict merge [::weft::cells::describe tielo] {loads {}}]] \
        [lengths [::weft::cells::buffer clkbuf 4 2 [entry {ln 300 lp 200} load 1 load_l 400]]]
} -result {{{200 200 200}} {{150 150 150}} {{300 300 200} {150 150 150} {400 400 400}}}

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

test plan-pair {a gate is ln wide over the N band and lp over the P band, from one left edge, stepping on the bar} -body {
    set bottom [expr {[dict get $::weft::template::rules nband_bottom] - 130}]
    set top [expr {[dict get $::weft::template::rules pband_top] + 130}]
    lmap first {{ln 300 lp 200} {ln 150 lp 250} {ln 200 lp 300 stack 2}} {
        set plan [::weft::layout::plan [::weft::cells::buffer clkbuf 4 2 [entry $first]]]
        set x0 [dict get [lindex [dict get $plan elements] 0] x]
        set n_gates [lmap box [layer $plan poly] {
            if {[lindex $box 1] == $bottom && [lindex $box 0] < $x0 + 800} { set box } else { continue }
        }]
        set p_gates [lmap box [layer $plan poly] {
            if {[lindex $box 3] == $top && [lindex $box 0] < $x0 + 800} { set box } else { continue }
        }]
        lmap n $n_gates p $p_gates {
            list [expr {[lindex $n 0] - $x0}] [expr {[lindex $p 0] - $x0}] [expr {[lindex $n 2] - [lindex $n 0]}] \
                [expr {[lindex $p 2] - [lindex $p 0]}] [lindex $n 3] [lindex $p 1]
        }
    }
} -result {{{140 140 300 200 1595 1595}} {{140 140 150 250 1445 1445}} {{140 140 200 300 1445 1445} {650 650 200 300 1445 1445}}}

test plan-pair-lone {a column with one device type draws that type's length from the bar, in both orders} -body {
    lmap first {{wp 1660 ln 300 lp 200} {wp 1660 ln 150 lp 250} {wn 1210 ln 300 lp 200} {wn 1210 ln 150 lp 250}} {
        set cell [::weft::cells::buffer clkbuf 4 2 [entry $first]]
        set stage [lindex [dict get $cell stages] 0]
        set plan [::weft::layout::plan $cell]
        set x [expr {[dict get [lindex [dict get $plan elements] 0] x] + [dict get $stage pitch] + 140}]
        lmap box [layer $plan poly] {
            lassign $box x1 y1 x2 y2
            if {$x1 == $x} { list $y1 [expr {$x2 - $x1}] $y2 } else { continue }
        }
    }
} -result {{{1445 200 3185}} {{1445 250 3185}} {{145 300 1595}} {{145 150 1595}}}

test plan-pair-step-room {the wider gate keeps its full width for 130 nm or more past its own diffusion} -body {
    lmap first {{ln 300 lp 200} {ln 150 lp 250}} {
        set cell [::weft::cells::buffer clkbuf 4 2 [entry $first]]
        set stage [lindex [dict get $cell stages] 0]
        set plan [::weft::layout::plan $cell]
        set x0 [dict get [lindex [dict get $plan elements] 0] x]
        foreach box [layer $plan poly] {
            if {[lindex $box 0] == $x0 + 140 && [lindex $box 2] - [lindex $box 0] == [dict get $stage l]} {
                set wide $box
            }
        }
        if {[dict get $stage ln] > [dict get $stage lp]} {
            expr {[lindex $wide 3] - [lindex [layer $plan ndiff] 0 3]}
        } else {
            expr {[lindex [layer $plan pdiff] 0 1] - [lindex $wide 1]}
        }
    }
} -result {715 395}

test plan-pair-contact-space {a gate pair keeps the gate space to its contacts, and its edges lie on the grid} -body {
    set sizings [list [entry {ln 300 lp 200}] [entry {ln 155 lp 150}] [entry {ln 150 lp 305 pitch 700}] \
        [entry {ln 200 lp 150 stack 2}]]
    list [lmap sizing $sizings {
        contact_gap [::weft::layout::plan [::weft::cells::buffer clkbuf 4 2 $sizing]]
    }] [llength [lmap sizing $sizings {
        set plan [::weft::layout::plan [::weft::cells::buffer clkbuf 4 2 $sizing]]
        foreach shape [dict get $plan shapes] {
            foreach value [lrange $shape 1 end] { if {$value % 5} { error "off grid: $shape" } }
        }
    }]]
} -result {{55 55 55 55} 4}

test plan-pair-sites {a pair takes the sites of its longer length drawn on both devices} -body {
    lmap pair {{{ln 300 lp 150} {l 300}} {{ln 150 lp 300} {l 300}} {{ln 200 lp 150 stack 2} {l 200 stack 2}}} {
        lmap first $pair { ::weft::layout::sites [::weft::cells::buffer clkbuf 4 2 [entry $first]] }
    }
} -result {{9 9} {9 9} {10 10}}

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

# Netlists of a gate pair

# Netlist a clock buffer of one first stage and return its device cards' names, nodes, model, L and W
proc pair_netlist {name first} {
    set cell [::weft::cells::buffer clkbuf 4 2 [entry $first]]
    set folder [file join $::base pair $name CLKBUFX4]
    file mkdir $folder
    puts "  netlisting CLKBUFX4 with a first stage of $first in $folder"
    ::weft::views::write_file $folder/CLKBUFX4.sch [::weft::schematic::sch_text $cell]
    ::weft::schematic::netlist $cell $folder/CLKBUFX4.sch $folder/CLKBUFX4.spice
    set spice [::weft::views::read_file $folder/CLKBUFX4.spice]
    set cards {}
    foreach card [::weft::schematic::cards $spice] {
        set words [regexp -all -inline {\S+} $card]
        if {[string match XM?1* [lindex $words 0]]} {
            lappend cards [concat [lindex $words 0] [lindex $words 5] [lsearch -all -inline -regexp $words {^(L|W)=}]]
        }
    }
    set cdl [lsearch -all -inline -glob [split [::weft::schematic::cdl_text $cell $spice] \n] {MM?1*}]
    list $cards [lmap line $cdl { lrange $line 0 0 } ] [lmap line $cdl { lindex $line end }]
}

foreach {name first result} {
    n-longer {ln 300 lp 200} {{{XMP1 sky130_fd_pr__pfet_01v8 L=0.2 W=1.215} {XMN1 sky130_fd_pr__nfet_01v8 L=0.3 W=0.605}} {MMP1 MMN1} {l=0.2 l=0.3}}
    p-longer {ln 150 lp 250} {{{XMP1 sky130_fd_pr__pfet_01v8 L=0.25 W=1.215} {XMN1 sky130_fd_pr__nfet_01v8 L=0.15 W=0.605}} {MMP1 MMN1} {l=0.25 l=0.15}}
    stack-n  {ln 300 lp 200 stack 2} {{{XMP1_1 sky130_fd_pr__pfet_01v8 L=0.2 W=1.215} {XMN1_1 sky130_fd_pr__nfet_01v8 L=0.3 W=0.605} {XMP1_2 sky130_fd_pr__pfet_01v8 L=0.2 W=1.215} {XMN1_2 sky130_fd_pr__nfet_01v8 L=0.3 W=0.605}} {MMP1_1 MMN1_1 MMP1_2 MMN1_2} {l=0.2 l=0.3 l=0.2 l=0.3}}
    stack-p  {ln 150 lp 250 stack 2} {{{XMP1_1 sky130_fd_pr__pfet_01v8 L=0.25 W=1.215} {XMN1_1 sky130_fd_pr__nfet_01v8 L=0.15 W=0.605} {XMP1_2 sky130_fd_pr__pfet_01v8 L=0.25 W=1.215} {XMN1_2 sky130_fd_pr__nfet_01v8 L=0.15 W=0.605}} {MMP1_1 MMN1_1 MMP1_2 MMN1_2} {l=0.25 l=0.15 l=0.25 l=0.15}}
} {
    test netlist-pair-$name "the netlist and CDL give each nfet ln and each pfet lp, for a first stage of $first" -body {
        pair_netlist $name $first
    } -result $result
}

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

foreach {name first message} {
    pair-n-short   {wn 605 wp 1215 ln 145 lp 200} {CLKBUFX4 stage 1: N gate length 0.145 um is below the models' shortest, 0.15 um}
    pair-p-off     {wn 605 wp 1215 ln 200 lp 152} {CLKBUFX4 stage 1: P gate length 152 nm is off the 5 nm grid}
    pair-pitch     {wn 605 wp 1215 ln 150 lp 200 pitch 470} {CLKBUFX4 stage 1: contact pitch 470 nm cannot hold gates of 0.15 um (N) and 0.2 um (P), which need 480 nm}
    pair-ambiguous {wn 605 wp 1215 l 200 ln 150 lp 200} {CLKBUFX4 stage 1: l cannot be given with both ln and lp}
} {
    test gen-$name "weft gen clkbuf refuses a first stage of $first, exits 1 and writes nothing" -body {
        outcome [project_with $name $first] gen clkbuf -drive 4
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

test gen-pair-least {weft gen clkbuf accepts a first stage of N 0.15 um and P 0.2 um and writes both lengths} -body {
    set dir [project_with pair-least {wn 605 wp 1215 ln 150 lp 200}]
    lassign [run_weft $dir gen clkbuf -drive 4] status output
    if {$status} { error $output }
    set text [slurp [file join $dir build cells CLKBUFX4 CLKBUFX4.cdl]]
    lsearch -all -inline -regexp [split $text \n] {^MM[NP]1 }
} -result {{MMP1 n1 A VPWR VPWR pfet_01v8 m=1 w=1.215 l=0.2} {MMN1 n1 A VGND VGND nfet_01v8 m=1 w=0.605 l=0.15}}

file delete -force $base
cleanupTests
