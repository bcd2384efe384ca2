# weft cell descriptions

namespace eval ::weft::cells {
    namespace export describe
}

# Build the parameter set of one cell
proc ::weft::cells::describe {kind args} {
    switch -- $kind {
        inv {
            set opts [::weft::cells::options $kind $args {-drive} {-wn -wp -l}]
            set drive [::weft::cells::positive -drive [dict get $opts -drive]]
            set unit $::weft::sizing::unit
            set wn [dict get $unit wn]
            set wp [dict get $unit wp]
            if {[dict exists $opts -wn]} {
                set wn [::weft::cells::microns -wn [dict get $opts -wn]]
            }
            if {[dict exists $opts -wp]} {
                set wp [::weft::cells::microns -wp [dict get $opts -wp]]
            }
            set length [dict get $unit l]
            if {[dict exists $opts -l]} {
                set length [::weft::cells::microns -l [dict get $opts -l] length]
            }
            ::weft::cells::check_width N $wn
            ::weft::cells::check_width P $wp
            set stage [dict merge [dict create in A out Y] [::weft::cells::gate $length] \
                [::weft::cells::fingers n [expr {$drive * $wn}] [::weft::cells::band n]] \
                [::weft::cells::fingers p [expr {$drive * $wp}] [::weft::cells::band p]]]
            return [dict create name INVX$drive kind inv \
                ports {A Y VPWR VGND} inputs {A} outputs {Y} \
                stages [list $stage] function "!A"]
        }
        buf {
            set opts [::weft::cells::options $kind $args {-drive} {}]
            set drive [::weft::cells::positive -drive [dict get $opts -drive]]
            return [::weft::cells::buffer buf $drive 2 [::weft::cells::entry buf $drive]]
        }
        clkbuf {
            set opts [::weft::cells::options $kind $args {-drive} {-stages}]
            set drive [::weft::cells::positive -drive [dict get $opts -drive]]
            set stages 2
            if {[dict exists $opts -stages]} {
                set stages [::weft::cells::stage_count -stages [dict get $opts -stages]]
            }
            return [::weft::cells::buffer clkbuf $drive $stages [::weft::cells::entry clkbuf $drive $stages]]
        }
        tiehi - tielo {
            ::weft::cells::options $kind $args {} {}
            return [::weft::cells::tie $kind]
        }
        tap {
            ::weft::cells::options $kind $args {} {}
            return [dict create name TAP kind tap sites [::weft::cells::tap_sites] \
                ports {VPWR VGND} inputs {} outputs {} stages {}]
        }
        fill {
            set opts [::weft::cells::options $kind $args {-width} {}]
            set width [::weft::cells::positive -width [dict get $opts -width]]
            return [dict create name FILLX$width kind fill sites $width \
                ports {VPWR VGND} inputs {} outputs {} stages {}]
        }
        default {
            error "unknown cell kind '$kind' (known: inv, buf, clkbuf, tiehi, tielo, tap, fill)"
        }
    }
}

# Build a tie cell: the output device's gate n1 is held by the other device, diode-connected
proc ::weft::cells::tie {kind} {
    switch -- $kind {
        tiehi { lassign {TIEHI HI n 1} name out diode function }
        tielo { lassign {TIELO LO p 0} name out diode function }
        default { error "unknown tie kind '$kind' (known: tiehi, tielo)" }
    }
    set unit $::weft::sizing::unit
    set stage [dict merge [dict create in n1 out $out diode $diode] [::weft::cells::gate [dict get $unit l]] \
        [::weft::cells::fingers n [dict get $unit wn] [::weft::cells::band n]] \
        [::weft::cells::fingers p [dict get $unit wp] [::weft::cells::band p]]]
    return [dict create name $name kind $kind \
        ports [list $out VPWR VGND] inputs {} outputs [list $out] \
        stages [list $stage] function $function]
}

# Build a buffer of even stage count from one sizing entry
proc ::weft::cells::buffer {kind drive stages sizing} {
    if {$kind ni {buf clkbuf}} {
        error "unknown buffer kind '$kind' (known: buf, clkbuf)"
    }
    set drive [::weft::cells::positive drive $drive]
    set stages [::weft::cells::stage_count stages $stages]
    set name [string toupper $kind]X$drive

    # read the entry
    foreach key {stages taper load} {
        if {[catch {dict exists $sizing $key} found] || !$found} {
            error "$name: sizing entry has no $key"
        }
    }
    ::weft::cells::known_keys "$name: sizing entry" $sizing {stages taper load load_l}
    set widths [dict get $sizing stages]
    if {[llength $widths] != $stages} {
        error "$name: sizing entry gives [llength $widths] stage widths for $stages stages"
    }
    set taper [dict get $sizing taper]
    if {![string is double -strict $taper] || $taper <= 0} {
        error "$name: taper must be a positive number, got '$taper'"
    }
    set load [dict get $sizing load]
    if {![string is double -strict $load] || $load < 0} {
        error "$name: load must be zero or a positive number, got '$load'"
    }
    set unit $::weft::sizing::unit
    set load_length [dict get $unit l]
    if {[dict exists $sizing load_l]} {
        set load_length [dict get $sizing load_l]
    }
    if {[catch {::weft::cells::gate $load_length} load_gate]} {
        error "$name load on n1: $load_gate"
    }

    # chain the stages from A through n1, n2 and on to Y, the last of drive units
    set chain {}
    for {set k 1} {$k <= $stages} {incr k} {
        set per [lindex $widths $k-1]
        foreach key {wn wp} {
            if {[catch {dict get $per $key} value] || ![string is double -strict $value] || $value <= 0} {
                error "$name: stage $k of the sizing entry needs a positive $key in nm, got '$per'"
            }
        }
        ::weft::cells::known_keys "$name: stage $k of the sizing entry" $per {wn wp l ln lp stack pitch}
        if {[dict exists $per l] && [dict exists $per ln] && [dict exists $per lp]} {
            error "$name stage $k: l cannot be given with both ln and lp"
        }
        set given [dict merge [dict create l [dict get $unit l] pitch "" stack 1] $per]
        set pitch [dict get $given pitch]
        set stack [dict get $given stack]
        if {[dict exists $per ln] || [dict exists $per lp]} {
            set command [list ::weft::cells::gate_pair {*}[::weft::cells::lengths $given] $pitch $stack]
        } else {
            set command [list ::weft::cells::gate [dict get $given l] $pitch $stack]
        }
        if {[catch $command gate]} {
            error "$name stage $k: $gate"
        }
        set units [expr {double($drive) / $taper ** ($stages - $k)}]
        set in [expr {$k == 1 ? "A" : "n[expr {$k - 1}]"}]
        set out [expr {$k == $stages ? "Y" : "n$k"}]
        set stage [dict merge [dict create in $in out $out units $units] $gate \
            [::weft::cells::devices "$name stage $k" $units [dict get $per wn] [dict get $per wp]]]

        # a stack is drawn as one finger of series gates between two contacts
        set stack [dict get $stage stack]
        if {$stack > 1 && ([dict get $stage nf_n] > 1 || [dict get $stage nf_p] > 1)} {
            error "$name stage $k: a stack of $stack is drawn with one N and one P finger,\
                but the stage takes [dict get $stage nf_n] N and [dict get $stage nf_p] P fingers"
        }
        lappend chain $stage
    }

    # gate load on n1, in plain units
    set loads {}
    if {$load > 0} {
        set units [expr {$load * [dict get [lindex $chain 0] units]}]
        lappend loads [dict merge [dict create net n1 units $units] $load_gate \
            [::weft::cells::devices "$name load on n1" $units [dict get $unit wn] [dict get $unit wp]]]
    }
    return [dict create name $name kind $kind drive $drive \
        ports {A Y VPWR VGND} inputs {A} outputs {Y} \
        stages $chain loads $loads function "A"]
}

# Sizing entry of a buffer kind: a buffer's by drive, a clock buffer's by drive and then stage count
proc ::weft::cells::entry {kind drive {stages ""}} {
    set table [set ::weft::sizing::$kind]
    if {$kind eq "buf"} {
        if {![dict exists $table $drive]} {
            error "gen buf: tech/sizing.tcl has no buf entry for drive $drive (entries: [join [dict keys $table] {, }])"
        }
        return [dict get $table $drive]
    }
    if {![dict exists $table $drive $stages]} {
        set entries [lmap key [dict keys $table] {
            format "drive %s with %s stages" $key [::weft::cells::either [dict keys [dict get $table $key]]]
        }]
        set what [expr {[dict exists $table $drive] ? "drive $drive with $stages stages" : "drive $drive"}]
        error "gen $kind: tech/sizing.tcl has no $kind entry for $what (entries: [join $entries {, }])"
    }
    return [dict get $table $drive $stages]
}

# Join words as a list of choices: 2, 4 or 6
proc ::weft::cells::either {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] or [lindex $words end]"
}

# Refuse a key that a sizing entry or stage does not know
proc ::weft::cells::known_keys {what entry known} {
    foreach key [dict keys $entry] {
        if {$key ni $known} {
            error "$what has an unknown key '$key' (known: [join $known {, }])"
        }
    }
}

# Accept an even stage count of at least 2
proc ::weft::cells::stage_count {name value} {
    if {![string is integer -strict $value] || $value < 2 || $value % 2 != 0
            || [string index $value 0] in {+ 0}} {
        error "$name must be an even integer of at least 2, got '$value'"
    }
    return [expr {$value}]
}

# N and P widths of a device pair of some units, on the grid and split into fingers
proc ::weft::cells::devices {what units wn wp} {
    set grid [dict get $::weft::template::rules grid]
    set result {}
    foreach type {n p} per [list $wn $wp] {
        set total [expr {int(round($units * $per / $grid)) * $grid}]
        if {[catch {::weft::cells::fingers $type $total [::weft::cells::band $type]} split]} {
            error "$what: $split"
        }
        set result [dict merge $result $split]
    }
    return $result
}

# Parse -name value pairs against the required and optional names
proc ::weft::cells::options {kind words required optional} {
    set allowed [concat $required $optional]
    if {[llength $words] % 2 != 0} {
        error "gen $kind: options come in pairs, got '$words'"
    }
    set opts [dict create]
    foreach {name value} $words {
        if {$name ni $allowed} {
            set known [expr {[llength $allowed] ? [join $allowed {, }] : "none"}]
            error "gen $kind: unknown option '$name' (allowed: $known)"
        }
        dict set opts $name $value
    }
    foreach name $required {
        if {![dict exists $opts $name]} {
            error "gen $kind: $name is required"
        }
    }
    return $opts
}

# Accept a positive whole number only
proc ::weft::cells::positive {name value} {
    if {![string is integer -strict $value] || $value < 1 || [string index $value 0] in {+ 0}} {
        error "$name must be a positive integer, got '$value'"
    }
    return [expr {$value}]
}

# Sites of the TAP cell, whose implant islands stand clear of both sides
proc ::weft::cells::tap_sites {} {
    set rules $::weft::template::rules
    set site [dict get $rules site_width]
    set need [expr {[dict get $rules tap_column] + [dict get $rules tap_inset]}]
    return [expr {($need + $site - 1) / $site}]
}

# Widest finger that the template's band holds
proc ::weft::cells::band {type} {
    set rules $::weft::template::rules
    if {$type eq "n"} {
        return [expr {[dict get $rules nband_top] - [dict get $rules nband_bottom]}]
    }
    return [expr {[dict get $rules pband_top] - [dict get $rules pband_bottom]}]
}

# Split a device's total width into the fewest equal fingers that fit the band
proc ::weft::cells::fingers {type total band} {
    set grid [dict get $::weft::template::rules grid]
    set count [expr {($total + $band - 1) / $band}]
    set finger [expr {($total / $count) / $grid * $grid}]
    if {$count > 1 && $finger < [dict get $::weft::template::rules min_width]} {
        error [format "%s width %.3f um splits into no fingers between %.2f um and the band's %.3f um" \
            [string toupper $type] [expr {$total / 1000.0}] \
            [expr {[dict get $::weft::template::rules min_width] / 1000.0}] [expr {$band / 1000.0}]]
    }
    ::weft::cells::check_width [string toupper $type] $finger
    return [dict create nf_$type $count w$type $finger]
}

# Convert a width or length in microns to nanometres on the grid
proc ::weft::cells::microns {name value {noun width}} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$name must be a $noun in um, got '$value'"
    }
    set nm [expr {round($value * 1000.0)}]
    if {abs($nm - $value * 1000.0) > 1e-6 || $nm % 5 != 0} {
        error "$name $value um is off the 5 nm grid"
    }
    return $nm
}

# Check a device width against the models' smallest
proc ::weft::cells::check_width {what width} {
    set least [dict get $::weft::template::rules min_width]
    if {$width < $least} {
        error [format "%s width %.3f um is below the models' smallest, %.2f um" \
            $what [expr {$width / 1000.0}] [expr {$least / 1000.0}]]
    }
}

# Gate length, contact pitch and stack of one stage or load, by default with the least pitch that holds the gates
proc ::weft::cells::gate {length {pitch ""} {stack 1}} {
    set length [::weft::cells::check_length $length]
    return [::weft::cells::gate_pair $length $length $pitch $stack]
}

# The same with an N and a P gate length, where l is the longer of the two and sets the pitch
proc ::weft::cells::gate_pair {ln lp {pitch ""} {stack 1}} {
    set ln [::weft::cells::check_length $ln N]
    set lp [::weft::cells::check_length $lp P]
    set stack [::weft::cells::positive stack $stack]
    if {$ln != $lp} {
        ::weft::layout::check_step $::weft::template::rules
    }
    set length [expr {max($ln, $lp)}]
    if {$pitch eq ""} {
        set pitch [::weft::cells::pitch_for $length $stack]
    } else {
        set pitch [::weft::cells::check_pitch $pitch $ln $lp $stack]
    }
    return [dict create l $length ln $ln lp $lp pitch $pitch stack $stack]
}

# N and P gate lengths of a stage or load, each its length l unless it gives its own
proc ::weft::cells::lengths {element} {
    lmap key {ln lp} {
        expr {[dict exists $element $key] ? [dict get $element $key] : [dict get $element l]}
    }
}

# Check a gate length in nm against the grid and the models' shortest, naming its device type if given
proc ::weft::cells::check_length {length {device ""}} {
    set rules $::weft::template::rules
    set grid [dict get $rules grid]
    set what [string trimleft "$device gate length"]
    if {![string is double -strict $length] || $length <= 0} {
        error "$what must be a positive number of nm, got '$length'"
    }
    if {$length != round($length) || round($length) % $grid != 0} {
        error "$what $length nm is off the $grid nm grid"
    }
    set least [dict get $rules gate_length]
    if {$length < $least} {
        error [format "%s %.3f um is below the models' shortest, %.2f um" \
            $what [expr {$length / 1000.0}] [expr {$least / 1000.0}]]
    }
    return [expr {round($length)}]
}

# Check a contact pitch in nm: whole 10 nm steps, and room for its gates of the longer length
proc ::weft::cells::check_pitch {pitch ln lp stack} {
    set step [expr {2 * [dict get $::weft::template::rules grid]}]
    if {![string is double -strict $pitch] || $pitch <= 0} {
        error "contact pitch must be a positive number of nm, got '$pitch'"
    }
    if {$pitch != round($pitch) || round($pitch) % $step != 0} {
        error "contact pitch $pitch nm is not a multiple of $step nm"
    }
    set need [::weft::cells::pitch_for [expr {max($ln, $lp)}] $stack]
    if {$pitch >= $need} {
        return [expr {round($pitch)}]
    }
    if {$ln == $lp} {
        set gates [expr {$stack == 1 ? "a gate" : "a stack of $stack gates"}]
        error [format "contact pitch %d nm cannot hold %s of %s um, which needs %d nm" \
            [expr {round($pitch)}] $gates [expr {$ln / 1000.0}] $need]
    }
    set gates [expr {$stack == 1 ? "gates" : "stacks of $stack gates"}]
    error [format "contact pitch %d nm cannot hold %s of %s um (N) and %s um (P), which need %d nm" \
        [expr {round($pitch)}] $gates [expr {$ln / 1000.0}] [expr {$lp / 1000.0}] $need]
}

# Least contact pitch for a stack of gates: contact, gate spaces, gates and the poly spaces between them.
# It is rounded up to 10 nm so that half a pitch stays on the grid.
proc ::weft::cells::pitch_for {length stack} {
    set rules $::weft::template::rules
    set span [expr {[::weft::layout::kit cut] + 2 * [dict get $rules gate_space]
        + $stack * $length + ($stack - 1) * [::weft::layout::kit poly_space]}]
    set step [expr {2 * [dict get $rules grid]}]
    return [expr {max([dict get $rules contact_pitch], ($span + $step - 1) / $step * $step)}]
}

# Find the description of a library cell from its name
proc ::weft::cells::lookup {name} {
    if {[regexp {^INVX([1-9][0-9]*)$} $name -> drive]} {
        return [dict merge [describe inv -drive $drive] [dict create drive $drive]]
    }
    if {[regexp {^BUFX([1-9][0-9]*)$} $name -> drive]} {
        return [describe buf -drive $drive]
    }
    if {[regexp {^CLKBUFX([1-9][0-9]*)$} $name -> drive]} {
        return [describe clkbuf -drive $drive]
    }
    if {$name in {TIEHI TIELO}} {
        return [describe [string tolower $name]]
    }
    if {$name eq "TAP"} {
        return [describe tap]
    }
    if {[regexp {^FILLX([1-9][0-9]*)$} $name -> width]} {
        return [describe fill -width $width]
    }
    error "unknown cell '$name' (known: INVXn, BUFXn, CLKBUFXn, TIEHI, TIELO, TAP, FILLXn)"
}
