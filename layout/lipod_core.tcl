# ----------------------------------------------------------------------------
# lipod_core.tcl : Magic layout of the Lipod core
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Ring sizes
# ----------------------------------------------------------------------------
#   role          W       L
set ring_size {
    nand_p        2.8     0.15
    nand_n        2.8     0.15
    inv_p         2.8     0.15
    inv_n         1.4     0.15
    buf_in_p      0.84    0.15
    buf_in_n      0.42    0.15
    buf_out_p     2.0     0.15
    buf_out_n     1.0     0.15
}
set ring_mim      4.55

# ----------------------------------------------------------------------------
# Ring devices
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

# ----------------------------------------------------------------------------
# Drawing rules
# ----------------------------------------------------------------------------
# Offsets are in um from a row's edge facing the channel, counted away from
# the channel.
#   name             value
array set rule {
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
# Primitives
# ----------------------------------------------------------------------------

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Magic's internal unit is the 5 nm grid
proc internal {value} {
    return [expr {round($value / 0.005)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

# Contact areas, centred on a point
proc via {layer x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16 mcon 0.085} $layer]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc port_label {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Bounding box of one layer of a cell, in um relative to its origin
proc layer_box {cell layer} {
    set current [cellname list window]
    load $cell
    select top cell
    select clear
    select area $layer
    set values [select bbox]
    set result {}
    foreach value $values { lappend result [expr {$value * 0.005}] }
    load $current
    return $result
}

# Kit device as a cell, measured once
proc device_cell {type width length side} {
    global device_info
    set key "$type $width $length $side"
    if {[info exists device_info($key)]} { return $device_info($key) }

    set contacts [expr {$side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 \
        w $width l $length nf 1 guard 0 {*}$contacts full_metal 1]
    set diffusion [layer_box $cell ${type}diff]
    set contact [layer_box $cell polycont]
    set info [dict create cell $cell diffusion $diffusion \
        gate_y [expr {([lindex $contact 1] + [lindex $contact 3]) / 2.0}] \
        strip_x [expr {[lindex $diffusion 2] - 0.145}]]
    set device_info($key) $info
    return $info
}

proc mim_cell {side} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    return [dict create cell $cell capm [layer_box $cell mimcap] bbox [layer_box $cell metal3]]
}

proc place {cell x y {orient 0}} {
    set x [internal $x]
    set y [internal $y]
    box values $x $y $x $y
    return [getcell $cell $orient child 0 0 parent $x $y]
}

# ----------------------------------------------------------------------------
# Ring cell
# ----------------------------------------------------------------------------

proc size_of {role} {
    global ring_size
    set index [lsearch -exact $ring_size $role]
    return [lrange $ring_size [expr {$index + 1}] [expr {$index + 2}]]
}

# One device and its drops to the row edge. side is 1 for the pfet row above
# the channel and -1 for the nfet row below it; returns the drops as
# {line_x net} pairs.
proc draw_device {type role drain gate source x edge side rail_net rail_y gate_x drain_x} {
    global rule ring_local
    lassign [size_of $role] width length
    set info [device_cell $type $width $length [expr {$side > 0 ? "bottom" : "top"}]]
    lassign [dict get $info diffusion] x1 y1 x2 y2
    set facing [expr {$side > 0 ? $y1 : $y2}]
    set pad_to_facing [expr {abs($facing - [dict get $info gate_y])}]
    set facing_y [expr {$edge + $side * ($rule(gate_pad) + $pad_to_facing)}]
    set origin_y [expr {$facing_y - $facing}]
    place [dict get $info cell] $x $origin_y

    set pad_y [expr {$edge + $side * $rule(gate_pad)}]
    set strip [dict get $info strip_x]
    set half [expr {$rule(line_m2) / 2.0}]
    set drops {}

    # gate, jogged along the pad row to its line
    set gate_x [expr {$x + $gate_x}]
    rect metal1 [expr {$x - 0.16}] [expr {$pad_y - 0.13}] [expr {$x + 0.16}] [expr {$pad_y + 0.13}]
    via via1 $x $pad_y
    set reach [expr {$gate_x >= $x ? 0.16 : -0.16}]
    rect metal2 [expr {$x - $reach}] [expr {$pad_y - 0.13}] [expr {$gate_x + ($reach > 0 ? $half : -$half)}] [expr {$pad_y + 0.13}]
    rect metal2 [expr {$gate_x - $half}] $edge [expr {$gate_x + $half}] [expr {$pad_y + $side * 0.16}]
    lappend drops $gate_x $gate

    # source strip on the left, drain strip on the right, each to its rail or line
    foreach net [list $source $drain] sign {-1 1} line_x [list [expr {$x - $rule(line_offset)}] [expr {$x + $drain_x}]] {
        set strip_x [expr {$x + $sign * $strip}]
        if {$net eq $rail_net} {
            rect metal1 [expr {$strip_x - 0.115}] $facing_y [expr {$strip_x + 0.115}] $rail_y
            continue
        }
        set via_y [expr {$facing_y + $side * $rule(strip_via)}]
        set toward [expr {$line_x >= $strip_x ? 1 : -1}]
        rect metal1 [expr {$strip_x - 0.13}] [expr {$via_y - 0.16}] [expr {$strip_x + 0.13}] [expr {$via_y + 0.16}]
        via via1 $strip_x $via_y
        rect metal2 [expr {$strip_x - $toward * 0.13}] [expr {$via_y - 0.16}] \
            [expr {$line_x + $toward * $half}] [expr {$via_y + 0.16}]
        rect metal2 [expr {$line_x - $half}] $edge [expr {$line_x + $half}] [expr {$via_y + $side * 0.16}]
        lappend drops $line_x $net
    }

    # each drop lands on metal3 at the row edge
    set via_y [expr {$edge + $side * $rule(edge_via)}]
    foreach {line_x net} $drops {
        if {$net ni $ring_local} { via via2 $line_x $via_y }
    }
    return $drops
}

# Tap strip and stacked met1 and met2 rail, centred on y
proc draw_rail {type x1 x2 y} {
    global rule
    set half [expr {$rule(rail_width) / 2.0}]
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
    global ring_devices ring_columns ring_tracks rule ring_geo
    array unset ring_geo

    # columns
    set slots [dict create]
    foreach {name type role nf drain gate source body column slot} $ring_devices {
        set used [expr {[dict exists $slots $column] ? [dict get $slots $column] : 0}]
        dict set slots $column [expr {max($slot + 1, $used)}]
    }
    set ring_geo(slots) $slots
    set ring_geo(strap_left) $rule(strap_margin)
    set x [expr {$rule(strap_margin) + $rule(strap_width) / 2.0 + $rule(column_margin)}]
    foreach {column mim_net gate_side drain_side} $ring_columns {
        set ring_geo(gate,$column) 0
        set ring_geo(drain,$column) $rule(line_offset)
        foreach role {gate drain} line_side [list $gate_side $drain_side] {
            if {$line_side eq "-"} continue
            set sign [expr {$line_side eq "left" ? -1 : 1}]
            set ring_geo($role,$column) [expr {$sign * $rule(line_outer)}]
        }
        if {$gate_side eq $drain_side && $gate_side ne "-"} {
            set ring_geo(gate,$column) [expr {$sign * $rule(line_offset)}]
        }
        set width [expr {[dict get $slots $column] * $rule(slot_pitch)}]
        if {$mim_net ne "-"} {
            lassign [dict get $mim bbox] bx1 by1 bx2 by2
            set width [expr {max($width, $bx2 - $bx1 + 0.6)}]
        }
        set width [expr {ceil($width / 0.1) * 0.1}]
        set ring_geo(centre,$column) [grid [expr {$x + $width / 2.0}]]
        set x [expr {$x + $width}]
    }
    set ring_geo(strap_right) [expr {$x + $rule(column_margin)}]
    set ring_geo(width) [grid [expr {$ring_geo(strap_right) + $rule(strap_margin)}]]

    # rows and channel
    set tallest(p) 0
    set tallest(n) 0
    foreach {name type role nf drain gate source body column slot} $ring_devices {
        lassign [size_of $role] width length
        set tallest($type) [expr {max($tallest($type), $width)}]
    }
    set lines 0
    foreach {net line exit} $ring_tracks { set lines [expr {max($lines, $line + 1)}] }
    foreach type {n p} {
        set reach($type) [expr {$rule(gate_pad) + 0.35 + $tallest($type) + $rule(rail_gap) + $rule(rail_width) / 2.0}]
    }
    set ring_geo(rail,n) [expr {$rule(rail_width) / 2.0}]
    set ring_geo(edge,n) [grid [expr {$ring_geo(rail,n) + $reach(n)}]]
    set ring_geo(edge,p) [grid [expr {$ring_geo(edge,n) + 2 * $rule(track_margin) + ($lines - 1) * $rule(track_pitch)}]]
    set ring_geo(rail,p) [grid [expr {$ring_geo(edge,p) + $reach(p)}]]
    set ring_geo(height) [grid [expr {$ring_geo(rail,p) + $rule(rail_width) / 2.0}]]
}

# Both rows of devices; returns every drop as {line_x type net}
proc draw_rows {} {
    global ring_devices rule ring_geo
    set drops {}
    foreach {name type role nf drain gate source body column slot} $ring_devices {
        set side [expr {$type eq "p" ? 1 : -1}]
        set rail_net [expr {$type eq "p" ? "vring" : "vss"}]
        if {$body ne $rail_net} { error "ring: $name body $body is not on the $type row's $rail_net" }
        if {$nf != 1} { error "ring: $name must be a single finger" }
        set offset [expr {($slot - ([dict get $ring_geo(slots) $column] - 1) / 2.0) * $rule(slot_pitch)}]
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
proc draw_channel {drops} {
    global ring_tracks ring_local rule ring_geo
    set shields {}
    foreach {net line exit} $ring_tracks {
        set y [grid [expr {$ring_geo(edge,p) - $rule(track_margin) - $line * $rule(track_pitch)}]]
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
    set half [expr {$rule(line_m2) / 2.0}]
    dict for {net xs} $local {
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - $half}] $ring_geo(edge,n) \
            [expr {[tcl::mathfunc::max {*}$xs] + $half}] [expr {$ring_geo(edge,n) - $rule(line_m2)}]
    }

    # lines, each from its row edge to its net's track
    set top_end [expr {$ring_geo(edge,p) + $rule(edge_via) + 0.165}]
    set bottom_end [expr {$ring_geo(edge,n) - $rule(edge_via) - 0.165}]
    set half [expr {$rule(line_m3) / 2.0}]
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

    # tracks, apart from other nets on the same line
    set half [expr {$rule(track_width) / 2.0}]
    set ports {}
    foreach net [array names track] {
        set xs [dict get $span($net) x]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $rule(track_overhang)}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $rule(track_overhang)}]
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
    global rule ring_geo
    set x1 [expr {$ring_geo(strap_left) - $rule(track_overhang)}]
    set x2 [expr {$ring_geo(strap_right) + $rule(track_overhang)}]
    set half [expr {$rule(shield_width) / 2.0}]
    foreach y $ring_geo(shields) {
        rect metal1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }
    foreach strap_x [list $ring_geo(strap_left) $ring_geo(strap_right)] {
        set half [expr {$rule(strap_width) / 2.0}]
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
    global ring_columns rule ring_geo
    lassign [dict get $mim capm] cx1 cy1 cx2 cy2
    set capm_bottom [expr {$ring_geo(edge,p) + $rule(mim_clearance)}]
    set plate_top [expr {$capm_bottom + ($cy2 - $cy1) + $rule(mim_plate)}]
    rect metal3 [expr {$ring_geo(strap_left) - $rule(strap_width) / 2.0}] [expr {$capm_bottom - $rule(mim_plate)}] \
        $ring_geo(strap_right) $plate_top

    set via_y [expr {$ring_geo(edge,p) - $rule(top_plate_via)}]
    set half [expr {$rule(top_plate_width) / 2.0}]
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
    set drops [draw_rows]
    set tracks [draw_channel $drops]
    draw_shields [draw_mims $mim $drops]

    set index 1
    foreach port $ring_ports {
        if {$port in {vring vss}} {
            set y $ring_geo(rail,[expr {$port eq "vring" ? "p" : "n"}])
            port_label $port metal1 0 [expr {$y - 0.3}] 0.6 [expr {$y + 0.3}] $index
        } else {
            lassign [dict get $tracks $port] x1 x2 y exit
            set x [expr {$exit eq "left" ? $x1 : $x2 - 0.3}]
            port_label $port metal2 $x [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}] $index
        }
        incr index
    }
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
    trim_x           3.0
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
    strap_pitch      3.0
    strap_margin     1.5
    skew_mim         2.2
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

# Port boxes of a cell in um, read from its labels once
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
    if {![dict exists $port_boxes($cell) $name]} { error "core: $cell has no port $name" }
    return [dict get $port_boxes($cell) $name]
}

proc cell_size {cell} {
    set current [cellname list window]
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    load $current
    if {$x1 != 0 || $y1 != 0} { error "core: $cell does not start at the origin" }
    return [list [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
}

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

    # the reference header's stress input is tied to vss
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

    # header rail straight down onto the ring rail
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
                port_label $name metal4 [expr {$x - $half}] 3 [expr {$x + $half}] 4 $index
            }
            meas {
                port_label meas metal4 [expr {$core(strap_left) - 0.3}] 3 [expr {$core(strap_left) + 0.3}] 4 $index
            }
            stress {
                set y [lindex [dict get $str stress] 0]
                port_label stress metal3 0 [expr {$y - 0.2}] 0.5 [expr {$y + 0.2}] $index
            }
            t? {
                set y [centre_y [placed_port lipod_trim $name $trim_x $trim_y 1]]
                set x [expr {$trim_x + $trim_w}]
                port_label $name metal2 [expr {$x + 0.4}] [expr {$y - 0.15}] [expr {$x + 1.0}] [expr {$y + 0.15}] $index
            }
            ref_? - str_? {
                set side [expr {[string match ref_* $name] ? 1 : -1}]
                set y [centre_y [placed_port lipod_ring out_[string index $name end] $ring_x 0 $side]]
                port_label $name metal2 [expr {$core_width - 0.5}] [expr {$y - 0.15}] $core_width [expr {$y + 0.15}] $index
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

# Move every shape, label and instance so that the lower left corner of
# the cell is the origin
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

proc draw_core {} {
    global core band_tracks

    # The header and trim procs read box values in um.
    draw_ring
    units microns
    draw_header
    draw_trim
    units internal

    cellname create lipod_core
    load lipod_core
    lassign [cell_size lipod_ring] ring_w ring_h
    lassign [cell_size lipod_trim] trim_w trim_h
    lassign [cell_size lipod_header] header_w header_h

    # columns from the west edge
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

    # rows, band and header from the axis outwards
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
set top [expr {[info exists env(LIPOD_LAYOUT_CELL)] ? $env(LIPOD_LAYOUT_CELL) : "lipod_core"}]
set out [expr {[info exists env(LIPOD_LAYOUT_DIR)] ? $env(LIPOD_LAYOUT_DIR) : "build/layout"}]
file mkdir $out
source [file join [file dirname [info script]] lipod_blocks.tcl]

if {$top eq "lipod_ring"} {
    draw_ring
} else {
    draw_core
}
load $top
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "lipod: %s %.3f x %.3f um" $top [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
gds write [file join $out $top.gds]
quit -noprompt
