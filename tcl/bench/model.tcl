# ----------------------------------------------------------------------------
# model.tcl : model fit from core runs, agreement and shift sweep
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require lipod

set corner [lipod::bench::corner]
set vdd    [dict get $corner vdd]
set temp   [dict get $corner temp]
set dir    [dict get $corner dir]
set root   $lipod::bench::root

# Fit conditions: the trim point and the four ends of the supply and
# temperature ranges, which hold every corner's own point.
set conditions {{1.8 27} {1.71 -20} {1.71 105} {1.89 -20} {1.89 105}}
set shifts     {0.008 0.016 0.024}
set sweep_points 41

# ----------------------------------------------------------------------------
# Deck and stress-ring devices
# ----------------------------------------------------------------------------

set run  [lipod::bench::ring_deck "lipod model"]
set deck [dict get $run deck]
set from [dict get $run from]
set stop [dict get $run stop]

set devices [dict get [lipod::bench::ring_devices str] devices]
lipod::bench::open_session $deck
lipod::bench::command "save [lipod::bench::ring_vectors]"
foreach line [lipod::aging_save $devices] { lipod::bench::command $line }

set started [clock milliseconds]
set elapsed {}

proc step_done {name} {
    set now [clock milliseconds]
    lappend ::elapsed $name [expr {($now - $::started) / 1000.0}]
    set ::started $now
}

proc age {shift} {
    foreach line [lipod::aging_lines $::devices $shift] { lipod::bench::command $line }
}

# ----------------------------------------------------------------------------
# Trim and the checked point
# ----------------------------------------------------------------------------
# The trim search leaves the corner's supply, temperature and code set. One
# run there gives the transistor count that the model is held to and the
# zero-shift stress period.

set trim [lipod::bench::trim $stop $from]
set code [dict get $trim code]
lipod::bench::figure trim_code $code
step_done trim

age 0
set checked [lipod::bench::stage_count $stop $from $vdd]
if {![dict exists $checked n]} {
    error "lipod: the trimmed reference is not faster than the stress ring at this corner" {} {LIPOD RUN}
}
set n_transistor [dict get $checked n]
lipod::bench::figure n_transistor $n_transistor
step_done "checked point"

# ----------------------------------------------------------------------------
# Threshold shift at the corner
# ----------------------------------------------------------------------------
# Runs at the trimmed code, with the checked point as the one at zero shift.

set shift_points [list [dict create shift 0.0 period [dict get $checked period_stress]]]
foreach shift $shifts {
    age $shift
    set run [lipod::bench::stage_count $stop $from $vdd]
    lappend shift_points [dict create shift $shift period [dict get $run period_stress]]
}
age 0
step_done shift

# ----------------------------------------------------------------------------
# Supply and temperature
# ----------------------------------------------------------------------------
# Code 0 runs at every condition, code 31 at the four ends for the trim
# step, and the trimmed code at the ends to hold the model to the range.
# The corner's own point takes its trimmed run from the checked point, and
# has no code-31 run should the trimmed code be 31, so that the checked run
# is never fitted.

proc corner_point {point_vdd point_temp} {
    expr {abs($point_vdd - $::vdd) < 1e-6 && abs($point_temp - $::temp) < 1e-6}
}

set ref_points  {}
set gap_points  {}
set step_points [list [dict create vdd 1.8 temp 27 \
    span [expr {[dict get $trim gaps 0] - [dict get $trim gaps 31]}]]]
set ends {}
foreach condition $conditions {
    lassign $condition point_vdd point_temp
    lipod::bench::conditions $point_vdd $point_temp
    lipod::bench::set_code 0 $point_vdd
    set run [lipod::bench::stage_count $stop $from $point_vdd]
    set gap_zero [dict get $run gap]
    lappend ref_points [dict create vdd $point_vdd temp $point_temp period [dict get $run period_ref]]
    lappend gap_points [dict create vdd $point_vdd temp $point_temp code 0 gap $gap_zero]
    if {$point_vdd == 1.8 && $point_temp == 27} continue

    if {$code == 31 && [corner_point $point_vdd $point_temp]} {
        puts "model: code 31 at $point_vdd V and $point_temp C is the checked run and is not fitted"
    } else {
        lipod::bench::set_code 31 $point_vdd
        set run [lipod::bench::stage_count $stop $from $point_vdd]
        lappend step_points [dict create vdd $point_vdd temp $point_temp span [expr {$gap_zero - [dict get $run gap]}]]
    }

    if {[corner_point $point_vdd $point_temp]} {
        set run $checked
    } else {
        lipod::bench::set_code $code $point_vdd
        set run [lipod::bench::stage_count $stop $from $point_vdd]
    }
    lappend ends [dict create vdd $point_vdd temp $point_temp \
        n_transistor [expr {[dict exists $run n] ? [dict get $run n] : {}}]]
}
lipod::bench::close_session
step_done range

# The codes that the trim search ran beside the ends give the code slope.
# The trimmed code is left out, so the checked point is predicted at every
# corner. Code 31 serves only where the search ran no other code.

set slope_codes {}
dict for {trim_code trim_gap} [dict get $trim gaps] {
    if {$trim_code ni [list 0 31 $code]} {
        lappend gap_points [dict create vdd 1.8 temp 27 code $trim_code gap $trim_gap]
        lappend slope_codes $trim_code
    }
}
if {[llength $slope_codes] == 0} {
    lappend gap_points [dict create vdd 1.8 temp 27 code 31 gap [dict get $trim gaps 31]]
    lappend slope_codes 31
    puts "model: the search ran no code besides 0, 31 and $code, so the code slope comes from code 31"
}

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

set ref_fit   [lipod::model_fit_ref $ref_points]
set step_fit  [lipod::model_fit_step $step_points]
set gap_fit   [lipod::model_fit_gap $gap_points $step_fit]
set shift_fit [lipod::model_fit_shift $shift_points]
set params    [dict merge $ref_fit $step_fit $gap_fit $shift_fit]
set params_file [lipod::model_params_write [file join $dir lipod_model.params] $params \
    "lipod_model parameters from tcl/bench/model.tcl, corner [dict get $corner name], trim code $code"]

set channel [open [file join $dir lipod_model_points.csv] w]
puts $channel "fit,vdd,temp,code,shift_v,value"
foreach point $ref_points {
    puts $channel [format "ref_period_ns,%s,%s,0,0,%.9g" [dict get $point vdd] [dict get $point temp] [expr {[dict get $point period] * 1e9}]]
}
foreach point $step_points {
    puts $channel [format "step_span,%s,%s,31,0,%.9g" [dict get $point vdd] [dict get $point temp] [dict get $point span]]
}
foreach point $gap_points {
    puts $channel [format "gap,%s,%s,%d,0,%.9g" [dict get $point vdd] [dict get $point temp] [dict get $point code] [dict get $point gap]]
}
foreach point $shift_points {
    puts $channel [format "stress_period_ns,%s,%s,%d,%s,%.9g" $vdd $temp $code [dict get $point shift] [expr {[dict get $point period] * 1e9}]]
}
close $channel

puts [format "model: reference period from code 0 at %d supply and temperature points" [dict get $ref_fit points]]
puts [format "model: trim step from the code-31 span at %d supply and temperature points" [dict get $step_fit points]]
puts [format "model: gap from code 0 at those points and codes %s at 1.8 V and 27 C, not the checked code %d" \
    [join [lsort -integer $slope_codes] ", "] $code]
puts [format "model: shift law from %d short runs at the corner, 0 to %g mV" \
    [dict get $shift_fit points] [expr {[lindex $shifts end] * 1e3}]]

lipod::bench::figure fit_residual_ppm   [dict get $ref_fit residual_ppm]
lipod::bench::figure step_residual_ppm  [dict get $step_fit residual_ppm]
lipod::bench::figure gap_residual_ppm   [dict get $gap_fit residual_ppm]
lipod::bench::figure shift_residual_ppm [dict get $shift_fit residual_ppm]

# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------
# The sweep runs from zero to the shift that slows the model's stress ring
# by 3 %. Each point is a zero-shift count and a shifted count, both
# without a reset, as firmware takes N1 and N2.

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        error "lipod: $tool is not on PATH" {} {LIPOD TOOL}
    }
}
set sources [lsort [glob -directory [file join $root model] *.sv]]
lappend sources [file join $root rtl lipod_count.sv] [file join $root sim openroad_clkgate.v] \
    [file join $root tb lipod_model_sweep_tb.sv]
set image [file join $dir lipod_model_sweep.vvp]
if {[catch {exec iverilog -g2012 -Wno-timescale -s lipod_model_sweep_tb -o $image {*}$sources 2>@1} message]} {
    error "lipod: the model did not compile: $message" {} {LIPOD MODEL}
}

# Each model run's output is checked on its own, so that a fatal line of
# one run is never hidden by the finish of another.

proc model_run {point_vdd point_temp shift_max points raw log} {
    file delete $raw
    set status [catch {exec vvp -n $::image +params=$::params_file +vdd=$point_vdd +temp=$point_temp \
        +trim=$::code +shift_max=$shift_max +points=$points +out=$raw 2>@1} output]
    set channel [open $log a]
    puts $channel $output
    close $channel
    if {$status} {
        error "lipod: the model run at $point_vdd V and $point_temp C failed, see $log" {} {LIPOD MODEL}
    }
    if {![regexp {\$finish called} $output] || [regexp -nocase {fatal|error} $output]} {
        error "lipod: the model run at $point_vdd V and $point_temp C did not finish cleanly, see $log" {} {LIPOD MODEL}
    }
    set rows [lipod::model_sweep_read $raw]
    if {[llength $rows] != $points} {
        error "lipod: the model run holds [llength $rows] points, $points expected" {} {LIPOD SWEEP}
    }
    return $rows
}

set shift_max [lipod::model_shift_for_drop $params 0.03]
set log [file join $dir lipod_model_sweep.log]
file delete $log
set rows [model_run $vdd $temp $shift_max $sweep_points [file join $dir lipod_model_sweep_raw.csv] $log]
set sweep [lipod::model_sweep $rows {1.0 3.0}]
lipod::model_sweep_write [file join $dir lipod_model_sweep.csv] [dict get $sweep rows]

# Zero-shift counts at the ends, two measurements each as the sweep takes
# them, of which the first is kept.

set log [file join $dir lipod_model_range.log]
file delete $log
set range {}
foreach end $ends {
    set point_vdd  [dict get $end vdd]
    set point_temp [dict get $end temp]
    set end_rows [model_run $point_vdd $point_temp 0.0 2 [file join $dir lipod_model_range_raw.csv] $log]
    dict set end n_model [dict get [lindex $end_rows 0] n1]
    dict set end n_fit [lipod::model_count $params $point_vdd $point_temp $code]
    lappend range $end
}
step_done model

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# n_model is the first zero-shift count latched by the logic in the model.

set n_model [dict get [lindex $rows 0] n1]
set n_fit   [lipod::model_count $params $vdd $temp $code]
set f_ref_model [lipod::model_ref_hz $params $vdd $temp $code]

puts "model: wall time by step (s), [join [lmap {name seconds} $elapsed {format "%s %.0f" $name $seconds}] {, }]"
lipod::bench::figure n_model              $n_model
lipod::bench::figure n_fit                $n_fit
lipod::bench::figure n_error              [expr {abs($n_model - $n_transistor)}]
lipod::bench::figure f_ref_error_ppm      [expr {abs($f_ref_model * [dict get $checked period_ref] - 1.0) * 1e6}]
lipod::bench::figure shift_3pct_mv        [expr {$shift_max * 1e3}]
lipod::bench::figure sweep_points         [llength $rows]
lipod::bench::figure sweep_error_1pct_pts [dict get $sweep worst 1.0]
lipod::bench::figure sweep_error_3pct_pts [dict get $sweep worst 3.0]

# ----------------------------------------------------------------------------
# Range
# ----------------------------------------------------------------------------
# The trimmed code at the four ends, model against transistors. An end at
# which the transistors' reference is not the faster ring has no count. It
# is named, counted in range_ends_uncounted, and leaves n_range_error
# unprinted, without stopping the bench, because the figures above must
# still judge a fit that the planted fault has bent that far.

set channel [open [file join $dir lipod_model_range.csv] w]
puts $channel "vdd,temp,code,n_transistor,n_model,n_fit"
set range_error 0.0
set range_fit_error 0.0
set uncounted {}
foreach end $range {
    lassign [lmap key {vdd temp n_transistor n_model n_fit} {dict get $end $key}] \
        point_vdd point_temp point_transistor point_model point_fit
    puts $channel [format "%s,%s,%d,%s,%d,%.6f" $point_vdd $point_temp $code $point_transistor $point_model $point_fit]
    if {$point_transistor eq {}} {
        puts [format "model: at %s V and %s C the transistors give no count, the model %d (equations %.2f)" \
            $point_vdd $point_temp $point_model $point_fit]
        lappend uncounted "$point_vdd V and $point_temp C"
        continue
    }
    puts [format "model: at %s V and %s C the transistors give N %.2f, the model %d (equations %.2f)" \
        $point_vdd $point_temp $point_transistor $point_model $point_fit]
    set range_error     [expr {max($range_error, abs($point_model - $point_transistor))}]
    set range_fit_error [expr {max($range_fit_error, abs($point_fit - $point_transistor))}]
}
close $channel
lipod::bench::figure range_ends_uncounted [llength $uncounted]
if {[llength $uncounted] > 0} {
    puts "model: no range error, the trimmed reference is not faster than the stress ring at [join $uncounted {, }]"
} else {
    lipod::bench::figure n_range_error     $range_error
    lipod::bench::figure n_range_fit_error $range_fit_error
}

lipod::bench::cpu_figure
