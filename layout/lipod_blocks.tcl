# ----------------------------------------------------------------------------
# lipod_blocks.tcl : header and trim bank cells of the core
# ----------------------------------------------------------------------------

namespace eval blocks {}

# ----------------------------------------------------------------------------
# Rules and primitives
# ----------------------------------------------------------------------------

proc blocks::rule {name} {
    return [dict get {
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
    } $name]
}

# Magic rounds half a grid step away from zero, and so must every
# coordinate predicted for a generated device.
proc blocks::snap {value} {
    set steps [expr {floor(abs($value) / 0.005 + 0.5 + 1e-6)}]
    if {$value < 0} {set steps [expr {-$steps}]}
    return [format %.3f [expr {$steps * 0.005}]]
}

proc blocks::finger {w nf} {
    return [format %g [snap [expr {$w / double($nf)}]]]
}

proc blocks::rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc blocks::via {type x y {width 0} {height 0}} {
    set size [dict get {m2c 0.26 m3c 0.30 via3 0.32} $type]
    set width [expr {max($width, $size)}]
    set height [expr {max($height, $size)}]
    rect $type [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc blocks::port_label {name index layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    port make $index
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Terminal positions of a generated MOS cell, relative to its origin (the
# center of its guard ring), following the kit generator's own arithmetic:
# contacts 0.145 um from the gate, poly contacts reaching 0.165 um past
# their center, and the ring 0.34 um outside diffusion and poly.
proc blocks::device_geometry {type w l nf topc botc} {
    set hw [expr {$w / 2.0}]
    set he [expr {$l / 2.0}]
    if {$nf > 1 && $l < 0.185} {set he 0.0925}
    set pitch [expr {2 * [snap [expr {$he + 0.145}]]}]

    # Short multi-finger gates get poly contacts on alternate sides
    set interleaved [expr {$nf > 1 && $l < 0.26}]
    if {$interleaved} {
        set topc 1
        set botc 1
    }

    set to_poly [expr {$type eq "pfet" ? 0.32 : 0.275}]
    set top [expr {$topc ? $hw + $to_poly + 0.165 : $hw + 0.13}]
    set bottom [expr {$botc ? $hw + $to_poly + 0.165 : $hw + 0.13}]
    set yc [snap [expr {($bottom - $top) / 2.0}]]
    set ring_x [snap [expr {($nf * $pitch + 1.14) / 2.0}]]
    set ring_y [snap [expr {($top + $bottom + 0.69) / 2.0}]]

    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend strips [snap [expr {($j - $nf / 2.0) * $pitch}]]
    }

    set pads {}
    for {set k 0} {$k < $nf} {incr k} {
        set x [snap [expr {($k - ($nf - 1) / 2.0) * $pitch}]]
        set sides {}
        if {$interleaved} {
            lappend sides [expr {$k % 2 ? "top" : "bottom"}]
        } else {
            if {$topc} {lappend sides top}
            if {$botc} {lappend sides bottom}
        }
        foreach side $sides {
            set sign [expr {$side eq "top" ? 1 : -1}]
            lappend pads [list $x [snap [expr {$yc + $sign * ($hw + $to_poly)}]] $side]
        }
    }

    return [dict create hw $hw yc $yc ring_x $ring_x ring_y $ring_y \
        strips $strips pads $pads topc $topc botc $botc]
}

# One generated cell per distinct device, placed later with getcell
proc blocks::device_cell {type w l nf topc botc} {
    variable cells
    set key [list $type $w $l $nf $topc $botc]
    if {[info exists cells($key)]} {return $cells($key)}

    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 blocks_new \
        w $w l $l nf $nf m 1 guard 1 topc $topc botc $botc \
        viagl 0 viagr 100 viagt 0 viagb 0
    set cells($key) [instance list celldef blocks_new]
    select cell blocks_new
    delete
    return $cells($key)
}

proc blocks::device_cell_mim {side} {
    variable cells
    set key [list mim $side]
    if {[info exists cells($key)]} {return $cells($key)}
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 blocks_new w $side l $side
    set cells($key) [instance list celldef blocks_new]
    select cell blocks_new
    delete
    return $cells($key)
}

# ----------------------------------------------------------------------------
# Rows, channels and spines
# ----------------------------------------------------------------------------

proc blocks::begin {name} {
    variable cell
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
    set cell $name
    load $cell
    box 0um 0um 0um 0um
}

# Rows placed together share columns, so entry k of each row sits in the
# same column ("-" leaves a slot empty). A row that faces "down" drops its
# drains, sources and body into the channel below and its gates into the
# channel above. Options are nodrop (nets joined by straps instead), body
# (on the gate side), contacts (both) and gap (space before a device).
proc blocks::place_rows {x0 specs} {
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
                set need [expr {2 * [dict get $geo($name) ring_x] + [rule ring_gap]}]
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
                set cx [snap [expr {$right - [rule ring_gap] - $ring_x}]]
                add_device $id $orient $cx $entry $geo($name) $options
                set tallest [expr {max($tallest, [dict get $geo($name) ring_y])}]
                lappend names $name
            }
            set x $right
            incr k
        }
        set row($id) [dict create orient $orient devices $names left $x0 \
            right [expr {$x - [rule ring_gap]}] \
            height [expr {2 * $tallest + 2 * [rule row_margin]}]]
        lappend bands [list channel $id.below] [list row $id] [list channel $id.above]
    }
}

# Record one device and the drops from its terminals
proc blocks::add_device {id orient cx entry geo options} {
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
    set def [device_cell $type [finger $w $nf] $l $nf $topc $botc]
    set ring_x [dict get $geo ring_x]
    set dev($name) [dict merge $geo [dict create type $type def $def x $cx \
        row $id d $d g $g s $s b $b bars {}]]

    # Drains and sources, drain on the left strip
    set hw [dict get $geo hw]
    set yc [dict get $geo yc]
    set overlap [rule drop_overlap]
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

proc blocks::add_drop {channel net x device dy} {
    variable drops
    lappend drops($channel) [list $net [snap $x] $device $dy]
}

proc blocks::wide {net track} {
    variable width
    set width($net) $track
}

proc blocks::net_width {net} {
    variable width
    if {[info exists width($net)]} {return $width($net)}
    return [rule track_width]
}

# Spines are vertical met3 lines, one per net that has tracks in more than
# one channel or must reach a port or a capacitor. Fixed ones come first,
# the rest take the free slot nearest the median of their drops.
proc blocks::plan_spines {x_left x_right fixed forced {avoid {}}} {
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

    set pitch [rule spine_pitch]
    set slots [expr {int(($x_right - $x_left) / $pitch) + 1}]
    array set used {}
    dict for {net place} $fixed {
        lassign $place x w
        set spine($net) [dict create x [snap $x] width $w low {} high {}]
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
        set spine($net) [dict create x [snap $best_x] width [rule spine_width] \
            low {} high {}]
    }
}

# Tracks of one channel, packed left to right. Each net gets one track in
# the channel, spanning its drops, its spine and any extra x given.
proc blocks::plan_channel {id {extra {}}} {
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
        set end [rule track_end]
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
            if {$used + [rule span_gap] <= $left} break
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

    set height [expr {2 * [rule chan_margin]}]
    set offsets {}
    foreach h $heights {
        lappend offsets [expr {$height - [rule chan_margin] + $h / 2.0}]
        set height [expr {$height + $h + [rule track_gap]}]
    }
    if {[llength $heights]} {set height [expr {$height - [rule track_gap]}]}
    set chan($id) [dict create tracks $assigned offsets $offsets \
        height [expr {max($height, [rule chan_min])}]]
}

# Stack the bands upward from y0
proc blocks::stack {y0} {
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

proc blocks::track_y {channel net} {
    variable chan
    variable band_y
    set k [lindex [dict get $chan($channel) tracks $net] 0]
    return [snap [expr {$band_y($channel) + [lindex [dict get $chan($channel) offsets] $k]}]]
}

proc blocks::device_y {name} {
    variable dev
    variable row
    variable band_y
    set id [dict get $dev($name) row]
    set ring_y [dict get $dev($name) ring_y]
    if {[dict get $row($id) orient] eq "down"} {
        return [snap [expr {$band_y($id) + [rule row_margin] + $ring_y}]]
    }
    return [snap [expr {$band_y($id) + [dict get $row($id) height] \
        - [rule row_margin] - $ring_y}]]
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

proc blocks::draw_devices {} {
    variable dev
    variable row
    set half [expr {[rule drop_width] / 2.0}]

    foreach name [lsort [array names dev]] {
        set x [dict get $dev($name) x]
        set y [device_y $name]
        dict set dev($name) y $y
        getcell [dict get $dev($name) def] child 0 0 parent ${x}um ${y}um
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

proc blocks::draw_channels {} {
    variable drops
    variable chan
    variable dev
    variable spine
    set half [expr {[rule drop_width] / 2.0}]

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
                via m3c $sx $y [expr {$w - 0.1}] [expr {2 * $h - 0.1}]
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
            via m2c $x $y1
        }
    }
}

proc blocks::draw_spines {} {
    variable spine
    foreach net [array names spine] {
        set low [dict get $spine($net) low]
        set high [dict get $spine($net) high]
        if {$low eq ""} continue
        set x [dict get $spine($net) x]
        set h [expr {[dict get $spine($net) width] / 2.0}]
        set end [rule spine_end]
        rect metal3 [expr {$x - $h}] [expr {$low - $end}] [expr {$x + $h}] [expr {$high + $end}]
    }
}

# Stretch a spine so that it reaches y
proc blocks::reach {net y} {
    variable spine
    set low [dict get $spine($net) low]
    set high [dict get $spine($net) high]
    dict set spine($net) low [expr {$low eq "" ? $y : min($low, $y)}]
    dict set spine($net) high [expr {$high eq "" ? $y : max($high, $y)}]
}

proc blocks::draw_rows {} {
    draw_devices
    draw_channels
}

# Move the whole cell so that its lower left corner is the origin
proc blocks::normalize {} {
    set saved [lindex [units] 0]
    units microns
    select top cell
    set corner [lrange [box values] 0 1]
    box grow c 1um
    select area
    variable cell
    foreach inst [cellname list childinst $cell] {
        select more cell $inst
    }
    box [lindex $corner 0]um [lindex $corner 1]um [lindex $corner 0]um [lindex $corner 1]um
    move to 0um 0um
    select clear
    units $saved
}

# ----------------------------------------------------------------------------
# lipod_header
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

    blocks::begin lipod_header
    set drc_state [drc status]
    drc off

    # Logic rows
    blocks::place_rows 0 [list [list logic_n up $logic_n {}] [list logic_p down $logic_p {}]]
    blocks::place_rows 0 [list [list shift_n up $shift_n {}] [list shift_p down $shift_p {}]]
    blocks::place_rows 0 [list [list rail_n up $rail_n {}] [list rail_p down $rail_p {}]]
    set right 0
    foreach id [array names blocks::row] {
        set right [expr {max($right, [dict get $blocks::row($id) right])}]
    }

    # Headers at the right end, the vring rail between them
    lassign [lindex $headers 0] name type w l nf
    set hm [blocks::device_geometry $type [blocks::finger $w $nf] $l $nf 0 1]
    set ring_x [dict get $hm ring_x]
    set hw [dict get $hm hw]
    set strip_end [expr {[lindex [dict get $hm strips] end] + 0.13}]
    set spread [expr {2 * $strip_end + 1.0 + $rail_width}]
    set gap [expr {$spread - 2 * $ring_x - [blocks::rule ring_gap]}]
    set x0 [expr {$right - 2 * $ring_x - $spread}]
    blocks::place_rows $x0 [list [list power up $headers \
        [dict create nodrop {vdd vstress vring} body gate gap [dict create MPHS $gap]]]]
    set hm_x [dict get $blocks::dev(MPHM) x]
    set hs_x [dict get $blocks::dev(MPHS) x]
    set rail_x [expr {($hm_x + $hs_x) / 2.0}]

    # Spines. The vss spine runs right of the logic, where the capacitor
    # bottom plates meet it on met3, and the signal ports keep clear of the
    # supply rails that run up to the top edge on met2.
    set vss_x [expr {$right + 2.0}]
    set fixed [dict create vdd [list $hm_x 0.8] vstress [list $hs_x 0.8] \
        vring [list $rail_x 0.8] vss [list $vss_x 2.0]]
    set keep_out [list [list [expr {$hm_x - $ring_x - 1}] [expr {$hs_x + $ring_x + 1}]]]
    blocks::plan_spines 0.5 [expr {$right - 0.5}] $fixed {stress meas en vmax} \
        [dict create stress $keep_out meas $keep_out en $keep_out]
    foreach band $blocks::bands {
        lassign $band kind id
        if {$kind eq "channel"} {blocks::plan_channel $id}
    }
    set top [blocks::stack 0]
    set y_top [expr {$top + [blocks::rule port_band]}]
    blocks::draw_rows

    # Header straps, sources on the upper half and vring drains on the lower.
    # Each via column gets its own 0.26 um of met1 so that its ends keep the
    # via enclosure that the 0.23 um strips alone lack.
    set hy [dict get $blocks::dev(MPHM) y]
    set column [expr {$hw - 0.8}]
    foreach name {MPHM MPHS} {
        set x [dict get $blocks::dev($name) x]
        set j 0
        foreach strip [dict get $blocks::dev($name) strips] {
            set sx [expr {$x + $strip}]
            set cy [expr {$j % 2 ? $hy + $hw / 2.0 + 0.1 : $hy - $hw / 2.0 - 0.1}]
            blocks::rect metal1 [expr {$sx - 0.13}] [expr {$cy - $column / 2.0 - 0.1}] \
                [expr {$sx + 0.13}] [expr {$cy + $column / 2.0 + 0.1}]
            blocks::via m2c $sx $cy 0.26 $column
            incr j
        }
        blocks::rect metal2 [expr {$x - $strip_end}] [expr {$hy + 0.2}] \
            [expr {$x + $strip_end}] $y_top
    }
    set rail_left [expr {$hm_x + $strip_end + 0.5}]
    set rail_right [expr {$hs_x - $strip_end - 0.5}]
    blocks::rect metal2 [expr {$hm_x - $strip_end}] [expr {$hy - $hw}] \
        [expr {$hs_x + $strip_end}] [expr {$hy - 0.2}]
    blocks::rect metal2 $rail_left [expr {$hy - $hw}] $rail_right $y_top

    # Decoupling capacitors right of the vss spine. The kit cell's bottom
    # plate reaches 0.93 um past the top plate on its right side, where it
    # also comes up to met4, so the top plates are strapped from the left.
    set mim [blocks::device_cell_mim $mim_side]
    set half [expr {$mim_side / 2.0}]
    set mim_left [expr {$vss_x + 1.0}]
    set mim_x [expr {$mim_left + $half + 0.93}]
    set ring_cap_y [expr {$top - $half - 0.2}]
    set max_cap_y [expr {$ring_cap_y - $mim_side - 2.0}]
    foreach {cap_y net} [list $ring_cap_y vring $max_cap_y vmax] {
        getcell $mim child 0 0 parent [blocks::snap $mim_x]um [blocks::snap $cap_y]um
        identify [expr {$net eq "vring" ? "CRING" : "CMAX"}]
        set strap_y [expr {$cap_y + $half - 3.0}]
        set sx [dict get $blocks::spine($net) x]
        blocks::reach $net [expr {$strap_y - 1.0}]
        blocks::reach $net [expr {$strap_y + 1.0}]
        blocks::rect metal4 [expr {$sx - 0.4}] [expr {$strap_y - 1.0}] \
            [expr {$mim_x - $half}] [expr {$strap_y + 1.0}]
        blocks::via via3 $sx $strap_y 0.32 1.6
    }
    blocks::reach vss [expr {$max_cap_y - $half}]
    blocks::rect metal3 [expr {$vss_x + 0.9}] [expr {$max_cap_y - $half}] \
        [expr {$mim_left + 0.2}] [expr {$ring_cap_y + $half}]

    # Ports on the top edge
    set index 0
    foreach net $ports {
        incr index
        set sx [dict get $blocks::spine($net) x]
        switch $net {
            vdd     {set x1 [expr {$hm_x - $strip_end}]; set x2 [expr {$hm_x + $strip_end}]}
            vstress {set x1 [expr {$hs_x - $strip_end}]; set x2 [expr {$hs_x + $strip_end}]}
            vring   {set x1 $rail_left; set x2 $rail_right}
            vss     {set x1 [expr {$sx - 1.0}]; set x2 [expr {$sx + 1.0}]}
            default {set x1 [expr {$sx - 0.3}]; set x2 [expr {$sx + 0.3}]}
        }
        set land [expr {$y_top - 1.0}]
        blocks::reach $net $land
        if {$net in {stress meas en vss}} {
            blocks::rect metal2 $x1 [expr {$land - 0.3}] $x2 $y_top
        }
        set w [expr {min($x2 - $x1, [dict get $blocks::spine($net) width]) - 0.1}]
        blocks::via m3c $sx $land $w 0.5
        blocks::port_label $net $index metal2 $x1 [expr {$y_top - 0.5}] $x2 $y_top
    }
    blocks::draw_spines
    blocks::normalize

    if {$drc_state} {drc on}
}

# ----------------------------------------------------------------------------
# lipod_trim
# ----------------------------------------------------------------------------

proc draw_trim {} {
    # Sizes
    set unit_w    0.42
    set unit_l    0.24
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

    blocks::begin lipod_trim
    set drc_state [drc status]
    drc off

    # Units of one bit share one multi-finger device, every strip on tap
    set units {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set count [expr {1 << $bit}]
        lappend units [list MU$bit nfet [expr {$count * $unit_w}] $unit_l $count \
            tap gate$bit tap vss]
    }
    blocks::place_rows 0 [list [list u down $units \
        [dict create nodrop tap body gate contacts both]]]
    blocks::place_rows 0 [list [list n down $drivers_n {}] [list p up $drivers_p {}]]

    set right 0
    foreach id {u n p} {
        set right [expr {max($right, [dict get $blocks::row($id) right])}]
    }
    set east [expr {$right + [blocks::rule edge_margin]}]
    set edge [expr {$east + [blocks::rule track_end]}]
    blocks::wide vdd 1.0
    blocks::wide vss 1.0

    blocks::plan_spines 0.5 [expr {$right - 0.5}] {} {}
    foreach band $blocks::bands {
        lassign $band kind id
        if {$kind ne "channel"} continue
        set extra {}
        dict for {net channel} $port_chan {
            if {$channel eq $id} {dict set extra $net $east}
        }
        blocks::plan_channel $id $extra
    }
    blocks::stack 0
    blocks::draw_rows
    blocks::draw_spines

    # Tap strap over every strip of the units, out to the east edge
    set first [lindex [dict get $blocks::row(u) devices] 0]
    set uy [dict get $blocks::dev($first) y]
    set hw [dict get $blocks::dev($first) hw]
    set west [expr {[dict get $blocks::dev($first) x] \
        + [lindex [dict get $blocks::dev($first) strips] 0] - 0.13}]
    foreach name [dict get $blocks::row(u) devices] {
        set x [dict get $blocks::dev($name) x]
        foreach strip [dict get $blocks::dev($name) strips] {
            blocks::rect metal1 [expr {$x + $strip - 0.13}] [expr {$uy - $hw}] \
                [expr {$x + $strip + 0.13}] [expr {$uy + $hw}]
            blocks::via m2c [expr {$x + $strip}] $uy
        }
    }
    blocks::rect metal2 $west [expr {$uy - $hw}] $edge [expr {$uy + $hw}]

    # Ports on the east edge
    set index 0
    foreach net $ports {
        incr index
        if {$net eq "tap"} {
            set y $uy
            set h $hw
        } else {
            set y [blocks::track_y [dict get $port_chan $net] $net]
            set h [expr {[blocks::net_width $net] / 2.0}]
        }
        blocks::port_label $net $index metal2 [expr {$edge - 0.5}] [expr {$y - $h}] \
            $edge [expr {$y + $h}]
    }
    blocks::normalize

    if {$drc_state} {drc on}
}
