# ----------------------------------------------------------------------------
# aging.tcl : threshold shift on the stress ring devices
# ----------------------------------------------------------------------------

namespace eval ::lipod {
    namespace export aging_save aging_lines threshold_lines ring_devices device_stage device_totals dc_stressed

    # static levels of a ring's nets in DC stress, enable low
    variable dc_levels {
        en       0
        ring0    1
        ring1    0
        ring2    1
        tap      0
        ring4    1
        ring5    0
        ring6    1
        buffer_a 0
        buffer_b 0
        out_a    1
        out_b    1
    }
}

# ----------------------------------------------------------------------------
# Ring devices by connectivity
# ----------------------------------------------------------------------------
# signoff renumbers the devices of an extracted cell and keeps only its net
# names, flattened with underscores (xring_str/ring0 becomes xring_str_ring0),
# so a ring's devices are found by their nets. A ring device has its drain or
# source on one of the ring's nets: stage nodes, NAND stack and buffers
# (xring_<ring>_*), the tap and the two outputs. The header and the clamp sit
# on the rail, which is left out, and the trim units on the tap are left out
# by their gates, which the bank drives.

proc ::lipod::core_net {net prefix} {
    if {[string match $prefix.* $net]} {
        set net [string range $net [string length $prefix.] end]
    }
    return [string map {. _} $net]
}

proc ::lipod::ring_devices {cells ring {core lipod_core} {prefix xdut.xcore}} {
    if {$ring ni {ref str}} {
        error "lipod: ring '$ring' is neither ref nor str" {} {LIPOD ARGS}
    }
    set picked {}
    foreach device [kit_devices $cells $core $prefix] {
        lassign [dict get $device nets] drain gate source
        set drain  [core_net $drain $prefix]
        set gate   [core_net $gate $prefix]
        set source [core_net $source $prefix]
        if {[string match xtrim_${ring}_* $gate]} continue
        foreach net [list $drain $source] {
            if {$net in [list tap_$ring ${ring}_a ${ring}_b] || [string match xring_${ring}_* $net]} {
                lappend picked $device
                break
            }
        }
    }
    return $picked
}

# Count and summed width of the nfets and pfets of a device list, in um. A
# width in metres (below 1e-3) is taken as such.

proc ::lipod::device_totals {devices} {
    set totals [dict create nfet_count 0 pfet_count 0 nfet_w_um 0.0 pfet_w_um 0.0]
    foreach device $devices {
        set kind [expr {[string match *nfet* [dict get $device model]] ? "nfet" : "pfet"}]
        set params [dict get $device params]
        if {![dict exists $params w]} {
            error "lipod: device [dict get $device path] has no width" {} {LIPOD NETLIST}
        }
        set width [string trimright [string tolower [dict get $params w]] u]
        if {![string is double -strict $width]} {
            error "lipod: width '[dict get $params w]' of [dict get $device path] is not a number" {} {LIPOD NETLIST}
        }
        if {$width < 1e-3} { set width [expr {$width * 1e6}] }
        set multiplier 1
        foreach key {mult m} {
            if {[dict exists $params $key]} { set multiplier [expr {$multiplier * [dict get $params $key]}] }
        }
        dict incr totals ${kind}_count
        dict set totals ${kind}_w_um [expr {[dict get $totals ${kind}_w_um] + $width * $multiplier}]
    }
    return $totals
}

# The devices found must be the schematic's ring, to the device and to the
# nanometre of summed width.

proc ::lipod::check_totals {found expected} {
    foreach key {nfet_count pfet_count} {
        if {[dict get $found $key] != [dict get $expected $key]} {
            error "lipod: $key [dict get $found $key] found, [dict get $expected $key] in the schematic" {} {LIPOD NETLIST}
        }
    }
    foreach key {nfet_w_um pfet_w_um} {
        if {abs([dict get $found $key] - [dict get $expected $key]) > 1e-3} {
            error "lipod: $key [dict get $found $key] found, [dict get $expected $key] in the schematic" {} {LIPOD NETLIST}
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Control lines
# ----------------------------------------------------------------------------
# The kit's corner and mismatch shift is already in the inner device's
# delvto, so the aging shift is added to the value read back, never written
# over it. BTI raises |Vt|: delvto grows on nfets and falls on pfets. The
# saved values must be read once, before the first alter.

proc ::lipod::inner_parameter {device} {
    return "@m.[dict get $device path].m[dict get $device model]\[delvto\]"
}

proc ::lipod::aging_save {devices {tag age}} {
    if {[llength $devices] == 0} {
        error "lipod: no device to age" {} {LIPOD ARGS}
    }
    set lines {}
    set index 0
    foreach device $devices {
        lappend lines "let ${tag}_$index = [inner_parameter $device]"
        incr index
    }
    return $lines
}

proc ::lipod::aging_lines {devices shift {tag age}} {
    if {![string is double -strict $shift]} {
        error "lipod: shift '$shift' is not a number" {} {LIPOD ARGS}
    }
    return [threshold_lines $devices [lrepeat [llength $devices] $shift] $tag]
}

# One shift for each device, in the order of the saved values
proc ::lipod::threshold_lines {devices shifts {tag age}} {
    if {[llength $devices] == 0} {
        error "lipod: no device to age" {} {LIPOD ARGS}
    }
    if {[llength $shifts] != [llength $devices]} {
        error "lipod: [llength $shifts] shifts for [llength $devices] devices" {} {LIPOD ARGS}
    }
    set lines {}
    set index 0
    foreach device $devices shift $shifts {
        if {![string is double -strict $shift]} {
            error "lipod: shift '$shift' is not a number" {} {LIPOD ARGS}
        }
        switch -glob -- [dict get $device model] {
            *nfet* { set sign + }
            *pfet* { set sign - }
            default {
                error "lipod: device [dict get $device path] is neither nfet nor pfet" {} {LIPOD ARGS}
            }
        }
        lappend lines [format {alter %s = %s_%d %s %.6g} [inner_parameter $device] $tag $index $sign $shift]
        incr index
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Stage of a ring device
# ----------------------------------------------------------------------------
# A device belongs to the stage whose output it drives. Extraction may swap
# drain and source, so the terminal that is a ring net names the stage: a
# stage node, the tap (stage 3), the NAND stack (stage 0) or a buffer net.

proc ::lipod::device_stage {device ring {prefix xdut.xcore}} {
    lassign [dict get $device nets] drain gate source
    set patterns [list \
        "xring_${ring}_ring(\\d)"        stage \
        "tap_${ring}"                     stage3 \
        "xring_${ring}_nand_stack"        stage0 \
        "xring_${ring}_buffer_(\[ab\])" buf_%s1 \
        "${ring}_(\[ab\])"              buf_%s2]
    set stages {}
    foreach net [list $drain $source] {
        set net [core_net $net $prefix]
        foreach {pattern stage} $patterns {
            if {[regexp "^$pattern\$" $net -> part]} {
                lappend stages [expr {$stage eq "stage" ? "stage$part" : [format $stage $part]}]
            }
        }
    }
    set stages [lsort -unique $stages]
    if {[llength $stages] != 1} {
        error "lipod: device [dict get $device path] has no single stage of ring $ring ($stages)" {} {LIPOD NETLIST}
    }
    return [lindex $stages 0]
}

# ----------------------------------------------------------------------------
# Devices under gate bias in DC stress
# ----------------------------------------------------------------------------
# A ring net is named in the ring's own terms whether it comes from the core
# (xring_str_ring1, en_str, tap_str, str_a) or from the ring's schematic.

proc ::lipod::ring_net {net ring prefix} {
    set net [core_net $net $prefix]
    if {[regexp "^xring_${ring}_(.+)\$" $net -> local]} {
        return $local
    }
    switch -- $net \
        en_$ring  { return en } \
        tap_$ring { return tap } \
        ${ring}_a { return out_a } \
        ${ring}_b { return out_b }
    return $net
}

# BTI needs the channel on: an nfet with its gate high or a pfet with its
# gate low, at the static levels with the enable low. A gate net without a
# static level fails, so a renamed net is never taken as an unstressed one.

proc ::lipod::dc_stressed {devices ring {prefix xdut.xcore}} {
    variable dc_levels
    set picked {}
    foreach device $devices {
        set gate [ring_net [lindex [dict get $device nets] 1] $ring $prefix]
        if {![dict exists $dc_levels $gate]} {
            error "lipod: gate net '$gate' of [dict get $device path] has no level in DC stress" {} {LIPOD NETLIST}
        }
        set level [dict get $dc_levels $gate]
        switch -glob -- [dict get $device model] {
            *nfet* { set stressed [expr {$level == 1}] }
            *pfet* { set stressed [expr {$level == 0}] }
            default {
                error "lipod: device [dict get $device path] is neither nfet nor pfet" {} {LIPOD NETLIST}
            }
        }
        if {$stressed} {
            lappend picked $device
        }
    }
    if {[llength $picked] == 0} {
        error "lipod: no device of ring $ring stands under gate bias in DC stress" {} {LIPOD NETLIST}
    }
    return $picked
}
