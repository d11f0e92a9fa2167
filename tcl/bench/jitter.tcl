# ----------------------------------------------------------------------------
# jitter.tcl : three-sigma spread of N, an estimate from .noise
# ----------------------------------------------------------------------------
# This is an estimate, not a transient with noise: ngspice's transient has
# no device noise. The whole circuit gives the operating point (trimmed
# count, ring periods, ring rail currents); a .noise run of the ring's own
# inverter devices at that current gives their noise spectra; and
# lipod::jitter_counts turns both into the spread of N (tcl/lipod/jitter.tcl
# holds the equations and what they leave out).
#
# The ring's effective charging current is taken as its rail's mean current:
# with C V charged on M nodes each period and td = T / 2M,
# I = C V / (2 td) = I_rail. signoff renumbers the extracted core's devices,
# so no header current can be probed, and each rail's current is taken as
# half the vdd current in measure mode. That current also feeds the output
# buffers, the detector and the dummy clock load, so it is a little high and
# the estimate a little low.

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require lipod

set corner [lipod::bench::corner]
set vdd    [dict get $corner vdd]
set dir    [dict get $corner dir]
set root   $lipod::bench::root

# Flicker noise is integrated from f_low, readings repeated within a second.
set f_low  [lipod::bench::parameter f_low 1]
set stages 7

# ----------------------------------------------------------------------------
# Operating point of the whole circuit
# ----------------------------------------------------------------------------

set run  [lipod::bench::ring_deck "lipod jitter"]
set deck [dict get $run deck]
set from [dict get $run from]
set stop [dict get $run stop]

lipod::bench::open_session $deck
lipod::bench::command "save [lipod::bench::ring_vectors] i(vvdd)"
set trim [lipod::bench::trim $stop $from]
set here [lipod::bench::stage_count $stop $from $vdd]
set i_vdd [expr {abs([lipod::bench::measure "avg i(vvdd) from=$from to=$stop" i_vdd])}]
lipod::bench::close_session
if {![dict exists $here n]} {
    error "lipod: the trimmed reference is not faster than the stress ring at this corner" {} {LIPOD RUN}
}
set count   [dict get $here n]
set period  [expr {0.5 * ([dict get $here period_ref] + [dict get $here period_stress])}]
set current [expr {0.5 * $i_vdd}]

# ----------------------------------------------------------------------------
# Noise of the inverter devices
# ----------------------------------------------------------------------------
# The sizes are those of the stress ring's first inverter stage (drains on
# ring1), found by connectivity, so an extracted core serves as well.

set sizes [dict create]
foreach device [dict get [lipod::bench::ring_devices str] devices] {
    set drain [lipod::core_net [lindex [dict get $device nets] 0] xdut.xcore]
    if {$drain ne "xring_str_ring1"} continue
    set kind [expr {[string match *nfet* [dict get $device model]] ? "nfet" : "pfet"}]
    dict set sizes $kind [join [lmap {key value} [dict get $device params] {string cat $key = $value}]]
}
foreach kind {nfet pfet} {
    if {![dict exists $sizes $kind]} {
        error "lipod: the stress ring has no $kind on ring1" {} {LIPOD NETLIST}
    }
}

set out_n [file join $dir noise_n.txt]
set out_p [file join $dir noise_p.txt]
file delete -force $out_n $out_p
set noise_deck [lipod::bench::write_deck "lipod jitter noise" [dict create \
    <NFET> [dict get $sizes nfet] \
    <PFET> [dict get $sizes pfet] \
    <VDD> $vdd \
    <CURRENT> [format %.6g $current] \
    <OUT_N> $out_n \
    <OUT_P> $out_p] bench/jitter_noise.cir noise.sp]
set output [lipod::run_ngspice $noise_deck [file join $dir noise.log]]
set bias [lipod::figures $output {vg_n vg_p}]
lassign [lipod::read_wave $out_n 1] freqs s_n
lassign [lipod::read_wave $out_p 1] freqs_p s_p
if {$freqs ne $freqs_p} {
    error "lipod: the nfet and pfet spectra are on different frequencies" {} {LIPOD RUN}
}

# ----------------------------------------------------------------------------
# Spread
# ----------------------------------------------------------------------------

set spread [lipod::jitter_counts $freqs $s_n $s_p $current $period $count $stages $f_low]
lipod::bench::figure trim_code        [dict get $trim code]
lipod::bench::figure n                $count
lipod::bench::figure period_ns        [expr {$period * 1e9}]
lipod::bench::figure i_ring_ua        [expr {$current * 1e6}]
lipod::bench::figure vg_n             [dict get $bias vg_n]
lipod::bench::figure vg_p             [dict get $bias vg_p]
lipod::bench::figure sigma_y_white    [dict get $spread sigma_y_white]
lipod::bench::figure sigma_y_flicker  [dict get $spread sigma_y_flicker]
lipod::bench::figure n_sigma_counts   [dict get $spread sigma_n]
lipod::bench::figure n_3sigma_counts  [dict get $spread n_3sigma]

lipod::bench::cpu_figure
