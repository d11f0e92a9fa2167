# ----------------------------------------------------------------------------
# all.tcl : runs every tcltest file of the lipod package
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lipod-tcltest-[pid]]
file mkdir $scratch
set log [file join $scratch summary.log]
configure -testdir $here -tmpdir $scratch -singleproc 1 -outfile $log {*}$argv
runAllTests

set channel [open $log r]
set text [read $channel]
close $channel
puts -nonewline $text
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failed]} {
    puts "tcltest: no summary line"
    exit 1
}
file delete -force $scratch
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0 || $total == 0 || $skipped > 0}]
