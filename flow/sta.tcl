# ----------------------------------------------------------------------------
# sta.tcl : one pairing's timing of the routed count logic
# ----------------------------------------------------------------------------
# openroad -no_init -exit flow/sta.tcl, with LIPOD_ROOT, LIPOD_PAIRING,
# FLOW_RESULTS (the ORFS results folder) and FLOW_REPORT set. The routed
# design is read with ORFS's SPEF of it and the pairing's Liberty alone.

foreach name {LIPOD_ROOT LIPOD_PAIRING FLOW_RESULTS FLOW_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "sta.tcl: $name is not set"
        exit 1
    }
}
set root    $::env(LIPOD_ROOT)
set pairing $::env(LIPOD_PAIRING)
set results $::env(FLOW_RESULTS)
set report  $::env(FLOW_REPORT)

source [file join $root tcl flow flow.tcl]
set pairings [lipod::flow::read_pairings [file join $root spice lipod_timing.spice]]
set liberty  [dict get $pairings $pairing liberty]

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

read_liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib $liberty.lib]
read_db      [file join $results 6_final.odb]
read_sdc     [file join $root flow lipod_count.sdc]
set_propagated_clock [all_clocks]
read_spef    [file join $results 6_final.spef]

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
# The summary comes first and the paths behind it after.

set channel [open $report w]
puts $channel "pairing $pairing liberty $liberty period [dict get $pairings $pairing period_ns]"
close $channel

report_worst_slack -max -digits 4                                  >> $report
report_worst_slack -min -digits 4                                  >> $report
report_check_types -min_pulse_width -digits 4                      >> $report
report_parasitic_annotation                                        >> $report
report_checks -path_delay max -group_path_count 3 -digits 4        >> $report
report_checks -path_delay min -group_path_count 3 -digits 4        >> $report
report_checks -path_delay min_max -through [get_ports {beat beat_edge}] -digits 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
