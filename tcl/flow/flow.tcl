# ----------------------------------------------------------------------------
# flow.tcl : timing pairings and flow reports of the count logic
# ----------------------------------------------------------------------------

namespace eval ::lipod::flow {}

# ----------------------------------------------------------------------------
# Timing pairings
# ----------------------------------------------------------------------------
# spice/lipod_timing.spice names each pairing's Liberty in a comment line
# (* liberty_ss NAME) and its period in a parameter (.param t_timed_ss =
# 2.70n). Returns {pairing {liberty NAME period_ns VALUE} ...}.

proc ::lipod::flow::pairings {text} {
    set libraries [dict create]
    set periods   [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\*\s*liberty_} $line]} {
            if {![regexp {^\*\s*liberty_(\w+)\s+(\S+)$} $line -> pairing library]} {
                error "flow: unparsed Liberty line '$line'" {} {LIPOD FLOW}
            }
            if {[dict exists $libraries $pairing]} {
                error "flow: pairing $pairing names two Liberty files" {} {LIPOD FLOW}
            }
            dict set libraries $pairing $library
        } elseif {[regexp -nocase {^\.param\s+t_timed_} $line]} {
            if {![regexp -nocase {^\.param\s+t_timed_(\w+)\s*=\s*(\S+)$} $line -> pairing value]} {
                error "flow: unparsed period line '$line'" {} {LIPOD FLOW}
            }
            if {[dict exists $periods $pairing]} {
                error "flow: pairing $pairing has two periods" {} {LIPOD FLOW}
            }
            dict set periods $pairing [spice_ns $value]
        }
    }

    if {![dict size $periods]} {
        error "flow: no timing pairing found" {} {LIPOD FLOW}
    }
    set found [dict create]
    foreach pairing [lsort [dict keys $periods]] {
        if {![dict exists $libraries $pairing]} {
            error "flow: pairing $pairing has a period but no Liberty" {} {LIPOD FLOW}
        }
        dict set found $pairing [dict create liberty [dict get $libraries $pairing] \
                                     period_ns [dict get $periods $pairing]]
    }
    foreach pairing [dict keys $libraries] {
        if {![dict exists $periods $pairing]} {
            error "flow: pairing $pairing has a Liberty but no period" {} {LIPOD FLOW}
        }
    }
    return $found
}

proc ::lipod::flow::read_pairings {path} {
    if {![file readable $path]} {
        error "flow: $path cannot be read" {} {LIPOD FLOW}
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [pairings $text]
}

# A SPICE time with its scale letter, in ns.
proc ::lipod::flow::spice_ns {value} {
    set scales {f 1e-6 p 1e-3 n 1.0 u 1e3 m 1e6}
    if {![regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)s?$} $value -> number scale]} {
        error "flow: '$value' is not a SPICE time" {} {LIPOD FLOW}
    }
    if {$scale eq ""} {
        set factor 1e9
    } else {
        set factor [dict get $scales [string tolower $scale]]
    }
    set result [expr {$number * $factor}]
    if {$result <= 0} {
        error "flow: '$value' is not a positive time" {} {LIPOD FLOW}
    }
    return $result
}

# ----------------------------------------------------------------------------
# Timing report of one pairing
# ----------------------------------------------------------------------------
# The report that flow/sta.tcl writes opens with its pairing line, the
# worst setup and hold slack and OpenSTA's minimum-pulse-width table.
# Returns {pairing NAME period_ns P setup_ns S hold_ns H pulse_ns W}.

proc ::lipod::flow::sta_report {text} {
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    set found [dict create]
    set lines [split $text \n]
    set count [llength $lines]

    for {set index 0} {$index < $count} {incr index} {
        set line [string trim [lindex $lines $index]]
        if {[string match "pairing *" $line]} {
            if {![regexp "^pairing (\\w+) liberty (\\S+) period ($number)\$" $line -> pairing liberty period]} {
                error "flow: unparsed pairing line '$line'" {} {LIPOD FLOW}
            }
            _once found pairing $pairing
            dict set found period_ns $period
        } elseif {[string match "worst slack *" $line]} {
            if {![regexp "^worst slack (max|min) ($number)\$" $line -> side value]} {
                error "flow: unparsed slack line '$line'" {} {LIPOD FLOW}
            }
            _once found [expr {$side eq "max" ? "setup_ns" : "hold_ns"}] $value
        } elseif {[regexp {^Pin\s+Width\s+Width\s+Slack$} $line]} {
            set rows {}
            if {![string match "---*" [string trim [lindex $lines [incr index]]]]} {
                error "flow: pulse-width table has no rule under its header" {} {LIPOD FLOW}
            }
            while {[incr index] < $count} {
                set row [string trim [lindex $lines $index]]
                if {$row eq ""} break
                lappend rows [_pulse_row $row $number]
            }
            if {![llength $rows]} {
                error "flow: pulse-width table has no rows" {} {LIPOD FLOW}
            }
            _once found pulse_ns [least $rows]
        }
    }

    foreach {key what} {pairing "pairing line" setup_ns "worst setup slack"
                        hold_ns "worst hold slack" pulse_ns "pulse-width table"} {
        if {![dict exists $found $key]} {
            error "flow: timing report has no $what" {} {LIPOD FLOW}
        }
    }
    return $found
}

# One row of the pulse-width table: its slack, held against the widths.
proc ::lipod::flow::_pulse_row {row number} {
    if {![regexp "^\\S+ \\((high|low)\\)\\s+($number)\\s+($number)\\s+($number) \\((MET|VIOLATED)\\)\$" \
              $row -> level required actual slack status]} {
        error "flow: unparsed pulse-width row '$row'" {} {LIPOD FLOW}
    }
    if {abs($actual - $required - $slack) > 2e-3} {
        error "flow: pulse-width row '$row' does not add up" {} {LIPOD FLOW}
    }
    if {($slack < 0) != ($status eq "VIOLATED")} {
        error "flow: pulse-width row '$row' contradicts its status" {} {LIPOD FLOW}
    }
    return $slack
}

proc ::lipod::flow::_once {name key value} {
    upvar 1 $name found
    if {[dict exists $found $key]} {
        error "flow: report gives $key twice" {} {LIPOD FLOW}
    }
    dict set found $key $value
}

# ----------------------------------------------------------------------------
# Detailed-route markers
# ----------------------------------------------------------------------------
# Counts the markers in the router's DRC report and holds the count
# against the last total in the route log, so that an empty report counts
# only where the router said so.

proc ::lipod::flow::drc_markers {report log} {
    set markers 0
    foreach line [split $report \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            incr markers
        } elseif {![regexp {^\s+(srcs:|bbox = |comment:)} $line]} {
            error "flow: unparsed DRC report line '$line'" {} {LIPOD FLOW}
        }
    }
    set totals [regexp -all -inline {Number of violations = (\d+)\.} $log]
    if {![llength $totals]} {
        error "flow: route log gives no number of violations" {} {LIPOD FLOW}
    }
    set last [lindex $totals end]
    if {$last != $markers} {
        error "flow: route log ends with $last violations but its report holds $markers" {} {LIPOD FLOW}
    }
    return $markers
}

# ----------------------------------------------------------------------------
# Routed-design checks
# ----------------------------------------------------------------------------
# The log of flow/route.tcl: the antenna checker's two totals and the
# lines that the script prints itself. Returns {antenna_nets A
# antenna_pins P opens O nets N cells C core_area_um2 X cell_area_um2 Y}.

proc ::lipod::flow::route_report {text} {
    set number {[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    set found [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "*ANT-0002*" $line] || [string match "*ANT-0001*" $line]} {
            if {![regexp {^\[INFO ANT-000([12])\] Found (\d+) (net|pin) violations\.$} $line -> code value kind]
                || ($code eq "2") != ($kind eq "net")} {
                error "flow: unparsed antenna line '$line'" {} {LIPOD FLOW}
            }
            _once found antenna_${kind}s $value
        } elseif {[regexp {^route (\w+)} $line -> key]} {
            if {![regexp "^route (opens|nets|cells|core_area_um2|cell_area_um2) = ($number)\$" $line -> key value]} {
                error "flow: unparsed route line '$line'" {} {LIPOD FLOW}
            }
            _once found $key $value
        }
    }
    foreach key {antenna_nets antenna_pins opens nets cells core_area_um2 cell_area_um2} {
        if {![dict exists $found $key]} {
            error "flow: route log has no $key" {} {LIPOD FLOW}
        }
    }
    if {[dict get $found nets] == 0} {
        error "flow: the opens check saw no net" {} {LIPOD FLOW}
    }
    return $found
}

# ----------------------------------------------------------------------------
# Connectivity of one net
# ----------------------------------------------------------------------------
# shapes: {group layer x0 y0 x1 y1} rectangles. Rectangles of one group
# are connected (a via's boxes, a pin's shapes); two on one layer are
# connected where they overlap or share an edge, not where they meet at a
# corner alone. Returns the number of separate pieces that the groups in
# terms fall into, so a net with an open gives more than one.

proc ::lipod::flow::pieces {shapes terms} {
    set count [llength $shapes]
    set parent {}
    set groups [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set shape [lindex $shapes $index]
        if {[llength $shape] != 6} {
            error "flow: shape '$shape' is not {group layer x0 y0 x1 y1}" {} {LIPOD FLOW}
        }
        lassign $shape group layer x0 y0 x1 y1
        foreach value [list $x0 $y0 $x1 $y1] {
            if {![string is double -strict $value]} {
                error "flow: shape '$shape' has a coordinate that is not a number" {} {LIPOD FLOW}
            }
        }
        lappend parent $index
        dict lappend groups $group $index
    }

    # union-find over the rectangles
    set find {{parent index} {
        while {[lindex $parent $index] != $index} { set index [lindex $parent $index] }
        return $index
    }}
    dict for {group members} $groups {
        set first [lindex $members 0]
        foreach other [lrange $members 1 end] {
            lset parent [apply $find $parent $other] [apply $find $parent $first]
        }
    }
    for {set a 0} {$a < $count} {incr a} {
        lassign [lindex $shapes $a] - layer_a ax0 ay0 ax1 ay1
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            lassign [lindex $shapes $b] - layer_b bx0 by0 bx1 by1
            if {$layer_a ne $layer_b} continue
            set overlap_x [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
            set overlap_y [expr {min($ay1, $by1) - max($ay0, $by0)}]
            if {$overlap_x < 0 || $overlap_y < 0 || ($overlap_x == 0 && $overlap_y == 0)} continue
            lset parent [apply $find $parent $b] [apply $find $parent $a]
        }
    }

    set roots [dict create]
    foreach term $terms {
        if {![dict exists $groups $term]} {
            error "flow: terminal $term has no shape" {} {LIPOD FLOW}
        }
        dict set roots [apply $find $parent [lindex [dict get $groups $term] 0]] 1
    }
    return [dict size $roots]
}

# ----------------------------------------------------------------------------
# Worst value
# ----------------------------------------------------------------------------

proc ::lipod::flow::least {values} {
    if {![llength $values]} {
        error "flow: no values" {} {LIPOD FLOW}
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "flow: '$value' is not a number" {} {LIPOD FLOW}
        }
    }
    return [tcl::mathfunc::min {*}$values]
}
