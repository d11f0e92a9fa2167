# ----------------------------------------------------------------------------
# measure.tcl : ring periods and beat counts from waveforms
# ----------------------------------------------------------------------------

namespace eval ::lipod {
    namespace export read_wave crossings mean_period beat_window period_swing count_from_periods worst hold_distances worst_node
}

# ----------------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------------
# ngspice wrdata writes a time column before every vector. Columns of the
# first vector are returned as two lists.

proc ::lipod::read_wave {path {column 1}} {
    if {![file readable $path]} {
        error "lipod: no waveform file $path" {} {LIPOD WAVE}
    }
    set channel [open $path r]
    set times {}
    set values {}
    set line_number 0
    while {[gets $channel line] >= 0} {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] <= $column} {
            close $channel
            error "lipod: $path line $line_number has [llength $fields] columns" {} {LIPOD WAVE}
        }
        set time  [lindex $fields 0]
        set value [lindex $fields $column]
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            close $channel
            error "lipod: $path line $line_number is not numeric" {} {LIPOD WAVE}
        }
        lappend times $time
        lappend values $value
    }
    close $channel
    if {[llength $times] < 2} {
        error "lipod: $path holds no waveform" {} {LIPOD WAVE}
    }
    return [list $times $values]
}

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# Times where the signal passes level in the given direction (rise or fall),
# interpolated between samples.

proc ::lipod::crossings {times values level {direction rise}} {
    if {$direction ni {rise fall}} {
        error "lipod: direction must be rise or fall, not $direction" {} {LIPOD ARGS}
    }
    if {[llength $times] != [llength $values]} {
        error "lipod: [llength $times] times against [llength $values] values" {} {LIPOD ARGS}
    }
    set found {}
    set last_time  [lindex $times 0]
    set last_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up   [expr {$last_value < $level && $value >= $level}]
        set down [expr {$last_value > $level && $value <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set fraction [expr {($level - $last_value) / ($value - $last_value)}]
            lappend found [expr {$last_time + $fraction * ($time - $last_time)}]
        }
        set last_time  $time
        set last_value $value
    }
    return $found
}

# ----------------------------------------------------------------------------
# Mean period
# ----------------------------------------------------------------------------
# Mean period over every whole cycle after skip crossings, which drops the
# start-up cycles.

proc ::lipod::mean_period {edges {skip 0}} {
    set used [lrange $edges $skip end]
    set cycles [expr {[llength $used] - 1}]
    if {$cycles < 2} {
        error "lipod: [llength $edges] edges leave too few cycles after skipping $skip" {} {LIPOD WAVE}
    }
    return [expr {([lindex $used end] - [lindex $used 0]) / $cycles}]
}

# ----------------------------------------------------------------------------
# Period swing
# ----------------------------------------------------------------------------
# Peak-to-peak spread of the cycle-by-cycle period between from and until,
# in ppm of the mean period. Pulling between the rings shows as a swing at
# the beat frequency, so until is normally the end of a whole beat.

proc ::lipod::period_swing {edges from until} {
    foreach value [list $from $until] {
        if {![string is double -strict $value]} {
            error "lipod: window limit '$value' is not a number" {} {LIPOD ARGS}
        }
    }
    set used {}
    foreach edge $edges {
        if {$edge >= $from && $edge <= $until} { lappend used $edge }
    }
    if {[llength $used] < 4} {
        error "lipod: [llength $used] edges between $from and $until leave too few cycles" {} {LIPOD WAVE}
    }
    set periods {}
    foreach first [lrange $used 0 end-1] second [lrange $used 1 end] {
        lappend periods [expr {$second - $first}]
    }
    set low  [tcl::mathfunc::min {*}$periods]
    set high [tcl::mathfunc::max {*}$periods]
    set mean [expr {([lindex $used end] - [lindex $used 0]) / [llength $periods]}]
    return [dict create cycles [llength $periods] mean $mean min $low max $high \
        ppm [expr {($high - $low) / $mean * 1e6}]]
}

# ----------------------------------------------------------------------------
# Whole beats
# ----------------------------------------------------------------------------
# The two rings pull each other's period a little as their phase slips, so a
# gap taken over part of a beat depends on where the beat was. Returns the
# end of the longest run of whole beats after from, or an empty string where
# not even one beat fits. The beat length comes from the mean periods of all
# edges after from.

proc ::lipod::beat_window {edges_ref edges_stress from} {
    set reference {}
    set stress {}
    foreach edge $edges_ref    { if {$edge >= $from} { lappend reference $edge } }
    foreach edge $edges_stress { if {$edge >= $from} { lappend stress $edge } }
    set period_ref [mean_period $reference]
    set period_stress [mean_period $stress]
    if {$period_ref == $period_stress} {
        return {}
    }
    set beat [expr {$period_ref * $period_stress / abs($period_stress - $period_ref)}]
    set span [expr {min([lindex $reference end], [lindex $stress end]) - $from}]
    set beats [expr {int(floor($span / $beat))}]
    if {$beats < 1} {
        return {}
    }
    return [expr {$from + $beats * $beat}]
}

# ----------------------------------------------------------------------------
# Count from periods
# ----------------------------------------------------------------------------
# N = f_ref / (f_ref - f_stress), written in periods.

proc ::lipod::count_from_periods {period_ref period_stress} {
    foreach value [list $period_ref $period_stress] {
        if {![string is double -strict $value] || $value <= 0} {
            error "lipod: period '$value' is not a positive number" {} {LIPOD ARGS}
        }
    }
    if {$period_stress <= $period_ref} {
        error "lipod: stress period $period_stress is not longer than reference period $period_ref" {} {LIPOD GAP}
    }
    return [expr {$period_stress / ($period_stress - $period_ref)}]
}

# ----------------------------------------------------------------------------
# Worst case
# ----------------------------------------------------------------------------
# The value furthest from zero, with its sign.

proc ::lipod::worst {values} {
    if {[llength $values] == 0} {
        error "lipod: no values to pick a worst from" {} {LIPOD ARGS}
    }
    set pick [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "lipod: value '$value' is not a number" {} {LIPOD ARGS}
        }
        if {abs($value) > abs($pick)} {
            set pick $value
        }
    }
    return $pick
}

# ----------------------------------------------------------------------------
# Nodes held at their rails
# ----------------------------------------------------------------------------
# The file holds the rail first and then one vector for each name. A node
# at level 1 is held against the rail and one at level 0 against vss; its
# distance is the largest over the samples from the time from on.

proc ::lipod::hold_distances {path names levels from} {
    if {[llength $names] == 0 || [llength $names] != [llength $levels]} {
        error "lipod: [llength $levels] levels for [llength $names] nodes" {} {LIPOD ARGS}
    }
    lassign [read_wave $path 1] times rail
    set distances [dict create]
    set column 3
    foreach name $names level $levels {
        if {$level ni {0 1}} {
            error "lipod: level '$level' of $name is neither 0 nor 1" {} {LIPOD ARGS}
        }
        lassign [read_wave $path $column] node_times values
        if {$node_times ne $times} {
            error "lipod: $name is sampled apart from the rail in $path" {} {LIPOD WAVE}
        }
        set worst {}
        foreach time $times high $rail value $values {
            if {$time < $from} continue
            if {[catch {expr {$level ? abs($high - $value) : abs($value)}} distance]} {
                error "lipod: $name at $time s in $path is not a number" {} {LIPOD WAVE}
            }
            if {$worst eq {} || $distance > $worst} {
                set worst $distance
            }
        }
        if {$worst eq {}} {
            error "lipod: $path holds no sample from $from s on" {} {LIPOD WAVE}
        }
        dict set distances $name $worst
        incr column 2
    }
    return $distances
}

# Name and value of the largest distance
proc ::lipod::worst_node {distances} {
    if {[dict size $distances] == 0} {
        error "lipod: no node to pick a worst from" {} {LIPOD ARGS}
    }
    set pick {}
    dict for {name distance} $distances {
        if {![string is double -strict $distance]} {
            error "lipod: distance '$distance' of $name is not a number" {} {LIPOD ARGS}
        }
        if {$pick eq {} || $distance > [lindex $pick 1]} {
            set pick [list $name $distance]
        }
    }
    return $pick
}
