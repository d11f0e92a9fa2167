# ----------------------------------------------------------------------------
# coupling.test : capacitance between the two rings' nets
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require lipod

set cases [file join [file dirname [file normalize [info script]]] cases]
set netlist [viewFile [file join $cases coupled_rings.spice]]

proc femto {pairs {switching_only 0}} {
    set sum 0.0
    foreach pair $pairs {
        if {$switching_only && ![dict get $pair switching]} continue
        set sum [expr {$sum + [dict get $pair farad]}]
    }
    return [format %.4f [expr {$sum * 1e15}]]
}

test ring-1 {nets are taken to their ring by whole words} -body {
    lmap net {xring_ref_ring0 tap_str str_b xhead_ref_stress_req vstress vss} { lipod::net_ring $net }
} -result {ref str str ref {} {}}

test ring-2 {a net naming both rings fails} -body {
    lipod::net_ring ref_to_str
} -returnCodes error -match glob -result {*names both rings*}

test switching-1 {ring nodes, taps, stacks, buffers and outputs switch} -body {
    lmap net {xring_str_ring6 tap_ref xring_ref_nand_stack xring_str_buffer_b ref_a vring_ref xtrim_ref_gate3 en_str} {
        lipod::switching_net $net
    }
} -result {1 1 1 1 1 0 0 0}

test pairs-1 {only capacitors between the two rings are kept} -body {
    lmap pair [lipod::ring_coupling $netlist] { dict get $pair name }
} -result {Cw2 Cw3 Cw0 Cw1 Cw7}

test pairs-2 {sum over switching pairs, with a scale suffix} -body {
    femto [lipod::ring_coupling $netlist] 1
} -result 0.2540

test pairs-3 {sum over every cross pair} -body {
    femto [lipod::ring_coupling $netlist]
} -result 0.6545

test pairs-4 {largest first whatever the order in the file} -body {
    set reversed [join [lreverse [split $netlist \n]] \n]
    lmap pair [lipod::ring_coupling $reversed] { dict get $pair name }
} -result {Cw2 Cw3 Cw0 Cw1 Cw7}

test pairs-5 {a garbled value fails} -body {
    lipod::ring_coupling "Cw0 tap_ref tap_str 2.5e-1x8"
} -returnCodes error -match glob -result {*has value*}

test pairs-6 {a capacitor line without a value fails} -body {
    lipod::ring_coupling "Cw0 tap_ref tap_str"
} -returnCodes error -match glob -result {*has no value*}

test pairs-7 {a netlist without capacitors fails} -body {
    lipod::ring_coupling ".subckt x a b\n.ends x"
} -returnCodes error -match glob -result {*no capacitor*}

test nets-1 {every switching net of both rings, twelve a ring} -body {
    set nets [lipod::switching_nets]
    list [llength $nets] [llength [lsearch -all -glob $nets *ref*]] [lsearch $nets xring_ref_ring3] \
        [lmap net $nets { lipod::switching_net $net }]
} -result [list 24 12 -1 [lrepeat 24 1]]

test nets-2 {a netlist whose ring nets are renamed fails} -body {
    lipod::ring_coupling [string map {xring_ ring_ tap_ref tapref tap_str tapstr} $netlist]
} -returnCodes error -match glob -result {*has no net xring_ref_ring0, *tap_ref, *tap_str}

test nets-3 {one missing net is named} -body {
    lipod::ring_coupling [regsub -all -line {^Cn\d+ str_b vss 1f$} $netlist {}]
} -returnCodes error -result {lipod: the netlist has no net str_b}

cleanupTests
