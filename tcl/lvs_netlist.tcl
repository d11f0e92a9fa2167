# ----------------------------------------------------------------------------
# lvs_netlist.tcl : flat LVS netlist of one subcircuit
# ----------------------------------------------------------------------------
# Usage: tclsh tcl/lvs_netlist.tcl TOP OUT NETLIST...
# Instance and net names below the top are joined with "_" (xring_str_ring0),
# as signoff names the nets of an extracted cell.

lappend auto_path [file dirname [file normalize [info script]]]
package require lipod

# Ideal capacitors in the leaf cells are the estimated wire loads, which the
# drawn wires replace, so they are left out.
proc flatten {cells name prefix map} {
    lassign [dict get $cells $name] ports elements
    set lines {}
    foreach element $elements {
        set words [regexp -all -inline {\S+} $element]
        set first [string index $element 0]
        if {$first eq "c"} continue
        if {$first ne "x"} {
            error "lvs_netlist: '$element' in $name is neither a device nor a wire load"
        }

        set nodes {}
        set parameters {}
        foreach word [lrange $words 1 end] {
            if {[llength $parameters] > 0 || [string first = $word] >= 0} {
                lappend parameters $word
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nets {}
        foreach node [lrange $nodes 0 end-1] {
            lappend nets [expr {[dict exists $map $node] ? [dict get $map $node] : "$prefix$node"}]
        }
        set instance [lindex $words 0]

        if {[dict exists $cells $model]} {
            set inner_ports [lindex [dict get $cells $model] 0]
            if {[llength $inner_ports] != [llength $nets]} {
                error "lvs_netlist: $instance has [llength $nets] nodes, $model has [llength $inner_ports] ports"
            }
            set inner [dict create]
            foreach port $inner_ports net $nets { dict set inner $port $net }
            lappend lines {*}[flatten $cells $model "$prefix${instance}_" $inner]
        } elseif {[string match sky130_fd_pr__* $model]} {
            lappend lines [join [list "$prefix$instance" {*}$nets $model {*}$parameters]]
        } else {
            error "lvs_netlist: $instance calls $model, which is neither a subcircuit nor a kit device"
        }
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if {[llength $argv] < 3} {
    puts stderr "usage: lvs_netlist.tcl TOP OUT NETLIST..."
    exit 2
}
lassign $argv top out
set cells [dict create]
foreach file [lrange $argv 2 end] {
    set channel [open $file r]
    set cells [dict merge $cells [lipod::read_netlist [read $channel]]]
    close $channel
}
set top [string tolower $top]
if {![dict exists $cells $top]} {
    puts stderr "lvs_netlist: subcircuit $top is not in [lrange $argv 2 end]"
    exit 1
}

set ports [lindex [dict get $cells $top] 0]
set map [dict create]
foreach port $ports { dict set map $port $port }
if {[catch {flatten $cells $top "" $map} lines]} {
    puts stderr $lines
    exit 1
}

set channel [open $out w]
puts $channel "* $top, flat, without wire loads"
puts $channel ".subckt $top [join $ports]"
puts $channel [join $lines \n]
puts $channel ".ends $top"
close $channel
