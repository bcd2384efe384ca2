#!/usr/bin/env tclsh
# Liberty tables against a reference

set bench [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $bench]]
source [file join $root src libtable.tcl]

set usage "usage: tclsh bench/char/same_tables.tcl ?-limit PERCENT? REFERENCE NEW ?REFERENCE NEW ...?"

# Figures of each kind; the groups hold tables, the attributes single values
set table_kinds {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}
set capacitances {capacitance rise_capacitance fall_capacitance}
set kinds [concat $table_kinds {pin_capacitance leakage}]

proc fail {message} {
    puts stderr "same_tables: $message"
    exit 1
}

proc number {path where value} {
    if {![regexp $::weft::libtable::number_pattern $value]} {
        error "$path: $where is '$value', not a number"
    }
    return [expr {double($value)}]
}

# Numbers of a values or index attribute, its rows joined
proc numbers {path where arguments} {
    set found {}
    foreach row $arguments {
        foreach field [split $row ,] {
            lappend found [number $path $where [string trim $field]]
        }
    }
    if {![llength $found]} {
        error "$path: $where holds no numbers"
    }
    return $found
}

# Every figure of one cell group as a dict of key {kind value}, keyed by place
proc figures {path group place} {
    set found [dict create]
    set leakage_index 0
    foreach item [dict get $group items] {
        set name [dict get $item name]
        set kind [dict get $item kind]
        if {$kind eq "simple"} {
            if {$name in $::capacitances} {
                dict set found "$place $name" [list pin_capacitance [number $path "$place $name" [dict get $item value]]]
            } elseif {$name in {cell_leakage_power value}} {
                dict set found "$place $name" [list leakage [number $path "$place $name" [dict get $item value]]]
            }
            continue
        }
        if {$kind ne "group"} {
            continue
        }
        if {$name in $::table_kinds} {
            foreach attribute {index_1 index_2 values} {
                set arguments {}
                foreach inner [dict get $item items] {
                    if {[dict get $inner kind] eq "complex" && [dict get $inner name] eq $attribute} {
                        set arguments [dict get $inner args]
                    }
                }
                set where "$place $name $attribute"
                if {![llength $arguments]} {
                    error "$path: $where is missing"
                }
                set list [numbers $path $where $arguments]
                if {$attribute eq "values"} {
                    set index 0
                    foreach value $list {
                        dict set found "$place $name [expr {$index / 7}],[expr {$index % 7}]" [list $name $value]
                        incr index
                    }
                } else {
                    dict set found "$place $name $attribute" [list index $list]
                }
            }
            continue
        }

        # Name each inner group by its pins, or a leakage state by its order
        set label $name
        if {[llength [dict get $item args]]} {
            append label " [join [dict get $item args] ,]"
        } elseif {$name eq "leakage_power"} {
            append label " [incr leakage_index]"
        }
        foreach inner_name {related_pin when} {
            set inner_value [::weft::libtable::simple_value $path $item $inner_name]
            if {$inner_value ne ""} {
                append label " $inner_name=$inner_value"
            }
        }
        set found [dict merge $found [figures $path $item "$place / $label"]]
    }
    return $found
}

# Every figure of every cell of a file
proc library {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path is missing"
    }
    set text [::weft::libtable::load $path]
    set names [regexp -all -inline {\n\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $text]
    set cells {}
    foreach {- name} $names {
        lappend cells $name
    }
    if {![llength $cells]} {
        error "$path holds no cell"
    }
    set found [dict create]
    foreach cell $cells {
        set found [dict merge $found [figures $path [::weft::libtable::cell $path $cell] $cell]]
    }
    return $found
}

# Share by which a new value differs from its reference; a zero reference allows only zero
proc difference {reference value} {
    if {$reference == 0.0} {
        return [expr {$value == 0.0 ? 0.0 : Inf}]
    }
    expr {abs($value - $reference) / abs($reference)}
}

# Greatest difference of each kind, with its place; an equal one keeps the first found
proc compare {reference_path new_path} {
    set reference [library $reference_path]
    set new [library $new_path]
    foreach key [dict keys $reference] {
        if {![dict exists $new $key]} {
            error "$new_path lacks '$key' of $reference_path"
        }
    }
    foreach key [dict keys $new] {
        if {![dict exists $reference $key]} {
            error "$new_path holds '$key', which $reference_path lacks"
        }
    }
    set worst [dict create]
    foreach kind $::kinds {
        dict set worst $kind [dict create share -1.0 place "" reference "" new "" count 0]
    }
    dict for {key entry} $reference {
        lassign $entry kind value
        set other [lindex [dict get $new $key] 1]
        if {$kind eq "index"} {
            if {$value ne $other} {
                error "$key differs: [join $value ,] in $reference_path, [join $other ,] in $new_path"
            }
            continue
        }
        dict set worst $kind count [expr {[dict get $worst $kind count] + 1}]
        set share [difference $value $other]
        if {$share > [dict get $worst $kind share]} {
            dict set worst $kind [dict create share $share place $key reference $value new $other \
                count [dict get $worst $kind count]]
        }
    }
    return $worst
}

# Read the options
set limit 0.5
set files {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set word [lindex $argv $i]
    if {$word eq "-limit"} {
        set value [lindex $argv [incr i]]
        if {![string is double -strict $value] || $value < 0} {
            fail "-limit takes a share in percent, got '$value'\n$usage"
        }
        set limit $value
    } elseif {[string match -* $word]} {
        fail "unknown option '$word'\n$usage"
    } else {
        lappend files $word
    }
}
if {![llength $files] || [llength $files] % 2} {
    fail "give files in pairs, each reference before its new file\n$usage"
}

# Compare every pair before printing anything
set reports {}
foreach {reference_path new_path} $files {
    puts "same_tables: reading $reference_path and $new_path"
    flush stdout
    if {[catch {compare $reference_path $new_path} worst]} {
        fail $worst
    }
    lappend reports $reference_path $new_path $worst
}

set missed 0
foreach {reference_path new_path worst} $reports {
    puts ""
    puts "## $new_path against $reference_path"
    puts ""
    puts "| kind | figures | worst difference | where | reference | new |"
    puts "|---|---|---|---|---|---|"
    foreach kind $kinds {
        set entry [dict get $worst $kind]
        if {![dict get $entry count]} {
            puts "| $kind | 0 | | | | |"
            continue
        }
        set percent [expr {100.0 * [dict get $entry share]}]
        if {$percent > $limit} {
            incr missed
        }
        puts [format "| %s | %d | %.4f%% | %s | %.8g | %.8g |" $kind [dict get $entry count] $percent \
            [dict get $entry place] [dict get $entry reference] [dict get $entry new]]
    }
}
puts ""
if {$missed} {
    puts "same_tables: $missed kinds differ by more than $limit%"
    exit 1
}
puts "same_tables: every figure lies within $limit% of its reference"
