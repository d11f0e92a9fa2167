# ----------------------------------------------------------------------------
# pairing.tcl : one field of a timing pairing, for make
# ----------------------------------------------------------------------------
# tclsh flow/pairing.tcl PAIRING liberty|period_ns|period_ps

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl flow flow.tcl]

lassign $argv pairing field
if {[llength $argv] != 2 || $field ni {liberty period_ns period_ps}} {
    puts stderr "usage: tclsh flow/pairing.tcl PAIRING liberty|period_ns|period_ps"
    exit 2
}
if {[catch {lipod::flow::read_pairings [file join $root spice lipod_timing.spice]} pairings]} {
    puts stderr $pairings
    exit 1
}
if {![dict exists $pairings $pairing]} {
    puts stderr "flow: no pairing $pairing in spice/lipod_timing.spice"
    exit 1
}
switch $field {
    liberty   { puts [dict get $pairings $pairing liberty] }
    period_ns { puts [dict get $pairings $pairing period_ns] }
    period_ps { puts [expr {round(1000 * [dict get $pairings $pairing period_ns])}] }
}
