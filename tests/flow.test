# ----------------------------------------------------------------------------
# flow.test : timing pairings and flow reports of the count logic
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
set flow_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $flow_root tcl flow flow.tcl]

proc flow_case {name} {
    set channel [open [file join $::flow_root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# The case report with its two pulse-width rows swapped.
proc swapped_rows {text} {
    set first  {edge_half$_DFF_NN0_/CLK_N (high)        0.6750    1.1954    0.5203 (MET)}
    set second {count_low[2]$_DFF_PN1_/CLK (low)        1.1024    1.1837    0.0813 (MET)}
    return [string map [list "$first\n$second" "$second\n$first"] $text]
}

customMatch flow_near {apply {{expected actual} {
    foreach e $expected a $actual { if {abs($a - $e) > 1e-9 * (abs($e) + 1)} { return 0 } }
    return [expr {[llength $expected] == [llength $actual]}]
}}}

# ----------------------------------------------------------------------------
# Pairings
# ----------------------------------------------------------------------------

test pairings-1 {each pairing's Liberty and period, ns and ps alike} -body {
    set found [lipod::flow::pairings [flow_case flow_timing.spice]]
    list [dict get $found ss liberty] [dict get $found ss period_ns] \
         [dict get $found ff liberty] [dict get $found ff period_ns]
} -result {sky130_fd_sc_hd__ss_n40C_1v60 3.1 sky130_fd_sc_hd__ff_n40C_1v65 2.4}

test pairings-2 {the project's own pairings are read} -body {
    lsort [dict keys [lipod::flow::read_pairings [file join $flow_root spice lipod_timing.spice]]]
} -result {ff ss}

test pairings-3 {a period with no Liberty fails} -body {
    lipod::flow::pairings [string map {"* liberty_ff" "* library_ff"} [flow_case flow_timing.spice]]
} -returnCodes error -match glob -result {*pairing ff has a period but no Liberty*}

test pairings-4 {a Liberty with no period fails} -body {
    lipod::flow::pairings "[flow_case flow_timing.spice]\n* liberty_tt sky130_fd_sc_hd__tt_025C_1v80\n"
} -returnCodes error -match glob -result {*pairing tt has a Liberty but no period*}

test pairings-5 {a garbled period fails} -body {
    lipod::flow::pairings [string map {3.1n 3.1x} [flow_case flow_timing.spice]]
} -returnCodes error -match glob -result {*not a SPICE time*}

test pairings-6 {a file with no pairing fails} -body {
    lipod::flow::pairings "* nothing here\n"
} -returnCodes error -match glob -result {*no timing pairing*}

test pairings-7 {a missing file fails} -body {
    lipod::flow::read_pairings [file join $flow_root tests cases flow_none.spice]
} -returnCodes error -match glob -result {*cannot be read*}

# ----------------------------------------------------------------------------
# Timing report
# ----------------------------------------------------------------------------

test sta-1 {setup keeps its sign, hold and the least pulse-width slack} -body {
    set found [lipod::flow::sta_report [flow_case flow_sta_ss.rpt]]
    list [dict get $found period_ns] [dict get $found setup_ns] [dict get $found hold_ns] [dict get $found pulse_ns]
} -match flow_near -result {2.7 -0.041 0.237 0.0813}

test sta-2 {the least pulse-width slack in either row order} -body {
    dict get [lipod::flow::sta_report [swapped_rows [flow_case flow_sta_ss.rpt]]] pulse_ns
} -match flow_near -result 0.0813

test sta-3 {setup and hold are not swapped} -body {
    set text [string map {"worst slack max -0.0410" "worst slack max 0.3000"} [flow_case flow_sta_ss.rpt]]
    set found [lipod::flow::sta_report $text]
    list [dict get $found setup_ns] [dict get $found hold_ns]
} -match flow_near -result {0.3 0.237}

test sta-4 {a report with no pulse-width table fails} -body {
    set text [string map {"Pin                                      Width     Width     Slack" ""} [flow_case flow_sta_ss.rpt]]
    lipod::flow::sta_report $text
} -returnCodes error -match glob -result {*no pulse-width table*}

test sta-5 {a report with no hold slack fails} -body {
    lipod::flow::sta_report [string map {"worst slack min 0.2370" ""} [flow_case flow_sta_ss.rpt]]
} -returnCodes error -match glob -result {*no worst hold slack*}

test sta-6 {a garbled slack fails} -body {
    lipod::flow::sta_report [string map {"worst slack max -0.0410" "worst slack max -0.04x0"} [flow_case flow_sta_ss.rpt]]
} -returnCodes error -match glob -result {*unparsed slack line*}

test sta-7 {a pulse-width row whose widths and slack disagree fails} -body {
    lipod::flow::sta_report [string map {"1.1837    0.0813" "1.1837    0.1813"} [flow_case flow_sta_ss.rpt]]
} -returnCodes error -match glob -result {*does not add up*}

test sta-8 {a negative pulse-width slack marked as met fails} -body {
    lipod::flow::sta_report [string map {"1.1024    1.1837    0.0813" "1.2650    1.1837   -0.0813"} [flow_case flow_sta_ss.rpt]]
} -returnCodes error -match glob -result {*contradicts its status*}

test sta-9 {a garbled pulse-width row fails} -body {
    lipod::flow::sta_report [string map {"0.0813 (MET)" "0.0813 MET"} [flow_case flow_sta_ss.rpt]]
} -returnCodes error -match glob -result {*unparsed pulse-width row*}

test sta-10 {a slack given twice fails} -body {
    lipod::flow::sta_report "worst slack max 0.1\n[flow_case flow_sta_ss.rpt]"
} -returnCodes error -match glob -result {*setup_ns twice*}

test sta-11 {an empty report fails} -body {
    lipod::flow::sta_report ""
} -returnCodes error -match glob -result {*no pairing line*}

# ----------------------------------------------------------------------------
# Detailed-route markers
# ----------------------------------------------------------------------------

test drc-1 {three markers, as the route log's last total says} -body {
    lipod::flow::drc_markers [flow_case flow_route_drc.rpt] [flow_case flow_route_drc.log]
} -result 3

test drc-2 {an empty report counts where the log ends at zero} -body {
    lipod::flow::drc_markers "" [string map {"= 3." "= 0."} [flow_case flow_route_drc.log]]
} -result 0

test drc-3 {an empty report against a log with violations fails} -body {
    lipod::flow::drc_markers "" [flow_case flow_route_drc.log]
} -returnCodes error -match glob -result {*ends with 3 violations but its report holds 0*}

test drc-4 {a log with no total fails} -body {
    lipod::flow::drc_markers [flow_case flow_route_drc.rpt] "\[INFO DRT-0198\] Complete detail routing.\n"
} -returnCodes error -match glob -result {*no number of violations*}

test drc-5 {a garbled report line fails} -body {
    lipod::flow::drc_markers "[flow_case flow_route_drc.rpt]violation: Short\n" [flow_case flow_route_drc.log]
} -returnCodes error -match glob -result {*unparsed DRC report line*}

# ----------------------------------------------------------------------------
# Routed-design checks
# ----------------------------------------------------------------------------

test route-1 {antenna totals, opens and size} -body {
    set found [lipod::flow::route_report [flow_case flow_route.log]]
    lmap key {antenna_nets antenna_pins opens nets cells core_area_um2 cell_area_um2} {dict get $found $key}
} -match flow_near -result {2 3 1 164 162 4817.1 2087.0}

test route-2 {a log with no opens line fails} -body {
    lipod::flow::route_report [string map {"route opens = 1" ""} [flow_case flow_route.log]]
} -returnCodes error -match glob -result {*no opens*}

test route-3 {a log with no antenna check fails} -body {
    lipod::flow::route_report [string map {"\[INFO ANT-0002\] Found 2 net violations." ""} [flow_case flow_route.log]]
} -returnCodes error -match glob -result {*no antenna_nets*}

test route-4 {a garbled antenna line fails} -body {
    lipod::flow::route_report [string map {"Found 3 pin" "Found three pin"} [flow_case flow_route.log]]
} -returnCodes error -match glob -result {*unparsed antenna line*}

test route-5 {an opens check that saw no net fails} -body {
    lipod::flow::route_report [string map {"route nets = 164" "route nets = 0"} [flow_case flow_route.log]]
} -returnCodes error -match glob -result {*saw no net*}

test route-6 {a garbled route line fails} -body {
    lipod::flow::route_report [string map {"route cells = 162" "route cells = many"} [flow_case flow_route.log]]
} -returnCodes error -match glob -result {*unparsed route line*}

# ----------------------------------------------------------------------------
# Connectivity
# ----------------------------------------------------------------------------
# Two pins on met1 10 units apart, joined by a wire.

test pieces-1 {a wire that reaches both pins makes one piece} -body {
    lipod::flow::pieces {{a met1 0 0 10 2} {w met1 9 0 21 2} {b met1 20 0 30 2}} {a b}
} -result 1

test pieces-2 {a wire one unit short leaves an open} -body {
    lipod::flow::pieces {{a met1 0 0 10 2} {w met1 11 0 21 2} {b met1 20 0 30 2}} {a b}
} -result 2

test pieces-3 {shapes sharing an edge are joined} -body {
    lipod::flow::pieces {{a met1 0 0 10 2} {b met1 10 0 20 2}} {a b}
} -result 1

test pieces-4 {shapes meeting at a corner alone are not} -body {
    lipod::flow::pieces {{a met1 0 0 10 2} {b met1 10 2 20 4}} {a b}
} -result 2

test pieces-5 {the same place on another layer is no joint} -body {
    lipod::flow::pieces {{a met1 0 0 10 2} {b met2 0 0 10 2}} {a b}
} -result 2

test pieces-6 {a via's boxes join its two layers} -body {
    lipod::flow::pieces {{a met1 0 0 10 2} {v met1 8 0 10 2} {v via1 8 0 10 2} {v met2 8 0 10 2}
                         {w met2 8 0 40 2} {b met2 38 0 40 2}} {a b}
} -result 1

test pieces-7 {one net, three pins, one cut off} -body {
    lipod::flow::pieces {{a li1 0 0 5 5} {b li1 4 4 9 9} {c li1 20 20 25 25}} {c a b}
} -result 2

test pieces-8 {a pin with no shape fails} -body {
    lipod::flow::pieces {{a met1 0 0 10 2}} {a b}
} -returnCodes error -match glob -result {*terminal b has no shape*}

test pieces-9 {a garbled shape fails} -body {
    lipod::flow::pieces {{a met1 0 0 ten 2}} {a}
} -returnCodes error -match glob -result {*not a number*}

# ----------------------------------------------------------------------------
# Worst value
# ----------------------------------------------------------------------------

test least-1 {the least slack in either order, its sign kept} -body {
    list [lipod::flow::least {0.52 -0.04}] [lipod::flow::least {-0.04 0.52}] [lipod::flow::least {0.17 0.52}]
} -result {-0.04 -0.04 0.17}

test least-2 {no values fail} -body {
    lipod::flow::least {}
} -returnCodes error -match glob -result {*no values*}

test least-3 {a garbled value fails} -body {
    lipod::flow::least {0.1 x}
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
