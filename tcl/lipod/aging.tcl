# ----------------------------------------------------------------------------
# aging.tcl : threshold shift on the stress ring devices
# ----------------------------------------------------------------------------

namespace eval ::lipod {
    namespace export aging_save aging_lines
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
    if {[llength $devices] == 0} {
        error "lipod: no device to age" {} {LIPOD ARGS}
    }
    set lines {}
    set index 0
    foreach device $devices {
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
