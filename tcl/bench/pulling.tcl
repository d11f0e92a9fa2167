# ----------------------------------------------------------------------------
# pulling.tcl : reference period swing over one beat, core alone
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require lipod

set corner [lipod::bench::corner]
set vdd    [dict get $corner vdd]
set dir    [dict get $corner dir]

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# One beat at code 0 is 30 to 60 reference cycles at every corner, so 250 ns
# holds a whole beat after 30 ns of start-up.

set from 30e-9
set stop 250e-9
set deck [lipod::bench::write_deck "Lipod core alone: ring pulling at code 0" \
    [dict create <STOP> $stop] bench/pulling.cir pulling.sp]
set here [pwd]
cd $dir
lipod::run_ngspice pulling.sp pulling.log
cd $here

# ----------------------------------------------------------------------------
# Swing over the whole beats after start-up
# ----------------------------------------------------------------------------

set file [file join $dir rings.txt]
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
set gap [expr {1.0 - [dict get $swing mean] / [dict get [lipod::period_swing $edges_str $from $until] mean]}]

puts [format "pulling: %d reference cycles from %.1f to %.1f ns" \
    [dict get $swing cycles] [expr {$from * 1e9}] [expr {$until * 1e9}]]
lipod::bench::figure period_ref_ns [expr {[dict get $swing mean] * 1e9}]
lipod::bench::figure gap_code0_pct [expr {$gap * 100.0}]
lipod::bench::figure swing_ppm     [dict get $swing ppm]
