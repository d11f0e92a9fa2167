# ----------------------------------------------------------------------------
# dc.test : DC-stress device pick and held nodes
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require lipod

set cases [file join [file dirname [file normalize [info script]]] cases]
set core  [viewFile [file join $cases dc_core.spice]]

proc paths {devices} {
    lmap device $devices { dict get $device path }
}

proc pick {cells {ring str}} {
    lipod::dc_stressed [lipod::ring_devices $cells $ring] $ring
}

customMatch near {apply {{expected actual} {
    foreach {name value} $expected {
        if {![dict exists $actual $name] || abs([dict get $actual $name] - $value) > 1e-9} {
            return 0
        }
    }
    expr {[dict size $actual] == [llength $expected] / 2}
}}}

# ----------------------------------------------------------------------------
# Device pick
# ----------------------------------------------------------------------------

test pick-1 {nfets with the gate high and pfets with the gate low, drain and source either way} -body {
    paths [pick [lipod::read_netlist $core]]
} -result [lmap name {x1 x2 x5 x6 x9 x10 x13 x14 x17 x18 x21 x23} { string cat xdut.xcore. $name }]

test pick-2 {six of each type, with their summed widths} -body {
    lipod::device_totals [pick [lipod::read_netlist $core]]
} -result {nfet_count 6 pfet_count 6 nfet_w_um 11.84 pfet_w_um 26.4}

test pick-3 {the ring's own subcircuit gives the same set} -body {
    set cells [lipod::read_netlist $core]
    lipod::check_totals [lipod::device_totals [pick $cells]] \
        [lipod::device_totals [lipod::dc_stressed [lipod::kit_devices $cells ring x] str x]]
} -result {nfet_count 6 pfet_count 6 nfet_w_um 11.84 pfet_w_um 26.4}

test pick-4 {the loop devices that set the period are all in the set} -body {
    set picked {}
    foreach device [pick [lipod::read_netlist $core]] {
        set stage [lipod::device_stage $device str]
        if {[string match stage* $stage]} {
            lappend picked [expr {[string match *nfet* [dict get $device model]] ? "n" : "p"}]$stage
        }
    }
    lsort $picked
} -result {nstage0 nstage1 nstage3 nstage5 pstage0 pstage2 pstage4 pstage6}

test pick-5 {core nets are named in the ring's terms} -body {
    lmap net {xdut.xcore.xring_str_ring1 xdut.xcore.en_str xdut.xcore.tap_str xdut.xcore.str_b x.buffer_a} {
        lipod::ring_net $net str [expr {[string match x.* $net] ? "x" : "xdut.xcore"}]
    }
} -result {ring1 en tap out_b buffer_a}

test pick-6 {a gate net without a static level fails} -body {
    lipod::dc_stressed [list [dict create path x.m model sky130_fd_pr__nfet_01v8 \
        nets {xdut.xcore.xring_str_ring1 xdut.xcore.xring_str_ring7 xdut.xcore.vss xdut.xcore.vss}]] str
} -returnCodes error -match glob -result {*gate net 'ring7' of x.m has no level*}

test pick-7 {a device of another kind fails} -body {
    lipod::dc_stressed [list [dict create path x.r model sky130_fd_pr__res_generic nets {a xdut.xcore.en_str b}]] str
} -returnCodes error -match glob -result {*neither nfet nor pfet*}

test pick-8 {a set with no stressed device fails} -body {
    lipod::dc_stressed [list [dict create path x.m model sky130_fd_pr__pfet_01v8 \
        nets {xdut.xcore.xring_str_ring1 xdut.xcore.xring_str_ring0 xdut.xcore.vring_str xdut.xcore.vring_str}]] str
} -returnCodes error -match glob -result {*no device of ring str*}

# ----------------------------------------------------------------------------
# Held nodes
# ----------------------------------------------------------------------------

test hold-1 {distances against the rail sample by sample, settling left out} -body {
    lipod::hold_distances [file join $cases dc_hold_good.txt] {high low} {1 0} 1.5e-8
} -match near -result {high 0.035 low 0.02}

test hold-2 {the window start is inclusive} -body {
    lipod::hold_distances [file join $cases dc_hold_good.txt] {high low} {1 0} 3e-8
} -match near -result {high 0.035 low 0.01}

test hold-3 {a window after the last sample fails} -body {
    lipod::hold_distances [file join $cases dc_hold_good.txt] {high low} {1 0} 4e-8
} -returnCodes error -match glob -result {*no sample from 4e-8 s on*}

test hold-4 {a sample that is not a number fails} -body {
    lipod::hold_distances [file join $cases dc_hold_garbled.txt] {high low} {1 0} 1.5e-8
} -returnCodes error -match glob -result {*low at 2.000000000e-08 s*not a number*}

test hold-5 {a sample of text fails} -body {
    lipod::hold_distances [file join $cases dc_hold_text.txt] {high low} {1 0} 1.5e-8
} -returnCodes error -match glob -result {*line 2 is not numeric*}

test hold-6 {a node missing from the file fails} -body {
    lipod::hold_distances [file join $cases dc_hold_short.txt] {high low} {1 0} 1.5e-8
} -returnCodes error -match glob -result {*line 1 has 4 columns*}

test hold-7 {a missing file fails} -body {
    lipod::hold_distances [file join $cases dc_hold_none.txt] {high low} {1 0} 1.5e-8
} -returnCodes error -match glob -result {*no waveform file*}

test hold-8 {a level other than 0 or 1 fails} -body {
    lipod::hold_distances [file join $cases dc_hold_good.txt] {high low} {1 high} 1.5e-8
} -returnCodes error -match glob -result {*level 'high' of low*}

test hold-9 {levels and names of unequal count fail} -body {
    lipod::hold_distances [file join $cases dc_hold_good.txt] {high low} {1} 1.5e-8
} -returnCodes error -match glob -result {*1 levels for 2 nodes*}

test worst-1 {the larger distance, first in the list} -body {
    lipod::worst_node {ring1 0.03 tap_str 0.01}
} -result {ring1 0.03}

test worst-2 {the larger distance, last in the list} -body {
    lipod::worst_node {ring1 0.01 tap_str 0.03}
} -result {tap_str 0.03}

test worst-3 {no node fails} -body {
    lipod::worst_node {}
} -returnCodes error -match glob -result {*no node*}

test worst-4 {a garbled distance fails} -body {
    lipod::worst_node {ring1 0.01 tap_str -}
} -returnCodes error -match glob -result {*'-' of tap_str is not a number*}

cleanupTests
