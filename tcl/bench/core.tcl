# ----------------------------------------------------------------------------
# core.tcl : ring periods of the core and detector
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require lipod

set mode [lindex $argv 0]
if {$mode ni {ring zero_shift trim}} {
    error "usage: core.tcl ring|zero_shift|trim"
}
set corner [lipod::bench::corner]
set vdd    [dict get $corner vdd]
set root   $lipod::bench::root

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

set run  [lipod::bench::ring_deck "lipod $mode"]
set deck [dict get $run deck]
set from [dict get $run from]
set stop [dict get $run stop]
lipod::bench::open_session $deck
lipod::bench::command "save v(xdut.ref_out) v(xdut.str_out)"

switch -- $mode {
    ring {
        lipod::bench::set_code 31 $vdd
        set slow [lipod::bench::ring_count $stop $from $vdd]
        lipod::bench::set_code 0 $vdd
        set fast [lipod::bench::ring_count $stop $from $vdd]
        lipod::bench::close_session

        lipod::bench::figure f_ref_min_mhz [expr {1e-6 / [dict get $slow period_ref]}]
        lipod::bench::figure f_ref_max_mhz [expr {1e-6 / [dict get $fast period_ref]}]
        set process [dict get $corner process]
        set channel [open [file join $root spice lipod_timing.spice] r]
        set text [read $channel]
        close $channel
        if {[regexp -line "^\\.param\\s+t_timed_$process\\s*=\\s*(\\S+)n\\s*$" $text -> timed]} {
            set margin [expr {([dict get $fast period_ref] / ($timed * 1e-9) - 1.0) * 100.0}]
            lipod::bench::figure period_margin_pct $margin
        }
    }
    zero_shift {
        # The count at the corner is taken over whole beats, after a short run
        # that gives the beat's length.
        set trim [lipod::bench::trim $stop $from]
        set probe [lipod::bench::ring_count $stop $from $vdd]
        if {![dict exists $probe n]} {
            error "lipod: the trimmed reference is not faster than the stress ring at this corner" {} {LIPOD RUN}
        }
        set long_stop [expr {$from + 1.3 * [dict get $probe n] * [dict get $probe period_ref]}]
        set here [lipod::bench::ring_count $long_stop $from $vdd {} 1]
        if {![dict get $here whole_beats]} {
            error "lipod: no whole beat fits the run at this corner" {} {LIPOD RUN}
        }
        lipod::bench::close_session
        set typical [dict get $trim n]
        lipod::bench::figure trim_code  [dict get $trim code]
        lipod::bench::figure n_typical  $typical
        lipod::bench::figure n_corner   [dict get $here n]
        lipod::bench::figure n_dev_pct  [expr {abs([dict get $here n] / $typical - 1.0) * 100.0}]
    }
    trim {
        # One reference-ring device's delvto is printed before and after the
        # search, to show that the mismatch sample holds across codes.
        set probe [lindex [dict get [lipod::bench::ring_devices ref] devices] 0]
        set parameter [lipod::inner_parameter $probe]
        lipod::bench::command "let probe_before = $parameter"
        set trim [lipod::bench::trim $stop $from 0]
        lipod::bench::command "let probe_after = $parameter"
        set output [lipod::bench::command "print probe_before probe_after"]
        set values [lipod::figures $output {probe_before probe_after}]
        set before [dict get $values probe_before]
        set after  [dict get $values probe_after]
        lipod::bench::close_session
        lipod::bench::figure trim_code    [dict get $trim code]
        lipod::bench::figure trim_runs    [dict get $trim runs]
        lipod::bench::figure delvto_mv    [expr {$before * 1e3}]
        lipod::bench::figure sample_drift_mv [expr {abs($after - $before) * 1e3}]

        # code-0 gap of the sample
        set gap0 [dict get $trim gaps 0]
        lipod::bench::figure gap_code0_pct [expr {$gap0 * 100.0}]
        if {$gap0 > 0} {
            lipod::bench::figure n_code0 [expr {1.0 / $gap0}]
        }

        # range and step from the search's code-0 and code-31 runs
        set span [lipod::trim_range [dict get $trim gaps]]
        lipod::bench::figure range_pct [dict get $span range_pct]
        lipod::bench::figure step_pct  [dict get $span step_pct]

        # miss, named by side
        switch -- [lipod::trim_miss $trim] {
            low {
                if {$gap0 > 0} {
                    puts [format "trim: low-side miss, code 0 already reads %.2f counts, above 110, and no code can lower it" [expr {1.0 / $gap0}]]
                } else {
                    puts "trim: low-side miss, the stress ring is no slower than the reference at code 0, and no code can mend it"
                }
            }
            high {
                puts [format "trim: high-side miss, code 31 still reads %.2f counts, below 90" [dict get $trim n]]
            }
            step {
                puts [format "trim: step miss, code %d reads %.2f counts, above 110, and the code below reads under 90" \
                    [dict get $trim code] [dict get $trim n]]
            }
        }

        # A low-side miss prints its count at code 0 and a high-side miss its
        # count at code 31, so the row fails on either. The count is negative
        # where the reference is trimmed past the stress ring.
        lipod::bench::figure n1 [expr {1.0 / [dict get $trim gap]}]
    }
}
