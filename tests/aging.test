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
