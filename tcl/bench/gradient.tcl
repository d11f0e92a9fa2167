# ----------------------------------------------------------------------------
# gradient.tcl : trimmed count under a linear threshold gradient
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require lipod

set corner [lipod::bench::corner]
set vdd    [dict get $corner vdd]
set root   $lipod::bench::root

# ----------------------------------------------------------------------------
# Stage coordinates from the layout script
# ----------------------------------------------------------------------------
# One line a stage and device type: ring, stage, nfet or pfet, and the
# centre of those devices in um.

set table [file join $root build layout lipod_core.stages]
if {[info exists env(LIPOD_STAGES)]} { set table $env(LIPOD_STAGES) }
if {![file readable $table]} {
    error "lipod: no stage table $table; make layout writes it"
}
set channel [open $table r]
set centres [dict create]
foreach line [split [read $channel] \n] {
    if {[string trim $line] eq "" || [string match #* $line]} continue
    lassign $line ring stage type x y
    if {$ring ni {ref str} || $type ni {nfet pfet}
            || ![string is double -strict $x] || ![string is double -strict $y]} {
        error "lipod: stage table line '$line' is garbled"
    }
    dict set centres $ring $stage $type [list $x $y]
}
close $channel

# Gradient about the middle of every stage, in V a um
set xs {}
set ys {}
dict for {ring stages} $centres {
    dict for {stage types} $stages {
        dict for {type point} $types {
            lappend xs [lindex $point 0]
            lappend ys [lindex $point 1]
        }
    }
}
set x0 [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
set y0 [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
set slope 1e-5

# ----------------------------------------------------------------------------
# Devices of both rings and their shifts
# ----------------------------------------------------------------------------

set devices {}
set along {}
set across {}
foreach ring {ref str} {
    foreach device [dict get [lipod::bench::ring_devices $ring] devices] {
        set stage [lipod::device_stage $device $ring]
        set type [expr {[string match *nfet* [dict get $device model]] ? "nfet" : "pfet"}]
        if {![dict exists $centres $ring $stage $type]} {
            error "lipod: $type of stage $stage of ring $ring is not in $table"
        }
        lassign [dict get $centres $ring $stage $type] x y
        lappend devices $device
        lappend along  [expr {$slope * ($x - $x0)}]
        lappend across [expr {$slope * ($y - $y0)}]
    }
}
lipod::bench::figure gradient_devices [llength $devices]

# ----------------------------------------------------------------------------
# Trim, then the count at that code with and without the gradient
# ----------------------------------------------------------------------------
# Every count is taken over two whole beats at the first stage nodes,
# because the gradient moves N by a fraction of a count. All counts share
# the benches' step, so its own error is common to them.

set run  [lipod::bench::ring_deck "lipod gradient"]
set from [dict get $run from]
set stop [dict get $run stop]
lipod::bench::open_session [dict get $run deck]
lipod::bench::command "save [lipod::bench::ring_vectors]"
foreach line [lipod::aging_save $devices grad] { lipod::bench::command $line }

set trim [lipod::bench::trim $stop $from]
lipod::bench::figure trim_code [dict get $trim code]
set probe [lipod::bench::stage_count $stop $from $vdd]
set beat [expr {[dict get $probe n] * [dict get $probe period_ref]}]

proc count {shifts} {
    foreach line [lipod::threshold_lines $::devices $shifts grad] { lipod::bench::command $line }
    set run [lipod::bench::stage_count [expr {$::from + 2.2 * $::beat}] $::from $::vdd 1]
    if {![dict get $run whole_beats] || ![dict exists $run n]} {
        error "lipod: no whole beat at the trimmed code"
    }
    return [dict get $run n]
}

set none [count [lrepeat [llength $devices] 0]]
lipod::bench::figure n1 $none
foreach name {along across} {
    set shifts [set $name]
    set plus  [count $shifts]
    set minus [count [lmap shift $shifts { expr {-$shift} }]]
    lipod::bench::figure n1_${name}_plus  $plus
    lipod::bench::figure n1_${name}_minus $minus
    lipod::bench::figure move_${name} [expr {max(abs($plus - $none), abs($minus - $none))}]
}
lipod::bench::close_session
