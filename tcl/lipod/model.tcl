# ----------------------------------------------------------------------------
# model.tcl : fit and sweep arithmetic of the real-number model
# ----------------------------------------------------------------------------

namespace eval ::lipod {
    namespace export least_squares model_fit_ref model_fit_step model_fit_gap model_fit_shift \
        model_params_write model_params_read model_gap model_ref_hz model_count model_shift_for_drop \
        model_sweep_read model_sweep model_sweep_write

    variable model_vdd_nominal  1.8
    variable model_temp_nominal 27.0
    variable model_names {
        ref_period_ns ref_period_per_v ref_period_per_c ref_period_per_vc
        gap_0 gap_per_v gap_per_c gap_per_vc gap_per_code
        gap_per_code_per_v gap_per_code_per_c gap_per_code_per_vc
        shift_period_per_v shift_period_per_v2
    }
}

# ----------------------------------------------------------------------------
# Linear least squares
# ----------------------------------------------------------------------------
# rows holds one list of regressors per point. Columns are scaled to unit
# norm before the normal equations are solved, because supply offsets
# (tenths of a volt) and temperature offsets (tens of degrees) share one
# matrix.

proc ::lipod::least_squares {rows values} {
    set count [llength $rows]
    if {$count != [llength $values]} {
        error "lipod: $count rows against [llength $values] values" {} {LIPOD FIT}
    }
    if {$count == 0} {
        error "lipod: no points to fit" {} {LIPOD FIT}
    }
    set columns [llength [lindex $rows 0]]
    if {$count < $columns} {
        error "lipod: $count points cannot fit $columns parameters" {} {LIPOD FIT}
    }
    foreach row $rows value $values {
        if {[llength $row] != $columns} {
            error "lipod: row '$row' has [llength $row] terms, $columns expected" {} {LIPOD FIT}
        }
        foreach term [list {*}$row $value] {
            if {![string is double -strict $term]} {
                error "lipod: '$term' is not a number" {} {LIPOD FIT}
            }
        }
    }

    # column scales
    set scales {}
    for {set j 0} {$j < $columns} {incr j} {
        set sum 0.0
        foreach row $rows { set sum [expr {$sum + [lindex $row $j] ** 2}] }
        if {$sum == 0.0} {
            error "lipod: parameter $j has no point that moves it" {} {LIPOD FIT}
        }
        lappend scales [expr {sqrt($sum)}]
    }

    # normal equations
    set matrix {}
    for {set i 0} {$i < $columns} {incr i} {
        set line {}
        for {set j 0} {$j < $columns} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line [expr {$sum / ([lindex $scales $i] * [lindex $scales $j])}]
        }
        set sum 0.0
        foreach row $rows value $values {
            set sum [expr {$sum + [lindex $row $i] * $value}]
        }
        lappend line [expr {$sum / [lindex $scales $i]}]
        lappend matrix $line
    }

    # elimination with partial pivoting
    for {set k 0} {$k < $columns} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $columns} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} { set pivot $i }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-12} {
            error "lipod: the points do not fix every parameter" {} {LIPOD FIT}
        }
        if {$pivot != $k} {
            set swap [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $swap
        }
        for {set i [expr {$k + 1}]} {$i < $columns} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j <= $columns} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
        }
    }
    set solution [lrepeat $columns 0.0]
    for {set i [expr {$columns - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $columns]
        for {set j [expr {$i + 1}]} {$j < $columns} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }

    set coefficients {}
    foreach value $solution scale $scales {
        lappend coefficients [expr {$value / $scale}]
    }
    return $coefficients
}

proc ::lipod::_model_field {point key} {
    if {![dict exists $point $key]} {
        error "lipod: point '$point' has no $key" {} {LIPOD FIT}
    }
    set value [dict get $point $key]
    if {![string is double -strict $value]} {
        error "lipod: $key '$value' is not a number" {} {LIPOD FIT}
    }
    return $value
}

proc ::lipod::_model_fitted {row fit} {
    set fitted 0.0
    foreach term $row coefficient $fit {
        set fitted [expr {$fitted + $term * $coefficient}]
    }
    return $fitted
}

proc ::lipod::_model_offsets {point} {
    variable model_vdd_nominal
    variable model_temp_nominal
    return [list [expr {[_model_field $point vdd] - $model_vdd_nominal}] \
                 [expr {[_model_field $point temp] - $model_temp_nominal}]]
}

# ----------------------------------------------------------------------------
# Reference period at code 0
# ----------------------------------------------------------------------------
# ln T0 = ln ref_period_ns + ref_period_per_v dv + ref_period_per_c dt
#         + ref_period_per_vc dv dt, from points {vdd temp period} with the
# period in seconds. The residual is the worst frequency error over the
# points, in ppm.

proc ::lipod::model_fit_ref {points} {
    set rows {}
    set values {}
    foreach point $points {
        lassign [_model_offsets $point] dv dt
        set period [_model_field $point period]
        if {$period <= 0} {
            error "lipod: period $period is not positive" {} {LIPOD FIT}
        }
        lappend rows [list 1.0 $dv $dt [expr {$dv * $dt}]]
        lappend values [expr {log($period * 1e9)}]
    }
    set fit [least_squares $rows $values]
    set worst 0.0
    foreach row $rows value $values {
        set worst [expr {max($worst, abs(exp($value - [_model_fitted $row $fit]) - 1.0) * 1e6)}]
    }
    lassign $fit log_period per_v per_c per_vc
    return [dict create ref_period_ns [expr {exp($log_period)}] ref_period_per_v $per_v \
                ref_period_per_c $per_c ref_period_per_vc $per_vc residual_ppm $worst points [llength $points]]
}

# ----------------------------------------------------------------------------
# Trim step
# ----------------------------------------------------------------------------
# The gap that one trim unit takes scales with supply and temperature as
# exp(gap_per_code_per_v dv + gap_per_code_per_c dt + gap_per_code_per_vc dv dt),
# which is 1 at 1.8 V and 27 C. It is fitted to the span g(0) - g(31) at each
# condition against the span at 1.8 V and 27 C, which must be among the
# points {vdd temp span}. Taking the span as a ratio leaves out the bend of
# the code's line, which the full bank shows and the codes near the trimmed
# one do not. The residual is the worst span error in ppm of the gap.

proc ::lipod::_model_step_factor {law dv dt} {
    foreach name {gap_per_code_per_v gap_per_code_per_c gap_per_code_per_vc} {
        if {![dict exists $law $name]} {
            error "lipod: the step law has no $name" {} {LIPOD FIT}
        }
    }
    return [expr {exp([dict get $law gap_per_code_per_v] * $dv + [dict get $law gap_per_code_per_c] * $dt
                      + [dict get $law gap_per_code_per_vc] * $dv * $dt)}]
}

proc ::lipod::model_fit_step {points} {
    set centre {}
    set offsets {}
    set spans {}
    foreach point $points {
        lassign [_model_offsets $point] dv dt
        set span [_model_field $point span]
        if {$span <= 0} {
            error "lipod: span $span does not narrow the gap" {} {LIPOD FIT}
        }
        if {$dv == 0.0 && $dt == 0.0} {
            set centre $span
        } else {
            lappend offsets [list $dv $dt]
            lappend spans $span
        }
    }
    if {$centre eq {}} {
        error "lipod: no span at 1.8 V and 27 C" {} {LIPOD FIT}
    }
    set rows {}
    set values {}
    foreach offset $offsets span $spans {
        lassign $offset dv dt
        lappend rows [list $dv $dt [expr {$dv * $dt}]]
        lappend values [expr {log($span / $centre)}]
    }
    lassign [least_squares $rows $values] per_v per_c per_vc
    set law [dict create gap_per_code_per_v $per_v gap_per_code_per_c $per_c gap_per_code_per_vc $per_vc]
    set worst 0.0
    foreach offset $offsets span $spans {
        set fitted [expr {$centre * [_model_step_factor $law {*}$offset]}]
        set worst [expr {max($worst, abs($span - $fitted) * 1e6)}]
    }
    return [dict merge $law [dict create residual_ppm $worst points [llength $points]]]
}

# ----------------------------------------------------------------------------
# Ring gap
# ----------------------------------------------------------------------------
# g = gap_0 + gap_per_v dv + gap_per_c dt + gap_per_vc dv dt
#     - gap_per_code m c, from points {vdd temp code gap}, with m the step
# factor of law (1 everywhere without one). The residual is the worst gap
# error in ppm of the reference frequency (1 ppm is 0.01 counts at N = 100).

proc ::lipod::model_fit_gap {points {law {gap_per_code_per_v 0.0 gap_per_code_per_c 0.0 gap_per_code_per_vc 0.0}}} {
    set rows {}
    set values {}
    foreach point $points {
        lassign [_model_offsets $point] dv dt
        set code [_model_field $point code]
        set factor [_model_step_factor $law $dv $dt]
        lappend rows [list 1.0 $dv $dt [expr {$dv * $dt}] [expr {-double($code) * $factor}]]
        lappend values [_model_field $point gap]
    }
    set fit [least_squares $rows $values]
    set worst 0.0
    foreach row $rows value $values {
        set worst [expr {max($worst, abs($value - [_model_fitted $row $fit]) * 1e6)}]
    }
    lassign $fit g0 gv gt gvt gc
    return [dict create gap_0 $g0 gap_per_v $gv gap_per_c $gt gap_per_vc $gvt gap_per_code $gc \
                residual_ppm $worst points [llength $points]]
}

# ----------------------------------------------------------------------------
# Threshold shift
# ----------------------------------------------------------------------------
# The stress period grows as T(s) = T(0) (1 + a s + b s^2) with the shift s
# in volts. Points are {shift period}, one of them at zero shift; T(0) is
# fitted with a and b, so the zero point carries no more weight than the
# others. The residual is the worst period error in ppm.

proc ::lipod::model_fit_shift {points} {
    set rows {}
    set values {}
    set zero 0
    foreach point $points {
        set shift [_model_field $point shift]
        set period [_model_field $point period]
        if {$shift == 0.0} { incr zero }
        lappend rows [list 1.0 $shift [expr {$shift * $shift}]]
        lappend values [expr {$period * 1e9}]
    }
    if {$zero == 0} {
        error "lipod: no point at zero shift" {} {LIPOD FIT}
    }
    lassign [least_squares $rows $values] t0 a b
    if {$t0 <= 0} {
        error "lipod: fitted stress period $t0 ns is not positive" {} {LIPOD FIT}
    }
    set worst 0.0
    foreach row $rows value $values {
        lassign $row one shift square
        set fitted [expr {$t0 + $a * $shift + $b * $square}]
        set worst [expr {max($worst, abs($value / $fitted - 1.0) * 1e6)}]
    }
    return [dict create shift_period_per_v [expr {$a / $t0}] shift_period_per_v2 [expr {$b / $t0}] \
                residual_ppm $worst points [llength $points]]
}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
# One "name value" a line, as lipod_model reads it with +params=FILE.

proc ::lipod::model_params_write {path params {title {}}} {
    variable model_names
    set channel [open $path w]
    if {$title ne {}} {
        puts $channel "# $title"
    }
    foreach name $model_names {
        if {![dict exists $params $name]} {
            close $channel
            file delete $path
            error "lipod: model parameter $name is missing" {} {LIPOD MODEL}
        }
        puts $channel [format "%-20s %.12g" $name [dict get $params $name]]
    }
    close $channel
    return $path
}

proc ::lipod::model_params_read {path} {
    variable model_names
    if {![file readable $path]} {
        error "lipod: no parameter file $path" {} {LIPOD MODEL}
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set params [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 1]]} {
            error "lipod: $path line $number is not 'name value'" {} {LIPOD MODEL}
        }
        lassign $words name value
        if {$name ni $model_names} {
            error "lipod: $path line $number names no model parameter ($name)" {} {LIPOD MODEL}
        }
        dict set params $name $value
    }
    foreach name $model_names {
        if {![dict exists $params $name]} {
            error "lipod: $path has no $name" {} {LIPOD MODEL}
        }
    }
    return $params
}

# ----------------------------------------------------------------------------
# Model equations
# ----------------------------------------------------------------------------
# The same equations as model/lipod_model.sv. The stress ring does not see
# the trim code, so its frequency is the code-0 reference frequency times
# one less the code-0 gap, slowed by the shift.

proc ::lipod::_model_zero_gap {params vdd temp code} {
    variable model_vdd_nominal
    variable model_temp_nominal
    set dv [expr {$vdd - $model_vdd_nominal}]
    set dt [expr {$temp - $model_temp_nominal}]
    return [expr {[dict get $params gap_0] + [dict get $params gap_per_v] * $dv
                  + [dict get $params gap_per_c] * $dt + [dict get $params gap_per_vc] * $dv * $dt
                  - [dict get $params gap_per_code] * [_model_step_factor $params $dv $dt] * $code}]
}

proc ::lipod::model_gap {params vdd temp code {shift 0.0}} {
    set gap [_model_zero_gap $params $vdd $temp $code]
    set stretch [expr {1.0 + [dict get $params shift_period_per_v] * $shift
                       + [dict get $params shift_period_per_v2] * $shift * $shift}]
    return [expr {1.0 - (1.0 - $gap) / $stretch}]
}

proc ::lipod::model_ref_hz {params vdd temp code} {
    variable model_vdd_nominal
    variable model_temp_nominal
    set dv [expr {$vdd - $model_vdd_nominal}]
    set dt [expr {$temp - $model_temp_nominal}]
    if {[dict get $params ref_period_ns] <= 0} {
        error "lipod: the model's reference period is not positive" {} {LIPOD MODEL}
    }
    set period [expr {[dict get $params ref_period_ns] * exp([dict get $params ref_period_per_v] * $dv
                      + [dict get $params ref_period_per_c] * $dt + [dict get $params ref_period_per_vc] * $dv * $dt)}]
    return [expr {1e9 / $period * (1.0 - [_model_zero_gap $params $vdd $temp 0])
                  / (1.0 - [_model_zero_gap $params $vdd $temp $code])}]
}

proc ::lipod::model_count {params vdd temp code {shift 0.0}} {
    set gap [model_gap $params $vdd $temp $code $shift]
    if {$gap <= 0} {
        error "lipod: the model's stress ring is not slower (gap $gap)" {} {LIPOD MODEL}
    }
    return [expr {1.0 / $gap}]
}

# Shift that lowers the stress frequency by drop (0.03 for 3 %).

proc ::lipod::model_shift_for_drop {params drop} {
    if {![string is double -strict $drop] || $drop <= 0 || $drop >= 1} {
        error "lipod: drop '$drop' is not between 0 and 1" {} {LIPOD ARGS}
    }
    set a [dict get $params shift_period_per_v]
    set b [dict get $params shift_period_per_v2]
    set stretch [expr {1.0 / (1.0 - $drop) - 1.0}]
    if {$a <= 0} {
        error "lipod: the fitted shift does not slow the stress ring (a = $a)" {} {LIPOD MODEL}
    }
    if {abs($b) < 1e-12 * $a * $a} {
        return [expr {$stretch / $a}]
    }
    set discriminant [expr {$a * $a + 4.0 * $b * $stretch}]
    if {$discriminant < 0} {
        error "lipod: the fitted shift law never reaches a drop of $drop" {} {LIPOD MODEL}
    }
    return [expr {2.0 * $stretch / ($a + sqrt($discriminant))}]
}

# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------
# The testbench writes shift_v,true_pct,n1,n2,ovf1,ovf2 a line after its
# header, and model_sweep_write gives shift_v,true_pct,n1,n2,derived_pct;
# either is read. Every line must parse and no count may overflow.

proc ::lipod::model_sweep_read {path} {
    if {![file readable $path]} {
        error "lipod: no sweep file $path" {} {LIPOD SWEEP}
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    switch -- [string trim [lindex $lines 0]] {
        shift_v,true_pct,n1,n2,ovf1,ovf2 { set converted 0 }
        shift_v,true_pct,n1,n2,derived_pct { set converted 1 }
        default {
            error "lipod: $path has no sweep header" {} {LIPOD SWEEP}
        }
    }
    set width [expr {$converted ? 5 : 6}]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != $width} {
            error "lipod: $path line $number has [llength $fields] fields" {} {LIPOD SWEEP}
        }
        if {$converted} {
            lassign $fields shift true n1 n2 derived
            set reals [list $shift $true $derived]
            set flags {0 0}
        } else {
            lassign $fields shift true n1 n2 ovf1 ovf2
            set reals [list $shift $true]
            set flags [list $ovf1 $ovf2]
        }
        foreach value $reals {
            if {![string is double -strict $value]} {
                error "lipod: $path line $number is not numeric" {} {LIPOD SWEEP}
            }
        }
        foreach value [list $n1 $n2 {*}$flags] {
            if {![string is integer -strict $value]} {
                error "lipod: $path line $number is not numeric" {} {LIPOD SWEEP}
            }
        }
        if {[lindex $flags 0] || [lindex $flags 1]} {
            error "lipod: $path line $number overflowed (n1 $n1, n2 $n2)" {} {LIPOD SWEEP}
        }
        set row [dict create shift_v $shift true_pct $true n1 $n1 n2 $n2]
        if {$converted} {
            dict set row derived_pct $derived
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "lipod: $path holds no sweep point" {} {LIPOD SWEEP}
    }
    return $rows
}

# Each point is converted as firmware converts it, and the worst error is
# taken over the points whose true shift is within each limit (in %).

proc ::lipod::model_sweep {rows {limits {1.0 3.0}}} {
    set converted {}
    set worst [dict create]
    foreach limit $limits { dict set worst $limit {} }
    foreach row $rows {
        set derived [expr {[shift [dict get $row n1] [dict get $row n2]] * 100.0}]
        dict set row derived_pct $derived
        lappend converted $row
        set true [dict get $row true_pct]
        set error [expr {abs($derived - $true)}]
        foreach limit $limits {
            if {abs($true) <= $limit * (1.0 + 1e-6)} {
                set last [dict get $worst $limit]
                if {$last eq {} || $error > $last} { dict set worst $limit $error }
            }
        }
    }
    foreach limit $limits {
        if {[dict get $worst $limit] eq {}} {
            error "lipod: no sweep point within $limit %" {} {LIPOD SWEEP}
        }
    }
    return [dict create rows $converted worst $worst]
}

proc ::lipod::model_sweep_write {path rows} {
    set channel [open $path w]
    puts $channel "shift_v,true_pct,n1,n2,derived_pct"
    foreach row $rows {
        puts $channel [format "%.6g,%.6f,%d,%d,%.6f" [dict get $row shift_v] [dict get $row true_pct] \
            [dict get $row n1] [dict get $row n2] [dict get $row derived_pct]]
    }
    close $channel
    return $path
}
