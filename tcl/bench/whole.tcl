# ----------------------------------------------------------------------------
# whole.tcl : whole-circuit measurement with the count logic
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require lipod

set mode [lindex $argv 0]
if {$mode ni {function meas_time power powerdown dc_hold dc_meas_time}} {
    error "usage: whole.tcl function|meas_time|power|powerdown|dc_hold|dc_meas_time"
}
set corner [lipod::bench::corner]
set vdd    [dict get $corner vdd]

# ----------------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------------

set t_stress 2e-9
set t_meas   15e-9
set settle   25e-9
set t_off    {}
if {$mode eq "powerdown"} {
    set t_off 60e-9
}
if {$mode eq "dc_hold"} {
    set t_meas 1
}
if {[string match dc_* $mode]} {
    set fields [lipod::bench::dc_stress_then_measure $t_stress $t_meas $t_off]
} else {
    set fields [lipod::bench::stress_then_measure $t_stress $t_meas $t_off]
}
set deck [lipod::bench::write_deck "lipod $mode" $fields]

# stress-ring nodes and their levels in DC stress
set held {
    xdut.xcore.xring_str_ring0 ring0
    xdut.xcore.xring_str_ring1 ring1
    xdut.xcore.xring_str_ring2 ring2
    xdut.xcore.tap_str         tap
    xdut.xcore.xring_str_ring4 ring4
    xdut.xcore.xring_str_ring5 ring5
    xdut.xcore.xring_str_ring6 ring6
    xdut.str_out               out_a
    xdut.str_dummy             out_b
}
set stack xdut.xcore.xring_str_nand_stack

lipod::bench::open_session $deck
if {$mode eq "dc_hold"} {
    set nodes [concat xdut.xcore.vring_str [dict keys $held] xdut.xcore.vring_ref $stack]
    lipod::bench::command "save [join [lmap node $nodes {string cat v( $node )}]] i(vvdd) i(vvstress)"
} else {
    lipod::bench::command "save [lipod::bench::ring_vectors] v(xdut.xcore.vring_ref) v(done) v(ovf) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) i(vvdd) i(vvstress)"
}

namespace import lipod::bench::measure

# ----------------------------------------------------------------------------
# Power-down
# ----------------------------------------------------------------------------
# Both rails after the rings have stopped, averaged over the last 50 ns.

if {$mode eq "powerdown"} {
    set stop [expr {$t_off + 200e-9}]
    lipod::bench::command "tran $lipod::bench::step $stop"
    set from [expr {$stop - 50e-9}]
    set i_vdd     [measure "avg i(vvdd) from=$from to=$stop" i_vdd]
    set i_vstress [measure "avg i(vvstress) from=$from to=$stop" i_vstress]
    lipod::bench::close_session
    lipod::bench::figure i_vdd_ua     [expr {-$i_vdd * 1e6}]
    lipod::bench::figure i_vstress_ua [expr {-$i_vstress * 1e6}]
    lipod::bench::figure i_off_ua     [expr {abs($i_vdd) * 1e6 + abs($i_vstress) * 1e6}]
    lipod::bench::cpu_figure
    exit 0
}

# ----------------------------------------------------------------------------
# DC hold
# ----------------------------------------------------------------------------
# meas never rises. Each held node is taken against its level over the last
# 30 ns, a high node against the stress ring's rail sample by sample, and the
# reference rail against vss. The NAND's stack node floats between two off
# devices, so it is printed and not held.

if {$mode eq "dc_hold"} {
    set stop 100e-9
    set from 70e-9
    lipod::bench::command "tran $lipod::bench::step $stop"
    set file [file join [dict get $corner dir] hold.txt]
    lipod::bench::command "wrdata $file [join [lmap node [lrange $nodes 0 end-1] {string cat v( $node )}]]"

    set names  [concat [dict keys $held] xdut.xcore.vring_ref]
    set levels [concat [lmap local [dict values $held] { dict get $::lipod::dc_levels $local }] 0]
    set distances [lipod::hold_distances $file $names $levels $from]
    set rail_ref [dict get $distances xdut.xcore.vring_ref]
    set worst [lindex [lipod::worst_node [dict remove $distances xdut.xcore.vring_ref]] 1]

    set rail_str  [measure "avg v(xdut.xcore.vring_str) from=$from to=$stop" rail_str]
    set v_stack   [measure "avg v($stack) from=$from to=$stop" v_stack]
    set i_vstress [measure "avg i(vvstress) from=$from to=$stop" i_vstress]
    set i_vdd     [measure "avg i(vvdd) from=$from to=$stop" i_vdd]
    lipod::bench::close_session

    foreach {node local} $held {
        lipod::bench::figure hold_${local}_mv [expr {[dict get $distances $node] * 1e3}]
    }
    lipod::bench::figure hold_mv      [expr {$worst * 1e3}]
    lipod::bench::figure stack_mv     [expr {$v_stack * 1e3}]
    lipod::bench::figure rail_str_mv  [expr {$rail_str * 1e3}]
    lipod::bench::figure ref_rail_mv  [expr {$rail_ref * 1e3}]
    lipod::bench::figure i_vstress_ua [expr {-$i_vstress * 1e6}]
    lipod::bench::figure i_vdd_ua     [expr {-$i_vdd * 1e6}]
    lipod::bench::cpu_figure
    exit 0
}

# ----------------------------------------------------------------------------
# Trim and whole run
# ----------------------------------------------------------------------------
# The run ends 2 ns after done, or at the latest after a full wait and one
# beat at the trimmed count, with half as much again for the corner.

set trim  [lipod::bench::trim [expr {$t_meas + $settle + 40e-9}] [expr {$t_meas + $settle}]]
set probe [lipod::bench::ring_count [expr {$t_meas + $settle + 40e-9}] [expr {$t_meas + $settle}] $vdd]
set stop  [expr {$t_meas + 2.3 * [dict get $probe n] * [dict get $probe period_ref] + 60e-9}]

# The power run takes the routed count logic on transistors, clocked by the
# reference ring, in a deck of its own at the code that the search found.
if {$mode eq "power"} {
    lipod::bench::close_session
    set fields [dict merge $fields [dict create <LOGIC> [lipod::bench::logic_fixture routed]]]
    set deck [lipod::bench::write_deck "lipod $mode, routed count logic" $fields bench/whole.cir lipod_routed.sp]
    lipod::bench::open_session $deck
    lipod::bench::command "save [lipod::bench::ring_vectors] v(xdut.xcore.vring_ref) v(done) v(ovf) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) i(vvdd) i(vvstress) i(vvcount)"
    lipod::bench::conditions $vdd [dict get $corner temp]
    lipod::bench::set_code [dict get $trim code] $vdd
}
set run   [lipod::bench::ring_count $stop [expr {$t_meas + $settle}] $vdd {} 0 1]

set result [lipod::bench::latched $vdd]
set t_done [dict get $result t_done]
set count  [dict get $result count]
set rail_ref [measure "max v(xdut.xcore.vring_ref) from=[expr {$t_meas - 10e-9}] to=$t_meas" rail_ref]
set p_from [expr {$t_meas + $settle}]
set i_vdd     [measure "avg i(vvdd) from=$p_from to=$t_done" i_vdd]
set i_vstress [measure "avg i(vvstress) from=$p_from to=$t_done" i_vstress]
if {$mode eq "power"} {
    set i_count [measure "avg i(vvcount) from=$p_from to=$t_done" i_count]
}
lipod::bench::close_session

if {[dict get $result overflow]} {
    error "lipod: the count overflowed (n $count)"
}

# ----------------------------------------------------------------------------
# Ring-period count and start-up
# ----------------------------------------------------------------------------

set edges_ref [lipod::bench::_after [dict get $run edges_ref] $p_from]
set edges_str [lipod::bench::_after [dict get $run edges_stress] $p_from]
set period_ref [lipod::mean_period $edges_ref]
set n_periods [lipod::count_from_periods $period_ref [lipod::mean_period $edges_str]]

set fourth_ref [lindex [lipod::bench::_after [dict get $run edges_ref] $t_meas] 3]
set fourth_str [lindex [lipod::bench::_after [dict get $run edges_stress] $t_meas] 3]
if {$fourth_ref eq "" || $fourth_str eq ""} {
    error "lipod: a ring made fewer than four swings after meas"
}

lipod::bench::figure trim_code [dict get $trim code]
lipod::bench::figure n_counted $count
lipod::bench::figure n_periods $n_periods
lipod::bench::figure f_ref_mhz [expr {1e-6 / $period_ref}]

switch -- $mode {
    function {
        lipod::bench::figure count_error [expr {abs($count - $n_periods)}]
        lipod::bench::figure startup_ns  [expr {(max($fourth_ref, $fourth_str) - $t_meas) * 1e9}]
    }
    meas_time - dc_meas_time {
        lipod::bench::figure ref_rail_mv [expr {$rail_ref * 1e3}]
        lipod::bench::figure t_valid_us  [expr {($t_done - $t_meas) * 1e6}]
    }
    power {
        # The analog blocks' rails and the count logic's supply, from 25 ns
        # after meas rises to done; the input cells' supply is left out.
        set vstress  [dict get $corner vstress]
        set p_analog [expr {(abs($i_vdd) * $vdd + abs($i_vstress) * $vstress) * 1e3}]
        set p_logic  [expr {abs($i_count) * $vdd * 1e3}]
        lipod::bench::figure p_vdd_mw     [expr {-$i_vdd * $vdd * 1e3}]
        lipod::bench::figure p_vstress_mw [expr {-$i_vstress * $vstress * 1e3}]
        lipod::bench::figure p_analog_mw  $p_analog
        lipod::bench::figure p_logic_mw   $p_logic
        lipod::bench::figure p_measure_mw [expr {$p_analog + $p_logic}]
    }
}

lipod::bench::cpu_figure
