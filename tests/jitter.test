# ----------------------------------------------------------------------------
# jitter.test : spread of N from noise spectra
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require lipod

customMatch near {apply {{expected actual} {expr {abs($actual - $expected) <= 0.02 * abs($expected)}}}}

# Amplitude density sqrt(K/f + S_w) at ten points a decade, 1 Hz to 10 GHz
proc spectrum {k white} {
    set freqs {}
    set density {}
    for {set i 0} {$i <= 100} {incr i} {
        set f [expr {10.0 ** ($i / 10.0)}]
        lappend freqs $f
        lappend density [expr {sqrt($k / $f + $white)}]
    }
    return [list $freqs $density]
}

# White only: S = 1.6e-23 A^2/Hz, I = 200 uA, T = 2.5 ns, N = 100:
# var(y) = 2 S / (4 N T I^2) = 8e-10, sigma_N = 1e4 sqrt(1.6e-9) = 0.4.
test white-1 {white noise gives the known spread} -body {
    lassign [spectrum 0 1.6e-23] freqs density
    dict get [lipod::jitter_counts $freqs $density $density 2e-4 2.5e-9 100 7 1] sigma_n
} -match near -result 0.4

test white-2 {three sigma is three times sigma} -body {
    lassign [spectrum 0 1.6e-23] freqs density
    dict get [lipod::jitter_counts $freqs $density $density 2e-4 2.5e-9 100 7 1] n_3sigma
} -match near -result 1.2

test white-3 {the spread grows as N to the power 1.5} -body {
    lassign [spectrum 0 1.6e-23] freqs density
    set a [dict get [lipod::jitter_counts $freqs $density $density 2e-4 2.5e-9 100 7 1] sigma_n]
    set b [dict get [lipod::jitter_counts $freqs $density $density 2e-4 2.5e-9 400 7 1] sigma_n]
    expr {$b / $a}
} -match near -result 8.0

# Flicker K/f from f_low = 10 Hz: integral of K/f / (1 + 2 (pi f tau)^2)
# is K ln(1 / (sqrt(2) pi tau f_low)); var(y) = 2 K ln(..) / (4 M I^2).
test flicker-1 {flicker noise gives the known frequency spread} -body {
    set k 1e-16
    lassign [spectrum $k 1e-30] freqs density
    set tau [expr {100 * 2.5e-9}]
    set expected [expr {sqrt(2.0 * $k * log(1.0 / (sqrt(2.0) * acos(-1) * $tau * 10.0)) / (4.0 * 7 * 4e-8))}]
    set got [dict get [lipod::jitter_counts $freqs $density $density 2e-4 2.5e-9 100 7 10] sigma_y_flicker]
    expr {$got / $expected}
} -match near -result 1.0

test flicker-2 {more stages average the flicker down} -body {
    lassign [spectrum 1e-16 1e-30] freqs density
    set a [dict get [lipod::jitter_counts $freqs $density $density 2e-4 2.5e-9 100 7 10] sigma_y_flicker]
    set b [dict get [lipod::jitter_counts $freqs $density $density 2e-4 2.5e-9 100 28 10] sigma_y_flicker]
    expr {$a / $b}
} -match near -result 2.0

test flicker-3 {a noisier pfet alone raises the spread} -body {
    lassign [spectrum 1e-16 1.6e-23] freqs quiet
    lassign [spectrum 4e-16 1.6e-23] freqs loud
    set a [dict get [lipod::jitter_counts $freqs $quiet $quiet 2e-4 2.5e-9 100 7 10] sigma_n]
    set b [dict get [lipod::jitter_counts $freqs $quiet $loud 2e-4 2.5e-9 100 7 10] sigma_n]
    set c [dict get [lipod::jitter_counts $freqs $loud $quiet 2e-4 2.5e-9 100 7 10] sigma_n]
    list [expr {$b > $a}] [expr {abs($b - $c) < 1e-9 * $b}]
} -result {1 1}

test bad-1 {a garbled density fails} -body {
    lassign [spectrum 0 1.6e-23] freqs density
    lipod::jitter_counts $freqs [lreplace $density 5 5 n/a] $density 2e-4 2.5e-9 100 7 1
} -returnCodes error -match glob -result {*not a positive number*}

test bad-2 {spectra of unequal length fail} -body {
    lassign [spectrum 0 1.6e-23] freqs density
    lipod::jitter_counts $freqs [lrange $density 1 end] $density 2e-4 2.5e-9 100 7 1
} -returnCodes error -match glob -result {*points*}

test bad-3 {a count of one fails} -body {
    lassign [spectrum 0 1.6e-23] freqs density
    lipod::jitter_counts $freqs $density $density 2e-4 2.5e-9 1 7 1
} -returnCodes error -match glob -result {*not above one*}

test bad-4 {a low limit below the spectrum fails} -body {
    lassign [spectrum 0 1.6e-23] freqs density
    lipod::jitter_counts $freqs $density $density 2e-4 2.5e-9 100 7 0.1
} -returnCodes error -match glob -result {*outside the spectrum*}

test bad-5 {an empty spectrum fails} -body {
    lipod::jitter_counts {} {} {} 2e-4 2.5e-9 100 7 1
} -returnCodes error -match glob -result {*points*}

cleanupTests
