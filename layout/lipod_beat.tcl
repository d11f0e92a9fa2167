# ----------------------------------------------------------------------------
# lipod_beat.tcl : Magic layout of the Lipod beat detector
# ----------------------------------------------------------------------------
# d and clk must load the two rings' buffers alike, so both enter on the
# west edge on met3 of one width and run the same length to the sampler's
# first slot.

source [file join [file dirname [info script]] primitives.tcl]

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
# Every coordinate is in um. The gate contacts of the pfet row lie on
# y = pad and those of the nfet row on y = -pad. The two row tracks lie in
# the gap between them, on y = row_track and y = -row_track, where every
# gate line shared by a pfet and an nfet crosses them and the drains of a
# slot meet.

#   name             value
array set beat_rule {
    slot_pitch       1.6
    line_offset      0.5
    line_width       0.26
    tab_inset        0.2
    track_pitch      0.7
    track_width      0.36
    track_overhang   0.3
    pad              0.6
    row_track        0.35
    row_gap          0.5
    rail_width       0.6
    top_margin       0.6
    north_margin     0.6
    edge_margin      1.0
}

# ----------------------------------------------------------------------------
# Slots
# ----------------------------------------------------------------------------
# Slots of one TSPC stage from west to east, a pfet over an nfet, "-" where
# a row has no device. left and right are the nets of a device's two
# diffusion strips; line names the strip whose drain leaves the device on a
# line (L, R or -). Neighbouring strips of one row on the same net are
# bridged at the row's outer end. in and out are the stage's data input and
# output, and the other nets of a stage take its number. A pfet and an nfet
# in one slot share their gate line, or the pfet's gate line rises while the
# nfet's drops, so that no line has to pass a gate of another net. The two
# drains of an inverter leave on the same side, as one line.
#   pfet      W     gate       left      right     line   nfet      W     gate       left      right     line
set stage_slots {
    front_a   0.84  in         vdd       stack     -      front_na  0.42  in         front     reset     L
    front_b   0.84  clk        stack     front     R      -         -     -          -         -         -
    front_r   0.42  run        front     vdd       -      front_nb  0.42  run        reset     vss       -
    pre       0.42  clk        vdd       precharge R      pre_b     0.84  clk        vss       pstack    -
    qb_r      0.42  run        vdd       qb        -      pre_a     0.84  front      pstack    precharge R
    qb        0.84  precharge  qb        vdd       L      qb_a      0.42  precharge  qb        qstack    L
    -         -     -          -         -         -      qb_b      0.42  clk        qstack    vss       -
    q         0.42  qb         vdd       out       R      q         0.42  qb         vss       out       R
}

# Beat buffer, between the third and the fourth stage so that q3 stays short
set buffer_slots {
    beat1     0.84  q3         vdd       q3_b      R      beat1     0.42  q3         vss       q3_b      R
    beat2     0.84  q3_b       vdd       beat      R      beat2     0.42  q3_b       vss       beat      R
}

# Edge gate and meas buffer, east of the fourth stage
set gate_slots {
    edge0     0.42  q4         vdd       q4_b      R      edge0     0.42  q4         vss       q4_b      R
    edge1     0.42  q2         vdd       edge_b    R      edge1     0.84  q2         edge_b    nand_stack L
    edge2     0.42  q4_b       edge_b    vdd       -      edge2     0.84  q4_b       nand_stack vss      -
    edge3     0.84  edge_b     vdd       edge      R      edge3     0.42  edge_b     vss       edge      R
    meas1     0.84  meas       vdd       meas_b    R      meas1     0.42  meas       vss       meas_b    R
    meas2     0.84  meas_b     vdd       run       R      meas2     0.42  meas_b     vss       run       R
}

# Groups of slots from west to east; a number is a TSPC stage
set floor_plan {1 2 3 buffer 4 gate}

# Track of each net: in the gap on the pfet side (prow) or the nfet side
# (nrow), or above the vdd rail (top, counted from the rail). A stage's own
# nets are named without their number. front lies on the nfet side, since
# in one slot the pfet's gate line rises and the nfet's gate line to front
# stays below it. Every net on the path from clk to beat stays on a row
# track but beat itself, which leaves by the north edge above its driver.
# clk lies nearest the rail, for its many lines, and q2 keeps it from run,
# whose reset gates a clk edge must not reach.
#   net        region    track
set beat_tracks {
    precharge  prow      0
    q1         prow      0
    q3         prow      0
    q4         prow      0
    edge_b     prow      0
    front      nrow      0
    qb         nrow      0
    q3_b       nrow      0
    q4_b       nrow      0
    meas_b     nrow      0
    clk        top       0
    q2         top       1
    meas       top       1
    run        top       2
    d          top       3
    beat       top       3
    edge       top       3
}

# Ports in the order of the schematic's subcircuit, and the edge each
# signal port leaves by
set beat_ports {vdd clk d meas beat edge vss}
set port_edge  {clk west d west meas east beat north edge north}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Kit device as a single-finger cell without a guard ring, its gate contact
# towards the other row, measured once
proc beat_device {type width} {
    global beat_device_info
    set key "$type $width"
    if {[info exists beat_device_info($key)]} { return $beat_device_info($key) }
    set contacts [expr {$type eq "p" ? {topc 0 botc 1} : {topc 1 botc 0}}]
    set cell [generated sky130_fd_pr__${type}fet_01v8 \
        w $width l 0.15 nf 1 guard 0 {*}$contacts full_metal 1]
    set contact [layer_box $cell polycont]
    set info [dict create cell $cell diffusion [layer_box $cell ${type}diff] \
        gate_y [expr {([lindex $contact 1] + [lindex $contact 3]) / 2.0}]]
    if {$type eq "p"} { dict set info well [layer_box $cell nwell] }
    set beat_device_info($key) $info
    return $info
}

# Net of a stage in the detector's names
proc stage_net {stage net} {
    switch $net {
        vdd - vss - run - clk { return $net }
        in                    { return [expr {$stage == 1 ? "d" : "q[expr {$stage - 1}]"}] }
        out                   { return q$stage }
        default               { return $net$stage }
    }
}

# Region and track of a net
proc track_of {net} {
    global beat_tracks
    foreach key [list $net [regsub {\d+$} $net ""]] {
        foreach {name region track} $beat_tracks {
            if {$name eq $key} { return [list $region $track] }
        }
    }
    error "beat: net $net has no track"
}

proc region {net} {
    return [lindex [track_of $net] 0]
}

proc track_y {net} {
    global beat_rule plan
    lassign [track_of $net] region track
    switch $region {
        prow { return $beat_rule(row_track) }
        nrow { return [expr {-$beat_rule(row_track)}] }
        top  { return [grid [expr {$plan(top) + $track * $beat_rule(track_pitch)}]] }
    }
}

# Slots as one list of {pfet nfet}, each device a dict, or empty where the
# row has none
proc plan_slots {} {
    global stage_slots buffer_slots gate_slots floor_plan
    set rows {}
    foreach group $floor_plan {
        if {[string is integer $group]} {
            foreach row [split [string trim $stage_slots] \n] { lappend rows $group $row }
        } else {
            foreach row [split [string trim [set ${group}_slots]] \n] { lappend rows 0 $row }
        }
    }
    set slots {}
    foreach {stage row} $rows {
        set pair {}
        foreach half [list [lrange $row 0 5] [lrange $row 6 11]] {
            set device [dict create]
            if {[lindex $half 0] ne "-"} {
                foreach key {role width gate left right line} value $half {
                    if {$stage > 0 && $key in {gate left right}} { set value [stage_net $stage $value] }
                    dict set device $key $value
                }
            }
            lappend pair $device
        }
        lappend slots $pair
    }
    return $slots
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

# A met2 line at x from y1 to y2. Lines of two nets may not meet.
proc line {net x y1 y2} {
    global beat_rule lines
    set half [expr {$beat_rule(line_width) / 2.0}]
    set low [expr {min($y1, $y2) - 0.16}]
    set high [expr {max($y1, $y2) + 0.16}]
    foreach {other ox o1 o2} $lines {
        if {abs($ox - $x) < 0.01 && $low < $o2 + 0.3 && $o1 < $high + 0.3 && $other ne $net} {
            error "beat: lines of $net and $other meet at x $x"
        }
    }
    lappend lines $net $x $low $high
    rect metal2 [expr {$x - $half}] $low [expr {$x + $half}] $high
}

# Via from a line onto its net's track
proc drop {net x} {
    global spans
    set y [track_y $net]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    via via2 $x $y
    dict lappend spans $net $x
    return $y
}

# Line from a point on a device to its net's track
proc reach {net x y} {
    line $net $x $y [drop $net $x]
}

# Gate contact pad with its via onto a line
proc gate_pad {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    via via1 $x $y
}

# Device placed with its gate contact on y, its pad and its drain's line.
# Returns its strips as {net x outer} for the bridges.
proc draw_device {device type x pad_y} {
    global beat_rule plan
    set side [expr {$type eq "p" ? 1 : -1}]
    set info [beat_device $type [dict get $device width]]
    lassign [dict get $info diffusion] dx1 dy1 dx2 dy2
    set origin [expr {$pad_y - [dict get $info gate_y]}]
    place [dict get $info cell] $x $origin
    gate_pad $x $pad_y
    set inner [expr {$origin + ($side > 0 ? $dy1 : $dy2)}]
    set outer [expr {$origin + ($side > 0 ? $dy2 : $dy1)}]
    set strip_x [expr {$dx2 - 0.145}]

    set strips {}
    foreach net [list [dict get $device left] [dict get $device right]] sign {-1 1} code {L R} {
        set sx [expr {$x + $sign * $strip_x}]
        if {$net in {vdd vss}} {
            rect metal1 [expr {$sx - 0.115}] $inner [expr {$sx + 0.115}] $plan(rail,$net)
            continue
        }
        lappend strips [list $net $sx $outer]
        if {[dict get $device line] ne $code} continue

        # Tab from the strip's inner end out to the line beside the device
        set line_x [expr {$x + $sign * $beat_rule(line_offset)}]
        set tab_y [expr {$inner + $side * $beat_rule(tab_inset)}]
        rect metal1 [expr {min($sx - 0.115, $line_x - 0.16)}] [expr {$tab_y - 0.13}] \
            [expr {max($sx + 0.115, $line_x + 0.16)}] [expr {$tab_y + 0.13}]
        via via1 $line_x $tab_y
        reach $net $line_x $tab_y
    }
    return $strips
}

# Devices of every slot, their drains and their gate lines, and the bridges
proc draw_slots {slots} {
    global beat_rule plan
    set strips {p {} n {}}
    set x $plan(x0)
    foreach pair $slots {
        lassign $pair pfet nfet
        foreach device $pair type {p n} side {1 -1} {
            if {[dict size $device] == 0} continue
            dict lappend strips $type {*}[draw_device $device $type $x [expr {$side * $plan(pad)}]]
        }

        # Gate lines. A shared gate is one line from pad to pad, carried on
        # to its net's track when that lies above the rail.
        set p_gate [expr {[dict size $pfet] ? [dict get $pfet gate] : ""}]
        set n_gate [expr {[dict size $nfet] ? [dict get $nfet gate] : ""}]
        if {$p_gate eq $n_gate} {
            line $p_gate $x -$plan(pad) $plan(pad)
            reach $p_gate $x [expr {[region $p_gate] eq "nrow" ? -$plan(pad) : $plan(pad)}]
        } else {
            if {$p_gate ne ""} { reach $p_gate $x $plan(pad) }
            if {$n_gate ne ""} { reach $n_gate $x -$plan(pad) }
        }
        set x [expr {$x + $beat_rule(slot_pitch)}]
    }

    # Bridges between neighbouring strips of one row on the same net
    foreach type {p n} side {1 -1} {
        set found [dict get $strips $type]
        foreach a [lrange $found 0 end-1] b [lrange $found 1 end] {
            lassign $a net_a xa outer_a
            lassign $b net_b xb outer_b
            if {$net_a ne $net_b} continue
            set outer [expr {$side > 0 ? min($outer_a, $outer_b) : max($outer_a, $outer_b)}]
            rect metal1 [expr {$xa - 0.115}] [expr {min($outer, $outer - $side * 0.26)}] \
                [expr {$xb + 0.115}] [expr {max($outer, $outer - $side * 0.26)}]
        }
    }
}

# Tracks over each net's lines, out to the edge for a port
proc draw_tracks {} {
    global beat_rule spans port_edge plan
    set half [expr {$beat_rule(track_width) / 2.0}]
    set used {}
    dict for {net xs} $spans {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $beat_rule(track_overhang)}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $beat_rule(track_overhang)}]
        switch [expr {[dict exists $port_edge $net] ? [dict get $port_edge $net] : ""}] {
            west { set x1 0 }
            east { set x2 $plan(width) }
        }
        set y [track_y $net]
        foreach {other oy o1 o2} $used {
            if {abs($oy - $y) < 0.01 && $x1 < $o2 + 0.3 && $o1 < $x2 + 0.3} {
                error "beat: tracks of $net and $other overlap"
            }
        }
        lappend used $net $y $x1 $x2
        rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }
}

# Rails on met1 over tap strips, and the n-well over the pfet row
proc draw_rails {} {
    global beat_rule beat_device_info plan
    set width $plan(width)
    set half [expr {$beat_rule(rail_width) / 2.0}]
    foreach net {vdd vss} tap {nsd psd} contact {nsc psc} {
        set y $plan(rail,$net)
        rect metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
        rect $tap 0.3 [expr {$y - 0.25}] [expr {$width - 0.3}] [expr {$y + 0.25}]
        rect $contact 0.6 [expr {$y - 0.085}] [expr {$width - 0.6}] [expr {$y + 0.085}]
        rect locali 0.45 [expr {$y - 0.25}] [expr {$width - 0.45}] [expr {$y + 0.25}]
        rect mcon 0.6 [expr {$y - 0.085}] [expr {$width - 0.6}] [expr {$y + 0.085}]
    }
    set low 0
    foreach key [array names beat_device_info p*] {
        set well [dict get $beat_device_info($key) well]
        set origin [expr {$plan(pad) - [dict get $beat_device_info($key) gate_y]}]
        set low [expr {min($low, $origin + [lindex $well 1])}]
    }
    rect nwell 0 $low $width [expr {$plan(rail,vdd) + 0.5}]
}

# Rails labelled at their west end; d and clk on the west edge, meas on the
# east edge, beat and edge on met3 rising from their tracks to the north
# edge above their drivers
proc draw_ports {} {
    global beat_rule beat_ports port_edge plan spans
    set index 1
    foreach name $beat_ports {
        if {$name in {vdd vss}} {
            set y $plan(rail,$name)
            set half [expr {$beat_rule(rail_width) / 2.0}]
            port_label $name $index metal1 0 [expr {$y - $half}] 0.6 [expr {$y + $half}]
            incr index
            continue
        }
        set y [track_y $name]
        set half [expr {$beat_rule(track_width) / 2.0}]
        switch [dict get $port_edge $name] {
            west  { port_label $name $index metal3 0 [expr {$y - $half}] 0.6 [expr {$y + $half}] }
            east  {
                set x [expr {$plan(width) - 0.6}]
                port_label $name $index metal3 $x [expr {$y - $half}] $plan(width) [expr {$y + $half}]
            }
            north {
                set xs [dict get $spans $name]
                set x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
                rect metal3 [expr {$x - $half}] $y [expr {$x + $half}] $plan(north)
                port_label $name $index metal3 [expr {$x - $half}] [expr {$plan(north) - 0.6}] \
                    [expr {$x + $half}] $plan(north)
            }
        }
        incr index
    }
}

# Rows, rails and tracks from the gap between the rows outwards
proc plan_beat {slots} {
    global beat_rule beat_tracks plan
    array unset plan
    set plan(pad) $beat_rule(pad)
    set plan(x0) [expr {$beat_rule(edge_margin) + $beat_rule(line_offset)}]
    set plan(width) [grid [expr {2 * $plan(x0) + ([llength $slots] - 1) * $beat_rule(slot_pitch)}]]

    set top 0
    set bottom 0
    foreach pair $slots {
        foreach device $pair type {p n} side {1 -1} {
            if {[dict size $device] == 0} continue
            set info [beat_device $type [dict get $device width]]
            lassign [dict get $info diffusion] dx1 dy1 dx2 dy2
            set origin [expr {$side * $plan(pad) - [dict get $info gate_y]}]
            set top [expr {max($top, $origin + $dy2)}]
            set bottom [expr {min($bottom, $origin + $dy1)}]
        }
    }
    set half [expr {$beat_rule(rail_width) / 2.0}]
    set plan(rail,vdd) [grid [expr {$top + $beat_rule(row_gap) + $half}]]
    set plan(rail,vss) [grid [expr {$bottom - $beat_rule(row_gap) - $half}]]
    set plan(top) [grid [expr {$plan(rail,vdd) + $half + $beat_rule(top_margin) + $beat_rule(track_width) / 2.0}]]
    set tops 0
    foreach {net region track} $beat_tracks {
        if {$region eq "top"} { set tops [expr {max($tops, $track + 1)}] }
    }
    set plan(north) [grid [expr {$plan(top) + ($tops - 1) * $beat_rule(track_pitch) \
        + $beat_rule(track_width) / 2.0 + $beat_rule(north_margin)}]]
}

proc draw_beat {} {
    global lines spans
    set lines {}
    set spans [dict create]
    cellname create lipod_beat
    load lipod_beat
    set slots [plan_slots]
    plan_beat $slots
    draw_slots $slots
    draw_tracks
    draw_rails
    draw_ports
    normalize lipod_beat
}

# ----------------------------------------------------------------------------
# LEF pins
# ----------------------------------------------------------------------------

#   port     direction  use
set beat_pins {
    vdd      inout      power
    clk      input      signal
    d        input      signal
    meas     input      signal
    beat     output     signal
    edge     output     signal
    vss      inout      ground
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

lassign [begin_layout] out lef_out

draw_beat
load lipod_beat
puts [format "lipod: lipod_beat %.3f x %.3f um" {*}[cell_size lipod_beat]]
gds write [file join $out lipod_beat.gds]
write_lef lipod_beat [file join $lef_out lipod_beat.lef] layout/lipod_beat.tcl $beat_pins
quit -noprompt
