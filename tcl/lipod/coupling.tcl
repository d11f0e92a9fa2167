# ----------------------------------------------------------------------------
# coupling.tcl : capacitance between the two rings' nets
# ----------------------------------------------------------------------------

namespace eval ::lipod {
    namespace export net_ring switching_net switching_nets ring_coupling
}

# ----------------------------------------------------------------------------
# Net classes
# ----------------------------------------------------------------------------
# A net belongs to a ring by a whole word ref or str in its flat name
# (xring_ref_ring0, tap_str, ref_a); other nets belong to neither.

proc ::lipod::net_ring {net} {
    set words [split [string tolower $net] _]
    set ref [expr {"ref" in $words}]
    set str [expr {"str" in $words}]
    if {$ref && $str} {
        error "lipod: net $net names both rings" {} {LIPOD NET}
    }
    if {$ref} { return ref }
    if {$str} { return str }
    return {}
}

# Ring nodes, taps, NAND stacks, buffer nets and outputs move every cycle.
# Rails, enables, trim gates and header nets are static while the rings run.
proc ::lipod::switching_net {net} {
    set net [string tolower $net]
    return [expr {[regexp {^xring_(ref|str)_(ring[0-6]|nand_stack|buffer_[ab])$} $net]
        || [regexp {^tap_(ref|str)$} $net]
        || [regexp {^(ref|str)_[ab]$} $net]}]
}

# Every switching net of both rings in the extracted core. Stage 3's output
# is the tap, so no ring3 net exists.
proc ::lipod::switching_nets {} {
    set nets {}
    foreach ring {ref str} {
        foreach node {ring0 ring1 ring2 ring4 ring5 ring6 nand_stack buffer_a buffer_b} {
            lappend nets xring_${ring}_$node
        }
        lappend nets tap_$ring ${ring}_a ${ring}_b
    }
    return $nets
}

# ----------------------------------------------------------------------------
# Coupling list
# ----------------------------------------------------------------------------
# Reads the capacitors of an extracted netlist and returns every capacitor
# between a net of one ring and a net of the other, largest first, as
# dicts {name a b farad switching}, where switching is 1 when both nets
# switch. Values are plain numbers or carry a SPICE scale suffix. A netlist
# that lacks any switching net of either ring fails, because a renamed net
# would otherwise drop its capacitors from the sum.

proc ::lipod::ring_coupling {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    set found {}
    set capacitors 0
    set nets [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^[*.+]} $line]} continue
        foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
            dict set nets [string tolower $word] 1
        }
        if {![regexp -nocase {^c} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} {
            error "lipod: capacitor line '$line' has no value" {} {LIPOD NETLIST}
        }
        lassign $fields name a b value
        if {![regexp -nocase {^([-+0-9.eE]+)([fpnum]?)f?$} $value -> number suffix]
                || ![string is double -strict $number]} {
            error "lipod: capacitor $name has value '$value'" {} {LIPOD NETLIST}
        }
        incr capacitors
        set farad $number
        if {$suffix ne ""} {
            set farad [expr {$number * [dict get $scale [string tolower $suffix]]}]
        }
        set ring_a [net_ring $a]
        set ring_b [net_ring $b]
        if {$ring_a eq "" || $ring_b eq "" || $ring_a eq $ring_b} continue
        lappend found [dict create name $name a $a b $b farad $farad \
            switching [expr {[switching_net $a] && [switching_net $b]}]]
    }
    if {$capacitors == 0} {
        error "lipod: the netlist holds no capacitor" {} {LIPOD NETLIST}
    }
    set missing {}
    foreach net [switching_nets] {
        if {![dict exists $nets $net]} { lappend missing $net }
    }
    if {[llength $missing] > 0} {
        error "lipod: the netlist has no net [join $missing {, }]" {} {LIPOD NETLIST}
    }
    return [lsort -decreasing -command {apply {{x y} {
        set difference [expr {[dict get $x farad] - [dict get $y farad]}]
        expr {$difference < 0 ? -1 : $difference > 0}
    }}} $found]
}
