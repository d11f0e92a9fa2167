# ----------------------------------------------------------------------------
# lipod_core.tcl : Magic layout of the Lipod core
# ----------------------------------------------------------------------------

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
    return [dict create cell $cell capm [layer_box $cell mimcap] bbox [layer_box $cell metal3]]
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

# ----------------------------------------------------------------------------
# Ring sizes
# ----------------------------------------------------------------------------
#   role          W       L
set ring_size {
    nand_p        5.6     0.15
    nand_n        4.4     0.40
    inv_p         5.6     0.15
    inv_n         2.2     0.40
    buf_in_p      0.84    0.15
    buf_in_n      0.42    0.15
    buf_out_p     2.0     0.15
    buf_out_n     1.0     0.15
}
set ring_mim      5.2

# ----------------------------------------------------------------------------
# Ring devices and wiring
# ----------------------------------------------------------------------------
# Each column holds its pfets above the channel and its nfets below it, one
# device to a slot. The source is the left strip and the drain the right one.
#   name   type  role        nf  drain        gate        source       body    column   slot
set ring_devices {
    MP3    p     inv_p       1   tap          ring2       vring        vring   stage3   0
    MN3    n     inv_n       1   tap          ring2       vss          vss     stage3   0
    MP4    p     inv_p       1   ring4        tap         vring        vring   stage4   0
    MN4    n     inv_n       1   ring4        tap         vss          vss     stage4   0
    MP2    p     inv_p       1   ring2        ring1       vring        vring   stage2   0
    MN2    n     inv_n       1   ring2        ring1       vss          vss     stage2   0
    MP5    p     inv_p       1   ring5        ring4       vring        vring   stage5   0
    MN5    n     inv_n       1   ring5        ring4       vss          vss     stage5   0
    MP1    p     inv_p       1   ring1        ring0       vring        vring   stage1   0
    MN1    n     inv_n       1   ring1        ring0       vss          vss     stage1   0
    MP6    p     inv_p       1   ring6        ring5       vring        vring   stage6   0
    MN6    n     inv_n       1   ring6        ring5       vss          vss     stage6   0
    MP0A   p     nand_p      1   ring0        en          vring        vring   stage0   0
    MN0B   n     nand_n      1   nand_stack   en          vss          vss     stage0   0
    MP0B   p     nand_p      1   ring0        ring6       vring        vring   stage0   1
    MN0A   n     nand_n      1   ring0        ring6       nand_stack   vss     stage0   1
    MPB2   p     buf_out_p   1   out_b        buffer_b    vring        vring   buf_b2   0
    MNB2   n     buf_out_n   1   out_b        buffer_b    vss          vss     buf_b2   0
    MPB1   p     buf_in_p    1   buffer_b     ring6       vring        vring   buf_b1   0
    MNB1   n     buf_in_n    1   buffer_b     ring6       vss          vss     buf_b1   0
    MPA1   p     buf_in_p    1   buffer_a     ring6       vring        vring   buf_a1   0
    MNA1   n     buf_in_n    1   buffer_a     ring6       vss          vss     buf_a1   0
    MPA2   p     buf_out_p   1   out_a        buffer_a    vring        vring   buf_a2   0
    MNA2   n     buf_out_n   1   out_a        buffer_a    vss          vss     buf_a2   0
}

# Columns from left to right, folded so that no node spans more than two
# stages; a node's MIM sits over the stage that drives it. Gate and drain
# lines go to the side where their node runs, to keep node tracks short.
#   column   mim     gate     drain
set ring_columns {
    stage3   tap     right    right
    stage4   ring4   left     right
    stage2   ring2   right    left
    stage5   ring5   left     right
    stage1   ring1   right    left
    stage6   ring6   left     right
    stage0   ring0   -        -
    buf_b2   -       -        -
    buf_b1   -       -        -
    buf_a1   -       -        -
    buf_a2   -       -        -
}

# Channel lines from the pfet row down to the nfet row. Every node lies
# between two vss shields; the other nets share node lines where those nodes
# do not run, and an exit takes a track to that edge of the cell.
#   net          line   exit
set ring_tracks {
    vss          0      -
    ring0        1      -
    vss          2      -
    ring1        3      -
    en           3      right
    vss          4      -
    ring2        5      -
    buffer_a     5      -
    vss          6      -
    tap          7      left
    out_a        7      right
    vss          8      -
    ring4        9      -
    buffer_b     9      -
    vss          10     -
    ring5        11     -
    out_b        11     right
    vss          12     -
    ring6        13     -
    vss          14     -
}

# Nets joined along the nfet row's edge, off the channel
set ring_local {nand_stack}

set ring_ports {vring en tap out_a out_b vss}

# Offsets from a row's edge facing the channel are counted away from it
#   name             value
array set ring_rule {
    gate_pad         0.55
    strip_via        0.2
    line_offset      0.9
    line_outer       2.0
    line_m2          0.3
    line_m3          0.4
    edge_via         0.19
    slot_pitch       2.6
    column_margin    0.9
    track_pitch      0.6
    track_width      0.2
    shield_width     0.3
    track_margin     0.6
    track_overhang   0.3
    rail_gap         0.5
    rail_width       1.2
    strap_width      0.6
    strap_margin     0.9
    mim_clearance    1.8
    mim_plate        0.2
    top_plate_via    0.5
    top_plate_width  0.6
}

# ----------------------------------------------------------------------------
# Ring cell
# ----------------------------------------------------------------------------

# Kit device as a single-finger cell without a guard ring, measured once
proc ring_device {type width length side} {
    global ring_device_info
    set key "$type $width $length $side"
    if {[info exists ring_device_info($key)]} { return $ring_device_info($key) }

    set contacts [expr {$side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set cell [generated sky130_fd_pr__${type}fet_01v8 \
        w $width l $length nf 1 guard 0 {*}$contacts full_metal 1]
    set diffusion [layer_box $cell ${type}diff]
    set contact [layer_box $cell polycont]
    set ring_device_info($key) [dict create cell $cell diffusion $diffusion \
        gate_y [expr {([lindex $contact 1] + [lindex $contact 3]) / 2.0}] \
        strip_x [expr {[lindex $diffusion 2] - 0.145}]]
    return $ring_device_info($key)
}

proc size_of {role} {
    global ring_size
    set index [lsearch -exact $ring_size $role]
    return [lrange $ring_size [expr {$index + 1}] [expr {$index + 2}]]
}

# One device and its drops to the row edge. side is 1 for the pfet row above
# the channel and -1 for the nfet row below it; returns the drops as
# {line_x net} pairs.
proc draw_device {type role drain gate source x edge side rail_net rail_y gate_x drain_x} {
    global ring_rule ring_local
    lassign [size_of $role] width length
    set info [ring_device $type $width $length [expr {$side > 0 ? "bottom" : "top"}]]
    lassign [dict get $info diffusion] x1 y1 x2 y2
    set facing [expr {$side > 0 ? $y1 : $y2}]
    set pad_to_facing [expr {abs($facing - [dict get $info gate_y])}]
    set facing_y [expr {$edge + $side * ($ring_rule(gate_pad) + $pad_to_facing)}]
    set origin_y [expr {$facing_y - $facing}]
    place [dict get $info cell] $x $origin_y

    set pad_y [expr {$edge + $side * $ring_rule(gate_pad)}]
    set strip [dict get $info strip_x]
    set half [expr {$ring_rule(line_m2) / 2.0}]
    set drops {}

    # Gate, jogged along the pad row to its line
    set gate_x [expr {$x + $gate_x}]
    rect metal1 [expr {$x - 0.16}] [expr {$pad_y - 0.13}] [expr {$x + 0.16}] [expr {$pad_y + 0.13}]
    via via1 $x $pad_y
    set reach [expr {$gate_x >= $x ? 0.16 : -0.16}]
    rect metal2 [expr {$x - $reach}] [expr {$pad_y - 0.13}] [expr {$gate_x + ($reach > 0 ? $half : -$half)}] [expr {$pad_y + 0.13}]
    rect metal2 [expr {$gate_x - $half}] $edge [expr {$gate_x + $half}] [expr {$pad_y + $side * 0.16}]
    lappend drops $gate_x $gate

    # Source strip on the left, drain strip on the right, each to its rail or line
    foreach net [list $source $drain] sign {-1 1} line_x [list [expr {$x - $ring_rule(line_offset)}] [expr {$x + $drain_x}]] {
        set strip_x [expr {$x + $sign * $strip}]
        if {$net eq $rail_net} {
            rect metal1 [expr {$strip_x - 0.115}] $facing_y [expr {$strip_x + 0.115}] $rail_y
            continue
        }
        set via_y [expr {$facing_y + $side * $ring_rule(strip_via)}]
        set toward [expr {$line_x >= $strip_x ? 1 : -1}]
        rect metal1 [expr {$strip_x - 0.13}] [expr {$via_y - 0.16}] [expr {$strip_x + 0.13}] [expr {$via_y + 0.16}]
        via via1 $strip_x $via_y
        rect metal2 [expr {$strip_x - $toward * 0.13}] [expr {$via_y - 0.16}] \
            [expr {$line_x + $toward * $half}] [expr {$via_y + 0.16}]
        rect metal2 [expr {$line_x - $half}] $edge [expr {$line_x + $half}] [expr {$via_y + $side * 0.16}]
        lappend drops $line_x $net
    }

    # Each drop lands on metal3 at the row edge
    set via_y [expr {$edge + $side * $ring_rule(edge_via)}]
    foreach {line_x net} $drops {
        if {$net ni $ring_local} { via via2 $line_x $via_y }
    }
    return $drops
}

# Tap strip and stacked met1 and met2 rail, centred on y
proc draw_rail {type x1 x2 y} {
    global ring_rule
    set half [expr {$ring_rule(rail_width) / 2.0}]
    set contact [expr {$type eq "n" ? "nsc" : "psc"}]
    set diffusion [expr {$type eq "n" ? "nsd" : "psd"}]
    rect $diffusion [expr {$x1 + 0.2}] [expr {$y - 0.33}] [expr {$x2 - 0.2}] [expr {$y + 0.05}]
    rect $contact [expr {$x1 + 0.4}] [expr {$y - 0.225}] [expr {$x2 - 0.4}] [expr {$y - 0.055}]
    rect locali [expr {$x1 + 0.3}] [expr {$y - 0.305}] [expr {$x2 - 0.3}] [expr {$y + 0.305}]
    rect mcon [expr {$x1 + 0.4}] [expr {$y + 0.05}] [expr {$x2 - 0.4}] [expr {$y + 0.22}]
    rect metal1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    rect via1 [expr {$x1 + 0.3}] [expr {$y + 0.25}] [expr {$x2 - 0.3}] [expr {$y + 0.51}]
    rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Column centres, line offsets and row heights, kept in ring_geo
proc plan_ring {mim} {
    global ring_devices ring_columns ring_tracks ring_rule ring_geo
    array unset ring_geo

    # Columns
    set slots [dict create]
    foreach {name type role nf drain gate source body column slot} $ring_devices {
        set used [expr {[dict exists $slots $column] ? [dict get $slots $column] : 0}]
        dict set slots $column [expr {max($slot + 1, $used)}]
    }
    set ring_geo(slots) $slots
    set ring_geo(strap_left) $ring_rule(strap_margin)
    set x [expr {$ring_rule(strap_margin) + $ring_rule(strap_width) / 2.0 + $ring_rule(column_margin)}]
    foreach {column mim_net gate_side drain_side} $ring_columns {
        set ring_geo(gate,$column) 0
        set ring_geo(drain,$column) $ring_rule(line_offset)
        foreach role {gate drain} line_side [list $gate_side $drain_side] {
            if {$line_side eq "-"} continue
            set sign [expr {$line_side eq "left" ? -1 : 1}]
            set ring_geo($role,$column) [expr {$sign * $ring_rule(line_outer)}]
        }
        if {$gate_side eq $drain_side && $gate_side ne "-"} {
            set ring_geo(gate,$column) [expr {$sign * $ring_rule(line_offset)}]
        }
        set width [expr {[dict get $slots $column] * $ring_rule(slot_pitch)}]
        if {$mim_net ne "-"} {
            lassign [dict get $mim bbox] bx1 by1 bx2 by2
            set width [expr {max($width, $bx2 - $bx1 + 0.6)}]
        }
        set width [expr {ceil($width / 0.1) * 0.1}]
        set ring_geo(centre,$column) [grid [expr {$x + $width / 2.0}]]
        set x [expr {$x + $width}]
    }
    set ring_geo(strap_right) [expr {$x + $ring_rule(column_margin)}]
    set ring_geo(width) [grid [expr {$ring_geo(strap_right) + $ring_rule(strap_margin)}]]

    # Rows and channel
    set tallest(p) 0
    set tallest(n) 0
    foreach {name type role nf drain gate source body column slot} $ring_devices {
        lassign [size_of $role] width length
        set tallest($type) [expr {max($tallest($type), $width)}]
    }
    set lines 0
    foreach {net line exit} $ring_tracks { set lines [expr {max($lines, $line + 1)}] }
    foreach type {n p} {
        set reach($type) [expr {$ring_rule(gate_pad) + 0.35 + $tallest($type) + $ring_rule(rail_gap) + $ring_rule(rail_width) / 2.0}]
    }
    set ring_geo(rail,n) [expr {$ring_rule(rail_width) / 2.0}]
    set ring_geo(edge,n) [grid [expr {$ring_geo(rail,n) + $reach(n)}]]
    set ring_geo(edge,p) [grid [expr {$ring_geo(edge,n) + 2 * $ring_rule(track_margin) + ($lines - 1) * $ring_rule(track_pitch)}]]
    set ring_geo(rail,p) [grid [expr {$ring_geo(edge,p) + $reach(p)}]]
    set ring_geo(height) [grid [expr {$ring_geo(rail,p) + $ring_rule(rail_width) / 2.0}]]
}

# Both rows of devices; returns every drop as {line_x type net}
proc draw_ring_rows {} {
    global ring_devices ring_rule ring_geo
    set drops {}
    foreach {name type role nf drain gate source body column slot} $ring_devices {
        set side [expr {$type eq "p" ? 1 : -1}]
        set rail_net [expr {$type eq "p" ? "vring" : "vss"}]
        if {$body ne $rail_net} { error "ring: $name body $body is not on the $type row's $rail_net" }
        if {$nf != 1} { error "ring: $name must be a single finger" }
        set offset [expr {($slot - ([dict get $ring_geo(slots) $column] - 1) / 2.0) * $ring_rule(slot_pitch)}]
        set x [expr {$ring_geo(centre,$column) + $offset}]
        foreach {line_x net} [draw_device $type $role $drain $gate $source $x $ring_geo(edge,$type) $side \
                $rail_net $ring_geo(rail,$type) $ring_geo(gate,$column) $ring_geo(drain,$column)] {
            lappend drops [list [grid $line_x] $type $net]
        }
    }
    return $drops
}

# Met3 lines across the channel and met2 tracks along it, plus the local
# nets along the nfet row edge; returns the tracks' ends for the ports
proc draw_ring_channel {drops} {
    global ring_tracks ring_local ring_rule ring_geo
    set shields {}
    foreach {net line exit} $ring_tracks {
        set y [grid [expr {$ring_geo(edge,p) - $ring_rule(track_margin) - $line * $ring_rule(track_pitch)}]]
        if {$net eq "vss"} {
            lappend shields $y
        } else {
            set track($net) $y
            set span($net) [dict create exit $exit line $line]
        }
    }
    set ring_geo(shields) $shields

    set local {}
    foreach drop $drops {
        lassign $drop line_x type net
        if {$net in $ring_local} {
            dict lappend local $net $line_x
            continue
        }
        if {![info exists track($net)]} { error "ring: net $net has no track" }
        lappend lines($line_x) $type $net
        dict lappend span($net) x $line_x
    }
    set half [expr {$ring_rule(line_m2) / 2.0}]
    dict for {net xs} $local {
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - $half}] $ring_geo(edge,n) \
            [expr {[tcl::mathfunc::max {*}$xs] + $half}] [expr {$ring_geo(edge,n) - $ring_rule(line_m2)}]
    }

    # Lines, each from its row edge to its net's track
    set top_end [expr {$ring_geo(edge,p) + $ring_rule(edge_via) + 0.165}]
    set bottom_end [expr {$ring_geo(edge,n) - $ring_rule(edge_via) - 0.165}]
    set half [expr {$ring_rule(line_m3) / 2.0}]
    foreach line_x [array names lines] {
        set ends {}
        foreach {type net} $lines($line_x) {
            dict lappend ends $net [expr {$type eq "p" ? $top_end : $bottom_end}]
        }
        set segments {}
        dict for {net row_ends} $ends {
            set y1 [tcl::mathfunc::min [expr {$track($net) - 0.2}] {*}$row_ends]
            set y2 [tcl::mathfunc::max [expr {$track($net) + 0.2}] {*}$row_ends]
            foreach {other o1 o2} $segments {
                if {$y1 < $o2 + 0.3 && $o1 < $y2 + 0.3} {
                    error "ring: drops of $net and $other collide at x $line_x"
                }
            }
            lappend segments $net $y1 $y2
            rect metal3 [expr {$line_x - $half}] $y1 [expr {$line_x + $half}] $y2
            via via2 $line_x $track($net)
            rect metal2 [expr {$line_x - 0.19}] [expr {$track($net) - 0.15}] [expr {$line_x + 0.19}] [expr {$track($net) + 0.15}]
        }
    }

    # Tracks, apart from other nets on the same line
    set half [expr {$ring_rule(track_width) / 2.0}]
    set ports {}
    foreach net [array names track] {
        set xs [dict get $span($net) x]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $ring_rule(track_overhang)}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $ring_rule(track_overhang)}]
        switch [dict get $span($net) exit] {
            left  { set x1 0 }
            right { set x2 $ring_geo(width) }
        }
        dict set ports $net [list $x1 $x2 $track($net) [dict get $span($net) exit]]
        lappend on_line([dict get $span($net) line]) $net $x1 $x2
        rect metal2 $x1 [expr {$track($net) - $half}] $x2 [expr {$track($net) + $half}]
    }
    foreach line [array names on_line] {
        foreach {net a1 a2} $on_line($line) {
            foreach {other b1 b2} $on_line($line) {
                if {$net ne $other && $a1 < $b2 + 0.3 && $b1 < $a2 + 0.3} {
                    error "ring: tracks of $net and $other overlap on line $line"
                }
            }
        }
    }
    return $ports
}

# Shields, vss straps tying them at both ends, rails and the n-well
proc draw_shields {plate_top} {
    global ring_rule ring_geo
    set x1 [expr {$ring_geo(strap_left) - $ring_rule(track_overhang)}]
    set x2 [expr {$ring_geo(strap_right) + $ring_rule(track_overhang)}]
    set half [expr {$ring_rule(shield_width) / 2.0}]
    foreach y $ring_geo(shields) {
        rect metal1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }
    foreach strap_x [list $ring_geo(strap_left) $ring_geo(strap_right)] {
        set half [expr {$ring_rule(strap_width) / 2.0}]
        rect metal3 [expr {$strap_x - $half}] 0 [expr {$strap_x + $half}] $plate_top
        foreach y $ring_geo(shields) {
            via via1 $strap_x $y
            via via2 $strap_x $y
        }
        via via1 $strap_x [expr {$ring_geo(rail,n) - 0.3}]
        via via2 $strap_x [expr {$ring_geo(rail,n) - 0.3}]
    }

    draw_rail p 0 $ring_geo(width) $ring_geo(rail,n)
    draw_rail n 0 $ring_geo(width) $ring_geo(rail,p)
    rect nwell 0 [expr {$ring_geo(edge,p) + 0.1}] $ring_geo(width) $ring_geo(height)
}

# MIMs over their stages on one vss plate, each top plate down on met4 to
# its node's drain line
proc draw_mims {mim drops} {
    global ring_columns ring_rule ring_geo
    lassign [dict get $mim capm] cx1 cy1 cx2 cy2
    set capm_bottom [expr {$ring_geo(edge,p) + $ring_rule(mim_clearance)}]
    set plate_top [expr {$capm_bottom + ($cy2 - $cy1) + $ring_rule(mim_plate)}]
    rect metal3 [expr {$ring_geo(strap_left) - $ring_rule(strap_width) / 2.0}] [expr {$capm_bottom - $ring_rule(mim_plate)}] \
        $ring_geo(strap_right) $plate_top

    set via_y [expr {$ring_geo(edge,p) - $ring_rule(top_plate_via)}]
    set half [expr {$ring_rule(top_plate_width) / 2.0}]
    foreach {column mim_net gate_side drain_side} $ring_columns {
        if {$mim_net eq "-"} continue
        set centre $ring_geo(centre,$column)
        place [dict get $mim cell] [expr {$centre - ($cx1 + $cx2) / 2.0}] [expr {$capm_bottom - $cy1}]

        set line_x {}
        foreach drop $drops {
            lassign $drop drop_x type net
            if {$type eq "p" && $net eq $mim_net && abs($drop_x - $centre) < ($cx2 - $cx1) / 2.0} {
                set line_x $drop_x
                break
            }
        }
        if {$line_x eq ""} { error "ring: no drain line of $mim_net under its MIM" }
        via via3 $line_x $via_y
        rect metal4 [expr {$line_x - $half}] [expr {$via_y - 0.165}] \
            [expr {$line_x + $half}] [expr {$capm_bottom + 0.6}]
    }
    return $plate_top
}

proc draw_ring {} {
    global ring_mim ring_ports ring_geo

    cellname create lipod_ring
    load lipod_ring
    set mim [mim_cell $ring_mim]
    plan_ring $mim
    set drops [draw_ring_rows]
    set tracks [draw_ring_channel $drops]
    draw_shields [draw_mims $mim $drops]

    set index 1
    foreach port $ring_ports {
        if {$port in {vring vss}} {
            set y $ring_geo(rail,[expr {$port eq "vring" ? "p" : "n"}])
            port_label $port $index metal1 0 [expr {$y - 0.3}] 0.6 [expr {$y + 0.3}]
        } else {
            lassign [dict get $tracks $port] x1 x2 y exit
            set x [expr {$exit eq "left" ? $x1 : $x2 - 0.3}]
            port_label $port $index metal2 $x [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
        }
        incr index
    }
}

# ----------------------------------------------------------------------------
# Device rows of the header and trim bank
# ----------------------------------------------------------------------------
# Rows of kit devices with guard rings, met2 tracks in the channels between
# the rows and vertical met3 spines that join a net's tracks.

namespace eval rows {
    #   name          value
    array set rule {
        ring_gap      0.50
        row_margin    0.40
        drop_width    0.26
        drop_overlap  0.10
        track_width   0.30
        track_gap     0.18
        track_end     0.20
        span_gap      0.50
        chan_margin   0.60
        chan_min      1.80
        spine_width   0.40
        spine_pitch   0.70
        spine_end     0.35
        port_band     2.00
        edge_margin   1.00
    }
}

proc rows::finger {w nf} {
    return [format %g [grid [expr {$w / double($nf)}]]]
}

# Terminal positions of a generated MOS cell, relative to its origin (the
# center of its guard ring), following the kit generator's own arithmetic:
# contacts 0.145 um from the gate, poly contacts reaching 0.165 um past
# their center, and the ring 0.34 um outside diffusion and poly.
proc rows::device_geometry {type w l nf topc botc} {
    set hw [expr {$w / 2.0}]
    set he [expr {$l / 2.0}]
    if {$nf > 1 && $l < 0.185} {set he 0.0925}
    set pitch [expr {2 * [grid [expr {$he + 0.145}]]}]

    # Short multi-finger gates get poly contacts on alternate sides
    set interleaved [expr {$nf > 1 && $l < 0.26}]
    if {$interleaved} {
        set topc 1
        set botc 1
    }

    set to_poly [expr {$type eq "pfet" ? 0.32 : 0.275}]
    set top [expr {$topc ? $hw + $to_poly + 0.165 : $hw + 0.13}]
    set bottom [expr {$botc ? $hw + $to_poly + 0.165 : $hw + 0.13}]
    set yc [grid [expr {($bottom - $top) / 2.0}]]
    set ring_x [grid [expr {($nf * $pitch + 1.14) / 2.0}]]
    set ring_y [grid [expr {($top + $bottom + 0.69) / 2.0}]]

    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend strips [grid [expr {($j - $nf / 2.0) * $pitch}]]
    }

    set pads {}
    for {set k 0} {$k < $nf} {incr k} {
        set x [grid [expr {($k - ($nf - 1) / 2.0) * $pitch}]]
        set sides {}
        if {$interleaved} {
            lappend sides [expr {$k % 2 ? "top" : "bottom"}]
        } else {
            if {$topc} {lappend sides top}
            if {$botc} {lappend sides bottom}
        }
        foreach side $sides {
            set sign [expr {$side eq "top" ? 1 : -1}]
            lappend pads [list $x [grid [expr {$yc + $sign * ($hw + $to_poly)}]] $side]
        }
    }

    return [dict create hw $hw yc $yc ring_x $ring_x ring_y $ring_y \
        strips $strips pads $pads topc $topc botc $botc]
}

proc rows::begin {name} {
    variable dev
    variable row
    variable drops
    variable chan
    variable spine
    variable width
    variable bands
    foreach table {dev row drops chan spine width} {
        array unset $table
    }
    set bands {}
    cellname create $name
    load $name
}

# Rows placed together share columns, so entry k of each row sits in the
# same column ("-" leaves a slot empty). A row that faces "down" drops its
# drains, sources and body into the channel below and its gates into the
# channel above. Options are nodrop (nets joined by straps instead), body
# (on the gate side), contacts (both) and gap (space before a device).
proc rows::place_rows {x0 specs} {
    variable rule
    variable row
    variable bands

    # Geometry and column widths
    set widths {}
    foreach spec $specs {
        lassign $spec id orient devices options
        set topc [expr {$orient eq "down"}]
        set botc [expr {!$topc}]
        if {[dict exists $options contacts] && [dict get $options contacts] eq "both"} {
            set topc 1
            set botc 1
        }
        set k 0
        foreach entry $devices {
            set need 0
            if {$entry ne "-"} {
                lassign $entry name type w l nf
                set geo($name) [device_geometry $type [finger $w $nf] $l $nf $topc $botc]
                set need [expr {2 * [dict get $geo($name) ring_x] + $rule(ring_gap)}]
                if {[dict exists $options gap] && [dict exists [dict get $options gap] $name]} {
                    set need [expr {$need + [dict get $options gap $name]}]
                }
            }
            if {$k < [llength $widths]} {
                lset widths $k [expr {max([lindex $widths $k], $need)}]
            } else {
                lappend widths $need
            }
            incr k
        }
    }

    # Placement, each device at the right of its column
    foreach spec $specs {
        lassign $spec id orient devices options
        set x $x0
        set tallest 0
        set names {}
        set k 0
        foreach entry $devices {
            set right [expr {$x + [lindex $widths $k]}]
            if {$entry ne "-"} {
                set name [lindex $entry 0]
                set ring_x [dict get $geo($name) ring_x]
                set cx [grid [expr {$right - $rule(ring_gap) - $ring_x}]]
                add_device $id $orient $cx $entry $geo($name) $options
                set tallest [expr {max($tallest, [dict get $geo($name) ring_y])}]
                lappend names $name
            }
            set x $right
            incr k
        }
        set row($id) [dict create orient $orient devices $names left $x0 \
            right [expr {$x - $rule(ring_gap)}] \
            height [expr {2 * $tallest + 2 * $rule(row_margin)}]]
        lappend bands [list channel $id.below] [list row $id] [list channel $id.above]
    }
}

# Record one device and the drops from its terminals
proc rows::add_device {id orient cx entry geo options} {
    variable rule
    variable dev

    lassign $entry name type w l nf d g s b
    set nodrop [expr {[dict exists $options nodrop] ? [dict get $options nodrop] : {}}]
    set sd_side [expr {$orient eq "down" ? "below" : "above"}]
    set gate_side [expr {$orient eq "down" ? "above" : "below"}]
    set body_side $sd_side
    if {[dict exists $options body] && [dict get $options body] eq "gate"} {
        set body_side $gate_side
    }
    set topc [dict get $geo topc]
    set botc [dict get $geo botc]
    set def [generated sky130_fd_pr__${type}_01v8 w [finger $w $nf] l $l nf $nf m 1 \
        guard 1 topc $topc botc $botc viagl 0 viagr 100 viagt 0 viagb 0]
    set ring_x [dict get $geo ring_x]
    set dev($name) [dict merge $geo [dict create type $type def $def x $cx \
        row $id d $d g $g s $s b $b bars {}]]

    # Drains and sources, drain on the left strip
    set hw [dict get $geo hw]
    set yc [dict get $geo yc]
    set overlap $rule(drop_overlap)
    set dy [expr {$orient eq "down" ? $yc - $hw + $overlap : $yc + $hw - $overlap}]
    set j 0
    foreach strip [dict get $geo strips] {
        set net [expr {$j % 2 ? $s : $d}]
        if {$net ni $nodrop} {
            add_drop $id.$sd_side $net [expr {$cx + $strip}] $name $dy
        }
        incr j
    }

    # Gate, by its own pad or by bars and a joiner over the left side of
    # the ring
    set pads [dict get $geo pads]
    set facing [expr {$gate_side eq "above" ? "top" : "bottom"}]
    if {[llength $pads] == 1} {
        lassign [lindex $pads 0] px py
        add_drop $id.$gate_side $g [expr {$cx + $px}] $name $py
    } else {
        set bars {}
        foreach side {top bottom} {
            set xs {}
            foreach pad $pads {
                lassign $pad px py pside
                if {$pside eq $side} {
                    lappend xs $px
                    set bar_y $py
                }
            }
            if {[llength $xs]} {
                dict set bars $side [list [tcl::mathfunc::max {*}$xs] $bar_y]
            }
        }
        dict set dev($name) bars $bars
        set far [expr {$facing eq "top" ? "bottom" : "top"}]
        if {![dict exists $bars $far]} {set far $facing}
        add_drop $id.$gate_side $g [expr {$cx - $ring_x}] $name \
            [lindex [dict get $bars $far] 1]
    }

    # Body from the right side of the ring
    add_drop $id.$body_side $b [expr {$cx + $ring_x}] $name 0
}

proc rows::add_drop {channel net x device dy} {
    variable drops
    lappend drops($channel) [list $net [grid $x] $device $dy]
}

proc rows::wide {net track} {
    variable width
    set width($net) $track
}

proc rows::net_width {net} {
    variable rule
    variable width
    if {[info exists width($net)]} {return $width($net)}
    return $rule(track_width)
}

# Spines are vertical met3 lines, one per net that has tracks in more than
# one channel or must reach a port or a capacitor. Fixed ones come first,
# the rest take the free slot nearest the median of their drops.
proc rows::plan_spines {x_left x_right fixed forced {avoid {}}} {
    variable rule
    variable drops
    variable spine

    array set channels {}
    array set xs {}
    foreach channel [array names drops] {
        foreach entry $drops($channel) {
            lassign $entry net x
            if {![info exists channels($net)] || $channel ni $channels($net)} {
                lappend channels($net) $channel
            }
            lappend xs($net) $x
        }
    }

    set pitch $rule(spine_pitch)
    set slots [expr {int(($x_right - $x_left) / $pitch) + 1}]
    array set used {}
    dict for {net place} $fixed {
        lassign $place x w
        set spine($net) [dict create x [grid $x] width $w low {} high {}]
        for {set k 0} {$k < $slots} {incr k} {
            set sx [expr {$x_left + $k * $pitch}]
            if {abs($sx - $x) < $w / 2.0 + $pitch} {set used($k) 1}
        }
    }

    set wanted {}
    foreach net [array names channels] {
        if {[info exists spine($net)]} continue
        if {[llength $channels($net)] > 1 || $net in $forced} {
            set sorted [lsort -real $xs($net)]
            lappend wanted [list $net [lindex $sorted [expr {[llength $sorted] / 2}]]]
        }
    }
    foreach net $forced {
        if {![info exists channels($net)] && ![info exists spine($net)]} {
            error "spine for $net, which has no drop"
        }
    }

    foreach item [lsort -real -index 1 $wanted] {
        lassign $item net target
        set best -1
        for {set k 0} {$k < $slots} {incr k} {
            if {[info exists used($k)]} continue
            set sx [expr {$x_left + $k * $pitch}]
            if {[dict exists $avoid $net]} {
                set blocked 0
                foreach range [dict get $avoid $net] {
                    lassign $range a b
                    if {$sx > $a && $sx < $b} {set blocked 1}
                }
                if {$blocked} continue
            }
            if {$best < 0 || abs($sx - $target) < abs($best_x - $target)} {
                set best $k
                set best_x $sx
            }
        }
        if {$best < 0} {error "no free spine slot for $net"}
        set used($best) 1
        set spine($net) [dict create x [grid $best_x] width $rule(spine_width) \
            low {} high {}]
    }
}

# Tracks of one channel, packed left to right. Each net gets one track in
# the channel, spanning its drops, its spine and any extra x given.
proc rows::plan_channel {id {extra {}}} {
    variable rule
    variable drops
    variable spine
    variable chan

    set spans {}
    if {[info exists drops($id)]} {
        foreach entry $drops($id) {
            lassign $entry net x
            dict lappend spans $net $x
        }
    }
    dict for {net xs} $extra {
        foreach x $xs {dict lappend spans $net $x}
    }
    set items {}
    dict for {net xs} $spans {
        if {[info exists spine($net)]} {
            set half [expr {[dict get $spine($net) width] / 2.0}]
            lappend xs [expr {[dict get $spine($net) x] - $half}] \
                [expr {[dict get $spine($net) x] + $half}]
        }
        set end $rule(track_end)
        lappend items [list $net [expr {[tcl::mathfunc::min {*}$xs] - $end}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $end}]]
    }

    set ends {}
    set heights {}
    set assigned {}
    foreach item [lsort -real -index 1 $items] {
        lassign $item net left right
        set k 0
        foreach used $ends {
            if {$used + $rule(span_gap) <= $left} break
            incr k
        }
        if {$k == [llength $ends]} {
            lappend ends $right
            lappend heights [net_width $net]
        } else {
            lset ends $k $right
            lset heights $k [expr {max([lindex $heights $k], [net_width $net])}]
        }
        dict set assigned $net [list $k $left $right]
    }

    set height [expr {2 * $rule(chan_margin)}]
    set offsets {}
    foreach h $heights {
        lappend offsets [expr {$height - $rule(chan_margin) + $h / 2.0}]
        set height [expr {$height + $h + $rule(track_gap)}]
    }
    if {[llength $heights]} {set height [expr {$height - $rule(track_gap)}]}
    set chan($id) [dict create tracks $assigned offsets $offsets \
        height [expr {max($height, $rule(chan_min))}]]
}

# Tracks of every channel; extra gives, for a channel, nets that must reach
# an x of their own
proc rows::plan_channels {{extra {}}} {
    variable bands
    foreach band $bands {
        lassign $band kind id
        if {$kind ne "channel"} continue
        plan_channel $id [expr {[dict exists $extra $id] ? [dict get $extra $id] : {}}]
    }
}

# Stack the bands upward from y0
proc rows::stack {y0} {
    variable bands
    variable row
    variable chan
    variable band_y
    set y $y0
    foreach band $bands {
        lassign $band kind id
        set band_y($id) $y
        if {$kind eq "row"} {
            set y [expr {$y + [dict get $row($id) height]}]
        } else {
            set y [expr {$y + [dict get $chan($id) height]}]
        }
    }
    return $y
}

proc rows::track_y {channel net} {
    variable chan
    variable band_y
    set k [lindex [dict get $chan($channel) tracks $net] 0]
    return [grid [expr {$band_y($channel) + [lindex [dict get $chan($channel) offsets] $k]}]]
}

proc rows::device_y {name} {
    variable rule
    variable dev
    variable row
    variable band_y
    set id [dict get $dev($name) row]
    set ring_y [dict get $dev($name) ring_y]
    if {[dict get $row($id) orient] eq "down"} {
        return [grid [expr {$band_y($id) + $rule(row_margin) + $ring_y}]]
    }
    return [grid [expr {$band_y($id) + [dict get $row($id) height] \
        - $rule(row_margin) - $ring_y}]]
}

proc rows::draw_devices {} {
    variable rule
    variable dev
    variable row
    set half [expr {$rule(drop_width) / 2.0}]

    foreach name [lsort [array names dev]] {
        set x [dict get $dev($name) x]
        set y [device_y $name]
        dict set dev($name) y $y
        place [dict get $dev($name) def] $x $y
        identify $name

        # Gate bars of multi-finger devices, joined at the left side
        set left [expr {$x - [dict get $dev($name) ring_x]}]
        dict for {side bar} [dict get $dev($name) bars] {
            lassign $bar last bar_y
            rect metal1 [expr {$left - $half}] [expr {$y + $bar_y - 0.115}] \
                [expr {$x + $last + 0.145}] [expr {$y + $bar_y + 0.115}]
        }
    }

    # One n-well over each row of pfets
    foreach id [array names row] {
        set first [lindex [dict get $row($id) devices] 0]
        if {[dict get $dev($first) type] ne "pfet"} continue
        set low 1e9
        set high -1e9
        foreach name [dict get $row($id) devices] {
            set y [dict get $dev($name) y]
            set ry [dict get $dev($name) ring_y]
            set low [expr {min($low, $y - $ry)}]
            set high [expr {max($high, $y + $ry)}]
        }
        set grow 0.265
        rect nwell [expr {[dict get $row($id) left] - $grow}] [expr {$low - $grow}] \
            [expr {[dict get $row($id) right] + $grow}] [expr {$high + $grow}]
    }
}

proc rows::draw_channels {} {
    variable rule
    variable drops
    variable chan
    variable dev
    variable spine
    set half [expr {$rule(drop_width) / 2.0}]

    foreach id [array names chan] {
        # Tracks
        dict for {net track} [dict get $chan($id) tracks] {
            lassign $track k left right
            set y [track_y $id $net]
            set h [expr {[net_width $net] / 2.0}]
            rect metal2 $left [expr {$y - $h}] $right [expr {$y + $h}]
            if {[info exists spine($net)]} {
                set sx [dict get $spine($net) x]
                set w [dict get $spine($net) width]
                via via2 $sx $y [expr {$w - 0.1}] [expr {2 * $h - 0.1}]
                reach $net [expr {$y - $h}]
                reach $net [expr {$y + $h}]
            }
        }

        # Drops from the devices
        if {![info exists drops($id)]} continue
        foreach entry $drops($id) {
            lassign $entry net x name dy
            set y0 [expr {[dict get $dev($name) y] + $dy}]
            set y1 [track_y $id $net]
            set past [expr {$y1 > $y0 ? $half + 0.03 : -$half - 0.03}]
            rect metal1 [expr {$x - $half}] $y0 [expr {$x + $half}] [expr {$y1 + $past}]
            via via1 $x $y1
        }
    }
}

proc rows::draw_spines {} {
    variable rule
    variable spine
    foreach net [array names spine] {
        set low [dict get $spine($net) low]
        set high [dict get $spine($net) high]
        if {$low eq ""} continue
        set x [dict get $spine($net) x]
        set h [expr {[dict get $spine($net) width] / 2.0}]
        set end $rule(spine_end)
        rect metal3 [expr {$x - $h}] [expr {$low - $end}] [expr {$x + $h}] [expr {$high + $end}]
    }
}

# Stretch a spine so that it reaches y
proc rows::reach {net y} {
    variable spine
    set low [dict get $spine($net) low]
    set high [dict get $spine($net) high]
    dict set spine($net) low [expr {$low eq "" ? $y : min($low, $y)}]
    dict set spine($net) high [expr {$high eq "" ? $y : max($high, $y)}]
}

proc rows::draw_rows {} {
    draw_devices
    draw_channels
}

proc rows::right_edge {} {
    variable row
    set right 0
    foreach id [array names row] {
        set right [expr {max($right, [dict get $row($id) right])}]
    }
    return $right
}

# ----------------------------------------------------------------------------
# Header cell
# ----------------------------------------------------------------------------

proc draw_header {} {
    # Device rows in aligned pairs, the pfet of a gate above its nfet
    set logic_n {
        {MNOFF1   nfet    0.5  0.15  1  off_req        stress         vss            vss}
        {MNOFF2   nfet    0.5  0.15  1  off_req        meas           vss            vss}
        {MNONREQ  nfet    0.5  0.15  1  on_req         off_req        vss            vss}
        {MNMEASB  nfet    0.5  0.15  1  meas_b         meas           vss            vss}
        {MNSRQ1   nfet      1  0.15  1  stress_req_b   stress         srq_mid        vss}
        {MNSRQ2   nfet      1  0.15  1  srq_mid        meas_b         vss            vss}
        {MNSRQ    nfet    0.5  0.15  1  stress_req     stress_req_b   vss            vss}
        {MNSM1    nfet      1  0.15  1  sel_m_b        gate_s_high    sm_mid1        vss}
        {MNSM2    nfet      1  0.15  1  sm_mid1        gate_c_low     sm_mid2        vss}
        {MNSM3    nfet      1  0.15  1  sm_mid2        meas           vss            vss}
        {MNSM4    nfet      1  0.15  1  sm_mid2        en             vss            vss}
        {MNSELM   nfet    0.5  0.15  1  sel_m          sel_m_b        vss            vss}
        {MNSS1    nfet      1  0.15  1  sel_s_b        gate_m_high    ss_mid1        vss}
        {MNSS2    nfet      1  0.15  1  ss_mid1        gate_c_low     ss_mid2        vss}
        {MNSS3    nfet      1  0.15  1  ss_mid2        stress_req     vss            vss}
        {MNSS4    nfet      1  0.15  1  ss_mid2        en             vss            vss}
        {MNSELS   nfet    0.5  0.15  1  sel_s          sel_s_b        vss            vss}
        {MNCL1    nfet      1  0.15  1  clamp_b        off_req        cl_mid1        vss}
        {MNCL2    nfet      1  0.15  1  cl_mid1        gate_s_high    cl_mid2        vss}
        {MNCL3    nfet      1  0.15  1  cl_mid2        gate_m_high    vss            vss}
        {MNGC     nfet      1  0.15  1  gate_c         clamp_b        vss            vss}
        {MNSHB    nfet   0.42     1  1  gate_s_high_b  gate_s         vss            vss}
        {MNSH     nfet    0.5  0.15  1  gate_s_high    gate_s_high_b  vss            vss}
        {MNSL     nfet      1  0.15  1  gate_s_low     gate_s         vss            vss}
        {MNMHB    nfet   0.42     1  1  gate_m_high_b  gate_m         vss            vss}
        {MNMH     nfet    0.5  0.15  1  gate_m_high    gate_m_high_b  vss            vss}
        {MNML     nfet      1  0.15  1  gate_m_low     gate_m         vss            vss}
        {MNCL     nfet      1  0.15  1  gate_c_low     gate_c         vss            vss}
        {MNDET    nfet   0.42     4  1  sense          on_req         vss            vss}
        {MNSNS    nfet    0.5  0.15  1  sense_b        sense          vss            vss}
        {MNEN1    nfet      1  0.15  1  en_b           sense_b        en_mid1        vss}
        {MNEN2    nfet      1  0.15  1  en_mid1        meas           en_mid2        vss}
        {MNEN3    nfet      1  0.15  1  en_mid2        gate_m_low     vss            vss}
        {MNEN4    nfet      1  0.15  1  en_mid1        stress_req     en_mid3        vss}
        {MNEN5    nfet      1  0.15  1  en_mid3        gate_s_low     vss            vss}
        {MNEN     nfet      1  0.15  1  en             en_b           vss            vss}
    }
    set logic_p {
        {MPOFF1   pfet      1  0.18  1  off_mid        stress         vdd            vdd}
        {MPOFF2   pfet      1  0.18  1  off_req        meas           off_mid        vdd}
        {MPONREQ  pfet      1  0.18  1  on_req         off_req        vdd            vdd}
        {MPMEASB  pfet      1  0.18  1  meas_b         meas           vdd            vdd}
        {MPSRQ1   pfet      1  0.18  1  stress_req_b   stress         vdd            vdd}
        {MPSRQ2   pfet      1  0.18  1  stress_req_b   meas_b         vdd            vdd}
        {MPSRQ    pfet      1  0.18  1  stress_req     stress_req_b   vdd            vdd}
        {MPSM1    pfet      1  0.18  1  sel_m_b        gate_s_high    vdd            vdd}
        {MPSM2    pfet      1  0.18  1  sel_m_b        gate_c_low     vdd            vdd}
        {MPSM3    pfet      1  0.18  1  sm_mid_p       meas           vdd            vdd}
        {MPSM4    pfet      1  0.18  1  sel_m_b        en             sm_mid_p       vdd}
        {MPSELM   pfet      1  0.18  1  sel_m          sel_m_b        vdd            vdd}
        {MPSS1    pfet      1  0.18  1  sel_s_b        gate_m_high    vdd            vdd}
        {MPSS2    pfet      1  0.18  1  sel_s_b        gate_c_low     vdd            vdd}
        {MPSS3    pfet      1  0.18  1  ss_mid_p       stress_req     vdd            vdd}
        {MPSS4    pfet      1  0.18  1  sel_s_b        en             ss_mid_p       vdd}
        {MPSELS   pfet      1  0.18  1  sel_s          sel_s_b        vdd            vdd}
        {MPCL1    pfet      1  0.18  1  clamp_b        off_req        vdd            vdd}
        {MPCL2    pfet      1  0.18  1  clamp_b        gate_s_high    vdd            vdd}
        {MPCL3    pfet      1  0.18  1  clamp_b        gate_m_high    vdd            vdd}
        {MPGC     pfet      2  0.18  1  gate_c         clamp_b        vdd            vdd}
        {MPSHB    pfet      1  0.18  1  gate_s_high_b  gate_s         vdd            vdd}
        {MPSH     pfet      1  0.18  1  gate_s_high    gate_s_high_b  vdd            vdd}
        {MPSL     pfet   0.42     1  1  gate_s_low     gate_s         vdd            vdd}
        {MPMHB    pfet      1  0.18  1  gate_m_high_b  gate_m         vdd            vdd}
        {MPMH     pfet      1  0.18  1  gate_m_high    gate_m_high_b  vdd            vdd}
        {MPML     pfet   0.42     1  1  gate_m_low     gate_m         vdd            vdd}
        {MPCL     pfet   0.42     1  1  gate_c_low     gate_c         vdd            vdd}
        {MPDET    pfet      1  0.18  1  sense          vring          vdd            vdd}
        {MPSNS    pfet      1  0.18  1  sense_b        sense          vdd            vdd}
        {MPEN1    pfet      1  0.18  1  en_b           sense_b        vdd            vdd}
        {MPEN2    pfet      1  0.18  1  en_mid_p       meas           vdd            vdd}
        {MPEN3    pfet      1  0.18  1  en_mid_p       gate_m_low     vdd            vdd}
        {MPEN4    pfet      1  0.18  1  en_b           stress_req     en_mid_p       vdd}
        {MPEN5    pfet      1  0.18  1  en_b           gate_s_low     en_mid_p       vdd}
        {MPEN     pfet      2  0.18  1  en             en_b           vdd            vdd}
    }
    set shift_n {
        {MNLSM1   nfet   0.84  0.15  1  ls_m_a         sel_m          vss            vss}
        {MNLSM2   nfet   0.84  0.15  1  ls_m_b         sel_m_b        vss            vss}
        {MNDM1    nfet   0.42     1  1  dly_m1         ls_m_a         vss            vss}
        {MNDM2    nfet   0.42     1  1  dly_m2         dly_m1         vss            vss}
        {MNDM3    nfet   0.42     1  1  dly_m3         dly_m2         vss            vss}
        {MNDM4    nfet    0.5  0.15  1  dly_m4         dly_m3         vss            vss}
        {MNPUMA   nfet      1  0.15  1  pulse_m_b      ls_m_a         pum_mid        vss}
        {MNPUMB   nfet      1  0.15  1  pum_mid        dly_m3         vss            vss}
        {MNKPMA   nfet      1  0.15  1  keep_m_b       ls_m_a         kpm_mid        vss}
        {MNKPMB   nfet      1  0.15  1  kpm_mid        dly_m4         vss            vss}
        {MNPDM    nfet    0.5  0.15  1  pull_m         ls_m_a         vss            vss}
        {MNGM     nfet      3  0.15  1  gate_m         pull_m         vss            vss}
        -
        {MNLSS1   nfet   0.84  0.15  1  ls_s_a         sel_s          vss            vss}
        {MNLSS2   nfet   0.84  0.15  1  ls_s_b         sel_s_b        vss            vss}
        {MNDS1    nfet   0.42     1  1  dly_s1         ls_s_a         vss            vss}
        {MNDS2    nfet   0.42     1  1  dly_s2         dly_s1         vss            vss}
        {MNDS3    nfet   0.42     1  1  dly_s3         dly_s2         vss            vss}
        {MNDS4    nfet    0.5  0.15  1  dly_s4         dly_s3         vss            vss}
        {MNPUSA   nfet      1  0.15  1  pulse_s_b      ls_s_a         pus_mid        vss}
        {MNPUSB   nfet      1  0.15  1  pus_mid        dly_s3         vss            vss}
        {MNKPSA   nfet      1  0.15  1  keep_s_b       ls_s_a         kps_mid        vss}
        {MNKPSB   nfet      1  0.15  1  kps_mid        dly_s4         vss            vss}
        {MNPDS    nfet    0.5  0.15  1  pull_s         ls_s_a         vss            vss}
        {MNGS     nfet      3  0.15  1  gate_s         pull_s         vss            vss}
        -
    }
    set shift_p {
        {MPLSM1   pfet   0.42  0.18  1  ls_m_a         ls_m_b         vmax           vmax}
        {MPLSM2   pfet   0.42  0.18  1  ls_m_b         ls_m_a         vmax           vmax}
        {MPDM1    pfet   0.42     1  1  dly_m1         ls_m_a         vmax           vmax}
        {MPDM2    pfet   0.42     1  1  dly_m2         dly_m1         vmax           vmax}
        {MPDM3    pfet   0.42     1  1  dly_m3         dly_m2         vmax           vmax}
        {MPDM4    pfet      1  0.18  1  dly_m4         dly_m3         vmax           vmax}
        {MPPUMA   pfet      1  0.18  1  pulse_m_b      ls_m_a         vmax           vmax}
        {MPPUMB   pfet      1  0.18  1  pulse_m_b      dly_m3         vmax           vmax}
        {MPKPMA   pfet      1  0.18  1  keep_m_b       ls_m_a         vmax           vmax}
        {MPKPMB   pfet      1  0.18  1  keep_m_b       dly_m4         vmax           vmax}
        {MPPDM    pfet      1  0.18  1  pull_m         ls_m_a         vmax           vmax}
        {MPGM     pfet      6  0.18  1  gate_m         pulse_m_b      vdd            vmax}
        {MPKM     pfet      2  0.18  1  gate_m         keep_m_b       vmax           vmax}
        {MPLSS1   pfet   0.42  0.18  1  ls_s_a         ls_s_b         vmax           vmax}
        {MPLSS2   pfet   0.42  0.18  1  ls_s_b         ls_s_a         vmax           vmax}
        {MPDS1    pfet   0.42     1  1  dly_s1         ls_s_a         vmax           vmax}
        {MPDS2    pfet   0.42     1  1  dly_s2         dly_s1         vmax           vmax}
        {MPDS3    pfet   0.42     1  1  dly_s3         dly_s2         vmax           vmax}
        {MPDS4    pfet      1  0.18  1  dly_s4         dly_s3         vmax           vmax}
        {MPPUSA   pfet      1  0.18  1  pulse_s_b      ls_s_a         vmax           vmax}
        {MPPUSB   pfet      1  0.18  1  pulse_s_b      dly_s3         vmax           vmax}
        {MPKPSA   pfet      1  0.18  1  keep_s_b       ls_s_a         vmax           vmax}
        {MPKPSB   pfet      1  0.18  1  keep_s_b       dly_s4         vmax           vmax}
        {MPPDS    pfet      1  0.18  1  pull_s         ls_s_a         vmax           vmax}
        {MPGS     pfet      6  0.18  1  gate_s         pulse_s_b      vstress        vmax}
        {MPKS     pfet      2  0.18  1  gate_s         keep_s_b       vmax           vmax}
    }
    set rail_n {
        {MNRB1    nfet   0.42     8  1  rail_bias      rail_bias      rb_mid1        vss}
        {MNRB2    nfet   0.42     8  1  rb_mid1        rail_bias      rb_mid2        vss}
        {MNRB3    nfet   0.42     8  1  rb_mid2        rail_bias      rb_mid3        vss}
        {MNRB4    nfet   0.42     8  1  rb_mid3        rail_bias      vss            vss}
        {MNCMPD   nfet   0.42     2  1  cmp_a          cmp_a          vss            vss}
        {MNCMPS   nfet   0.42     2  1  stress_high    cmp_a          vss            vss}
        {MNHYS1   nfet   0.42     8  1  stress_high    cmp_a          hys_mid        vss}
        {MNHYS2   nfet   0.42  0.15  1  hys_mid        sw_s_b         vss            vss}
        {MNSWS    nfet   0.42     4  1  sw_s_b         stress_high    vss            vss}
        {MNSWD    nfet    0.5  0.15  1  sw_d_b         sw_s_b         vss            vss}
        {MNCLAMP  nfet      4  0.15  1  vring          gate_c         vss            vss}
    }
    set rail_p {
        {MPRB1    pfet   0.42     2  1  rail_bias      rail_bias      vdd            vmax}
        {MPRB2    pfet   0.42     2  1  rail_bias      rail_bias      vstress        vmax}
        -
        -
        {MPCMPD   pfet   0.42     2  1  cmp_a          rail_bias      vdd            vmax}
        {MPCMPS   pfet   0.42     2  1  stress_high    rail_bias      vstress        vmax}
        -
        -
        {MPSWS    pfet   0.42     4  1  sw_s_b         stress_high    vmax           vmax}
        {MPSWD    pfet      1  0.18  1  sw_d_b         sw_s_b         vmax           vmax}
        {MPMAXS   pfet      4  0.18  1  vmax           sw_s_b         vstress        vmax}
        {MPMAXD   pfet      4  0.18  1  vmax           sw_d_b         vdd            vmax}
    }
    set headers {
        {MPHM     pfet    120  0.18 12  vring          gate_m         vdd            vmax}
        {MPHS     pfet    120  0.18 12  vring          gate_s         vstress        vmax}
    }
    set rail_width  3.0
    set mim_side    30
    set ports       {vdd vstress stress meas vring en vss}

    rows::begin lipod_header

    # Logic rows
    rows::place_rows 0 [list [list logic_n up $logic_n {}] [list logic_p down $logic_p {}]]
    rows::place_rows 0 [list [list shift_n up $shift_n {}] [list shift_p down $shift_p {}]]
    rows::place_rows 0 [list [list rail_n up $rail_n {}] [list rail_p down $rail_p {}]]
    set right [rows::right_edge]

    # Headers at the right end, the vring rail between them
    lassign [lindex $headers 0] name type w l nf
    set hm [rows::device_geometry $type [rows::finger $w $nf] $l $nf 0 1]
    set ring_x [dict get $hm ring_x]
    set hw [dict get $hm hw]
    set strip_end [expr {[lindex [dict get $hm strips] end] + 0.13}]
    set spread [expr {2 * $strip_end + 1.0 + $rail_width}]
    set gap [expr {$spread - 2 * $ring_x - $rows::rule(ring_gap)}]
    set x0 [expr {$right - 2 * $ring_x - $spread}]
    rows::place_rows $x0 [list [list power up $headers \
        [dict create nodrop {vdd vstress vring} body gate gap [dict create MPHS $gap]]]]
    set hm_x [dict get $rows::dev(MPHM) x]
    set hs_x [dict get $rows::dev(MPHS) x]
    set rail_x [expr {($hm_x + $hs_x) / 2.0}]

    # Spines. The vss spine runs right of the logic, where the capacitor
    # bottom plates meet it on met3, and the signal ports keep clear of the
    # supply rails that run up to the top edge on met2.
    set vss_x [expr {$right + 2.0}]
    set fixed [dict create vdd [list $hm_x 0.8] vstress [list $hs_x 0.8] \
        vring [list $rail_x 0.8] vss [list $vss_x 2.0]]
    set keep_out [list [list [expr {$hm_x - $ring_x - 1}] [expr {$hs_x + $ring_x + 1}]]]
    rows::plan_spines 0.5 [expr {$right - 0.5}] $fixed {stress meas en vmax} \
        [dict create stress $keep_out meas $keep_out en $keep_out]
    rows::plan_channels
    set top [rows::stack 0]
    set y_top [expr {$top + $rows::rule(port_band)}]
    rows::draw_rows

    # Header straps, sources on the upper half and vring drains on the lower.
    # Each via column gets its own 0.26 um of met1 so that its ends keep the
    # via enclosure that the 0.23 um strips alone lack.
    set hy [dict get $rows::dev(MPHM) y]
    set column [expr {$hw - 0.8}]
    foreach name {MPHM MPHS} {
        set x [dict get $rows::dev($name) x]
        set j 0
        foreach strip [dict get $rows::dev($name) strips] {
            set sx [expr {$x + $strip}]
            set cy [expr {$j % 2 ? $hy + $hw / 2.0 + 0.1 : $hy - $hw / 2.0 - 0.1}]
            rect metal1 [expr {$sx - 0.13}] [expr {$cy - $column / 2.0 - 0.1}] \
                [expr {$sx + 0.13}] [expr {$cy + $column / 2.0 + 0.1}]
            via via1 $sx $cy 0.26 $column
            incr j
        }
        rect metal2 [expr {$x - $strip_end}] [expr {$hy + 0.2}] \
            [expr {$x + $strip_end}] $y_top
    }
    set rail_left [expr {$hm_x + $strip_end + 0.5}]
    set rail_right [expr {$hs_x - $strip_end - 0.5}]
    rect metal2 [expr {$hm_x - $strip_end}] [expr {$hy - $hw}] \
        [expr {$hs_x + $strip_end}] [expr {$hy - 0.2}]
    rect metal2 $rail_left [expr {$hy - $hw}] $rail_right $y_top

    # Decoupling capacitors right of the vss spine. The kit cell brings its
    # bottom plate up to met4 on its right side, so the top plates are
    # strapped from the left.
    set mim [mim_cell $mim_side]
    set half [expr {$mim_side / 2.0}]
    set mim_left [expr {$vss_x + 1.0}]
    set mim_x [expr {$mim_left - [lindex [dict get $mim bbox] 0]}]
    set ring_cap_y [expr {$top - $half - 0.2}]
    set max_cap_y [expr {$ring_cap_y - $mim_side - 2.0}]
    foreach {cap_y net} [list $ring_cap_y vring $max_cap_y vmax] {
        place [dict get $mim cell] $mim_x $cap_y
        identify [expr {$net eq "vring" ? "CRING" : "CMAX"}]
        set strap_y [expr {$cap_y + $half - 3.0}]
        set sx [dict get $rows::spine($net) x]
        rows::reach $net [expr {$strap_y - 1.0}]
        rows::reach $net [expr {$strap_y + 1.0}]
        rect metal4 [expr {$sx - 0.4}] [expr {$strap_y - 1.0}] \
            [expr {$mim_x - $half}] [expr {$strap_y + 1.0}]
        via via3 $sx $strap_y 0.32 1.6
    }
    rows::reach vss [expr {$max_cap_y - $half}]
    rect metal3 [expr {$vss_x + 0.9}] [expr {$max_cap_y - $half}] \
        [expr {$mim_left + 0.2}] [expr {$ring_cap_y + $half}]

    # Ports on the top edge
    set index 0
    foreach net $ports {
        incr index
        set sx [dict get $rows::spine($net) x]
        switch $net {
            vdd     {set x1 [expr {$hm_x - $strip_end}]; set x2 [expr {$hm_x + $strip_end}]}
            vstress {set x1 [expr {$hs_x - $strip_end}]; set x2 [expr {$hs_x + $strip_end}]}
            vring   {set x1 $rail_left; set x2 $rail_right}
            vss     {set x1 [expr {$sx - 1.0}]; set x2 [expr {$sx + 1.0}]}
            default {set x1 [expr {$sx - 0.3}]; set x2 [expr {$sx + 0.3}]}
        }
        set land [expr {$y_top - 1.0}]
        rows::reach $net $land
        if {$net in {stress meas en vss}} {
            rect metal2 $x1 [expr {$land - 0.3}] $x2 $y_top
        }
        set w [expr {min($x2 - $x1, [dict get $rows::spine($net) width]) - 0.1}]
        via via2 $sx $land $w 0.5
        port_label $net $index metal2 $x1 [expr {$y_top - 0.5}] $x2 $y_top
    }
    rows::draw_spines
    normalize lipod_header
}

# ----------------------------------------------------------------------------
# Trim bank cell
# ----------------------------------------------------------------------------

proc draw_trim {} {
    # Sizes
    set unit_w    0.64
    set unit_l    0.30
    set drivers_n {
        {MNI0     nfet   0.42  0.15  1  t0_b           t0             vss            vss}
        {MND0     nfet   0.42  0.15  1  gate0          t0_b           vss            vss}
        {MNI1     nfet   0.42  0.15  1  t1_b           t1             vss            vss}
        {MND1     nfet   0.42  0.15  1  gate1          t1_b           vss            vss}
        {MNI2     nfet   0.42  0.15  1  t2_b           t2             vss            vss}
        {MND2     nfet   0.84  0.15  1  gate2          t2_b           vss            vss}
        {MNI3     nfet   0.42  0.15  1  t3_b           t3             vss            vss}
        {MND3     nfet   1.68  0.15  1  gate3          t3_b           vss            vss}
        {MNI4     nfet   0.42  0.15  1  t4_b           t4             vss            vss}
        {MND4     nfet   3.36  0.15  1  gate4          t4_b           vss            vss}
    }
    set drivers_p {
        {MPI0     pfet   0.84  0.15  1  t0_b           t0             vdd            vdd}
        {MPD0     pfet   0.42  0.15  1  gate0          t0_b           vdd            vdd}
        {MPI1     pfet   0.84  0.15  1  t1_b           t1             vdd            vdd}
        {MPD1     pfet   0.84  0.15  1  gate1          t1_b           vdd            vdd}
        {MPI2     pfet   0.84  0.15  1  t2_b           t2             vdd            vdd}
        {MPD2     pfet   1.68  0.15  1  gate2          t2_b           vdd            vdd}
        {MPI3     pfet   0.84  0.15  1  t3_b           t3             vdd            vdd}
        {MPD3     pfet   3.36  0.15  1  gate3          t3_b           vdd            vdd}
        {MPI4     pfet   0.84  0.15  1  t4_b           t4             vdd            vdd}
        {MPD4     pfet   6.72  0.15  1  gate4          t4_b           vdd            vdd}
    }
    set ports     {tap t0 t1 t2 t3 t4 vdd vss}
    set port_chan {t0 n.above t1 n.above t2 n.above t3 n.above t4 n.above \
                   vdd p.above vss n.below}

    rows::begin lipod_trim

    # Units of one bit share one multi-finger device, every strip on tap
    set units {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set count [expr {1 << $bit}]
        lappend units [list MU$bit nfet [expr {$count * $unit_w}] $unit_l $count \
            tap gate$bit tap vss]
    }
    rows::place_rows 0 [list [list u down $units \
        [dict create nodrop tap body gate contacts both]]]
    rows::place_rows 0 [list [list n down $drivers_n {}] [list p up $drivers_p {}]]

    set right [rows::right_edge]
    set east [expr {$right + $rows::rule(edge_margin)}]
    set edge [expr {$east + $rows::rule(track_end)}]
    rows::wide vdd 1.0
    rows::wide vss 1.0

    rows::plan_spines 0.5 [expr {$right - 0.5}] {} {}
    set extra {}
    dict for {net channel} $port_chan { dict set extra $channel $net $east }
    rows::plan_channels $extra
    rows::stack 0
    rows::draw_rows
    rows::draw_spines

    # Tap strap over every strip of the units, out to the east edge
    set first [lindex [dict get $rows::row(u) devices] 0]
    set uy [dict get $rows::dev($first) y]
    set hw [dict get $rows::dev($first) hw]
    set west [expr {[dict get $rows::dev($first) x] \
        + [lindex [dict get $rows::dev($first) strips] 0] - 0.13}]
    foreach name [dict get $rows::row(u) devices] {
        set x [dict get $rows::dev($name) x]
        foreach strip [dict get $rows::dev($name) strips] {
            rect metal1 [expr {$x + $strip - 0.13}] [expr {$uy - $hw}] \
                [expr {$x + $strip + 0.13}] [expr {$uy + $hw}]
            via via1 [expr {$x + $strip}] $uy
        }
    }
    rect metal2 $west [expr {$uy - $hw}] $edge [expr {$uy + $hw}]

    # Ports on the east edge
    set index 0
    foreach net $ports {
        incr index
        if {$net eq "tap"} {
            set y $uy
            set h $hw
        } else {
            set y [rows::track_y [dict get $port_chan $net] $net]
            set h [expr {[rows::net_width $net] / 2.0}]
        }
        port_label $net $index metal2 [expr {$edge - 0.5}] [expr {$y - $h}] \
            $edge [expr {$y + $h}]
    }
    normalize lipod_trim
}

# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------
# The reference half lies above the axis and the stress half is its mirror
# below. Each half holds its ring, the trim bank west of it with lanes
# between them, a band of tracks and the header turned to face the ring.
# The half-drawing procs take side 1 or -1 and mirror y by it.

#   name             value
array set core {
    strap_left       1.0
    trim_x           0.5
    trim_gap         0.5
    zone_margin      1.5
    lane_pitch       0.9
    lane_width       0.4
    lane_margin      0.8
    band_margin      1.8
    band_gap         0.6
    band_end         0.6
    supply_width     2.0
    signal_width     0.4
    strap_pitch      2.8
    strap_margin     1.5
    skew_mim         2.85
}

# Band tracks from the row outwards
#   net        width
set band_tracks {
    en         signal
    meas       signal
    stress     signal
    vdd        supply
    vstress    supply
    vss        supply
}

set core_ports {vdd vstress vss stress meas t0 t1 t2 t3 t4 ref_a ref_b str_a str_b}

# Port box of a placed cell whose y is multiplied by side
proc placed_port {cell name x y side} {
    lassign [cell_port $cell $name] x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y + $side * $y1}] [expr {$x + $x2}] [expr {$y + $side * $y2}]]
}

proc centre_y {box} {
    return [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]
}

# Horizontal met2 stub from x1 to a lane, with its via onto the lane
proc stub {box x1 lane_x} {
    global core
    set y [centre_y $box]
    set half [expr {max(abs([lindex $box 3] - [lindex $box 1]), 0.3) / 2.0}]
    set reach [expr {$lane_x > $x1 ? $core(lane_width) / 2.0 : -$core(lane_width) / 2.0}]
    rect metal2 $x1 [expr {$y - $half}] [expr {$lane_x + $reach}] [expr {$y + $half}]
    via via2 $lane_x $y
    return $y
}

proc lane {x y1 y2} {
    global core
    set half [expr {$core(lane_width) / 2.0}]
    rect metal3 [expr {$x - $half}] [expr {min($y1, $y2) - 0.2}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.2}]
}

proc place_half {side plan} {
    dict with plan {}
    set tag [expr {$side > 0 ? "ref" : "str"}]
    set orient [expr {$side > 0 ? 0 : "v"}]
    place lipod_ring $ring_x 0 $orient
    identify xring_$tag
    place lipod_trim $trim_x [expr {$side * $trim_y}] $orient
    identify xtrim_$tag
    place lipod_header $header_x [expr {$side * $header_y}] [expr {$side > 0 ? "v" : 0}]
    identify xhead_$tag
}

# Trim bank to ring through the lanes; the dummy bank's bits go to vss
proc draw_lanes {side plan} {
    dict with plan {}
    set trim_east [expr {$trim_x + $trim_w}]
    set ring_west [expr {$ring_x + 0.3}]
    foreach net {tap vdd vss t0 t1 t2 t3 t4} {
        set trim($net) [placed_port lipod_trim $net $trim_x [expr {$side * $trim_y}] $side]
    }
    foreach net {tap vring vss en} {
        set ring($net) [placed_port lipod_ring $net $ring_x 0 $side]
    }

    foreach {lane_net trim_net ring_net} {tap tap tap vss vss vss vring vdd vring} {
        set x [dict get $lanes $lane_net]
        set from [stub $trim($trim_net) [expr {$trim_east - 0.1}] $x]
        set to [stub $ring($ring_net) $ring_west $x]
        lane $x $from $to
    }

    set tie_x [dict get $lanes bits]
    set vss_y [centre_y $trim(vss)]
    set ties {}
    foreach bit {t0 t1 t2 t3 t4} {
        set y [centre_y $trim($bit)]
        if {$side > 0} {
            rect metal2 [expr {$trim_east - 0.1}] [expr {$y - 0.15}] [expr {$trim_east + 1.0}] [expr {$y + 0.15}]
        } else {
            lappend ties [stub $trim($bit) [expr {$trim_east - 0.1}] $tie_x]
        }
    }
    if {$side < 0} {
        via via2 $tie_x $vss_y
        lane $tie_x [tcl::mathfunc::min $vss_y {*}$ties] [tcl::mathfunc::max $vss_y {*}$ties]
    }

    # en leaves the ring on its east side
    return [stub $ring(en) [expr {$ring_x + $ring_w - 0.3}] [dict get $lanes en]]
}

# Band between the row and the header: header drops onto met3 tracks that
# reach the straps; returns each track's y and width
proc draw_band {side plan en_y} {
    global core band_tracks
    dict with plan {}
    set y [expr {$side * ($row_top + $core(band_margin))}]
    set tracks {}
    foreach {net kind} $band_tracks {
        set width $core(${kind}_width)
        set y [expr {$y + $side * $width / 2.0}]
        dict set tracks $net [list $y $width]
        set y [expr {$y + $side * ($width / 2.0 + $core(band_gap))}]
    }

    # The reference header's stress input is tied to vss
    set ends [dict create en [list [dict get $lanes en]] meas [list $core(strap_left)] stress {0} \
        vdd [list [dict get $straps vdd]] vstress [list [dict get $straps vstress]] vss [list [dict get $straps vss]]]
    foreach net {en meas stress vdd vstress vss} {
        set target [expr {$net eq "stress" && $side > 0 ? "vss" : $net}]
        lassign [placed_port lipod_header $net $header_x [expr {$side * $header_y}] [expr {-$side}]] x1 y1 x2 y2
        lassign [dict get $tracks $target] track_y width
        rect metal2 $x1 [expr {$track_y - $side * ($width / 2.0 + 0.1)}] $x2 [expr {($y1 + $y2) / 2.0}]
        rect via2 [expr {$x1 + 0.05}] [expr {$track_y - $width / 2.0 + 0.05}] \
            [expr {$x2 - 0.05}] [expr {$track_y + $width / 2.0 - 0.05}]
        dict lappend ends $target $x1 $x2
    }
    if {$side > 0} { dict unset ends stress }
    dict for {net xs} $ends {
        lassign [dict get $tracks $net] track_y width
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $core(band_end)}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $core(band_end)}]
        if {$net eq "stress"} { set x1 0 }
        rect metal3 $x1 [expr {$track_y - $width / 2.0}] $x2 [expr {$track_y + $width / 2.0}]
    }
    lane [dict get $lanes en] $en_y [lindex [dict get $tracks en] 0]

    # Header rail straight down onto the ring rail
    set ring_rail [placed_port lipod_ring vring $ring_x 0 $side]
    lassign [placed_port lipod_header vring $header_x [expr {$side * $header_y}] [expr {-$side}]] x1 y1 x2 y2
    if {$x1 < $ring_x || $x2 > $ring_x + $ring_w} { error "core: the header rail misses the ring rail" }
    rect metal2 $x1 [centre_y $ring_rail] $x2 [expr {($y1 + $y2) / 2.0}]
    return $tracks
}

# Skew load on the stress tap in the zone west of the lanes, turned so that
# its bottom plate reaches the vss stub on the west and its top plate runs
# east on met4 to the tap lane. The reference tap gets the same met4 run
# without the MIM, so that only the MIM loads the two taps differently.
proc draw_skew {plan} {
    dict with plan {}
    set mim [mim_cell $skew_side]
    lassign [dict get $mim bbox] bx1 by1 bx2 by2
    lassign [dict get $mim capm] cx1 cy1 cx2 cy2
    set vss_y [centre_y [placed_port lipod_trim vss $trim_x [expr {-$trim_y}] -1]]
    set mx [expr {$zone_x + $bx2}]
    place [dict get $mim cell] $mx [expr {$vss_y + ($cy1 + $cy2) / 2.0}] 180
    identify xskew
    via via2 [expr {$zone_x + 0.9}] $vss_y
    set tap_x [dict get $lanes tap]
    foreach y [list $vss_y [expr {-$vss_y}]] {
        via via3 $tap_x $y
        rect metal4 [expr {$mx - $cx1 - 0.6}] [expr {$y - 0.3}] [expr {$tap_x + 0.165}] [expr {$y + 0.3}]
    }
}

# Supply straps and the meas strap from band to band, the axis rail out to
# the vss strap, and the ports
proc draw_straps {plan ref str} {
    global core core_ports
    dict with plan {}
    set half [expr {$core(supply_width) / 2.0}]
    foreach net {vss vdd vstress meas} {
        set x [expr {$net eq "meas" ? $core(strap_left) : [dict get $straps $net]}]
        set width [expr {$net eq "meas" ? $core(signal_width) + 0.2 : $core(supply_width)}]
        lassign [dict get $ref $net] top_y track_width
        lassign [dict get $str $net] bottom_y
        set reach [expr {$track_width / 2.0 + 0.1}]
        rect metal4 [expr {$x - $width / 2.0}] [expr {$bottom_y - $reach}] [expr {$x + $width / 2.0}] [expr {$top_y + $reach}]
        set cut_half [expr {$track_width / 2.0 - 0.04}]
        foreach y [list $top_y $bottom_y] {
            rect via3 [expr {$x - $width / 2.0 + 0.05}] [expr {$y - $cut_half}] \
                [expr {$x + $width / 2.0 - 0.05}] [expr {$y + $cut_half}]
        }
    }

    set vss_x [dict get $straps vss]
    rect metal2 [expr {$ring_x + $ring_w - 0.6}] -1.2 [expr {$vss_x + $half}] 1.2
    rect via2 [expr {$vss_x - $half + 0.05}] -1.1 [expr {$vss_x + $half - 0.05}] 1.1
    rect metal3 [expr {$vss_x - $half}] -1.2 [expr {$vss_x + $half}] 1.2
    rect via3 [expr {$vss_x - $half + 0.05}] -1.1 [expr {$vss_x + $half - 0.05}] 1.1

    set index 1
    foreach name $core_ports {
        switch -glob $name {
            vdd - vstress - vss {
                set x [dict get $straps $name]
                port_label $name $index metal4 [expr {$x - $half}] 3 [expr {$x + $half}] 4
            }
            meas {
                port_label meas $index metal4 [expr {$core(strap_left) - 0.3}] 3 [expr {$core(strap_left) + 0.3}] 4
            }
            stress {
                set y [lindex [dict get $str stress] 0]
                port_label stress $index metal3 0 [expr {$y - 0.2}] 0.5 [expr {$y + 0.2}]
            }
            t? {
                set y [centre_y [placed_port lipod_trim $name $trim_x $trim_y 1]]
                set x [expr {$trim_x + $trim_w}]
                port_label $name $index metal2 [expr {$x + 0.4}] [expr {$y - 0.15}] [expr {$x + 1.0}] [expr {$y + 0.15}]
            }
            ref_? - str_? {
                set side [expr {[string match ref_* $name] ? 1 : -1}]
                set y [centre_y [placed_port lipod_ring out_[string index $name end] $ring_x 0 $side]]
                port_label $name $index metal2 [expr {$core_width - 0.5}] [expr {$y - 0.15}] $core_width [expr {$y + 0.15}]
            }
        }
        incr index
    }
}

# Ring outputs run east to the core edge
proc draw_outputs {side plan} {
    dict with plan {}
    foreach port {out_a out_b} {
        set box [placed_port lipod_ring $port $ring_x 0 $side]
        set y [centre_y $box]
        rect metal2 [lindex $box 0] [expr {$y - 0.15}] $core_width [expr {$y + 0.15}]
    }
}

proc draw_core {} {
    global core band_tracks

    draw_ring
    draw_header
    draw_trim

    cellname create lipod_core
    load lipod_core
    lassign [cell_size lipod_ring] ring_w ring_h
    lassign [cell_size lipod_trim] trim_w trim_h
    lassign [cell_size lipod_header] header_w header_h

    # Columns from the west edge
    lassign [dict get [mim_cell $core(skew_mim)] bbox] bx1 by1 bx2 by2
    set zone_x [expr {$core(trim_x) + $trim_w + $core(zone_margin)}]
    set x [expr {$zone_x + ($bx2 - $bx1) + $core(zone_margin)}]
    set lanes [dict create]
    foreach net {bits tap vss vring} {
        dict set lanes $net [grid $x]
        set x [expr {$x + $core(lane_pitch)}]
    }
    set ring_x [grid [expr {$x - $core(lane_pitch) + $core(lane_margin)}]]
    dict set lanes en [grid [expr {$ring_x + $ring_w + $core(lane_margin)}]]
    set x [expr {[dict get $lanes en] + $core(strap_margin) + $core(supply_width) / 2.0}]
    set straps [dict create]
    foreach net {vss vdd vstress} {
        dict set straps $net [grid $x]
        set x [expr {$x + $core(strap_pitch)}]
    }
    set core_width [grid [expr {max($x - $core(strap_pitch) + $core(supply_width) / 2.0 + $core(strap_margin), $header_w)}]]

    # Rows, band and header from the axis outwards
    set row_top [expr {max($ring_h, $core(trim_gap) + $trim_h)}]
    set band_height $core(band_margin)
    foreach {net kind} $band_tracks {
        set band_height [expr {$band_height + $core(${kind}_width) + $core(band_gap)}]
    }
    set band_top [grid [expr {$row_top + $band_height}]]

    set plan [dict create ring_x $ring_x ring_w $ring_w trim_x $core(trim_x) trim_w $trim_w \
        trim_y $core(trim_gap) header_x [grid [expr {$core_width - $header_w}]] \
        header_y [grid [expr {$band_top + $header_h}]] row_top $row_top lanes $lanes \
        straps $straps zone_x $zone_x core_width $core_width skew_side $core(skew_mim)]
    foreach side {1 -1} {
        place_half $side $plan
        set en_y [draw_lanes $side $plan]
        set band($side) [draw_band $side $plan $en_y]
        draw_outputs $side $plan
    }
    draw_skew $plan
    draw_straps $plan $band(1) $band(-1)
    normalize lipod_core
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

units internal
snap internal
drc off
set top [expr {[info exists env(LIPOD_LAYOUT_CELL)] ? $env(LIPOD_LAYOUT_CELL) : "lipod_core"}]
set out [expr {[info exists env(LIPOD_LAYOUT_DIR)] ? $env(LIPOD_LAYOUT_DIR) : "build/layout"}]
file mkdir $out

draw_core
load $top
puts [format "lipod: %s %.3f x %.3f um" $top {*}[cell_size $top]]
gds write [file join $out $top.gds]
quit -noprompt
