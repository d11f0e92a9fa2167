# ----------------------------------------------------------------------------
# cpu.test : CPU seconds of the benches and their table
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set cpu_root  [file dirname [file dirname [file normalize [info script]]]]
set cpu_cases [file join $cpu_root tests cases]
lappend auto_path [file join $cpu_root tcl]
package require lipod
source [file join $cpu_root tcl cpu.tcl]

set cpu_config [datasheet::read_config [file join $cpu_cases cpu_config.toml]]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc stat_line {} {
    datasheet::read_text [file join $::cpu_cases bench_stat.txt]
}

# A fresh copy of the test run, to be garbled by the test that asks for it.
proc fresh_run {} {
    set folder [file join [temporaryDirectory] cpu_run_[incr ::copies]]
    file delete -force $folder
    file copy [file join $::cpu_cases cpu_run] $folder
    return $folder
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc bench {total {corners {}}} {
    dict create runs 1 total $total corners $corners
}

# ----------------------------------------------------------------------------
# Process status
# ----------------------------------------------------------------------------
# The case's own, child user and child system times are 28, 0, 172 and 0
# ticks.

test stat-1 {own and child CPU times summed} -body {
    lipod::bench::cpu_seconds [stat_line] 100
} -result 2.0

test stat-2 {ticks divide the sum} -body {
    lipod::bench::cpu_seconds [stat_line] 50
} -result 4.0

test stat-3 {a command name with spaces and brackets is passed over} -body {
    lipod::bench::cpu_seconds "7 (a ) b) R 1 1 1 0 -1 0 0 0 0 0 150 50 300 0 20 0" 100
} -result 5.0

test stat-4 {a status cut short fails} -body {
    lipod::bench::cpu_seconds [string range [stat_line] 0 60] 100
} -returnCodes error -match glob -result {*ends before its CPU times*}

test stat-5 {a garbled time fails} -body {
    lipod::bench::cpu_seconds "7 (tclsh) R 1 1 1 0 -1 0 0 0 0 0 x 50 300 0 20 0" 100
} -returnCodes error -match glob -result {*CPU time 'x'*}

test stat-6 {a status with no command name fails} -body {
    lipod::bench::cpu_seconds "garbled" 100
} -returnCodes error -match glob -result {*no command name*}

test stat-7 {zero ticks fail} -body {
    lipod::bench::cpu_seconds [stat_line] 0
} -returnCodes error -match glob -result {*clock ticks*}

# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

test folder-1 {the longest corner owns the folder, in either order} -body {
    list [cpu::folder_corner ss_cold_temp_27_sample_1 {ss ss_cold}] \
         [cpu::folder_corner ss_cold_temp_27_sample_1 {ss_cold ss}] \
         [cpu::folder_corner ss_temp_27 {ss_cold ss}] \
         [cpu::folder_corner tt {tt ss}]
} -result {ss_cold ss_cold ss tt}

test folder-2 {a folder of no corner fails} -body {
    cpu::folder_corner ttx_temp_27 {tt ss ff}
} -returnCodes error -match glob -result {*belongs to no corner*}

# ----------------------------------------------------------------------------
# Sums
# ----------------------------------------------------------------------------

test sum-1 {runs and seconds per bench and corner} -body {
    set collected [cpu::collect [file join $cpu_cases cpu_run] $cpu_config]
    set trim [dict get $collected benches trim]
    set zero [dict get $collected benches zero_shift]
    list [dict get $trim runs] [format %.2f [dict get $trim total]] \
         [dict get $zero runs] [format %.2f [dict get $zero corners tt]] \
         [format %.2f [dict get $zero corners ss]] [format %.2f [dict get $zero total]] \
         [dict get $collected absent] [dict get $collected untimed]
} -result {2 1084.70 3 1853.63 640.25 2493.88 jitter logic}

test sum-2 {the table, costliest bench first} -body {
    cpu::table [cpu::collect [file join $cpu_cases cpu_run] $cpu_config]
} -result {| Bench | Runs | tt | ss | ff | CPU s |
|---|---|---|---|---|---|
| zero_shift | 3 | 1854 | 640 | n/a | 2494 |
| trim | 2 | 1085 | n/a | n/a | 1085 |
| Total | 5 | 2938 | 640 | n/a | 3579 |

Not in this run: jitter.

Not timed, no transistors: logic.}

test sum-3 {order follows the seconds, whichever bench is larger} -body {
    set low  [dict create benches [dict create alpha [bench 10.0 {tt 10.0}] beta [bench 20.0 {tt 20.0}]] \
                  absent {} untimed {} corners tt]
    set high [dict create benches [dict create alpha [bench 30.0 {tt 30.0}] beta [bench 20.0 {tt 20.0}]] \
                  absent {} untimed {} corners tt]
    list [lindex [split [cpu::table $low] \n] 2] [lindex [split [cpu::table $high] \n] 2]
} -result {{| beta | 1 | 20 | 20 |} {| alpha | 1 | 30 | 30 |}}

test sum-4 {a run without cpu_s fails} -body {
    set run [fresh_run]
    write_file [file join $run spec trim tt_temp_27_vdd_1.8_sample_2 command.log] "trim_code = 17\nn1 = 95.5359\n"
    cpu::collect $run $cpu_config
} -cleanup {
    file delete -force $run
} -returnCodes error -match glob -result {*prints cpu_s 0 times*}

test sum-5 {a garbled cpu_s fails} -body {
    set run [fresh_run]
    write_file [file join $run spec trim tt_temp_27_vdd_1.8_sample_2 command.log] "cpu_s = 549.2.3\n"
    cpu::collect $run $cpu_config
} -cleanup {
    file delete -force $run
} -returnCodes error -match glob -result {*cpu_s = 549.2.3*}

test sum-6 {a run folder without its log fails} -body {
    set run [fresh_run]
    file delete [file join $run spec trim tt_temp_27_vdd_1.8_sample_2 command.log]
    cpu::collect $run $cpu_config
} -cleanup {
    file delete -force $run
} -returnCodes error -match glob -result {*cannot be read*}

test sum-7 {a bench folder with no run fails} -body {
    set run [fresh_run]
    file mkdir [file join $run spec jitter]
    cpu::collect $run $cpu_config
} -cleanup {
    file delete -force $run
} -returnCodes error -match glob -result {*holds no run*}

test sum-8 {a run with no transistor bench fails} -body {
    set run [file join [temporaryDirectory] cpu_empty]
    file mkdir [file join $run spec logic tt]
    cpu::collect $run $cpu_config
} -cleanup {
    file delete -force $run
} -returnCodes error -match glob -result {*no run of a transistor bench*}

test sum-9 {a missing run folder fails} -body {
    cpu::collect [file join [temporaryDirectory] cpu_nowhere] $cpu_config
} -returnCodes error -match glob -result {*is not a folder*}

cleanupTests
