# ----------------------------------------------------------------------------
# pulling.tcl : reference period swing over one beat, core alone
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require lipod

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VSTRESS} {
    if {![info exists env($name)] || $env($name) eq ""} {
        error "lipod: $name is not set"
    }
}
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set vdd  $env(SIGNOFF_VDD)

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# One beat at code 0 is 30 to 60 reference cycles at every corner, so 250 ns
# holds a whole beat after 30 ns of start-up.

set from 30e-9
set stop 250e-9
set channel [open [file join $root bench pulling.cir] r]
set text [string map [list <VDD> $vdd <VSTRESS> $env(SIGNOFF_VSTRESS) <STOP> $stop] [read $channel]]
close $channel
set deck [file join $env(SIGNOFF_DIR) pulling.sp]
set out [open $deck w]
puts $out "* Lipod core alone: ring pulling at code 0"
puts $out ".include $env(SIGNOFF_HEADER)"
puts $out ".include $env(SIGNOFF_NETLIST)"
puts $out ".include [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]"
puts $out $text
puts $out ".end"
close $out

set here [pwd]
cd $env(SIGNOFF_DIR)
lipod::run_ngspice pulling.sp pulling.log
cd $here

# ----------------------------------------------------------------------------
# Swing over the whole beats after start-up
# ----------------------------------------------------------------------------

set file [file join $env(SIGNOFF_DIR) rings.txt]
lassign [lipod::read_wave $file 1] times reference
lassign [lipod::read_wave $file 3] times stress
set level [expr {$vdd / 2.0}]
set edges_ref [lipod::crossings $times $reference $level rise]
set edges_str [lipod::crossings $times $stress $level rise]
set until [lipod::beat_window $edges_ref $edges_str $from]
if {$until eq ""} {
    error "lipod: no whole beat fits between [expr {$from * 1e9}] and [expr {$stop * 1e9}] ns"
}
set swing [lipod::period_swing $edges_ref $from $until]
set gap [expr {1.0 - [lipod::mean_period $edges_ref] / [lipod::mean_period $edges_str]}]

puts [format "pulling: %d reference cycles from %.1f to %.1f ns" \
    [dict get $swing cycles] [expr {$from * 1e9}] [expr {$until * 1e9}]]
puts [format "period_ref_ns = %.6g" [expr {[dict get $swing mean] * 1e9}]]
puts [format "gap_code0_pct = %.6g" [expr {$gap * 100.0}]]
puts [format "swing_ppm = %.6g" [dict get $swing ppm]]
