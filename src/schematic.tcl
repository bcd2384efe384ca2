# weft schematic views

namespace eval ::weft::schematic {
    namespace export sch_text sym_text netlist cdl_text

    variable header {v {xschem version=3.4.7 file_version=1.2}}
    variable stage_pitch 320
    variable pin_pitch 40
    variable run_count 0
}

# Format nanometres as microns without trailing zeros
proc ::weft::schematic::microns {nm} {
    set text [format %.3f [expr {$nm / 1000.0}]]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

# Name the xschem pin type of a port
proc ::weft::schematic::port_type {cell port} {
    if {$port in [dict get $cell inputs]} {
        return ipin
    }
    if {$port in [dict get $cell outputs]} {
        return opin
    }
    return iopin
}

# Emit one instance line
proc ::weft::schematic::instance {symbol x y flip props} {
    return "C {$symbol} $x $y 0 $flip {$props}"
}

# Emit the instance properties of one transistor
proc ::weft::schematic::fet_props {name model width length fingers} {
    set lines [list \
        name=$name \
        L=[microns $length] \
        W=[microns $width] \
        nf=1 \
        mult=$fingers \
        {ad="'int((nf+1)/2) * W/nf * 0.29'"} \
        {pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"} \
        {as="'int((nf+2)/2) * W/nf * 0.29'"} \
        {ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"} \
        {nrd="'0.29 / W'" nrs="'0.29 / W'"} \
        {sa=0 sb=0 sd=0} \
        model=$model \
        spiceprefix=X]
    return [join $lines \n]
}

# Build the xschem schematic of a cell
proc ::weft::schematic::sch_text {cell} {
    variable header
    variable pin_pitch

    set wires {}
    set instances {}

    # place the ports in one column, in port order
    set number 0
    foreach port [dict get $cell ports] {
        incr number
        set y [expr {($number - 1) * $pin_pitch - 160}]
        lappend instances [instance devices/[port_type $cell $port].sym -280 $y 0 \
            "name=p$number lab=$port sim_pinnumber=$number"]
    }

    # draw each stage as a pfet over an nfet
    set label 0
    set index 0
    foreach stage [dict get $cell stages] {
        incr index
        if {[stack $stage] > 1} {
            chain $index $stage wires instances label
        } else {
            pair $index [dict get $stage in] [dict get $stage out] $stage wires instances label
        }
    }

    # draw each gate load as one more pair, drains and sources on their rails
    foreach device [loads $cell] {
        incr index
        pair $index [dict get $device net] "" $device wires instances label
    }

    set lines [list $header {G {}} {K {}} {V {}} {S {}} {E {}}]
    return [join [concat $lines $wires $instances] \n]\n
}

# Draw one pfet over one nfet; with no output net the drains go to the rails, as a gate load,
# and in a tie one drain goes to the gate
proc ::weft::schematic::pair {index in out device wires_name instances_name label_name} {
    variable stage_pitch
    upvar 1 $wires_name wires $instances_name instances $label_name label
    set x [expr {($index - 1) * $stage_pitch}]
    set gate [expr {$x - 20}]
    set drain [expr {$x + 20}]
    set bulk [expr {$x + 120}]
    lassign [::weft::cells::lengths $device] ln lp
    set inverter [expr {$out ne "" && ![dict exists $device diode]}]

    lappend wires "N $gate -80 $gate 0 {lab=$in}" "N $gate 0 $gate 80 {lab=$in}"
    if {$inverter} {
        lappend wires "N $drain -50 $drain 0 {lab=$out}" "N $drain 0 $drain 50 {lab=$out}"
    }
    lappend wires "N $drain -80 $bulk -80 {lab=VPWR}" "N $drain 80 $bulk 80 {lab=VGND}"

    lappend instances \
        [instance sky130_fd_pr/pfet_01v8.sym $x -80 0 [fet_props MP$index pfet_01v8 \
            [dict get $device wp] $lp [dict get $device nf_p]]] \
        [instance sky130_fd_pr/nfet_01v8.sym $x 80 0 [fet_props MN$index nfet_01v8 \
            [dict get $device wn] $ln [dict get $device nf_n]]]

    if {$inverter} {
        set pins [list $gate 0 0 $in  $drain 0 1 $out  $drain -110 1 VPWR \
            $bulk -80 1 VPWR  $bulk 80 1 VGND  $drain 110 1 VGND]
    } else {
        lassign [drain_nets $device $in $out] pdrain ndrain
        set pins [list $gate 0 0 $in  $drain -50 1 $pdrain  $drain -110 1 VPWR \
            $bulk -80 1 VPWR  $bulk 80 1 VGND  $drain 50 1 $ndrain  $drain 110 1 VGND]
    }
    foreach {px py flip net} $pins {
        incr label
        lappend instances [instance devices/lab_pin.sym $px $py $flip "name=l$label lab=$net"]
    }
}

# Draw a stacked stage as a chain of pfets from VPWR down to the output and a chain of nfets
# from the output down to VGND, all gates on the input. Device i of a chain counts from the
# output, and the node below pfet i is s<stage>p<i>, the one below nfet i s<stage>n<i>.
proc ::weft::schematic::chain {index device wires_name instances_name label_name} {
    variable stage_pitch
    upvar 1 $wires_name wires $instances_name instances $label_name label
    set x [expr {($index - 1) * $stage_pitch}]
    set gate [expr {$x - 20}]
    set drain [expr {$x + 20}]
    set bulk [expr {$x + 120}]
    lassign [::weft::cells::lengths $device] ln lp
    set count [stack $device]
    set in [dict get $device in]
    set out [dict get $device out]

    # place the pfets upwards and the nfets downwards from the output, 120 apart
    set py {}
    set ny {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend py [expr {-80 - 120 * ($i - 1)}]
        lappend ny [expr {80 + 120 * ($i - 1)}]
    }

    # one gate line from the top pfet to the bottom nfet
    set points [concat [lreverse $py] 0 $ny]
    foreach from [lrange $points 0 end-1] to [lrange $points 1 end] {
        lappend wires "N $gate $from $gate $to {lab=$in}"
    }
    lappend wires "N $drain -50 $drain 0 {lab=$out}" "N $drain 0 $drain 50 {lab=$out}"

    # series nodes, bulk ties and the devices
    set pins [list $gate 0 0 $in  $drain 0 1 $out]
    for {set i 1} {$i <= $count} {incr i} {
        set yp [lindex $py $i-1]
        set yn [lindex $ny $i-1]
        if {$i < $count} {
            set pnode s${index}p$i
            set nnode s${index}n$i
            lappend wires "N $drain [expr {$yp - 90}] $drain [expr {$yp - 30}] {lab=$pnode}" \
                "N $drain [expr {$yn + 30}] $drain [expr {$yn + 90}] {lab=$nnode}"
            lappend pins $drain [expr {$yp - 30}] 1 $pnode  $drain [expr {$yn + 30}] 1 $nnode
        } else {
            lappend pins $drain [expr {$yp - 30}] 1 VPWR  $drain [expr {$yn + 30}] 1 VGND
        }
        lappend wires "N $drain $yp $bulk $yp {lab=VPWR}" "N $drain $yn $bulk $yn {lab=VGND}"
        lappend pins $bulk $yp 1 VPWR  $bulk $yn 1 VGND
        lappend instances \
            [instance sky130_fd_pr/pfet_01v8.sym $x $yp 0 [fet_props MP${index}_$i pfet_01v8 \
                [dict get $device wp] $lp [dict get $device nf_p]]] \
            [instance sky130_fd_pr/nfet_01v8.sym $x $yn 0 [fet_props MN${index}_$i nfet_01v8 \
                [dict get $device wn] $ln [dict get $device nf_n]]]
    }
    foreach {px py_pin flip net} $pins {
        incr label
        lappend instances [instance devices/lab_pin.sym $px $py_pin $flip "name=l$label lab=$net"]
    }
}

# Series gates of a stage, one unless it is a stack
proc ::weft::schematic::stack {device} {
    return [expr {[dict exists $device stack] ? [dict get $device stack] : 1}]
}

# Drain nets of the pfet and the nfet: a gate load's go to the rails, and a tie's diode-connected
# device has its drain on the gate net while the other drives the output
proc ::weft::schematic::drain_nets {device in out} {
    if {![dict exists $device diode]} {
        return {VPWR VGND}
    }
    switch -- [dict get $device diode] {
        n { return [list $out $in] }
        p { return [list $in $out] }
        default { error "diode-connected device must be n or p, got '[dict get $device diode]'" }
    }
}

# Gate loads of a cell, none for cells without them
proc ::weft::schematic::loads {cell} {
    if {[dict exists $cell loads]} {
        return [dict get $cell loads]
    }
    return {}
}

# Build the matching xschem symbol
proc ::weft::schematic::sym_text {cell} {
    variable header

    set inputs [dict get $cell inputs]
    set outputs [dict get $cell outputs]
    set rows [expr {max(1, [llength $inputs], [llength $outputs])}]
    set half [expr {$rows * 20 + 30}]
    set body {}
    set pins {}

    # outline the body
    lappend body "L 4 -60 -$half 60 -$half {}" "L 4 60 -$half 60 $half {}" \
        "L 4 60 $half -60 $half {}" "L 4 -60 $half -60 -$half {}"
    lappend body "T {@symname} 0 12 0 0 0.25 0.25 {hcenter=true}"
    lappend body "T {@name} 64 -[expr {$half + 16}] 0 0 0.2 0.2 {}"

    # draw the pins in port order
    set number 0
    foreach port [dict get $cell ports] {
        incr number
        switch -- [port_type $cell $port] {
            ipin {
                set y [expr {[lsearch -exact $inputs $port] * 40 - ([llength $inputs] - 1) * 20}]
                set x -80
                set direction in
                lappend body "L 4 -80 $y -60 $y {}" \
                    "T {$port} -55 [expr {$y - 6}] 0 0 0.2 0.2 {}"
            }
            opin {
                set y [expr {[lsearch -exact $outputs $port] * 40 - ([llength $outputs] - 1) * 20}]
                set x 80
                set direction out
                lappend body "L 4 60 $y 80 $y {}" \
                    "T {$port} 55 [expr {$y - 6}] 0 1 0.2 0.2 {}"
            }
            iopin {
                set x 0
                set direction inout
                if {$port eq "VGND"} {
                    set y [expr {$half + 20}]
                    lappend body "L 7 0 $half 0 $y {}" \
                        "T {$port} 0 [expr {$half - 16}] 0 0 0.2 0.2 {hcenter=true}"
                } else {
                    set y [expr {-$half - 20}]
                    lappend body "L 7 0 -$half 0 $y {}" \
                        "T {$port} 0 [expr {4 - $half}] 0 0 0.2 0.2 {hcenter=true}"
                }
            }
        }
        lappend pins [format "B 5 %s %s %s %s {name=%s dir=%s sim_pinnumber=%d}" \
            [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] \
            $port $direction $number]
    }

    set properties "type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n"
    set lines [list $header {G {}} "K {$properties}" {V {}} {S {}} {E {}}]
    return [join [concat $lines $body $pins] \n]\n
}

# Find a program on PATH without the auto_execok cache
proc ::weft::schematic::find_program {program} {
    if {![info exists ::env(PATH)]} {
        return ""
    }
    foreach folder [split $::env(PATH) :] {
        set candidate [file join $folder $program]
        if {$folder ne "" && [file isfile $candidate] && [file executable $candidate]} {
            return $candidate
        }
    }
    return ""
}

# Netlist a cell schematic with xschem
proc ::weft::schematic::netlist {cell schfile outfile} {
    variable run_count

    set name [dict get $cell name]
    set xschem [find_program xschem]
    if {$xschem eq ""} {
        error "netlist $name: xschem is not on PATH"
    }
    if {![file isfile $schfile]} {
        error "netlist $name: no schematic at $schfile"
    }
    if {[file rootname [file tail $schfile]] ne $name} {
        error "netlist $name: schematic must be named $name.sch, got [file tail $schfile]"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "netlist $name: PDK_ROOT is not set"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    if {![file isfile $rcfile]} {
        error "netlist $name: no xschem setup for sky130A at $rcfile"
    }
    set outdir [file dirname [file normalize $outfile]]
    if {![file isdirectory $outdir]} {
        error "netlist $name: output folder $outdir does not exist"
    }

    set work [file join $outdir .xschem-[pid]-[incr run_count]]
    file delete -force $work
    file mkdir $work
    set log [file join $work xschem.log]
    set temporary $outfile.tmp[pid]

    # xschem exits 1 without a word when HOME has no .xschem folder
    # and cannot make one, so give it a private HOME when none is set.
    set had_home [info exists ::env(HOME)]
    set home [expr {$had_home ? $::env(HOME) : ""}]
    if {$home eq ""} {
        set ::env(HOME) $work
    }

    try {
        file mkdir [file join $::env(HOME) .xschem]

        # netlist with the top level as a subcircuit
        set settings {set undo_type memory; set top_is_subckt 1; set lvs_netlist 0}
        try {
            exec $xschem -n -s -q -x -o $work --rcfile $rcfile --tcl $settings \
                [file normalize $schfile] </dev/null >& $log
        } trap CHILDSTATUS {message options} {
            set status [lindex [dict get $options -errorcode] 2]
            error [string trim "netlist $name: xschem exited with status $status\n[read_log $log]"]
        }

        set produced [file join $work $name.spice]
        if {![file isfile $produced]} {
            error [string trim "netlist $name: xschem wrote no netlist\n[read_log $log]"]
        }
        set channel [open $produced r]
        set raw [read $channel]
        close $channel

        # xschem leaves a comment for a symbol it cannot find and carries on
        if {[regexp -line {^\*\s*(\S+)\s+-\s+(\S+)\s+IS MISSING} $raw -> instance symbol]} {
            error "netlist $name: symbol $symbol of $instance is missing"
        }

        set text [clean_netlist $cell $raw]
        check_netlist "netlist $name" $cell $text

        set channel [open $temporary w]
        fconfigure $channel -translation lf
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $outfile
    } on error {message options} {
        file delete -force $temporary
        return -options $options $message
    } finally {
        if {$had_home} {
            set ::env(HOME) $home
        } else {
            unset -nocomplain ::env(HOME)
        }
        file delete -force $work
    }
    return $outfile
}

# Read the xschem log for an error message
proc ::weft::schematic::read_log {log} {
    if {![file isfile $log]} {
        return ""
    }
    set channel [open $log r]
    set text [string trim [read $channel]]
    close $channel
    return $text
}

# Remove run-dependent lines from a netlist
proc ::weft::schematic::clean_netlist {cell raw} {
    set name [dict get $cell name]
    set lines {}
    foreach line [split $raw \n] {
        if {[string match {\*\* sch_path: *} $line]} {
            set line "** sch_path: cells/$name/$name.sch"
        }
        lappend lines [string trimright $line]
    }
    return [string trimright [join $lines \n] \n]\n
}

# Check a netlist against its cell description
proc ::weft::schematic::check_netlist {what cell text} {
    set name [dict get $cell name]

    set header {}
    set found {}
    foreach card [cards $text] {
        set words [regexp -all -inline {\S+} $card]
        if {![llength $header] && [string equal -nocase [lindex $words 0] .subckt]
                && [lindex $words 1] eq $name} {
            set header $words
        }
        if {[string match -nocase {x*} $card]} {
            lappend found [lindex $words 0]
        }
    }
    if {![llength $header]} {
        error "$what: netlist has no .subckt $name"
    }
    set ports [lrange $header 2 end]
    if {![llength $ports] && [llength [dict get $cell ports]]} {
        error "$what: .subckt $name has no ports, expected '[dict get $cell ports]'"
    }
    if {$ports ne [dict get $cell ports]} {
        error "$what: .subckt ports are '$ports', expected '[dict get $cell ports]'"
    }

    set expected {}
    set index 0
    foreach stage [concat [dict get $cell stages] [loads $cell]] {
        incr index
        set count [stack $stage]
        if {$count == 1} {
            lappend expected XMN$index XMP$index
            continue
        }
        for {set i 1} {$i <= $count} {incr i} {
            lappend expected XMN${index}_$i XMP${index}_$i
        }
    }
    if {[lsort $found] ne [lsort $expected]} {
        error "$what: devices are '[lsort $found]', expected '[lsort $expected]'"
    }
}

# Join continuation lines and drop comments
proc ::weft::schematic::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $cards]} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# Convert a netlist to the kit's CDL conventions
proc ::weft::schematic::cdl_text {cell spicetext} {
    set name [dict get $cell name]
    set ports [dict get $cell ports]
    check_netlist "cdl $name" $cell $spicetext

    set pininfo {}
    foreach port $ports {
        set direction [dict get {ipin I opin O iopin B} [port_type $cell $port]]
        lappend pininfo $port:$direction
    }

    set lines [list "* $name CDL netlist generated by weft" "" \
        ".SUBCKT $name [join $ports]" "*.PININFO [join $pininfo]"]

    # rewrite each kit device as an M card
    foreach card [cards $spicetext] {
        if {![string match -nocase {x*} $card]} {
            continue
        }
        set words [regexp -all -inline {\S+} $card]
        set nodes [lrange $words 1 4]
        set model [lindex $words 5]
        if {![regsub {^sky130_fd_pr__} $model {} model]} {
            error "cdl $name: [lindex $words 0] uses '$model', not a sky130_fd_pr device"
        }
        set values [dict create nf 1 mult 1]
        foreach word [lrange $words 6 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set values [string tolower $key] $value
            }
        }
        foreach key {w l} {
            if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
                error "cdl $name: [lindex $words 0] has no numeric [string toupper $key]"
            }
        }

        # fold fingers into the multiplier, with one finger per copy
        set fingers [dict get $values nf]
        set count [expr {[dict get $values mult] * $fingers}]
        set width [microns [expr {round([dict get $values w] * 1000 / $fingers)}]]
        set length [microns [expr {round([dict get $values l] * 1000)}]]
        set device M[string range [lindex $words 0] 1 end]
        lappend lines "$device [join $nodes] $model m=$count w=$width l=$length"
    }

    lappend lines ".ENDS $name"
    return [join $lines \n]\n
}
