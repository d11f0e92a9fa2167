# ----------------------------------------------------------------------------
# lipod_core.tcl : Magic layout of the Lipod core
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------
# Shared with the detector's script: steps, grid, rect, via, port_label,
# place, generated and the cell queries.

source [file join [file dirname [info script]] primitives.tcl]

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
# Both rings share one row of stage columns, each with its pfets in the upper
# row and its nfets in the lower one. A reference column takes its lines up to
# the reference channel above the row and a stress column down to the stress
# channel below it, so no line of one ring meets a track of the other.

# Columns from left to right, common-centroid; a and b are the buffers
set pair_order {
    ref 0   str 0   str 1   ref 1   ref 2   str 2   str 3
    ref 3   ref 4   str 4   str 5   ref 5   ref 6   str 6
    str a   ref a   ref b   str b
}

# Vertical lines of each column kind, from the column centre
#   kind   net    x
set pair_lines {
    nand   en     -2.2
    nand   in      0.0
    nand   out     2.2
    inv    in     -1.0
    inv    out     1.0
    buf    in     -2.2
    buf    mid     0.0
    buf    out     2.2
}

# Devices of each column kind. left and right are the nets of the two
# diffusion strips; a net on two strips of one row is bridged at the row's
# outer end.
#   kind   type  role        slot   gate   left    right
set pair_devices {
    nand   p     nand_p      -1.3   en     vring   out
    nand   p     nand_p       1.3   in     out     vring
    nand   n     nand_n      -1.3   en     vss     stack
    nand   n     nand_n       1.3   in     stack   out
    inv    p     inv_p        0.0   in     vring   out
    inv    n     inv_n        0.0   in     vss     out
    buf    p     buf_in_p    -1.3   in     vring   mid
    buf    p     buf_out_p    1.3   mid    vring   out
    buf    n     buf_in_n    -1.3   in     vss     mid
    buf    n     buf_out_n    1.3   mid    vss     out
}

# Channel line of each net, counted outwards from the row. en has no track
# and crosses its channel to the band.
#   net      line
set pair_tracks {
    ring0    1
    ring1    1
    ring2    1
    tap      1
    ring4    1
    ring5    1
    out_b    1
    ring6    2
    out_a    3
}

#   name             value
array set pair_rule {
    gate_pad         0.5
    strip_via        0.2
    row_gap          0.6
    rail_width       1.2
    rail_gap         0.4
    line_width       0.3
    edge_margin      0.6
    fence_width      0.4
    fence_tap        0.5
    fence_poly       0.6
    hole             0.75
    island           0.6
    strap_width      0.6
    mim_gap          0.45
    mim_keep         1.3
    halo             8.0
    plate_margin     0.45
    min_pitch        5.8
    channel_margin   0.8
    track_pitch      0.9
    track_width      0.2
    shield_width     0.3
    track_overhang   0.3
    channel_end      0.6
    end_strap        1.0
}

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

# Net of a column in the ring's own names (ring0, tap, out_a) and in the core's
proc stage_net {stage net} {
    switch $net {
        in      { set node [expr {$stage in {a b} ? 6 : ($stage + 6) % 7}] }
        out     {
            if {$stage in {a b}} { return out_$stage }
            set node $stage
        }
        mid     { return buffer_$stage }
        stack   { return nand_stack }
        default { return $net }
    }
    return [expr {$node == 3 ? "tap" : "ring$node"}]
}

proc core_net {ring net} {
    switch -glob $net {
        vss              { return vss }
        tap - en - vring { return ${net}_$ring }
        out_?            { return ${ring}_[string index $net end] }
        default          { return xring_${ring}_$net }
    }
}

proc pair_dir {ring} {
    return [expr {$ring eq "ref" ? 1 : -1}]
}

# Column centres, row levels and channel lines, kept in pair. The gap between
# the pfet and nfet rows is centred on y 0.
proc plan_pair {x0 mim} {
    global pair pair_order pair_devices pair_tracks pair_rule
    array unset pair

    lassign [dict get $mim plate] m4_left m4_bottom m4_right
    set span [expr {$m4_right - $m4_left + $pair_rule(mim_gap)}]
    set pitch [expr {max($pair_rule(min_pitch), ceil($span / 0.1 - 1e-6) * 0.1)}]
    set pair(pitch) $pitch
    set pair(left) $x0
    set column 0
    foreach {ring stage} $pair_order {
        set pair(ring,$column) $ring
        set pair(stage,$column) $stage
        set pair(kind,$column) [expr {$stage in {a b} ? "buf" : ($stage == 0 ? "nand" : "inv")}]
        set pair(centre,$column) [grid [expr {$x0 + ($column + 0.5) * $pitch}]]
        incr column
    }
    set pair(columns) $column
    set pair(right) [grid [expr {$x0 + $column * $pitch}]]
    set pair(strap_left) [expr {$x0 - $pair_rule(end_strap)}]
    set pair(strap_right) [expr {$pair(right) + $pair_rule(end_strap)}]

    # Rows and rails
    set top 0
    set bottom 0
    foreach {kind type role slot gate left right} $pair_devices {
        lassign [size_of $role] width length
        set side [expr {$type eq "p" ? 1 : -1}]
        set info [ring_device $type $width $length [expr {$side > 0 ? "bottom" : "top"}]]
        lassign [dict get $info diffusion] x1 y1 x2 y2
        set origin [expr {$side * $pair_rule(gate_pad) - [dict get $info gate_y]}]
        set top [expr {max($top, $origin + $y2)}]
        set bottom [expr {min($bottom, $origin + $y1)}]
    }
    set half [expr {$pair_rule(rail_width) / 2.0}]
    set pair(p_top) $top
    set pair(rail,str) [grid [expr {$top + $pair_rule(row_gap) + $half}]]
    set pair(rail,ref) [grid [expr {$pair(rail,str) + 2 * $half + $pair_rule(rail_gap)}]]
    set pair(rail,vss) [grid [expr {$bottom - $pair_rule(row_gap) - $half}]]

    # The MIMs lie on the gap's centre line, each with its hole in the plate
    # beyond it on the side of its own ring's channel. The plate stops short
    # of the channels, so the MIMs must keep Magic's halo from the other
    # ring's tracks, or their top plates couple to them.
    lassign [dict get $mim bbox] bx1 by1 bx2 by2
    set pair(hole_y) [grid [expr {$by2 + $pair_rule(mim_keep) + $pair_rule(island) / 2.0}]]
    set clear [expr {$by2 + $pair_rule(halo) + 0.1 + $pair_rule(track_width) / 2.0 \
        - $pair_rule(channel_margin) - $pair_rule(track_pitch)}]
    set pair(edge) [grid [expr {max($pair(rail,ref) + $half + $pair_rule(edge_margin), $clear)}]]
    if {$pair(rail,vss) - $half < 0.5 - $pair(edge)} { error "pair: the nfet row reaches past the stress channel" }
    set pair(land) [expr {$pair(edge) + 0.2}]
    set pair(plate) [expr {$pair(edge) - $pair_rule(plate_margin)}]

    # Channels
    set lines 0
    foreach {net line} $pair_tracks { set lines [expr {max($lines, 2 * $line + 1)}] }
    set pair(lines) $lines
    for {set k 0} {$k < $lines} {incr k} {
        set pair(line,$k) [grid [expr {$pair(edge) + $pair_rule(channel_margin) + $k * $pair_rule(track_pitch)}]]
    }
    set pair(outer) [grid [expr {$pair(line,[expr {$lines - 1}]) + $pair_rule(channel_end)}]]
}

# Horizontal met2 from a via at x to a line
proc stub_to {line_x x y} {
    set toward [expr {$line_x >= $x ? 1 : -1}]
    rect metal2 [expr {$x - $toward * 0.16}] [expr {$y - 0.16}] [expr {$line_x + $toward * 0.15}] [expr {$y + 0.16}]
}

# Source strip to its rail. The reference rail lies beyond the stress rail,
# so a reference drop jumps the stress rail on met2.
proc source_drop {ring type x from} {
    global pair pair_rule
    if {$type eq "n" || $ring eq "str"} {
        set rail $pair(rail,[expr {$type eq "n" ? "vss" : "str"}])
        rect metal1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $rail
        return
    }
    set jump [expr {$pair(rail,str) - $pair_rule(rail_width) / 2.0 - 0.35}]
    rect metal1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $jump
    rect metal1 [expr {$x - 0.13}] [expr {$jump - 0.16}] [expr {$x + 0.13}] [expr {$jump + 0.16}]
    via via1 $x $jump
    rect metal2 [expr {$x - 0.16}] [expr {$jump - 0.16}] [expr {$x + 0.16}] [expr {$pair(rail,ref) + 0.16}]
    via via1 $x $pair(rail,ref)
}

# Devices, stubs and lines of one column; returns the drops into the
# ring's channel as {net x} pairs
proc draw_column {column} {
    global pair pair_devices pair_lines pair_rule
    set ring $pair(ring,$column)
    set stage $pair(stage,$column)
    set kind $pair(kind,$column)
    set centre $pair(centre,$column)
    set lines [dict create]
    foreach {line_kind net x} $pair_lines {
        if {$line_kind eq $kind} { dict set lines $net [expr {$centre + $x}] }
    }
    set reach [dict create]

    foreach type {p n} {
        set side [expr {$type eq "p" ? 1 : -1}]
        set pad_y [expr {$side * $pair_rule(gate_pad)}]
        set strips [dict create]
        foreach {device_kind device_type role slot gate left right} $pair_devices {
            if {$device_kind ne $kind || $device_type ne $type} continue
            lassign [size_of $role] width length
            set info [ring_device $type $width $length [expr {$side > 0 ? "bottom" : "top"}]]
            lassign [dict get $info diffusion] x1 y1 x2 y2
            set x [expr {$centre + $slot}]
            set origin [expr {$pad_y - [dict get $info gate_y]}]
            place [dict get $info cell] $x $origin
            set name [expr {$kind eq "buf" ? "buf_$stage[expr {[string match buf_in* $role] ? 1 : 2}]" : "stage$stage"}]
            lappend pair(centres) [list $ring $name ${type}fet $x [expr {$origin + ($y1 + $y2) / 2.0}]]
            set inner [expr {$origin + ($side > 0 ? $y1 : $y2)}]
            set outer [expr {$origin + ($side > 0 ? $y2 : $y1)}]

            rect metal1 [expr {$x - 0.16}] [expr {$pad_y - 0.13}] [expr {$x + 0.16}] [expr {$pad_y + 0.13}]
            via via1 $x $pad_y
            stub_to [dict get $lines $gate] $x $pad_y
            dict lappend reach $gate $pad_y

            foreach net [list $left $right] sign {-1 1} {
                dict lappend strips $net [list [expr {$x + $sign * [dict get $info strip_x]}] $inner $outer]
            }
        }

        # Strips to the rails, to their lines and to each other
        dict for {net found} $strips {
            if {$net in {vring vss}} {
                foreach strip $found { source_drop $ring $type {*}[lrange $strip 0 1] }
                continue
            }
            if {[llength $found] > 1} {
                set xs [lmap strip $found { lindex $strip 0 }]
                set outer [lindex $found 0 2]
                rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.115}] [expr {$outer - $side * 0.26}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.115}] $outer
            }
            if {![dict exists $lines $net]} continue
            set line_x [dict get $lines $net]
            set nearest [lindex [lsort -real -index 0 [lmap strip $found {
                list [expr {abs([lindex $strip 0] - $line_x)}] {*}$strip }]] 0]
            lassign $nearest distance strip_x inner
            set via_y [expr {$inner + $side * $pair_rule(strip_via)}]
            rect metal1 [expr {$strip_x - 0.13}] [expr {$via_y - 0.16}] [expr {$strip_x + 0.13}] [expr {$via_y + 0.16}]
            via via1 $strip_x $via_y
            stub_to $line_x $strip_x $via_y
            dict lappend reach $net $via_y
        }
    }

    # Lines, the ring's own nets on to its channel
    set dir [pair_dir $ring]
    set half [expr {$pair_rule(line_width) / 2.0}]
    set drops {}
    dict for {net line_x} $lines {
        set ys [dict get $reach $net]
        if {$net ne "mid"} {
            lappend ys [expr {$dir * ($pair(land) + 0.05)}]
            via via2 $line_x [expr {$dir * $pair(land)}]
            lappend drops [stage_net $stage $net] $line_x
        }
        rect metal2 [expr {$line_x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
            [expr {$line_x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    }
    if {$kind ne "buf"} { lappend pair(holes) $column [dict get $lines out] }
    return $drops
}

# Well over a column's pfets, out to a tap under its own ring's rail
proc draw_well {column} {
    global pair pair_devices pair_rule
    set slots {}
    foreach {kind type role slot gate left right} $pair_devices {
        if {$kind eq $pair(kind,$column) && $type eq "p"} { lappend slots $slot }
    }
    set x $pair(centre,$column)
    set rail $pair(rail,$pair(ring,$column))
    rect nwell [expr {$x + [tcl::mathfunc::min {*}$slots] - 0.75}] [expr {$pair_rule(gate_pad) - 0.2}] \
        [expr {$x + [tcl::mathfunc::max {*}$slots] + 0.75}] [expr {$rail + 0.45}]
    rect nsd [expr {$x - 0.3}] [expr {$rail - 0.25}] [expr {$x + 0.3}] [expr {$rail + 0.25}]
    rect nsc [expr {$x - 0.085}] [expr {$rail - 0.085}] [expr {$x + 0.085}] [expr {$rail + 0.085}]
    rect locali [expr {$x - 0.17}] [expr {$rail - 0.25}] [expr {$x + 0.17}] [expr {$rail + 0.25}]
    via mcon $x $rail
}

# Rails along the row and the vss rail's substrate tap
proc draw_rails {x2} {
    global pair pair_rule
    set x1 $pair(left)
    set half [expr {$pair_rule(rail_width) / 2.0}]
    foreach ring {ref str vss} {
        set y $pair(rail,$ring)
        rect metal1 $x1 [expr {$y - $half}] [expr {$ring eq "vss" ? $pair(right) : $x2}] [expr {$y + $half}]
    }
    set y $pair(rail,vss)
    set x2 $pair(right)
    rect psd [expr {$x1 - 0.25}] [expr {$y - 0.25}] [expr {$x2 + 0.25}] [expr {$y + 0.25}]
    rect psc [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect locali $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
}

# Grounded fence on every column boundary, from a substrate tap and a poly
# line up to met2. The tap alone leaves the gates coupled, because Magic
# couples poly to poly past any other layer.
proc draw_fences {} {
    global pair pair_rule
    set half [expr {$pair_rule(fence_width) / 2.0}]
    set tap [expr {$pair_rule(fence_tap) / 2.0}]
    set low $pair(rail,vss)
    set top [expr {$pair(p_top) + 0.2}]
    set high [expr {$pair(rail,str) - $pair_rule(rail_width) / 2.0 - 0.35}]
    for {set k 0} {$k <= $pair(columns)} {incr k} {
        set x [expr {$pair(left) + $k * $pair(pitch)}]
        set poly [expr {$x + $pair_rule(fence_poly)}]
        rect psd [expr {$x - $tap}] $low [expr {$x + $tap}] $pair(p_top)
        rect psc [expr {$x - 0.085}] $low [expr {$x + 0.085}] [expr {$pair(p_top) - 0.2}]
        rect poly [expr {$poly - 0.165}] [expr {$low + 0.6}] [expr {$poly + 0.165}] $top
        rect polycont [expr {$poly - 0.085}] [expr {$low + 0.7}] [expr {$poly + 0.085}] [expr {$top - 0.1}]
        rect locali [expr {$x - 0.17}] $low [expr {$poly + 0.17}] $top
        rect mcon [expr {$x - 0.085}] $low [expr {$x + 0.085}] [expr {$pair(p_top) - 0.2}]
        rect metal1 [expr {$x - $half}] $low [expr {$x + $half}] $high
        rect via1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] [expr {$high - 0.1}]
        rect metal2 [expr {$x - $half}] [expr {-$pair(land) - 0.2}] [expr {$x + $half}] [expr {$pair(land) + 0.2}]
        foreach sign {-1 1} {
            rect via2 [expr {$x - 0.14}] [expr {$sign * ($pair(hole_y) - 0.4)}] [expr {$x + 0.14}] [expr {$sign * ($pair(plate) - 0.4)}]
        }
    }
}

# Grounded met3 plate over the row, holding every MIM's bottom plate. Each
# top plate reaches on met4 a via stack on its node's line through a hole in
# the plate. The kit cell's bottom plate strip on met4 runs on past the
# holes to shield each stack from the next column. The MIMs keep more than
# Magic's 8 um halo from the other ring's channel, where the plate no longer
# covers the tracks.
proc draw_plate {mim} {
    global pair pair_rule
    rect metal3 [expr {$pair(strap_left) - 0.3}] [expr {-$pair(plate)}] \
        [expr {$pair(strap_right) + 0.3}] $pair(plate)
    lassign [dict get $mim plate] m4_left m4_bottom m4_right
    lassign [dict get $mim capm] cx1 cy1 cx2 cy2
    set hole $pair_rule(hole)
    set island [expr {$pair_rule(island) / 2.0}]
    set strap [expr {$pair_rule(strap_width) / 2.0}]
    set strip_end [expr {$pair(hole_y) + $hole + 0.2}]
    foreach {column x} $pair(holes) {
        set dir [pair_dir $pair(ring,$column)]
        set y [expr {$dir * $pair(hole_y)}]
        box values [steps [expr {$x - $hole}]] [steps [expr {$y - $hole}]] [steps [expr {$x + $hole}]] [steps [expr {$y + $hole}]]
        erase metal3
        rect metal3 [expr {$x - $island}] [expr {$y - $island}] [expr {$x + $island}] [expr {$y + $island}]
        via via2 $x $y
        via via3 $x $y

        set centre $pair(centre,$column)
        place [dict get $mim cell] $centre 0
        set reach [expr {min(max($x, $centre + $m4_left + 0.5), $centre + $cx2 - 0.7)}]
        rect metal4 [expr {min($x, $reach) - $strap}] [expr {$y - $strap}] [expr {max($x, $reach) + $strap}] [expr {$y + $strap}]
        rect metal4 [expr {$reach - $strap}] [expr {$y - $strap}] [expr {$reach + $strap}] [expr {$dir * ($cy2 - 0.6)}]
        rect metal4 [expr {$centre + $m4_right - 0.48}] -$strip_end [expr {$centre + $m4_right}] $strip_end
    }
}

# Via onto a shield, whose met2 is too narrow to hold it alone
proc shield_via {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.17}] [expr {$x + 0.19}] [expr {$y + 0.17}]
    via via2 $x $y
}

# Tracks, drops and shields of one ring's channel; exits run to the core edge
proc draw_channel {ring drops} {
    global pair pair_tracks pair_rule
    set dir [pair_dir $ring]
    set spans [dict create]
    foreach {net x} $drops {
        if {$net eq "en"} {
            set end [expr {$dir * $pair(outer)}]
            rect metal3 [expr {$x - 0.2}] [expr {$dir * ($pair(land) - 0.2)}] [expr {$x + 0.2}] [expr {$end + $dir * 0.2}]
            set pair(en,$ring) [list $x $end]
            continue
        }
        if {![dict exists $pair_tracks $net]} { error "pair: net $net has no channel line" }
        set y [expr {$dir * $pair(line,[expr {2 * [dict get $pair_tracks $net] - 1}])}]
        rect metal3 [expr {$x - 0.2}] [expr {$dir * ($pair(land) - 0.2)}] [expr {$x + 0.2}] [expr {$y + $dir * 0.2}]
        via via2 $x $y
        rect metal2 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
        dict lappend spans $net $x
    }

    set half [expr {$pair_rule(track_width) / 2.0}]
    set used {}
    dict for {net xs} $spans {
        set line [dict get $pair_tracks $net]
        set y [expr {$dir * $pair(line,[expr {2 * $line - 1}])}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $pair_rule(track_overhang)}]
        set x2 [expr {[string match out_? $net] ? $pair(exit) : [tcl::mathfunc::max {*}$xs] + $pair_rule(track_overhang)}]
        foreach {other other_line o1 o2} $used {
            if {$line == $other_line && $x1 < $o2 + 0.3 && $o1 < $x2 + 0.3} {
                error "pair: tracks of $net and $other overlap in the $ring channel"
            }
        }
        lappend used $net $line $x1 $x2
        rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        if {![string match out_? $net]} { label [core_net $ring $net] c metal2 }
        set pair(track,$ring,$net) [list $x1 $x2 $y]
    }

    # Shields, tied at both ends by straps that rise from the plate
    set half [expr {$pair_rule(shield_width) / 2.0}]
    set x1 [expr {$pair(strap_left) - 0.3}]
    set x2 [expr {$pair(strap_right) + 0.3}]
    for {set k 0} {$k < $pair(lines)} {incr k 2} {
        set y [expr {$dir * $pair(line,$k)}]
        rect metal1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        foreach x [list $pair(strap_left) $pair(strap_right)] {
            via via1 $x $y
            shield_via $x $y
        }
    }
    set far [expr {$dir * ($pair(line,[expr {$pair(lines) - 1}]) + 0.3)}]
    set strap [expr {$pair_rule(strap_width) / 2.0}]
    foreach x [list $pair(strap_left) $pair(strap_right)] {
        rect metal3 [expr {$x - $strap}] [expr {$dir * ($pair(plate) - 0.1)}] [expr {$x + $strap}] $far
    }
}

proc draw_pair {mim feed_x} {
    global pair
    set pair(holes) {}
    set pair(centres) {}
    for {set column 0} {$column < $pair(columns)} {incr column} {
        dict lappend drops $pair(ring,$column) {*}[draw_column $column]
        draw_well $column
    }
    draw_rails $feed_x
    draw_fences
    draw_plate $mim
    foreach ring {ref str} { draw_channel $ring [dict get $drops $ring] }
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
        {MNEN5    nfet      1  0.15  1  en_mid3        gate_s_low     en_mid4        vss}
        {MNEN6    nfet      1  0.15  1  en_mid4        dc_b           vss            vss}
        {MNEN     nfet      1  0.15  1  en             en_b           vss            vss}
        {MNDCB    nfet    0.5  0.15  1  dc_b           dc             vss            vss}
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
        {MPEN6    pfet      1  0.18  1  en_b           dc_b           en_mid_p       vdd}
        {MPEN     pfet      2  0.18  1  en             en_b           vdd            vdd}
        {MPDCB    pfet      1  0.18  1  dc_b           dc             vdd            vdd}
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
    set ports       {vdd vstress stress meas dc vring en vss}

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
    rows::plan_spines 0.5 [expr {$right - 0.5}] $fixed {stress meas dc en vmax} \
        [dict create stress $keep_out meas $keep_out dc $keep_out en $keep_out]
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
        if {$net in {stress meas dc en vss}} {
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
# The ring pair lies on the axis, its reference channel above and its stress
# channel below. Outwards from each channel come the ring's trim bank at the
# tap (the dummy bank on the stress side), a band of tracks and the header
# turned to face the row. The half-drawing procs take side 1 or -1 and mirror
# y by it.

#   name             value
array set core {
    left_margin      1.0
    feed_width       3.0
    feed_margin      1.0
    trim_gap         2.5
    zone_margin      1.5
    lane_offset      1.6
    lane_width       0.4
    band_margin      1.8
    band_gap         0.6
    band_end         0.6
    supply_width     2.0
    signal_width     0.4
    strap_pitch      2.8
    strap_margin     1.5
    skew_mim         3.15
}

# Band tracks from the row outwards
#   net        width
set band_tracks {
    en         signal
    vring      feed
    meas       signal
    stress     signal
    dc         signal
    vdd        supply
    vstress    supply
    vss        supply
}

set core_ports {vdd vstress vss stress meas dc t0 t1 t2 t3 t4 ref_a ref_b str_a str_b}

# Port box of a placed cell whose y is multiplied by side
proc placed_port {cell name x y side} {
    lassign [cell_port $cell $name] x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y + $side * $y1}] [expr {$x + $x2}] [expr {$y + $side * $y2}]]
}

proc centre_y {box} {
    return [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]
}

proc lane {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.2}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.2}]
}

# Met2 from a port edge to x, with a via onto the lane there
proc tie {x1 y x} {
    rect metal2 $x1 [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    via via2 $x $y
}

# Trim bank west of the tap route, which climbs from the tap's track between
# two grounded lanes to the bank's tap port. The west lane ties the bank's
# vss, and on the stress side its bits. The met4 run to the skew MIM is drawn
# at both taps, so that only the MIM loads them differently.
proc draw_taps {side plan} {
    global pair core
    dict with plan {}
    set ring [expr {$side > 0 ? "ref" : "str"}]
    set y [expr {$side * $trim_y}]
    place lipod_trim $trim_x $y [expr {$side > 0 ? 0 : "v"}]
    identify xtrim_$ring
    foreach net {tap vdd vss t0 t1 t2 t3 t4} {
        set port($net) [placed_port lipod_trim $net $trim_x $y $side]
    }
    set east [expr {[lindex $port(tap) 2] - 0.1}]

    # Route
    lassign $pair(track,$ring,tap) x1 x2 track_y
    set tap_y [centre_y $port(tap)]
    set run_y [expr {$side * $run}]
    if {$side * ($tap_y - $run_y) < 0.5} { error "core: the skew run misses the $ring tap route" }
    lane metal3 $route_x $track_y $tap_y
    rect metal2 [expr {$route_x - 0.19}] [expr {$track_y - 0.15}] [expr {$route_x + 0.19}] [expr {$track_y + 0.15}]
    via via2 $route_x $track_y
    tie $east $tap_y $route_x

    # Lanes, tied to every shield they cross
    set west_x [expr {$route_x - $core(lane_offset)}]
    set east_x [expr {$route_x + $core(lane_offset)}]
    set ties [list [centre_y $port(vss)]]
    if {$side < 0} {
        foreach bit {t0 t1 t2 t3 t4} { lappend ties [centre_y $port($bit)] }
    }
    foreach tie_y $ties { tie $east $tie_y $west_x }
    set far [expr {$side > 0 ? [tcl::mathfunc::max {*}$ties] : [tcl::mathfunc::min {*}$ties]}]
    set first [expr {$side * $pair(line,2)}]
    lane metal3 $west_x $first $far
    lane metal3 $east_x $first $run_y
    for {set k 2} {$k < $pair(lines)} {incr k 2} {
        foreach x [list $west_x $east_x] { shield_via $x [expr {$side * $pair(line,$k)}] }
    }

    # Skew run, and the MIM on the stress side
    lassign [dict get $skew bbox] bx1 by1 bx2 by2
    lassign [dict get $skew plate] m4_left m4_bottom m4_right
    set mim_x [expr {$east_x - $core(lane_width) / 2.0 - $bx1}]
    via via3 $route_x $run_y
    rect metal4 [expr {$route_x - 0.2}] [expr {$run_y - 0.3}] [expr {$mim_x + $m4_left + 1.0}] [expr {$run_y + 0.3}]
    if {$side < 0} {
        place [dict get $skew cell] $mim_x $run_y
        identify xskew
    }

    # Bank supply, which the band's vring track takes on met4
    set vdd_y [centre_y $port(vdd)]
    tie $east $vdd_y $route_x
    rect metal3 [expr {$route_x - 0.3}] [expr {$vdd_y - 0.3}] [expr {$route_x + 0.3}] [expr {$vdd_y + 0.3}]
    via via3 $route_x $vdd_y
    return $vdd_y
}

# Band between the trim zone and the header: the header drops its ports onto
# met3 tracks, which met4 lanes from below and the straps reach. Returns
# each track's y and width.
proc draw_band {side plan vdd_y} {
    global pair pair_rule core band_tracks
    dict with plan {}
    set ring [expr {$side > 0 ? "ref" : "str"}]
    set y [expr {$side * $band_y}]
    set tracks {}
    foreach {net kind} $band_tracks {
        set width $core(${kind}_width)
        set y [expr {$y + $side * $width / 2.0}]
        dict set tracks $net [list $y $width]
        set y [expr {$y + $side * ($width / 2.0 + $core(band_gap))}]
    }
    set header_at [expr {$side * $header_y}]
    place lipod_header $header_x $header_at [expr {$side > 0 ? "v" : 0}]
    identify xhead_$ring

    # Header drops, with the reference header's stress and dc inputs on vss
    lassign $pair(en,$ring) en_x en_y
    set half [expr {$core(feed_width) / 2.0}]
    set ends [dict create en [list $en_x] vring [list [expr {$feed_x - $half}] [expr {$feed_x + $half}] $route_x] \
        meas [list [dict get $straps meas]] vdd [list [dict get $straps vdd]] \
        vstress [list [dict get $straps vstress]] vss [list [dict get $straps vss]]]
    if {$side < 0} {
        dict set ends stress 0
        dict set ends dc 0
    }
    foreach net {en vring meas stress dc vdd vstress vss} {
        set target [expr {$net in {stress dc} && $side > 0 ? "vss" : $net}]
        lassign [placed_port lipod_header $net $header_x $header_at [expr {-$side}]] x1 y1 x2 y2
        lassign [dict get $tracks $target] track_y width
        rect metal2 $x1 [expr {$track_y - $side * ($width / 2.0 + 0.1)}] $x2 [expr {($y1 + $y2) / 2.0}]
        rect via2 [expr {$x1 + 0.05}] [expr {$track_y - $width / 2.0 + 0.05}] \
            [expr {$x2 - 0.05}] [expr {$track_y + $width / 2.0 - 0.05}]
        dict lappend ends $target $x1 $x2
    }
    dict for {net xs} $ends {
        lassign [dict get $tracks $net] track_y width
        set x1 [expr {$net in {stress dc} ? 0 : [tcl::mathfunc::min {*}$xs] - $core(band_end)}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $core(band_end)}]
        rect metal3 $x1 [expr {$track_y - $width / 2.0}] $x2 [expr {$track_y + $width / 2.0}]
    }

    # Lanes from below: enable, bank supply and the ring's rail
    set en_track [lindex [dict get $tracks en] 0]
    set vring_track [lindex [dict get $tracks vring] 0]
    via via3 $en_x $en_y
    via via3 $en_x $en_track
    lane metal4 $en_x $en_y $en_track 0.6
    via via3 $route_x $vring_track
    lane metal4 $route_x $vdd_y $vring_track 0.6
    set rail $pair(rail,$ring)
    set rail_half [expr {$pair_rule(rail_width) / 2.0}]
    foreach layer {metal2 metal3} {
        rect $layer [expr {$feed_x - $half}] [expr {$rail - $rail_half}] [expr {$feed_x + $half}] [expr {$rail + $rail_half}]
    }
    foreach layer {via1 via2 via3} {
        rect $layer [expr {$feed_x - $half + 0.05}] [expr {$rail - $rail_half + 0.05}] \
            [expr {$feed_x + $half - 0.05}] [expr {$rail + $rail_half - 0.05}]
    }
    rect via3 [expr {$feed_x - $half + 0.05}] [expr {$vring_track - $half + 0.05}] \
        [expr {$feed_x + $half - 0.05}] [expr {$vring_track + $half - 0.05}]
    rect metal4 [expr {$feed_x - $half}] [expr {$rail - $side * $rail_half}] \
        [expr {$feed_x + $half}] [expr {$vring_track + $side * $half}]
    return $tracks
}

# Supply straps and the meas strap from band to band, the plate out to the
# vss strap, and the ports
proc draw_straps {plan ref str} {
    global pair core core_ports
    dict with plan {}
    set half [expr {$core(supply_width) / 2.0}]
    foreach net {vss vdd vstress meas} {
        set x [dict get $straps $net]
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
    rect metal3 $pair(strap_right) -1.2 [expr {$vss_x + $half}] 1.2
    rect via3 [expr {$vss_x - $half + 0.05}] -1.1 [expr {$vss_x + $half - 0.05}] 1.1

    set index 1
    foreach name $core_ports {
        switch -glob $name {
            vdd - vstress - vss - meas {
                set x [dict get $straps $name]
                set width [expr {$name eq "meas" ? 0.3 : $half}]
                port_label $name $index metal4 [expr {$x - $width}] 3 [expr {$x + $width}] 4
            }
            stress - dc {
                set y [lindex [dict get $str $name] 0]
                port_label $name $index metal3 0 [expr {$y - 0.2}] 0.5 [expr {$y + 0.2}]
            }
            t? {
                lassign [placed_port lipod_trim $name $trim_x $trim_y 1] x1 y1 x2 y2
                set y [expr {($y1 + $y2) / 2.0}]
                rect metal2 [expr {$x2 - 0.1}] [expr {$y - 0.15}] [expr {$x2 + 1.0}] [expr {$y + 0.15}]
                port_label $name $index metal2 [expr {$x2 + 0.4}] [expr {$y - 0.15}] [expr {$x2 + 1.0}] [expr {$y + 0.15}]
            }
            ref_? - str_? {
                set y [lindex $pair(track,[string range $name 0 2],out_[string index $name end]) 2]
                port_label $name $index metal2 [expr {$core_width - 0.5}] [expr {$y - 0.1}] $core_width [expr {$y + 0.1}]
            }
        }
        incr index
    }
}

proc draw_core {} {
    global core band_tracks pair pair_rule ring_mim

    draw_header
    draw_trim

    cellname create lipod_core
    load lipod_core
    set mim [mim_cell $ring_mim]
    set skew [mim_cell $core(skew_mim)]
    lassign [cell_size lipod_trim] trim_w trim_h
    lassign [cell_size lipod_header] header_w header_h

    # Columns from the west edge: the pair, the rails' feed and the straps
    plan_pair [expr {$core(left_margin) + $pair_rule(end_strap) + 0.3}] $mim
    set feed_x [grid [expr {$pair(strap_right) + 0.3 + $core(feed_margin) + $core(feed_width) / 2.0}]]
    set x [expr {$feed_x + $core(feed_width) / 2.0 + $core(strap_margin) + $core(supply_width) / 2.0}]
    set straps [dict create]
    foreach net {vss vdd vstress meas} {
        dict set straps $net [grid $x]
        set x [expr {$x + $core(strap_pitch)}]
    }
    set core_width [grid [expr {max($x - $core(strap_pitch) + $core(supply_width) / 2.0 + $core(strap_margin), $header_w)}]]
    set pair(exit) $core_width
    draw_pair $mim [expr {$feed_x + $core(feed_width) / 2.0}]

    # Tap routes, trim zone, band and header from the axis outwards
    lassign $pair(track,ref,tap) x1 x2
    set route_x [grid [expr {($x1 + $x2) / 2.0}]]
    lassign $pair(track,str,tap) x1 x2
    if {abs(($x1 + $x2) / 2.0 - $route_x) > 0.01} { error "core: the taps are not centred alike" }
    # The skew MIM lies beside the tap route, so the route must reach past it
    lassign [dict get $skew bbox] bx1 by1 bx2 by2
    set run [grid [expr {$pair(outer) + 0.3 + $by2}]]
    set tap_port [centre_y [cell_port lipod_trim tap]]
    set trim_y [grid [expr {max($pair(outer) + $core(zone_margin), $run + 0.6 - $tap_port)}]]
    set band_y [grid [expr {max($trim_y + $trim_h, $run + $by2) + $core(band_margin)}]]
    set band_top $band_y
    foreach {net kind} $band_tracks {
        set band_top [expr {$band_top + $core(${kind}_width) + $core(band_gap)}]
    }

    set plan [dict create route_x $route_x trim_x [grid [expr {$route_x - $core(trim_gap) - $trim_w}]] \
        trim_y $trim_y run $run skew $skew band_y $band_y feed_x $feed_x straps $straps \
        header_x [grid [expr {$core_width - $header_w}]] header_y [grid [expr {$band_top + $header_h}]] \
        core_width $core_width]
    foreach side {1 -1} {
        set band($side) [draw_band $side $plan [draw_taps $side $plan]]
    }
    draw_straps $plan $band(1) $band(-1)
    normalize lipod_core
}

# ----------------------------------------------------------------------------
# LEF pins
# ----------------------------------------------------------------------------

#   port     direction  use
set core_pins {
    vdd      inout      power
    vstress  inout      power
    vss      inout      ground
    stress   input      signal
    meas     input      signal
    dc       input      signal
    t0       input      signal
    t1       input      signal
    t2       input      signal
    t3       input      signal
    t4       input      signal
    ref_a    output     signal
    ref_b    output     signal
    str_a    output     signal
    str_b    output     signal
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

set top [expr {[info exists env(LIPOD_LAYOUT_CELL)] ? $env(LIPOD_LAYOUT_CELL) : "lipod_core"}]
lassign [begin_layout] out lef_out

draw_core
load $top
puts [format "lipod: %s %.3f x %.3f um" $top {*}[cell_size $top]]
gds write [file join $out $top.gds]
if {$top eq "lipod_core"} {
    write_lef lipod_core [file join $lef_out lipod_core.lef] layout/lipod_core.tcl $core_pins
}

# Device centres of each ring stage, for the gradient run
set centres [dict create]
foreach entry $pair(centres) {
    lassign $entry ring stage type x y
    dict lappend centres "$ring $stage $type" [list $x $y]
}
set table [open [file join $out lipod_core.stages] w]
puts $table "# ring stage type x_um y_um, written by layout/lipod_core.tcl"
foreach key [lsort [dict keys $centres]] {
    set points [dict get $centres $key]
    set x [expr {[tcl::mathop::+ {*}[lmap point $points { lindex $point 0 }]] / [llength $points]}]
    set y [expr {[tcl::mathop::+ {*}[lmap point $points { lindex $point 1 }]] / [llength $points]}]
    puts $table [format "%s %.3f %.3f" $key $x $y]
}
close $table
quit -noprompt
