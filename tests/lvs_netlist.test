# ----------------------------------------------------------------------------
# lvs_netlist.test : flat LVS netlist of the core
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] tcl lvs_netlist.tcl]
set case [file join $here cases flat_pair.spice]

proc flatten {top args} {
    set out [makeFile {} flat_out.spice]
    exec [info nameofexecutable] $::script $top $out {*}$args
    return [string trim [viewFile $out]]
}

# Rejected input fails with its message on standard error
proc refused {top text} {
    set netlist [makeFile $text refused.spice]
    set out [makeFile {} refused_out.spice]
    list [catch {exec [info nameofexecutable] $::script $top $out $netlist} message] $message
}

test flat-1 {two leaves flattened with joined names, wire load dropped} -body {
    flatten pair $case
} -result {* pair, flat, without wire loads
.subckt pair in out vdd vss
xfirst_xm1 link in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad='int((nf+1)/2) * w/nf * 0.29' mult=1 m=1
xfirst_xm2 link in xfirst_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1
xfirst_xm3 xfirst_mid in vss vss sky130_fd_pr__nfet_01v8 l=0.30 w=1 nf=1 m=1
xfirst_xc1 link vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1
xsecond_xm1 out link vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad='int((nf+1)/2) * w/nf * 0.29' mult=1 m=1
xsecond_xm2 out link xsecond_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1
xsecond_xm3 xsecond_mid link vss vss sky130_fd_pr__nfet_01v8 l=0.30 w=1 nf=1 m=1
xsecond_xc1 out vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1
xload out vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 mf=1
.ends pair}

test flat-2 {the leaf alone keeps its own net names} -body {
    lrange [split [flatten LEAF $case] \n] 1 2
} -result {{.subckt leaf a y vdd vss} {xm1 y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad='int((nf+1)/2) * w/nf * 0.29' mult=1 m=1}}

test flat-3 {a missing top cell fails} -body {
    refused core {.subckt pair a b
.ends}
} -match glob -result {1 *subcircuit core is not in*}

test flat-4 {an instance with too few nodes fails} -body {
    refused pair {.subckt inv a y vss
xm1 y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
.ends
.subckt pair a y vss
x1 a y inv
.ends}
} -match glob -result {1 *x1 has 2 nodes, inv has 3 ports*}

test flat-5 {an ideal resistor fails} -body {
    refused pair {.subckt pair a y
r1 a y 1k
.ends}
} -match glob -result {1 *'r1 a y 1k' in pair is neither a device nor a wire load*}

test flat-6 {a call to an unknown subcircuit fails} -body {
    refused pair {.subckt pair a y
x1 a y missing_cell
.ends}
} -match glob -result {1 *x1 calls missing_cell*}

test flat-7 {too few arguments fail} -body {
    list [catch {exec [info nameofexecutable] $::script pair} message] $message
} -match glob -result {1 *usage: lvs_netlist.tcl*}

cleanupTests
