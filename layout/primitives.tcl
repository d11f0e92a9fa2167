# ----------------------------------------------------------------------------
# primitives.tcl : Magic drawing primitives of the layout scripts
# ----------------------------------------------------------------------------
# Sourced by layout/lipod_core.tcl and layout/lipod_beat.tcl.

# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------
# Every coordinate in this script is in um. Magic stays in internal units
# (5 nm), and only these procs convert.

# Magic rounds half a step away from zero, and so must every coordinate
# predicted for a generated device.
proc steps {value} {
    set count [expr {int(floor(abs($value) / 0.005 + 0.5 + 1e-6))}]
    return [expr {$value < 0 ? -$count : $count}]
}

proc grid {value} {
    return [format %.3f [expr {[steps $value] * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [steps [expr {min($x1, $x2)}]] [steps [expr {min($y1, $y2)}]] \
        [steps [expr {max($x1, $x2)}]] [steps [expr {max($y1, $y2)}]]
    paint $layer
}

# Contact centred on a point, never smaller than the layer's own size
proc via {layer x y {width 0} {height 0}} {
    set size [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $layer]
    set half_x [expr {max($width, $size) / 2.0}]
    set half_y [expr {max($height, $size) / 2.0}]
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc port_label {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc place {cell x y {orient 0}} {
    set x [steps $x]
    set y [steps $y]
    box values $x $y $x $y
    return [getcell $cell $orient child 0 0 parent $x $y]
}

# Kit device cell, generated once for each set of parameters
proc generated {device args} {
    global generated
    set key [list $device {*}$args]
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::$device {*}$args]
    }
    return $generated($key)
}

# Bounding box of one layer of a cell, relative to its origin
proc layer_box {cell layer} {
    set current [cellname list window]
    load $cell
    select top cell
    select clear
    select area $layer
    set values [select bbox]
    select clear
    load $current
    set result {}
    foreach value $values { lappend result [expr {$value * 0.005}] }
    return $result
}

proc mim_cell {side} {
    set cell [generated sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    return [dict create cell $cell capm [layer_box $cell mimcap] bbox [layer_box $cell metal3] \
        plate [layer_box $cell metal4]]
}

proc cell_size {cell} {
    set current [cellname list window]
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    load $current
    if {$x1 != 0 || $y1 != 0} { error "$cell does not start at the origin" }
    return [list [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
}

# Port boxes of a cell, read from its labels once
proc cell_port {cell name} {
    global port_boxes
    if {![info exists port_boxes($cell)]} {
        set current [cellname list window]
        load $cell
        select top cell
        select area label
        set boxes [dict create]
        foreach text [setlabel text] values [setlabel box] {
            set um {}
            foreach value $values { lappend um [expr {$value * 0.005}] }
            dict set boxes $text $um
        }
        select clear
        load $current
        set port_boxes($cell) $boxes
    }
    if {![dict exists $port_boxes($cell) $name]} { error "$cell has no port $name" }
    return [dict get $port_boxes($cell) $name]
}

# Move every shape, label and instance so that the lower left corner of the
# cell is the origin
proc normalize {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    box values [expr {$x1 - 10}] [expr {$y1 - 10}] [expr {$x2 + 10}] [expr {$y2 + 10}]
    select area
    foreach instance [cellname list childinst $cell] { select more cell $instance }
    box values $x1 $y1 $x1 $y1
    move to 0 0
    select clear
}
