# Measurement of one finished characterisation session

source [file join [file dirname [file normalize [info script]]] weft.tcl]

# Read the session, measure it, and write the outcome as "ok RESULT" or "error CODE MESSAGE"
lassign $argv session_file result_file
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh src/collect.tcl SESSION RESULT"
    exit 1
}
set session [::weft::views::read_file $session_file]
set folder [file normalize [dict get $session folder]]
if {[catch {::weft::char::collect $session $folder} result options]} {
    ::weft::char::write_file $result_file [list error [dict get $options -errorcode] $result]
} else {
    ::weft::char::write_file $result_file [list ok $result]
}
