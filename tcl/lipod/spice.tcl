# ----------------------------------------------------------------------------
# spice.tcl : netlist walk and ngspice runs
# ----------------------------------------------------------------------------

namespace eval ::lipod {
    namespace export read_netlist kit_devices run_ngspice figures
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
# Returns a dict from lower-case subcircuit name to {ports elements}; each
# element is its list of words. Continuation lines are joined and comments
# and control blocks dropped. xschem's commented top cell (**.subckt) is read
# as a subcircuit.

proc ::lipod::read_netlist {text} {
    set text [regsub -all -line {^\*\*\.(subckt|ends)} $text {.\1}]
    set joined {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match +* $line]} {
            set joined [lreplace $joined end end "[lindex $joined end] [string range $line 1 end]"]
        } else {
            lappend joined $line
        }
    }

    set cells [dict create]
    set current {}
    set in_control 0
    foreach line $joined {
        set lower [string tolower $line]
        if {$in_control} {
            if {[string match .endc* $lower]} { set in_control 0 }
            continue
        }
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set line [regsub {\s\$\s.*$|;.*$} $line {}]
        set line [regsub -all {\s*=\s*} $line =]
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            .control { set in_control 1 }
            .subckt {
                set current [string tolower [lindex $words 1]]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} { lappend ports [string tolower $word] }
                }
                dict set cells $current [list $ports {}]
            }
            .ends { set current {} }
            .* {}
            default {
                if {$current ne {}} {
                    lassign [dict get $cells $current] ports elements
                    lappend elements [string tolower $line]
                    dict set cells $current [list $ports $elements]
                }
            }
        }
    }
    return $cells
}

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------
# Walks down from one subcircuit and lists every kit MOS below it, with its
# ngspice instance path (prefix plus the X names on the way), the nets of its
# terminals, named as nets of the top subcircuit where they reach it, and its
# instance parameters.

proc ::lipod::kit_devices {cells top prefix} {
    if {![dict exists $cells $top]} {
        error "lipod: subcircuit $top is not in the netlist" {} {LIPOD NETLIST}
    }
    lassign [dict get $cells $top] ports
    set map [dict create]
    foreach port $ports { dict set map $port $port }
    return [_walk $cells $top $prefix $map]
}

proc ::lipod::_walk {cells name path map} {
    lassign [dict get $cells $name] ports elements
    set found {}
    foreach element $elements {
        set words {}
        foreach word $element {
            if {[string first = $word] < 0} { lappend words $word }
        }
        if {[string index $element 0] ne "x" || [llength $words] < 2} continue
        set instance [lindex $words 0]
        set model [lindex $words end]
        set nodes [lrange $words 1 end-1]
        set nets {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend nets [dict get $map $node]
            } else {
                lappend nets "$path.$node"
            }
        }
        if {[regexp {^sky130_fd_pr__([np]fet_\w+)$} $model]} {
            set params [dict create]
            foreach word $element {
                if {[regexp {^([^=]+)=(.*)$} $word -> key value]} { dict set params $key $value }
            }
            lappend found [dict create path "$path.$instance" model $model nets $nets params $params]
        } elseif {[dict exists $cells $model]} {
            lassign [dict get $cells $model] inner_ports
            if {[llength $inner_ports] != [llength $nets]} {
                error "lipod: $instance has [llength $nets] nodes, $model has [llength $inner_ports] ports" {} {LIPOD NETLIST}
            }
            set inner [dict create]
            foreach port $inner_ports net $nets { dict set inner $port $net }
            lappend found {*}[_walk $cells $model "$path.$instance" $inner]
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------
# Runs one deck in batch and returns its standard output. A run that exits
# non-zero or reports an error fails.

proc ::lipod::run_ngspice {deck log} {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "lipod: ngspice is not on PATH" {} {LIPOD TOOL}
    }
    if {[catch {exec {*}$ngspice -b $deck >& $log} message]} {
        error "lipod: ngspice failed on $deck ($message), see $log" {} {LIPOD RUN}
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\y|fatal|singular matrix|timestep too small} $line]} {
            error "lipod: ngspice reported '$line' on $deck, see $log" {} {LIPOD RUN}
        }
    }
    return $output
}

# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------
# Reads "name = value" lines. Every name asked for must be there exactly
# once with a number, so a failed measure never passes for an old value.

proc ::lipod::figures {output names} {
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(?:\w+\.)?(\w+)\s*=\s*(\S+)(\s.*)?$} $line -> name value]} {
            dict lappend values [string tolower $name] $value
        }
    }
    set result [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $values $key]} {
            error "lipod: no line '$name = value' in the output" {} {LIPOD RUN}
        }
        set seen [dict get $values $key]
        if {[llength $seen] != 1} {
            error "lipod: '$name' printed [llength $seen] times" {} {LIPOD RUN}
        }
        set value [lindex $seen 0]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "lipod: '$name' is '$value', not a number" {} {LIPOD RUN}
        }
        dict set result $name $value
    }
    return $result
}
