# ----------------------------------------------------------------------------
# convert.tcl : frequency shift from two beat counts
# ----------------------------------------------------------------------------

namespace eval ::lipod {
    namespace export shift count_value
}

# ----------------------------------------------------------------------------
# Count check
# ----------------------------------------------------------------------------
# The counter gives N from 8, its blanking window, to 254; 255 is the
# overflow value. Anything else is refused with its own message, and the
# digits are checked before the value is read, so a long string never
# saturates into a plausible count.

namespace eval ::lipod {
    variable count_min      8
    variable count_overflow 255
}

proc ::lipod::count_value {count} {
    variable count_min
    variable count_overflow
    set text [string trim $count]
    if {![regexp {^[0-9]+$} $text]} {
        error "lipod: count '$count' is not a whole number" {} {LIPOD COUNT}
    }
    set digits [string trimleft $text 0]
    if {[string length $digits] > 3} {
        error "lipod: count '$count' is longer than the 8-bit counter gives" {} {LIPOD COUNT}
    }
    set value [expr {$digits eq "" ? 0 : [scan $digits %d]}]
    if {$value < 2} {
        error "lipod: count $value has no beat (at least 2 expected)" {} {LIPOD COUNT}
    }
    if {$value < $count_min} {
        error "lipod: count $value is shorter than the $count_min-cycle blanking window" {} {LIPOD COUNT}
    }
    if {$value == $count_overflow} {
        error "lipod: count $value is the overflow value, no beat was counted" {} {LIPOD COUNT}
    }
    if {$value > $count_overflow} {
        error "lipod: count $value is above the 8-bit counter's range" {} {LIPOD COUNT}
    }
    return $value
}

# ----------------------------------------------------------------------------
# Shift
# ----------------------------------------------------------------------------
# df/f of the stress ring between two measurements, as a fraction.

proc ::lipod::shift {n1 n2} {
    set first  [count_value $n1]
    set second [count_value $n2]
    return [expr {double($second - $first) / ($second * ($first - 1))}]
}
