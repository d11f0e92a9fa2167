# ----------------------------------------------------------------------------
# trim.tcl : predictive upward trim search
# ----------------------------------------------------------------------------

namespace eval ::lipod {
    namespace export trim_predict trim_search trim_miss
}

# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------
# Work is done on the ring gap 1 - f_stress/f_ref = 1/N, which the trim code
# moves close to linearly, and which goes negative once the reference is
# trimmed slower than the stress ring. The first code whose count reaches
# target is read off the line through codes first and last.

proc ::lipod::trim_predict {gap_first gap_last target {first 0} {last 31}} {
    foreach value [list $gap_first $gap_last $target] {
        if {![string is double -strict $value]} {
            error "lipod: '$value' is not a number" {} {LIPOD ARGS}
        }
    }
    if {$target <= 0} {
        error "lipod: target count $target is not positive" {} {LIPOD ARGS}
    }
    if {$gap_first <= $gap_last} {
        error "lipod: trim does not close the gap ($gap_first at code $first, $gap_last at code $last)" {} {LIPOD TRIM}
    }
    set fraction [expr {($gap_first - 1.0 / $target) / ($gap_first - $gap_last)}]
    set code [expr {int(ceil($first + $fraction * ($last - $first) - 1e-9))}]
    return [expr {min($last, max($first, $code))}]
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
# simulate is a command prefix that returns the gap for a code. A code
# reaches target when its gap is positive and at most 1/target. The two
# ends are simulated, the first code reaching target is predicted, and that
# code and the one below are confirmed; a wrong guess walks one code at a
# time.

proc ::lipod::trim_search {simulate {target 90} {first 0} {last 31}} {
    set gaps [dict create]
    set measure [list apply {{simulate gaps code} {
        upvar 1 $gaps known
        if {![dict exists $known $code]} {
            set value [{*}$simulate $code]
            if {![string is double -strict $value]} {
                error "lipod: simulation of code $code gave '$value'" {} {LIPOD TRIM}
            }
            dict set known $code $value
        }
        return [dict get $known $code]
    }} $simulate gaps]
    set limit [expr {1.0 / $target}]

    set gap_first [{*}$measure $first]
    set gap_last  [{*}$measure $last]
    if {$gap_first <= $limit} {
        set code $first
    } elseif {$gap_last > $limit} {
        return [_trim_result $last $gaps 0]
    } else {
        set code [trim_predict $gap_first $gap_last $target $first $last]
        for {set step 0} {$step <= $last - $first} {incr step} {
            if {[{*}$measure $code] > $limit} {
                incr code
                continue
            }
            if {$code == $first || [{*}$measure [expr {$code - 1}]] > $limit} break
            incr code -1
        }
    }
    return [_trim_result $code $gaps [expr {[dict get $gaps $code] > 0}]]
}

proc ::lipod::_trim_result {code gaps reached} {
    set gap [dict get $gaps $code]
    set count [expr {$gap > 0 ? 1.0 / $gap : "none"}]
    return [dict create code $code gap $gap n $count reached $reached runs [dict size $gaps] gaps $gaps]
}

# ----------------------------------------------------------------------------
# Miss side
# ----------------------------------------------------------------------------
# Trim can only slow the reference. A sample whose first code already counts
# above high, or whose stress ring is no slower there, is a low-side miss
# that no code mends. A sample still short of low at the last code is a
# high-side miss, and a step that jumps from below low to above high is a
# step miss. Returns low, high, step or an empty string.

proc ::lipod::trim_miss {found {low 90} {high 110}} {
    foreach value [list $low $high] {
        if {![string is double -strict $value] || $value <= 0} {
            error "lipod: count limit '$value' is not a positive number" {} {LIPOD ARGS}
        }
    }
    if {$low >= $high} {
        error "lipod: count window $low to $high is empty" {} {LIPOD ARGS}
    }
    foreach key {code gaps reached} {
        if {![dict exists $found $key]} {
            error "lipod: trim result has no $key" {} {LIPOD ARGS}
        }
    }
    set gaps [dict get $found gaps]
    set first [lindex [lsort -integer [dict keys $gaps]] 0]
    if {[dict get $gaps $first] < 1.0 / $high} {
        return low
    }
    if {![dict get $found reached]} {
        return high
    }
    if {[dict get $gaps [dict get $found code]] < 1.0 / $high} {
        return step
    }
    return {}
}

# ----------------------------------------------------------------------------
# Range and step
# ----------------------------------------------------------------------------
# The stress ring is the same in every run of one search, so the reference
# period at a code is (1 - gap) times the stress period, and the range is
# the period at code last against code first. Returns both in %.

namespace eval ::lipod {
    namespace export trim_range
}

proc ::lipod::trim_range {gaps {first 0} {last 31}} {
    if {![string is integer -strict $first] || ![string is integer -strict $last] || $last <= $first} {
        error "lipod: codes $first to $last do not make a range" {} {LIPOD ARGS}
    }
    if {[catch {dict size $gaps}]} {
        error "lipod: '$gaps' is not a list of codes and gaps" {} {LIPOD ARGS}
    }
    foreach code [list $first $last] {
        if {![dict exists $gaps $code]} {
            error "lipod: no gap at code $code" {} {LIPOD ARGS}
        }
        set value [dict get $gaps $code]
        if {![string is double -strict $value] || !($value > -1.0 && $value < 1.0)} {
            error "lipod: gap '$value' at code $code is not a ring gap" {} {LIPOD ARGS}
        }
    }
    set gap_first [dict get $gaps $first]
    set gap_last  [dict get $gaps $last]
    set range [expr {(($gap_first - $gap_last) / (1.0 - $gap_first)) * 100.0}]
    return [dict create range_pct $range step_pct [expr {$range / ($last - $first)}]]
}
