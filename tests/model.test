# ----------------------------------------------------------------------------
# model.test : model fit, parameter file, sweep and the model itself
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require lipod

set cases [file join $root tests cases]

customMatch near {apply {{expected actual} {
    foreach want $expected got $actual {
        if {$got eq "" || abs($got - $want) > 1e-6 * max(abs($want), 1e-9)} { return 0 }
    }
    return 1
}}}

# Points of a known model
proc gap_point {vdd temp code} {
    set dv [expr {$vdd - 1.8}]
    set dt [expr {$temp - 27}]
    set gap [expr {0.021 - 0.01 * $dv - 8e-6 * $dt + 2e-4 * $dv * $dt - 7.8e-4 * $code}]
    dict create vdd $vdd temp $temp code $code gap $gap
}

proc ref_point {vdd temp} {
    set dv [expr {$vdd - 1.8}]
    set dt [expr {$temp - 27}]
    set period [expr {3.1e-9 * exp(-0.9 * $dv + 7e-4 * $dt - 3e-3 * $dv * $dt)}]
    dict create vdd $vdd temp $temp period $period
}

proc span_point {vdd temp} {
    set dv [expr {$vdd - 1.8}]
    set dt [expr {$temp - 27}]
    set span [expr {0.024 * exp(0.15 * $dv - 4e-4 * $dt + 0.02 * $dv * $dt)}]
    dict create vdd $vdd temp $temp span $span
}

# Gap of a known model whose step follows the law of span_point
proc stepped_point {vdd temp code} {
    set point [gap_point $vdd $temp 0]
    set dv [expr {$vdd - 1.8}]
    set dt [expr {$temp - 27}]
    set step [expr {7.8e-4 * exp(0.15 * $dv - 4e-4 * $dt + 0.02 * $dv * $dt)}]
    dict set point code $code
    dict set point gap [expr {[dict get $point gap] - $step * $code}]
    return $point
}

set corners {{1.8 27} {1.71 -20} {1.71 105} {1.89 -20} {1.89 105}}
set law {gap_per_code_per_v 0.15 gap_per_code_per_c -4e-4 gap_per_code_per_vc 0.02}

# ----------------------------------------------------------------------------
# Least squares
# ----------------------------------------------------------------------------

test lsq-1 {a straight line through three points} -body {
    lipod::least_squares {{1 0} {1 1} {1 2}} {2 5 8}
} -match near -result {2 3}

test lsq-2 {the middle of two points off the line} -body {
    lipod::least_squares {{1 0} {1 1} {1 1}} {0 1 3}
} -match near -result {0 2}

test lsq-3 {fewer points than parameters fail} -body {
    lipod::least_squares {{1 0}} {2}
} -returnCodes error -match glob -result {*cannot fit 2*}

test lsq-4 {points that never move a parameter fail} -body {
    lipod::least_squares {{1 2} {1 2} {1 2}} {1 2 3}
} -returnCodes error -match glob -result {*do not fix*}

test lsq-5 {a garbled value fails} -body {
    lipod::least_squares {{1 0} {1 1}} {2 x}
} -returnCodes error -match glob -result {*'x' is not a number*}

# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

test fit-1 {the gap law is found back, code slope positive as the gap falls} -body {
    set points {}
    foreach corner $corners { lappend points [gap_point {*}$corner 0] }
    lappend points [gap_point 1.8 27 12] [gap_point 1.8 27 14]
    set fit [lipod::model_fit_gap $points]
    list [dict get $fit gap_0] [dict get $fit gap_per_v] [dict get $fit gap_per_c] \
        [dict get $fit gap_per_vc] [dict get $fit gap_per_code] [expr {[dict get $fit residual_ppm] < 1e-3}]
} -match near -result {0.021 -0.01 -8e-6 2e-4 7.8e-4 1}

test fit-2 {a point 20 ppm off shows in the residual} -body {
    set points {}
    foreach corner $corners { lappend points [gap_point {*}$corner 0] }
    set bent [gap_point 1.8 27 12]
    dict set bent gap [expr {[dict get $bent gap] + 20e-6}]
    lappend points $bent [gap_point 1.8 27 14] [gap_point 1.8 27 13]
    set residual [dict get [lipod::model_fit_gap $points] residual_ppm]
    expr {$residual > 5 && $residual < 20}
} -result 1

test fit-3 {the reference period law is found back} -body {
    set points {}
    foreach corner $corners { lappend points [ref_point {*}$corner] }
    set fit [lipod::model_fit_ref $points]
    list [dict get $fit ref_period_ns] [dict get $fit ref_period_per_v] [dict get $fit ref_period_per_c] \
        [dict get $fit ref_period_per_vc] [expr {[dict get $fit residual_ppm] < 1e-3}]
} -match near -result {3.1 -0.9 7e-4 -3e-3 1}

test fit-4 {a point without a temperature fails} -body {
    lipod::model_fit_ref {{vdd 1.8 period 3e-9} {vdd 1.7 temp 27 period 3e-9} {vdd 1.9 temp 27 period 3e-9} {vdd 1.9 temp 0 period 3e-9}}
} -returnCodes error -match glob -result {*has no temp*}

test fit-5 {the shift law is found back} -body {
    set points {}
    foreach shift {0.0 0.01 0.02 0.03} {
        lappend points [dict create shift $shift period [expr {3.2e-9 * (1 + 1.8 * $shift + 4.0 * $shift * $shift)}]]
    }
    set fit [lipod::model_fit_shift $points]
    list [dict get $fit shift_period_per_v] [dict get $fit shift_period_per_v2]
} -match near -result {1.8 4.0}

test fit-6 {a shift fit without its zero point fails} -body {
    lipod::model_fit_shift {{shift 0.01 period 3e-9} {shift 0.02 period 3.1e-9} {shift 0.03 period 3.2e-9}}
} -returnCodes error -match glob -result {*zero shift*}

# Trim step law

test step-1 {the step law is found back from code-31 spans, every sign kept} -body {
    set points {}
    foreach corner $corners { lappend points [span_point {*}$corner] }
    set fit [lipod::model_fit_step $points]
    list [dict get $fit gap_per_code_per_v] [dict get $fit gap_per_code_per_c] \
        [dict get $fit gap_per_code_per_vc] [expr {[dict get $fit residual_ppm] < 1e-3}] [dict get $fit points]
} -match near -result {0.15 -4e-4 0.02 1 5}

test step-2 {a span 20 ppm off shows in the residual} -body {
    set points {}
    foreach corner $corners { lappend points [span_point {*}$corner] }
    set bent [lindex $points 2]
    dict set bent span [expr {[dict get $bent span] + 20e-6}]
    lset points 2 $bent
    set residual [dict get [lipod::model_fit_step $points] residual_ppm]
    expr {$residual > 2 && $residual < 20}
} -result 1

test step-3 {spans without the one at 1.8 V and 27 C fail} -body {
    set points {}
    foreach corner [lrange $corners 1 end] { lappend points [span_point {*}$corner] }
    lipod::model_fit_step $points
} -returnCodes error -match glob -result {*no span at 1.8 V and 27 C*}

test step-4 {a garbled span fails} -body {
    set points {}
    foreach corner $corners { lappend points [span_point {*}$corner] }
    lset points 3 [dict replace [lindex $points 3] span 0.02x]
    lipod::model_fit_step $points
} -returnCodes error -match glob -result {*span '0.02x' is not a number*}

test step-5 {a point without its span fails} -body {
    set points {}
    foreach corner $corners { lappend points [span_point {*}$corner] }
    lset points 1 [dict remove [lindex $points 1] span]
    lipod::model_fit_step $points
} -returnCodes error -match glob -result {*has no span*}

test step-6 {a code-31 run that widens the gap fails} -body {
    set points {}
    foreach corner $corners { lappend points [span_point {*}$corner] }
    lset points 4 [dict replace [lindex $points 4] span -0.001]
    lipod::model_fit_step $points
} -returnCodes error -match glob -result {*does not narrow the gap*}

test step-7 {three ends cannot fix the law} -body {
    set points {}
    foreach corner [lrange $corners 0 2] { lappend points [span_point {*}$corner] }
    lipod::model_fit_step $points
} -returnCodes error -match glob -result {*cannot fit 3*}

test fit-7 {the gap law is found back with codes away from 1.8 V and 27 C} -body {
    set points {}
    foreach corner $corners { lappend points [stepped_point {*}$corner 0] }
    lappend points [stepped_point 1.71 105 12] [stepped_point 1.89 -20 14]
    set fit [lipod::model_fit_gap $points $law]
    list [dict get $fit gap_0] [dict get $fit gap_per_v] [dict get $fit gap_per_c] \
        [dict get $fit gap_per_vc] [dict get $fit gap_per_code] [expr {[dict get $fit residual_ppm] < 1e-3}]
} -match near -result {0.021 -0.01 -8e-6 2e-4 7.8e-4 1}

test fit-8 {the same codes without the law leave a residual} -body {
    set points {}
    foreach corner $corners { lappend points [stepped_point {*}$corner 0] }
    lappend points [stepped_point 1.71 105 12] [stepped_point 1.89 -20 14]
    expr {[dict get [lipod::model_fit_gap $points] residual_ppm] > 1}
} -result 1

test fit-9 {a step law without its supply term fails} -body {
    lipod::model_fit_gap [list [stepped_point 1.8 27 0]] {gap_per_code_per_c 0 gap_per_code_per_vc 0}
} -returnCodes error -match glob -result {*step law has no gap_per_code_per_v*}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

test params-1 {a written file reads back} -body {
    set params [lipod::model_params_read [file join $cases model_params_good.txt]]
    set path [file join [temporaryDirectory] model_params_copy.txt]
    lipod::model_params_write $path $params title
    set again [lipod::model_params_read $path]
    list [dict get $again gap_0] [dict get $again ref_period_ns] [dict get $again gap_per_code_per_c] [dict size $again]
} -result {0.01 2.5 -0.001 14}

test params-2 {a missing parameter fails} -body {
    lipod::model_params_read [file join $cases model_params_missing.txt]
} -returnCodes error -match glob -result {*has no gap_per_code*}

test params-3 {a line with a third word fails} -body {
    lipod::model_params_read [file join $cases model_params_garbled.txt]
} -returnCodes error -match glob -result {*is not 'name value'*}

test params-4 {an unknown name fails} -body {
    lipod::model_params_read [file join $cases model_params_unknown.txt]
} -returnCodes error -match glob -result {*names no model parameter*}

test params-5 {a missing file fails} -body {
    lipod::model_params_read [file join $cases no_such_params.txt]
} -returnCodes error -match glob -result {*no parameter file*}

test params-6 {a file without the step law fails} -body {
    lipod::model_params_read [file join $cases model_params_no_step.txt]
} -returnCodes error -match glob -result {*has no gap_per_code_per_v*}

# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------

set known [lipod::model_params_read [file join $cases model_params_good.txt]]

test count-1 {code 0 at 1.8 V and 27 C counts 100, code 10 counts 200} -body {
    list [lipod::model_count $known 1.8 27 0] [lipod::model_count $known 1.8 27 10]
} -match near -result {100 200}

test count-2 {supply and temperature terms carry their signs} -body {
    list [lipod::model_gap $known 1.9 27 0] [lipod::model_gap $known 1.8 37 0]
} -match near -result {0.012 0.009}

test count-5 {the supply-temperature term adds at 1.9 V and 37 C} -body {
    lipod::model_gap $known 1.9 37 0
} -match near -result 0.012

test count-6 {the step grows with supply, shrinks with heat and carries the cross term} -body {
    list [lipod::model_gap $known 1.9 27 10] [lipod::model_gap $known 1.8 37 10] \
        [lipod::model_gap $known 1.9 37 10] [lipod::model_gap $known 1.7 17 10]
} -match near -result [list [expr {0.012 - 0.005 * exp(0.05)}] [expr {0.009 - 0.005 * exp(-0.01)}] \
                           [expr {0.012 - 0.005 * exp(0.05)}] [expr {0.010 - 0.005 * exp(-0.03)}]]

test ref-3 {the step acts on the reference frequency away from 1.8 V and 27 C} -body {
    expr {[lipod::model_ref_hz $known 1.9 27 10] / [lipod::model_ref_hz $known 1.9 27 0]}
} -match near -result [expr {(1.0 - 0.012) / (1.0 - 0.012 + 0.005 * exp(0.05))}]

test count-3 {a 1 % longer stress period widens the gap} -body {
    lipod::model_gap $known 1.8 27 0 0.005
} -match near -result [expr {1.0 - 0.99 / 1.01}]

test count-4 {a reference trimmed past the stress ring fails} -body {
    lipod::model_count $known 1.8 27 25
} -returnCodes error -match glob -result {*not slower*}

test ref-1 {code 0 runs at 400 MHz and code 10 slower by the gap} -body {
    list [lipod::model_ref_hz $known 1.8 27 0] [lipod::model_ref_hz $known 1.8 27 10]
} -match near -result [list 4e8 [expr {4e8 * 0.99 / 0.995}]]

test ref-2 {the period law at 1.9 V and 37 C} -body {
    lipod::model_ref_hz $known 1.9 37 0
} -match near -result [expr {1e9 / (2.5 * exp(-0.1 + 0.02 + 0.01))}]

test drop-1 {a linear law gives the 3 % shift in closed form} -body {
    lipod::model_shift_for_drop $known 0.03
} -match near -result [expr {(1.0 / 0.97 - 1.0) / 2.0}]

test drop-2 {a bent law slows the stress ring by exactly 3 %} -body {
    set bent [dict replace $known shift_period_per_v2 30.0]
    set shift [lipod::model_shift_for_drop $bent 0.03]
    expr {1.0 / (1.0 + 2.0 * $shift + 30.0 * $shift * $shift)}
} -match near -result 0.97

test drop-3 {a law that speeds the ring fails} -body {
    lipod::model_shift_for_drop [dict replace $known shift_period_per_v -2.0] 0.03
} -returnCodes error -match glob -result {*does not slow*}

# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

test sweep-1 {worst errors up to 1 % and 3 %} -body {
    set sweep [lipod::model_sweep [lipod::model_sweep_read [file join $cases model_sweep_good.csv]]]
    list [dict get $sweep worst 1.0] [dict get $sweep worst 3.0]
} -match near -result [list [expr {100.0 / 99.0 - 1.0}] [expr {-2.9 + 100.0 / 33.0}]]

test sweep-2 {the worst is the same in reverse order} -body {
    set rows [lreverse [lipod::model_sweep_read [file join $cases model_sweep_good.csv]]]
    set sweep [lipod::model_sweep $rows]
    list [dict get $sweep worst 1.0] [dict get $sweep worst 3.0]
} -match near -result [list [expr {100.0 / 99.0 - 1.0}] [expr {-2.9 + 100.0 / 33.0}]]

test sweep-3 {a derived shift is negative as the count falls} -body {
    set sweep [lipod::model_sweep [lipod::model_sweep_read [file join $cases model_sweep_good.csv]]]
    dict get [lindex [dict get $sweep rows] 3] derived_pct
} -match near -result [expr {-100.0 / 99.0}]

test sweep-4 {a garbled line fails} -body {
    lipod::model_sweep_read [file join $cases model_sweep_garbled.csv]
} -returnCodes error -match glob -result {*line 4 has 4 fields*}

test sweep-5 {an overflowed count fails} -body {
    lipod::model_sweep_read [file join $cases model_sweep_overflow.csv]
} -returnCodes error -match glob -result {*overflowed*}

test sweep-6 {a file without its header fails} -body {
    lipod::model_sweep_read [file join $cases model_sweep_no_header.csv]
} -returnCodes error -match glob -result {*no sweep header*}

test sweep-8 {a written sweep reads back with its derived shift} -body {
    set sweep [lipod::model_sweep [lipod::model_sweep_read [file join $cases model_sweep_good.csv]]]
    set path [file join [temporaryDirectory] model_sweep_copy.csv]
    lipod::model_sweep_write $path [dict get $sweep rows]
    set rows [lipod::model_sweep_read $path]
    list [llength $rows] [dict get [lindex $rows 3] n2] [dict get [lindex $rows 3] derived_pct]
} -match near -result [list 5 50 [expr {-100.0 / 99.0}]]

test sweep-9 {a written sweep with a garbled derived shift fails} -body {
    lipod::model_sweep_read [file join $cases model_sweep_converted_garbled.csv]
} -returnCodes error -match glob -result {*line 3 is not numeric*}

test sweep-7 {a sweep with no point within 1 % fails} -body {
    lipod::model_sweep [list [dict create shift_v 0.02 true_pct -2.9 n1 100 n2 25]]
} -returnCodes error -match glob -result {*no sweep point within 1.0 %*}

# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------
# The sweep testbench runs the model on the known parameters: code 0 at
# 1.8 V and 27 C counts 100 and runs at 400 MHz, and a 5 mV shift slows the
# stress ring by 1 % (N2 about 50).

set tools [expr {[auto_execok iverilog] ne "" && [auto_execok vvp] ne ""}]
testConstraint icarus $tools

proc run_model {params {vdd 1.8} {temp 27} {code 0}} {
    set dir [temporaryDirectory]
    set image [file join $dir lipod_model_sweep.vvp]
    if {![file exists $image]} {
        set sources [lsort [glob -directory [file join $::root model] *.sv]]
        lappend sources [file join $::root rtl lipod_count.sv] [file join $::root sim openroad_clkgate.v] \
            [file join $::root tb lipod_model_sweep_tb.sv]
        exec iverilog -g2012 -Wno-timescale -s lipod_model_sweep_tb -o $image {*}$sources 2>@1
    }
    set out [file join $dir model_sweep_run.csv]
    file delete $out
    set status [catch {exec vvp -n $image +params=$params +vdd=$vdd +temp=$temp +trim=$code \
        +shift_max=0.005 +points=2 +out=$out 2>@1} output]
    return [list $status $output $out]
}

test icarus-0 {iverilog and vvp are on PATH} -body {
    set tools
} -result 1

test icarus-1 {the model counts 100 at 400 MHz and N2 near 50 after 1 %} -constraints icarus -body {
    lassign [run_model [file join $cases model_params_good.txt]] status output out
    set rows [lipod::model_sweep_read $out]
    regexp {f_ref_mhz = (\S+)} $output -> f_ref
    set last [lindex $rows end]
    list $status [expr {abs([dict get [lindex $rows 0] n1] - 100) <= 1}] $f_ref \
        [expr {abs([dict get $last n2] - 1.0 / (1.0 - 0.99 / 1.01)) <= 1}] \
        [format %.4f [dict get $last true_pct]]
} -result [list 0 1 400 1 [format %.4f [expr {(1.0 / 1.01 - 1.0) * 100.0}]]]

test icarus-6 {supply, temperature and code move the model as the equations say} -constraints icarus -body {
    set found {}
    foreach {vdd temp code} {1.9 37 0 1.8 27 10 1.7 17 10} {
        lassign [run_model [file join $cases model_params_good.txt] $vdd $temp $code] status output out
        regexp {f_ref_mhz = (\S+)} $output -> f_ref
        set n1 [dict get [lindex [lipod::model_sweep_read $out] 0] n1]
        lappend found $status [format %.3f $f_ref] [expr {abs($n1 - 1.0 / [lipod::model_gap $known $vdd $temp $code]) <= 1}]
    }
    set found
} -result [list 0 [format %.3f [expr {400.0 * exp(0.07)}]] 1 0 [format %.3f [expr {400.0 * 0.99 / 0.995}]] 1 \
               0 [format %.3f [expr {400.0 * exp(-0.09) * 0.99 / (0.99 + 0.005 * exp(-0.03))}]] 1]

test icarus-2 {a missing parameter stops the model} -constraints icarus -body {
    lassign [run_model [file join $cases model_params_missing.txt]] status output
    list $status [string match *lacks* $output]
} -result {1 1}

test icarus-3 {a garbled line stops the model} -constraints icarus -body {
    lassign [run_model [file join $cases model_params_garbled.txt]] status output
    list $status [string match "*is not 'name value'*" $output]
} -result {1 1}

test icarus-4 {an unknown name stops the model} -constraints icarus -body {
    lassign [run_model [file join $cases model_params_unknown.txt]] status output
    list $status [string match *names\ no\ parameter* $output]
} -result {1 1}

test icarus-7 {a file without the step law stops the model} -constraints icarus -body {
    lassign [run_model [file join $cases model_params_no_step.txt]] status output
    list $status [string match *lacks* $output]
} -result {1 1}

test icarus-5 {a missing file stops the model} -constraints icarus -body {
    lassign [run_model [file join $cases no_such_params.txt]] status output
    list $status [string match *cannot\ open* $output]
} -result {1 1}

foreach name {lipod_model_sweep.vvp model_sweep_run.csv model_params_copy.txt model_sweep_copy.csv} {
    file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests
