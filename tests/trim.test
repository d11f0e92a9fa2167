# ----------------------------------------------------------------------------
# trim.test : predictive trim search
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require lipod

# Ring gap falling by step per code from gap0, with an optional bend
proc gap {gap0 step {bend 0.0} code} {
    expr {$gap0 - $step * $code * (1.0 + $bend * $code)}
}

test predict-1 {straight line gives the exact first code} -body {
    lipod::trim_predict [gap 0.025 0.0012 0.0 0] [gap 0.025 0.0012 0.0 31] 90
} -result 12

test predict-2 {a negative gap at the far end is fine} -body {
    expr {[gap 0.025 0.0012 0.0 31] < 0}
} -result 1

test predict-3 {ends given in the wrong order fail} -body {
    lipod::trim_predict -0.01 0.02 90
} -returnCodes error -match glob -result {*does not close*}

test predict-4 {a garbled gap fails} -body {
    lipod::trim_predict x 0.01 90
} -returnCodes error -match glob -result {*not a number*}

test search-1 {first code at or above 90 found in four runs} -body {
    set found [lipod::trim_search {gap 0.025 0.0012 0.0}]
    list [dict get $found code] [dict get $found runs] [dict get $found reached] \
        [expr {1.0 / [gap 0.025 0.0012 0.0 12] >= 90}] [expr {1.0 / [gap 0.025 0.0012 0.0 11] < 90}]
} -result {12 4 1 1 1}

test search-2 {a bent trim law is walked to the right code} -body {
    set found [lipod::trim_search {gap 0.025 0.0006 0.02}]
    set code [dict get $found code]
    list [expr {[gap 0.025 0.0006 0.02 $code] <= 1.0 / 90}] [expr {[gap 0.025 0.0006 0.02 [expr {$code - 1}]] > 1.0 / 90}]
} -result {1 1}

test search-3 {a bend the other way is walked down} -body {
    set found [lipod::trim_search {gap 0.025 0.0012 -0.012}]
    set code [dict get $found code]
    list [expr {[gap 0.025 0.0012 -0.012 $code] <= 1.0 / 90}] [expr {[gap 0.025 0.0012 -0.012 [expr {$code - 1}]] > 1.0 / 90}]
} -result {1 1}

test search-4 {a ring already above target keeps code 0} -body {
    dict get [lipod::trim_search {gap 0.010 0.0002 0.0}] code
} -result 0

test search-5 {a target out of reach is reported} -body {
    dict get [lipod::trim_search {gap 0.05 0.0001 0.0}] reached
} -result 0

test search-6 {a failed simulation fails the search} -body {
    lipod::trim_search {apply {{code} {return garbled}}}
} -returnCodes error -match glob -result {*gave 'garbled'*}

test miss-1 {a centred sample is no miss} -body {
    lipod::trim_miss [lipod::trim_search {gap 0.025 0.0012 0.0}]
} -result {}

test miss-2 {code 0 already above 110 is a low-side miss with its count kept} -body {
    set found [lipod::trim_search {gap 0.0085 0.0012 0.0}]
    list [lipod::trim_miss $found] [dict get $found code] [format %.1f [dict get $found n]]
} -result {low 0 117.6}

test miss-3 {code 0 just inside 110 is no miss} -body {
    lipod::trim_miss [lipod::trim_search {gap 0.0092 0.0012 0.0}]
} -result {}

test miss-4 {a stress ring faster at code 0 is a low-side miss} -body {
    set found [lipod::trim_search {gap -0.002 0.0012 0.0}]
    list [lipod::trim_miss $found] [dict get $found n]
} -result {low none}

test miss-5 {a sample short of 90 at code 31 is a high-side miss} -body {
    set found [lipod::trim_search {gap 0.05 0.0012 0.0}]
    list [lipod::trim_miss $found] [dict get $found code]
} -result {high 31}

test miss-6 {a step across the whole window is a step miss} -body {
    lipod::trim_miss [lipod::trim_search {gap 0.025 0.0040 0.0}]
} -result step

test miss-7 {the window is read from the limits given} -body {
    set found [lipod::trim_search {gap 0.0085 0.0012 0.0}]
    lipod::trim_miss $found 80 120
} -result {}

test miss-8 {limits in the wrong order fail} -body {
    lipod::trim_miss [lipod::trim_search {gap 0.025 0.0012 0.0}] 110 90
} -returnCodes error -match glob -result {*is empty*}

test miss-9 {a garbled result fails} -body {
    lipod::trim_miss {code 3}
} -returnCodes error -match glob -result {*has no gaps*}

test range-1 {range and step from the two end gaps} -body {
    set result [lipod::trim_range {0 0.025 31 -0.006}]
    format "%.4f %.5f" [dict get $result range_pct] [dict get $result step_pct]
} -result {3.1795 0.10256}

test range-2 {a trim that speeds the reference gives a negative range} -body {
    set result [lipod::trim_range {0 -0.006 31 0.025}]
    format "%.4f" [dict get $result range_pct]
} -result {-3.0815}

test range-3 {the gaps of a search serve, with its confirmed codes among them} -body {
    set found [lipod::trim_search {gap 0.025 0.0012 0.0}]
    format "%.4f" [dict get [lipod::trim_range [dict get $found gaps]] range_pct]
} -result {3.8154}

test range-4 {a search without its code-31 run fails} -body {
    lipod::trim_range {0 0.025 12 0.011}
} -returnCodes error -match glob -result {*no gap at code 31*}

test range-5 {a garbled gap fails} -body {
    lipod::trim_range {0 0.025 31 nan}
} -returnCodes error -match glob -result {*not a ring gap*}

test range-6 {a gap of one or more fails} -body {
    lipod::trim_range {0 1.0 31 -0.006}
} -returnCodes error -match glob -result {*not a ring gap*}

test range-7 {an infinite gap fails} -body {
    lipod::trim_range {0 0.025 31 -inf}
} -returnCodes error -match glob -result {*not a ring gap*}

test range-8 {a garbled list fails} -body {
    lipod::trim_range {0 0.025 31}
} -returnCodes error -match glob -result {*not a list of codes*}

test range-9 {ends in the wrong order fail} -body {
    lipod::trim_range {0 0.025 31 -0.006} 31 0
} -returnCodes error -match glob -result {*do not make a range*}

cleanupTests
