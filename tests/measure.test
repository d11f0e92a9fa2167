# ----------------------------------------------------------------------------
# measure.test : crossings, periods and counts
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require lipod

# Sine about 0.9 V, 40 samples a cycle
proc sine {period cycles {phase 0.0}} {
    set times {}
    set values {}
    set step [expr {$period / 40.0}]
    for {set i 0} {$i <= 40 * $cycles} {incr i} {
        set time [expr {$i * $step}]
        lappend times $time
        lappend values [expr {0.9 + 0.9 * sin(2 * acos(-1) * $time / $period + $phase)}]
    }
    return [list $times $values]
}

customMatch near {apply {{expected actual} {expr {abs($actual - $expected) <= 1e-3 * abs($expected)}}}}

test crossings-2 {rising and falling crossings are half a period apart} -body {
    lassign [sine 2.5e-9 6 [expr {-acos(-1) / 2}]] times values
    set rise [lindex [lipod::crossings $times $values 0.9 rise] 0]
    set fall [lindex [lipod::crossings $times $values 0.9 fall] 0]
    expr {$fall - $rise}
} -match near -result 1.25e-9

test crossings-3 {a sine rising at zero first falls at half a period} -body {
    lassign [sine 2.5e-9 3] times values
    lindex [lipod::crossings $times $values 0.9 fall] 0
} -match near -result 1.25e-9

test crossings-4 {unknown direction fails} -body {
    lipod::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

test crossings-5 {lists of unequal length fail} -body {
    lipod::crossings {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {*times against*}

test period-1 {mean period of a 2.5 ns sine} -body {
    lassign [sine 2.5e-9 12] times values
    lipod::mean_period [lipod::crossings $times $values 0.9 rise] 2
} -match near -result 2.5e-9

test period-2 {too few edges fail} -body {
    lipod::mean_period {1e-9 3.5e-9 6e-9} 1
} -returnCodes error -match glob -result {*too few cycles*}

test count-1 {a 1 % longer stress period gives 101} -body {
    lipod::count_from_periods 2.5e-9 2.525e-9
} -match near -result 101.0

test count-2 {swapped periods fail} -body {
    lipod::count_from_periods 2.525e-9 2.5e-9
} -returnCodes error -match glob -result {*not longer*}

test count-3 {a garbled period fails} -body {
    lipod::count_from_periods 2.5e-9 abc
} -returnCodes error -match glob -result {*not a positive number*}

test worst-1 {worst keeps its sign in either order} -body {
    list [lipod::worst {0.02 -0.05 0.03}] [lipod::worst {0.03 -0.05 0.02}] [lipod::worst {-0.01 0.04}] [lipod::worst {0.04 -0.01}]
} -result {-0.05 -0.05 0.04 0.04}

test worst-2 {no values fail} -body {
    lipod::worst {}
} -returnCodes error -match glob -result {*no values*}

test worst-3 {a garbled value fails} -body {
    lipod::worst {0.1 x}
} -returnCodes error -match glob -result {*not a number*}

# Edges of a ring whose period swings by a tenth of a percent once a beat,
# against an even stress ring with a gap of exactly 1/20.
proc pulled_edges {count period swing beat_cycles} {
    set edges {}
    set time 0.0
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        lappend edges $time
        set time [expr {$time + $period * (1.0 + $swing * sin(2.0 * acos(-1) * $cycle / $beat_cycles))}]
    }
    return $edges
}

proc even_edges {count period} {
    set edges {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        lappend edges [expr {$cycle * $period}]
    }
    return $edges
}

test beat-1 {whole beats of two even rings} -body {
    set reference [even_edges 61 1.0]
    set stress    [even_edges 61 1.25]
    lipod::beat_window $reference $stress 0.0
} -result 60.0

test beat-2 {less than one beat gives no window} -body {
    lipod::beat_window [even_edges 21 1.0] [even_edges 21 1.02] 0.0
} -result {}

test beat-3 {whole beats cancel the pulling that part of a beat shows} -body {
    set reference [pulled_edges 140 1.0 0.01 20]
    set stress    [even_edges 140 [expr {20.0 / 19.0}]]
    set until [lipod::beat_window $reference $stress 0.0]
    set whole [lmap edge $reference { if {$edge <= $until} { set edge } else continue }]
    set part  [lrange $reference 0 10]
    set gap_whole [expr {1.0 - [lipod::mean_period $whole] * 19.0 / 20.0}]
    set gap_part  [expr {1.0 - [lipod::mean_period $part] * 19.0 / 20.0}]
    list [expr {abs($gap_whole - 0.05) < 0.0015}] [expr {abs($gap_part - 0.05) > 0.004}]
} -result {1 1}

test beat-4 {a ring with too few edges fails} -body {
    lipod::beat_window {0 1} {0 1.1 2.2 3.3} 0.0
} -returnCodes error -match glob -result {*too few cycles*}

test wave-1 {a wrdata file is read back} -setup {
    set path [makeFile "0 0.0\n1e-10 0.9\n2e-10 1.8\n" wave.txt]
} -body {
    lipod::read_wave $path
} -cleanup {
    removeFile wave.txt
} -result {{0 1e-10 2e-10} {0.0 0.9 1.8}}

test wave-2 {a missing file fails} -body {
    lipod::read_wave /nonexistent/lipod/wave.txt
} -returnCodes error -match glob -result {*no waveform file*}

test wave-3 {a garbled line fails} -setup {
    set path [makeFile "0 0.0\n1e-10 nan-ish\n" garbled.txt]
} -body {
    lipod::read_wave $path
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {*not numeric*}

# Edges of a period swinging by amplitude (ppm, peak) around period once
# every beat cycles
proc swinging_edges {period amplitude beat cycles} {
    set edges {0.0}
    for {set k 0} {$k < $cycles} {incr k} {
        set this [expr {$period * (1 + $amplitude * 1e-6 * sin(2 * acos(-1) * $k / $beat))}]
        lappend edges [expr {[lindex $edges end] + $this}]
    }
    return $edges
}

test swing-1 {a 100 ppm peak swing reads 200 ppm peak to peak} -body {
    set edges [swinging_edges 3e-9 100 40 80]
    format %.0f [dict get [lipod::period_swing $edges 0 [lindex $edges 40]] ppm]
} -result 200

test swing-2 {a steady period reads no swing and the mean period} -body {
    set edges [swinging_edges 3e-9 0 40 50]
    set swing [lipod::period_swing $edges 1e-9 1e-6]
    list [format %.1f [dict get $swing ppm]] [format %.4g [dict get $swing mean]] [dict get $swing cycles]
} -result {0.0 3e-09 49}

test swing-3 {one long cycle counts whichever end of the window it lies at} -body {
    set early [list 0 3.0 6.003 9.003 12.003 15.003]
    set late  [list 0 3.0 6.0 9.0 12.0 15.003]
    list [format %.0f [dict get [lipod::period_swing $early 0 20] ppm]] \
        [format %.0f [dict get [lipod::period_swing $late 0 20] ppm]]
} -result {1000 1000}

test swing-4 {too few edges in the window fail} -body {
    lipod::period_swing {1 2 3 4 5 6} 2.5 4.5
} -returnCodes error -match glob -result {*too few cycles*}

test swing-5 {a garbled window limit fails} -body {
    lipod::period_swing {1 2 3 4 5 6} 0 x
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
