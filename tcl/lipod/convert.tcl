# ----------------------------------------------------------------------------
# convert.tcl : frequency shift from two beat counts
# ----------------------------------------------------------------------------

namespace eval ::lipod {
    namespace export shift count_value
}

# ----------------------------------------------------------------------------
# Count check
# ----------------------------------------------------------------------------
# A count below 2 has no beat behind it (N = 1 means the stress ring is
# stopped), so it is refused with the garbled ones.

proc ::lipod::count_value {count} {
    set text [string trim $count]
    if {![regexp {^[0-9]+$} $text]} {
        error "lipod: count '$count' is not a whole number" {} {LIPOD COUNT}
    }
    scan $text %d value
    if {$value < 2} {
        error "lipod: count $value has no beat (at least 2 expected)" {} {LIPOD COUNT}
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
