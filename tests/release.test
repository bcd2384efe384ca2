# Release step tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set cases [file join $::test_root tests cases release]
proc case {name} { file join $::cases $name }

# Run a release step, returning {status output}
proc step {args} {
    set status [catch {exec tclsh [file join $::test_root src release.tcl] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    list $status $output
}

# Pending list

test release-pending-one {a list with one row stops the release and names the row} -body {
    step pending [case pending_one]
} -match glob -result {1 {release: *pending_one holds 1 row, so no release is cut:
  release1:datasheets  the datasheets are not written}}

test release-pending-none {a list of comments holds no row} -body {
    step pending [case pending_none]
} -match glob -result {0 {release: *pending_none holds no row}}

test release-pending-missing {a missing list stops the release} -body {
    step pending [case no_such]
} -match glob -result {1 {release: pending list *no_such is missing}}

test release-make-refuses {make release stops at its first step while the list holds a row, and writes nothing} -body {
    set release [file join $::test_root build release]
    set before [expr {[file exists $release] ? [tree $release] : "none"}]
    set status [catch {exec make -C $::test_root --no-print-directory release PENDING=[case pending_one] 2>@1} output]
    set after [expr {[file exists $release] ? [tree $release] : "none"}]
    list $status [string match "*holds 1 row, so no release is cut*" $output] \
        [regexp {weft (gen|char)|signoff run} $output] [expr {$before eq $after}]
} -result {1 1 0 1}

# Fresh and committed Liberty

test release-same-equal {equal folders pass} -body {
    step same [case fresh_same] [case committed]
} -match glob -result {0 {release: the 2 Liberty files in *fresh_same equal the committed ones}}

test release-same-differ {a changed file, a missing one and an extra one are each named} -body {
    step same [case fresh_other] [case committed]
} -match glob -result {1 {release: the fresh Liberty in *fresh_other differs from the committed in *committed:
  weft__ss_100C_1v60.lib is not in *fresh_other
  weft__tt_025C_1v80.lib differs
  weft__ff_n40C_1v95.lib is not committed}}

test release-same-reversed {the same folders in the other order name the other side} -body {
    step same [case committed] [case fresh_other]
} -match glob -result {1 {release: the fresh Liberty in *committed differs from the committed in *fresh_other:
  weft__ff_n40C_1v95.lib is not in *committed
  weft__tt_025C_1v80.lib differs
  weft__ss_100C_1v60.lib is not committed}}

test release-same-missing {a missing folder fails} -body {
    step same [case committed] [case fresh_none]
} -match glob -result {1 {release: Liberty folder *fresh_none is missing}}

test release-same-empty {a committed folder without weft Liberty fails} -body {
    step same [case committed] $::cases
} -match glob -result {1 {release: * holds no weft Liberty}}

# Version and bundle

test release-version-garbled {a version that is not of the form 1.0.0 is refused} -body {
    source [file join $::test_root src release.tcl]
    ::weft::release::version [case VERSION_garbled]
} -returnCodes error -match glob -result {version file *VERSION_garbled holds '1.0', not a number of the form 1.0.0}

test release-bundle {the bundle holds every cell's five views, the merged LEF, 21 Liberty files, the datasheets and checksums that hold} -body {
    set out [file join [scratch release] out]
    file delete -force $out
    lassign [step bundle $out] status output
    set folder [file join $out weft-[string trim [::weft::release::content [file join $::test_root VERSION]]]]
    set names [tree $folder]
    set missing {}
    foreach cell $::weft::release::cells {
        foreach view {gds lef cdl spice v} {
            if {"cells/$cell/$cell.$view" ni $names} {
                lappend missing $cell.$view
            }
        }
        if {"datasheets/$cell.md" ni $names} {
            lappend missing datasheets/$cell.md
        }
    }
    foreach name {lib/weft.lef SHA256SUMS VERSION} {
        if {$name ni $names} {
            lappend missing $name
        }
    }
    set libs [llength [lsearch -all -glob $names lib/weft__*.lib]]
    set sums [catch {exec sh -c "cd '$folder' && sha256sum --quiet -c SHA256SUMS" 2>@1} checked]
    list $status $missing $libs $sums [file exists $folder.tar.gz]
} -cleanup {
    file delete -force [scratch release]
} -result {0 {} 21 0 1}

cleanupTests
