# ----------------------------------------------------------------------------
# aging.test : netlist walk and aging lines
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require lipod

set netlist [viewFile [file join [file dirname [file normalize [info script]]] cases two_rings.spice]]

test walk-1 {devices of the stress ring only} -body {
    set cells [lipod::read_netlist $netlist]
    set found {}
    foreach device [lipod::kit_devices $cells pair xdut] {
        if {[string match xdut.xstress.* [dict get $device path]]} {
            lappend found [dict get $device path]
        }
    }
    set found
} -result {xdut.xstress.xm1 xdut.xstress.xm2}

test walk-2 {nets are named from the top} -body {
    set cells [lipod::read_netlist $netlist]
    dict get [lindex [lipod::kit_devices $cells pair xdut] 0] nets
} -result {xdut.y a vdd vdd}

test walk-3 {a missing top cell fails} -body {
    lipod::kit_devices [lipod::read_netlist $netlist] nocell xdut
} -returnCodes error -match glob -result {*not in the netlist*}

set core [viewFile [file join [file dirname [file normalize [info script]]] cases renumbered_core.spice]]

proc paths {devices} {
    lmap device $devices { dict get $device path }
}

test ring-1 {stress-ring devices of a renumbered core, by their nets} -body {
    paths [lipod::ring_devices [lipod::read_netlist $core] str]
} -result {xdut.xcore.x0 xdut.xcore.x1 xdut.xcore.x2 xdut.xcore.x3 xdut.xcore.x4}

test ring-2 {header, clamp and dummy bank are never picked} -body {
    set picked [paths [lipod::ring_devices [lipod::read_netlist $core] str]]
    lmap name {x5 x6 x7 x8 x9 x10} { expr {"xdut.xcore.$name" in $picked} }
} -result {0 0 0 0 0 0}

test ring-3 {reference-ring devices of the same core} -body {
    paths [lipod::ring_devices [lipod::read_netlist $core] ref]
} -result {xdut.xcore.x9 xdut.xcore.x10}

test ring-4 {the same ring through a subcircuit} -body {
    paths [lipod::ring_devices [lipod::read_netlist $core] str core_schematic]
} -result {xdut.xcore.xring_str.xmp0 xdut.xcore.xring_str.xmn0a xdut.xcore.xring_str.xmn0b xdut.xcore.xring_str.xmp3 xdut.xcore.xring_str.xmna2}

test ring-5 {an unknown ring fails} -body {
    lipod::ring_devices [lipod::read_netlist $core] fresh
} -returnCodes error -match glob -result {*neither ref nor str*}

test totals-1 {counts and summed widths, in um whatever the unit} -body {
    set cells [lipod::read_netlist $core]
    list [lipod::device_totals [lipod::ring_devices $cells str]] \
         [lipod::device_totals [lipod::ring_devices $cells ref]]
} -result {{nfet_count 3 pfet_count 2 nfet_w_um 6.6 pfet_w_um 11.2} {nfet_count 2 pfet_count 0 nfet_w_um 3.8 pfet_w_um 0.0}}

test totals-2 {the flat and the hierarchical ring agree} -body {
    set cells [lipod::read_netlist $core]
    lipod::check_totals [lipod::device_totals [lipod::ring_devices $cells str]] \
                        [lipod::device_totals [lipod::ring_devices $cells str core_schematic]]
} -result {nfet_count 3 pfet_count 2 nfet_w_um 6.6 pfet_w_um 11.2}

test totals-3 {a missing device fails the check} -body {
    set cells [lipod::read_netlist $core]
    set found [lipod::device_totals [lrange [lipod::ring_devices $cells str] 1 end]]
    lipod::check_totals $found [lipod::device_totals [lipod::ring_devices $cells str]]
} -returnCodes error -match glob -result {*pfet_count 1 found, 2 in the schematic*}

test totals-4 {a width that differs fails the check} -body {
    set cells [lipod::read_netlist $core]
    set expected [lipod::device_totals [lipod::ring_devices $cells str]]
    dict set expected nfet_w_um 6.7
    lipod::check_totals [lipod::device_totals [lipod::ring_devices $cells str]] $expected
} -returnCodes error -match glob -result {*nfet_w_um 6.6 found, 6.7*}

test lines-1 {nfets gain and pfets lose the shift, added to the kit value} -body {
    set devices [list \
        [dict create path xdut.xstress.xm1 model sky130_fd_pr__pfet_01v8 nets {}] \
        [dict create path xdut.xstress.xm2 model sky130_fd_pr__nfet_01v8 nets {}]]
    concat [lipod::aging_save $devices] [lipod::aging_lines $devices 0.02]
} -result [list \
    {let age_0 = @m.xdut.xstress.xm1.msky130_fd_pr__pfet_01v8[delvto]} \
    {let age_1 = @m.xdut.xstress.xm2.msky130_fd_pr__nfet_01v8[delvto]} \
    {alter @m.xdut.xstress.xm1.msky130_fd_pr__pfet_01v8[delvto] = age_0 - 0.02} \
    {alter @m.xdut.xstress.xm2.msky130_fd_pr__nfet_01v8[delvto] = age_1 + 0.02}]

test lines-2 {a shift of zero writes back the kit value} -body {
    lipod::aging_lines [list [dict create path x.m model sky130_fd_pr__nfet_01v8 nets {}]] 0
} -result {{alter @m.x.m.msky130_fd_pr__nfet_01v8[delvto] = age_0 + 0}}

test lines-3 {a garbled shift fails} -body {
    lipod::aging_lines [list [dict create path x.m model sky130_fd_pr__nfet_01v8 nets {}]] 20mV
} -returnCodes error -match glob -result {*not a number*}

test lines-4 {no devices fail} -body {
    lipod::aging_lines {} 0.01
} -returnCodes error -match glob -result {*no device*}

test lines-5 {each device takes its own shift} -body {
    set devices [list \
        [dict create path x.a model sky130_fd_pr__nfet_01v8 nets {}] \
        [dict create path x.b model sky130_fd_pr__pfet_01v8 nets {}]]
    lipod::threshold_lines $devices {0.003 -0.001} grad
} -result [list \
    {alter @m.x.a.msky130_fd_pr__nfet_01v8[delvto] = grad_0 + 0.003} \
    {alter @m.x.b.msky130_fd_pr__pfet_01v8[delvto] = grad_1 - -0.001}]

test lines-6 {a shift list of another length fails} -body {
    lipod::threshold_lines [list [dict create path x.a model sky130_fd_pr__nfet_01v8 nets {}]] {0.001 0.002}
} -returnCodes error -match glob -result {*2 shifts for 1 devices*}

test stage-1 {each device of the renumbered core takes its stage from a ring net} -body {
    set cells [lipod::read_netlist $core]
    lmap device [lipod::ring_devices $cells str] { lipod::device_stage $device str }
} -result {stage0 stage0 stage0 stage3 buf_a2}

test stage-2 {the reference ring's stages, drain and source either way} -body {
    set cells [lipod::read_netlist $core]
    set devices [lipod::ring_devices $cells ref]
    set swapped [lindex $devices 0]
    lassign [dict get $swapped nets] drain gate source body
    dict set swapped nets [list $source $gate $drain $body]
    lmap device [list {*}$devices $swapped] { lipod::device_stage $device ref }
} -result {stage1 buf_a2 stage1}

test stage-3 {a device on two stages fails} -body {
    lipod::device_stage [dict create path x.m nets {xdut.xcore.xring_ref_ring1 g xdut.xcore.xring_ref_ring2}] ref
} -returnCodes error -match glob -result {*no single stage*}

test stage-4 {a device off the ring fails} -body {
    lipod::device_stage [dict create path x.m nets {xdut.xcore.vring_ref g xdut.xcore.vss}] ref
} -returnCodes error -match glob -result {*no single stage*}

test figures-1 {printed figures are read} -body {
    lipod::figures "x\nperiod = 2.5e-09\nn1 = 95\n" {period n1}
} -result {period 2.5e-09 n1 95}

test figures-2 {a missing figure fails} -body {
    lipod::figures "period = 2.5e-09\n" {period n1}
} -returnCodes error -match glob -result {*no line 'n1*}

test figures-3 {a garbled figure fails} -body {
    lipod::figures "n1 = nan\n" {n1}
} -returnCodes error -match glob -result {*not a number*}

test figures-4 {a figure printed twice fails} -body {
    lipod::figures "n1 = 95\nn1 = 96\n" {n1}
} -returnCodes error -match glob -result {*2 times*}

cleanupTests
