# ----------------------------------------------------------------------------
# convert.test : firmware conversion of two counts
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require lipod

customMatch near {apply {{expected actual} {expr {abs($actual - $expected) <= 1e-12 * abs($expected) + 1e-18}}}}

test shift-1 {100 to 99 is -1/9801} -body {
    lipod::shift 100 99
} -match near -result [expr {-1.0 / 9801}]

test shift-2 {100 to 50 is -1/99} -body {
    lipod::shift 100 50
} -match near -result [expr {-1.0 / 99}]

test shift-3 {swapped counts flip the sign} -body {
    list [expr {[lipod::shift 100 99] < 0}] [expr {[lipod::shift 99 100] > 0}]
} -result {1 1}

test shift-4 {swapped counts give 1/9800} -body {
    lipod::shift 99 100
} -match near -result [expr {1.0 / 9800}]

test shift-5 {equal counts give zero} -body {
    lipod::shift 95 95
} -result 0.0

test shift-6 {count of zero is rejected} -body {
    lipod::shift 0 95
} -returnCodes error -match glob -result {*no beat*}

test shift-7 {count of one is rejected} -body {
    lipod::shift 95 1
} -returnCodes error -match glob -result {*no beat*}

test shift-8 {garbled counts are rejected} -body {
    set refused 0
    foreach count {abc 12x {} -5 9.5 0x10 {1 2}} {
        if {[catch {lipod::shift $count 95}]} { incr refused }
        if {[catch {lipod::shift 95 $count}]} { incr refused }
    }
    set refused
} -result 14

test shift-9 {a 1 % drop at 95 reads about 1 %} -body {
    expr {abs([lipod::shift 95 48] - (-0.01)) < 0.0015}
} -result 1

test shift-10 {the overflow value is refused} -body {
    lipod::shift 255 95
} -returnCodes error -match glob -result {*overflow value*}

test shift-11 {counts above the counter's range are refused} -body {
    list [catch {lipod::shift 95 256} first] [string match *range* $first] \
         [catch {lipod::shift 999 95} second] [string match *range* $second]
} -result {1 1 1 1}

test shift-12 {long digit strings are refused, never saturated} -body {
    set refused {}
    foreach count {12345678901234567890 99999999999999999999 1000 18446744073709551711} {
        lappend refused [catch {lipod::shift 95 $count} message] [string match *longer* $message]
    }
    set refused
} -result {1 1 1 1 1 1 1 1}

test shift-13 {counts inside the blanking window are refused} -body {
    list [catch {lipod::shift 95 7} message] [string match *blanking* $message]
} -result {1 1}

test shift-14 {the ends of the range convert} -body {
    list [expr {abs([lipod::shift 8 254] - 246.0 / (254 * 7)) < 1e-12}] \
         [expr {abs([lipod::shift 254 8] + 246.0 / (8 * 253)) < 1e-12}] \
         [expr {[lipod::shift 095 95] == 0.0}]
} -result {1 1 1}

cleanupTests
