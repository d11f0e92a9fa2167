# ----------------------------------------------------------------------------
# coupling.tcl : extracted capacitance between the two rings
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require lipod

# Under signoff the netlist is the extracted core of this run; by hand it is
# named on the command line.
if {[llength $argv] == 1} {
    set path [lindex $argv 0]
} elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_NETLIST)]} {
    set path $env(SIGNOFF_NETLIST)
} else {
    puts stderr "usage: coupling.tcl ?NETLIST?"
    exit 2
}
set channel [open $path r]
set pairs [lipod::ring_coupling [read $channel]]
close $channel

# ----------------------------------------------------------------------------
# Pairs above 0.001 fF
# ----------------------------------------------------------------------------

set switching 0.0
set total 0.0
puts [format "%-28s %-28s %12s  %s" "reference net" "stress net" "fF" "class"]
foreach pair $pairs {
    set farad [dict get $pair farad]
    set total [expr {$total + $farad}]
    if {[dict get $pair switching]} {
        set switching [expr {$switching + $farad}]
    }
    if {$farad < 1e-18} continue
    lassign [list [dict get $pair a] [dict get $pair b]] a b
    if {[lipod::net_ring $a] eq "str"} { lassign [list $b $a] a b }
    puts [format "%-28s %-28s %12.4f  %s" $a $b [expr {$farad * 1e15}] \
        [expr {[dict get $pair switching] ? "switching" : "one net static"}]]
}

puts [format "switching_ff = %.6g" [expr {$switching * 1e15}]]
puts [format "cross_ff = %.6g" [expr {$total * 1e15}]]
