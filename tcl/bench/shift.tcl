# ----------------------------------------------------------------------------
# shift.tcl : counts before and after aging the stress ring
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require lipod

set mode [expr {$argc ? [lindex $argv 0] : "ac"}]
if {$mode ni {ac dc}} {
    error "usage: shift.tcl ?ac|dc?"
}
set corner [lipod::bench::corner]
set vdd    [dict get $corner vdd]
set target [expr {[lipod::bench::parameter shift_pct] / 100.0}]

# ----------------------------------------------------------------------------
# Deck and stress-ring devices
# ----------------------------------------------------------------------------

set t_stress 2e-9
set t_meas   15e-9
set settle   25e-9
# In DC stress only the devices under gate bias age, and the measurement
# starts from the ring standing still.

if {$mode eq "dc"} {
    set fields [lipod::bench::dc_stress_then_measure $t_stress $t_meas]
    set ring   [lipod::bench::dc_devices str]
} else {
    set fields [lipod::bench::stress_then_measure $t_stress $t_meas]
    set ring   [lipod::bench::ring_devices str]
}
set deck [lipod::bench::write_deck "lipod shift $mode" $fields]
set devices [dict get $ring devices]
set totals [dict get $ring totals]
lipod::bench::figure aged_nfets [dict get $totals nfet_count]
lipod::bench::figure aged_pfets [dict get $totals pfet_count]
lipod::bench::figure aged_w_um  [expr {[dict get $totals nfet_w_um] + [dict get $totals pfet_w_um]}]

lipod::bench::open_session $deck
lipod::bench::command "save [lipod::bench::ring_vectors] v(done) v(ovf) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7)"
foreach line [lipod::aging_save $devices] { lipod::bench::command $line }

proc age {shift} {
    foreach line [lipod::aging_lines $::devices $shift] { lipod::bench::command $line }
}

# ----------------------------------------------------------------------------
# Trim and the fresh count
# ----------------------------------------------------------------------------
# Each figure is printed as its step ends, so a long run shows its progress.
# ngspice takes a changed delvto only at the start of an analysis, so N1 and
# N2 are two whole transients and the logic starts afresh in each.

set short_stop [expr {$t_meas + $settle + 40e-9}]
set short_from [expr {$t_meas + $settle}]
set trim [lipod::bench::trim $short_stop $short_from]
lipod::bench::figure trim_code [dict get $trim code]

proc whole_run {} {
    set stop [expr {$::t_meas + 2.3 * [dict get $::fresh n] * [dict get $::fresh period_ref] + 60e-9}]
    set run [lipod::bench::ring_count $stop $::short_from $::vdd {} 0 1]
    set result [lipod::bench::latched $::vdd]
    if {[dict get $result overflow]} {
        error "lipod: the count overflowed"
    }
    return [dict merge $run $result]
}

age 0
set fresh [lipod::bench::ring_count $short_stop $short_from $vdd]
set fresh_period [dict get $fresh period_stress]
set before [whole_run]
set n1 [dict get $before count]
lipod::bench::figure n1 $n1

# ----------------------------------------------------------------------------
# Aging step
# ----------------------------------------------------------------------------
# The threshold shift for the wanted frequency drop is found on short runs:
# a 20 mV probe gives the slope, and one secant step corrects the bend.

proc drop {shift} {
    age $shift
    set run [lipod::bench::ring_count $::short_stop $::short_from $::vdd]
    return [expr {1.0 - $::fresh_period / [dict get $run period_stress]}]
}

set probe_shift 0.02
set probe_drop [drop $probe_shift]
if {$probe_drop <= 0} {
    error "lipod: a 20 mV shift did not slow the stress ring"
}
set shift [expr {$probe_shift * $target / $probe_drop}]
set first_drop [drop $shift]
set shift [expr {$probe_shift + ($shift - $probe_shift) * ($target - $probe_drop) / ($first_drop - $probe_drop)}]

# The unshifted values written back must give the fresh period again.
age 0
set restored [lipod::bench::ring_count $short_stop $short_from $vdd]
set restore_ppm [expr {abs([dict get $restored period_stress] / $fresh_period - 1.0) * 1e6}]
lipod::bench::figure shift_mv    [expr {$shift * 1e3}]
lipod::bench::figure restore_ppm $restore_ppm

# ----------------------------------------------------------------------------
# Aged count and shift
# ----------------------------------------------------------------------------

age $shift
set after [whole_run]
lipod::bench::close_session

set n2 [dict get $after count]
set measured [expr {[dict get $before period_stress] / [dict get $after period_stress] - 1.0}]
set derived  [lipod::shift $n1 $n2]

lipod::bench::figure n2            $n2
lipod::bench::figure measured_pct  [expr {$measured * 100.0}]
lipod::bench::figure derived_pct   [expr {$derived * 100.0}]
lipod::bench::figure n_drop        [expr {$n1 - $n2}]
lipod::bench::figure error_pts     [expr {abs($derived - $measured) * 100.0}]

lipod::bench::cpu_figure
