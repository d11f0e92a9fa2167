# ----------------------------------------------------------------------------
# jitter.tcl : spread of N from device noise, an estimate from .noise
# ----------------------------------------------------------------------------
# A ring of M stages makes 2M transitions a period; each is driven by one
# device (an nfet for a fall, a pfet for a rise) at an effective current I
# into the node. The noise current of the driving device moves the
# transition by dt = dq / I.
#
# White part, per transition of delay td:  var(dt) = S td / (2 I^2),
# so over a window tau the fractional frequency error y has
#   var(y)_white = (S_n/I^2 + S_p/I^2) / (4 tau).
#
# Flicker part, slow against a period: every transition of device k moves
# by the same fraction dI_k/I, so y = -(1/2M) sum_k dI_k/I, and
#   var(y)_flicker = (1/4M) integral (S_n,fl + S_p,fl)/I^2 W(f) df,
# with W the window of a count over tau. W is taken as 1/(1 + 2 (pi f tau)^2),
# which is 1 at low frequency and has the mean of sinc^2 above 1/tau.
#
# The count N = f_ref / (f_ref - f_stress) moves by dN = N^2 (y_s - y_r), so
# with two equal, independent rings sigma_N = N^2 sqrt(2 var(y)).
#
# The white floor S_w is the density at the highest frequency of the
# spectrum; the flicker part is what lies above it.

namespace eval ::lipod {
    namespace export jitter_counts
}

proc ::lipod::jitter_counts {freqs s_n s_p current period count stages f_low} {
    foreach {name value} [list current $current period $period count $count f_low $f_low] {
        if {![string is double -strict $value] || $value <= 0} {
            error "lipod: $name '$value' is not a positive number" {} {LIPOD ARGS}
        }
    }
    if {$count <= 1} {
        error "lipod: count '$count' is not above one" {} {LIPOD ARGS}
    }
    if {![string is integer -strict $stages] || $stages < 3} {
        error "lipod: stages '$stages' is not an integer of three or more" {} {LIPOD ARGS}
    }
    set points [llength $freqs]
    if {$points < 2 || [llength $s_n] != $points || [llength $s_p] != $points} {
        error "lipod: spectra of [llength $s_n] and [llength $s_p] points for $points frequencies" {} {LIPOD ARGS}
    }
    set last 0.0
    foreach f $freqs a $s_n b $s_p {
        foreach value [list $f $a $b] {
            if {![string is double -strict $value] || $value <= 0} {
                error "lipod: spectrum value '$value' is not a positive number" {} {LIPOD ARGS}
            }
        }
        if {$f <= $last} {
            error "lipod: frequencies do not rise at $f" {} {LIPOD ARGS}
        }
        set last $f
    }
    if {$f_low < [lindex $freqs 0] || $f_low >= [lindex $freqs end]} {
        error "lipod: f_low $f_low is outside the spectrum" {} {LIPOD ARGS}
    }

    set tau [expr {$count * $period}]
    set pi  [expr {acos(-1)}]
    set i2  [expr {double($current) * $current}]
    set white_n [expr {[lindex $s_n end] ** 2}]
    set white_p [expr {[lindex $s_p end] ** 2}]
    set var_white [expr {($white_n + $white_p) / $i2 / (4.0 * $tau)}]

    # Trapezoids in ln f of f S_fl(f) W(f) from f_low up.
    set integral 0.0
    set previous {}
    foreach f $freqs a $s_n b $s_p {
        if {$f < $f_low} continue
        set flicker [expr {max(0.0, $a * $a - $white_n) + max(0.0, $b * $b - $white_p)}]
        set x [expr {$pi * $f * $tau}]
        set g [expr {$f * $flicker / (1.0 + 2.0 * $x * $x)}]
        if {$previous ne {}} {
            lassign $previous f0 g0
            set integral [expr {$integral + 0.5 * ($g + $g0) * log($f / $f0)}]
        }
        set previous [list $f $g]
    }
    set var_flicker [expr {$integral / $i2 / (4.0 * $stages)}]

    set sigma_n [expr {$count * $count * sqrt(2.0 * ($var_white + $var_flicker))}]
    return [dict create \
        sigma_y_white   [expr {sqrt($var_white)}] \
        sigma_y_flicker [expr {sqrt($var_flicker)}] \
        sigma_n         $sigma_n \
        n_3sigma        [expr {3.0 * $sigma_n}]]
}
