# ----------------------------------------------------------------------------
# flow.tcl : timing and routing figures of the routed count logic
# ----------------------------------------------------------------------------
# tclsh tcl/bench/flow.tcl [WORK]. Reads what make flow built under WORK
# (build/flow by default), times the routed design at every pairing of
# spice/lipod_timing.spice, checks its routing and prints the figures.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl flow flow.tcl]

set work [file normalize [file join $root [expr {[llength $argv] ? [lindex $argv 0] : "build/flow"}]]]
set results [file join $work results sky130hd lipod_count base]
set reports [file join $work reports sky130hd lipod_count base]
set logs    [file join $work logs sky130hd lipod_count base]
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set out $::env(SIGNOFF_DIR)
} else {
    set out [file join $work bench]
}
file mkdir $out

foreach path [list [file join $results 6_final.odb] [file join $results 6_final.spef] \
                   [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.log]] {
    if {![file readable $path]} {
        error "flow: $path cannot be read; run make flow first" {} {LIPOD FLOW}
    }
}
if {[auto_execok openroad] eq ""} {
    error "flow: openroad is not on PATH" {} {LIPOD TOOL}
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# One openroad run of a flow script, its output kept in the run folder.
proc openroad_run {script log settings} {
    global root results
    foreach {name value} [list LIPOD_ROOT $root FLOW_RESULTS $results {*}$settings] {
        set ::env($name) $value
    }
    if {[catch {exec openroad -no_init -threads 2 -exit [file join $root flow $script] > $log 2>@1} message]} {
        error "flow: openroad $script failed ($message); see $log" {} {LIPOD RUN}
    }
    return [read_text $log]
}

proc figure {name value} {
    if {![string is double -strict $value]} {
        error "flow: figure $name is '$value'" {} {LIPOD RUN}
    }
    puts [format "%s = %.6g" $name $value]
    flush stdout
}

# ----------------------------------------------------------------------------
# Timing at each pairing
# ----------------------------------------------------------------------------

set pairings [lipod::flow::read_pairings [file join $root spice lipod_timing.spice]]
set timing [dict create]
foreach pairing [dict keys $pairings] {
    set report [file join $out sta_$pairing.rpt]
    file delete $report
    openroad_run sta.tcl [file join $out sta_$pairing.log] \
        [list LIPOD_PAIRING $pairing FLOW_REPORT $report]
    if {![file readable $report]} {
        error "flow: the timing run of pairing $pairing wrote no report" {} {LIPOD RUN}
    }
    set found [lipod::flow::sta_report [read_text $report]]
    if {[dict get $found pairing] ne $pairing} {
        error "flow: the report of pairing $pairing names [dict get $found pairing]" {} {LIPOD RUN}
    }
    if {abs([dict get $found period_ns] - [dict get $pairings $pairing period_ns]) > 1e-6} {
        error "flow: pairing $pairing was timed at [dict get $found period_ns] ns" {} {LIPOD RUN}
    }
    dict set timing $pairing $found
}

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

set markers [lipod::flow::drc_markers [read_text [file join $reports 5_route_drc.rpt]] \
                 [read_text [file join $logs 5_2_route.log]]]
set route [lipod::flow::route_report [openroad_run route.tcl [file join $out route.log] {}]]
set antennas [expr {[dict get $route antenna_nets] + [dict get $route antenna_pins]}]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# The four judged figures are the worst over the pairings.

foreach {name key} {setup_slack_ns setup_ns hold_slack_ns hold_ns pulse_slack_ns pulse_ns} {
    figure $name [lipod::flow::least [lmap pairing [dict keys $timing] {dict get $timing $pairing $key}]]
}
figure route_violations [expr {$markers + [dict get $route opens] + $antennas}]

foreach pairing [dict keys $timing] {
    foreach {name key} {setup_slack setup_ns hold_slack hold_ns pulse_slack pulse_ns} {
        figure ${name}_${pairing}_ns [dict get $timing $pairing $key]
    }
}
figure drc_markers        $markers
figure opens              [dict get $route opens]
figure antenna_violations $antennas
figure cells              [dict get $route cells]
figure core_area_um2      [dict get $route core_area_um2]
figure cell_area_um2      [dict get $route cell_area_um2]
