# ----------------------------------------------------------------------------
# routed_netlist.tcl : the routed count logic as a SPICE subcircuit
# ----------------------------------------------------------------------------
# Usage: tclsh tcl/routed_netlist.tcl VERILOG SPEF CELLS BLACKBOX OUT NAME PORTS
#
# VERILOG is the flow's routed netlist, SPEF its extracted parasitics, CELLS
# the kit's transistor netlists of the standard cells and BLACKBOX the kit's
# Verilog stubs of them, which tell their outputs. OUT receives the
# subcircuit NAME with PORTS in the order given (bus bits as n[0]), then the
# supplies vpwr and vgnd. Every cell's VPWR and VPB go to vpwr, VGND and VNB
# to vgnd. Each net carries its total capacitance from the SPEF as one
# capacitor to vgnd: coupling to other nets is counted to ground and wire
# resistance is left out, which for supply power leaves the charge moved per
# edge unchanged.

# Verilog net names as SPICE nodes: brackets and other signs become "_".
proc node {net} {
    if {$net eq "1'b0"} { return vgnd }
    if {$net eq "1'b1"} { return vpwr }
    regsub -all {[^A-Za-z0-9_]} [string trimleft $net \\] _ node
    return $node
}

# Subcircuit pins of every cell in the kit's netlist.
proc read_cells {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    set cells [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
            dict set cells $name [regexp -all -inline {\S+} $pins]
        }
    }
    return $cells
}

# Output pins of every cell in the kit's Verilog stubs. An output that the
# routed netlist leaves out, as on the tree's dummy loads, floats on its own
# node; a missing input fails.
proc read_outputs {path} {
    set channel [open $path r]
    set outputs [dict create]
    set cell {}
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*module\s+(\w+)} $line -> cell]} {
            dict set outputs $cell {}
        } elseif {$cell ne {} && [regexp {^\s*output\s+([^;]+);} $line -> list]} {
            dict lappend outputs $cell {*}[regexp -all -inline {\w+} $list]
        } elseif {[regexp {^\s*endmodule\y} $line]} {
            set cell {}
        }
    }
    close $channel
    return $outputs
}

# Ports (bus bits expanded) and instances of the routed netlist's module.
proc read_verilog {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {//[^\n]*} $text {} text
    regsub -all {/\*.*?\*/} $text {} text
    if {![regexp {\ymodule\s+(\S+)\s*\(([^)]*)\)\s*;(.*)\yendmodule\y} $text -> module header body]} {
        error "routed_netlist: no module in $path"
    }
    set ports {}
    set instances {}
    foreach statement [split $body ";"] {
        set statement [string trim $statement]
        if {$statement eq ""} continue
        if {[regexp {^(input|output)\s+(?:\[(\d+):(\d+)\]\s*)?(\S+)$} $statement -> direction high low name]} {
            if {$high eq ""} {
                lappend ports $name
            } else {
                for {set bit [expr {min($high, $low)}]} {$bit <= max($high, $low)} {incr bit} {
                    lappend ports "$name\[$bit\]"
                }
            }
        } elseif {[regexp {^(wire|inout)\y} $statement]} {
            continue
        } elseif {[regexp {^assign\y} $statement]} {
            error "routed_netlist: '$statement' joins two nets, which is not read"
        } elseif {[regexp {^(\S+)\s+(\\\S+|\S+)\s*\((.*)\)$} $statement -> cell instance pins]} {
            set connections [dict create]
            foreach {-> pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $pins] {
                dict set connections $pin $net
            }
            lappend instances [list [string trimleft $instance \\] $cell $connections]
        } else {
            error "routed_netlist: statement '$statement' is not read"
        }
    }
    return [list $module $ports $instances]
}

# Total capacitance of every net in the SPEF, in farads, by net name.
proc read_spef {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\*C_UNIT\s+(\S+)\s+(\w+)} $text -> scale unit]} {
        error "routed_netlist: no *C_UNIT in $path"
    }
    set units {FF 1e-15 PF 1e-12 NF 1e-9 UF 1e-6}
    if {![dict exists $units [string toupper $unit]]} {
        error "routed_netlist: unit $unit of $path is not read"
    }
    set factor [expr {$scale * [dict get $units [string toupper $unit]]}]
    set names [dict create]
    foreach {-> index name} [regexp -all -line -inline {^\*(\d+)\s+(\S+)\s*$} $text] {
        dict set names *$index [string map {\\ {}} $name]
    }
    set caps [dict create]
    foreach {-> net total} [regexp -all -line -inline {^\*D_NET\s+(\S+)\s+(\S+)} $text] {
        if {[dict exists $names $net]} {
            set net [dict get $names $net]
        }
        if {![string is double -strict $total]} {
            error "routed_netlist: net $net has capacitance '$total'"
        }
        dict set caps $net [expr {$total * $factor}]
    }
    if {[dict size $caps] == 0} {
        error "routed_netlist: no *D_NET in $path"
    }
    return $caps
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if {[llength $argv] != 7} {
    error "usage: routed_netlist.tcl VERILOG SPEF CELLS BLACKBOX OUT NAME PORTS"
}
lassign $argv verilog spef cells_path blackbox out name order

set cells [read_cells $cells_path]
set outputs [read_outputs $blackbox]
lassign [read_verilog $verilog] module ports instances
if {[lsort $ports] ne [lsort $order]} {
    error "routed_netlist: $module has ports {$ports}, not {$order}"
}
set caps [read_spef $spef]

# Two Verilog names that become one SPICE name would short two nets or
# merge two instances, so every name is claimed once.
proc claim {kind spice name} {
    upvar #0 claimed claimed
    if {[dict exists $claimed $kind $spice] && [dict get $claimed $kind $spice] ne $name} {
        error "routed_netlist: ${kind}s [dict get $claimed $kind $spice] and $name both become $spice"
    }
    dict set claimed $kind $spice $name
}

set supplies {VPWR vpwr VPB vpwr VGND vgnd VNB vgnd}
set lines {}
set claimed [dict create net {} instance {}]
foreach port $ports { claim net [node $port] $port }
foreach instance $instances {
    lassign $instance label cell connections
    if {![dict exists $cells $cell]} {
        error "routed_netlist: $label is a $cell, which is not in $cells_path"
    }
    claim instance [node $label] $label
    set words [list "x[node $label]"]
    foreach pin [dict get $cells $cell] {
        if {[dict exists $supplies $pin]} {
            lappend words [dict get $supplies $pin]
        } elseif {![dict exists $connections $pin] || [dict get $connections $pin] eq ""} {
            if {![dict exists $outputs $cell] || $pin ni [dict get $outputs $cell]} {
                error "routed_netlist: input $pin of $label ($cell) is not connected"
            }
            lappend words "[node $label]_open_$pin"
        } else {
            set net [dict get $connections $pin]
            set spice [node $net]
            if {$spice ni {vpwr vgnd}} {
                claim net $spice [string trimleft $net \\]
            }
            lappend words $spice
        }
    }
    foreach pin [dict keys $connections] {
        if {$pin ni [dict get $cells $cell]} {
            error "routed_netlist: $label connects $pin, which $cell does not have"
        }
    }
    lappend words $cell
    lappend lines [join $words]
}

set loads {}
set index 0
set loaded [dict create]
dict for {net farads} $caps {
    set spice [node $net]
    if {![dict exists $claimed net $spice]} {
        error "routed_netlist: the SPEF's net $net is not in $verilog"
    }
    dict set loaded $spice 1
    lappend loads [format "c%d %s vgnd %.6g" [incr index] $spice $farads]
}
dict for {spice net} [dict get $claimed net] {
    if {![dict exists $loaded $spice]} {
        error "routed_netlist: net $net has no capacitance in $spef"
    }
}

set channel [open $out w]
puts $channel "* $name : $module of [file tail $verilog] on the kit's cell netlists, with the"
puts $channel "* total capacitance of each net of [file tail $spef] to vgnd."
puts $channel "* Generated by tcl/routed_netlist.tcl; not to be edited."
puts $channel ".subckt $name [join [lmap port $order {node $port}]] vpwr vgnd"
puts $channel [join $lines \n]
puts $channel [join $loads \n]
puts $channel ".ends $name"
close $channel
puts "routed_netlist: [llength $instances] cells, [llength $loads] net loads in $out"
