# ----------------------------------------------------------------------------
# lipod_count.sdc : constraints of the count logic
# ----------------------------------------------------------------------------
# LIPOD_PAIRING (ss or ff) picks the pairing of spice/lipod_timing.spice.
# ORFS reads a copy of this file, so the flow names the project's root in
# LIPOD_ROOT.

if {[info exists ::env(LIPOD_ROOT)]} {
    set flow_root $::env(LIPOD_ROOT)
} else {
    set flow_root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $flow_root tcl flow flow.tcl]

if {![info exists ::env(LIPOD_PAIRING)]} {
    error "lipod_count.sdc: LIPOD_PAIRING is not set"
}
set pairing  $::env(LIPOD_PAIRING)
set pairings [lipod::flow::read_pairings [file join $flow_root spice lipod_timing.spice]]
if {![dict exists $pairings $pairing]} {
    error "lipod_count.sdc: no pairing $pairing in spice/lipod_timing.spice"
}
set period [dict get $pairings $pairing period_ns]

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk_ref -period $period [get_ports clk_ref]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_1 -pin X [get_ports clk_ref]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1    -pin X [get_ports {beat beat_edge rst_n meas}]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Detector outputs
# ----------------------------------------------------------------------------
# beat and beat_edge move after a rising reference edge at the clk_ref pin,
# by the detector's clock-to-output delay plus the drift of the stress edge
# at the smallest count in range (flow/detector.sp, make flow-detector, on
# the drawn detector's extracted netlist at every supply and temperature
# end). They count from the port, not from the tree, because the detector
# is clocked ahead of it, so the tree's delay counts against setup into the
# falling-edge first stage and for its hold.

# Falls of beat, and edge pulses from bounce on a fall, follow a falling
# reference edge instead and reach the first stage near its own edge. They
# never start or close a count, and the second stage resolves them.

# The least delay is the clock-to-output delay from the stress edge, at
# 1.89 V and -20 C (ss 371 ps, ff 247 ps). The greatest is at 1.71 V and
# -20 C (ss 1190 ps, ff 786 ps). Both are rounded outwards.

#                 min     max     (ns)
set detector {
    ss          {0.37    1.20}
    ff          {0.24    0.79}
}
lassign [dict get $detector $pairing] detector_min detector_max

set_input_delay -clock clk_ref -max $detector_max [get_ports {beat beat_edge}]
set_input_delay -clock clk_ref -min $detector_min [get_ports {beat beat_edge}]

# ----------------------------------------------------------------------------
# Asynchronous inputs and results
# ----------------------------------------------------------------------------
# rst_n and meas reach only reset pins, and the run domain is released
# through its own synchroniser. n, done and ovf are read by firmware after
# done has risen. Each keeps a bound of one period and has no hold check.

set_max_delay -ignore_clock_latency $period -from [get_ports {rst_n meas}]
set_false_path -hold -from [get_ports {rst_n meas}]

set_max_delay -ignore_clock_latency $period -to [all_outputs]
set_false_path -hold -to [all_outputs]
