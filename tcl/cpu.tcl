# ----------------------------------------------------------------------------
# cpu.tcl : CPU seconds of each transistor bench in a run
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] datasheet.tcl]

namespace eval ::cpu {}

proc ::cpu::fail {message} {
    error "cpu: $message" {} {CPU}
}

# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------
# signoff names a run's folder after its corner, then its conditions and
# sample (tt_temp_27_vdd_1.8_sample_3). The longest corner name that is the
# whole name, or starts it before an underscore, owns the folder.

proc ::cpu::folder_corner {name corners} {
    set owner {}
    foreach corner $corners {
        if {($name eq $corner || [string match "${corner}_*" $name])
            && [string length $corner] > [string length $owner]} {
            set owner $corner
        }
    }
    if {$owner eq {}} {
        fail "run folder $name belongs to no corner of [join $corners {, }]"
    }
    return $owner
}

proc ::cpu::run_seconds {path} {
    set found {}
    foreach line [split [::datasheet::read_text $path] \n] {
        if {[regexp {^cpu_s\s*=\s*(.*)$} [string trim $line] -> value]} {
            lappend found [string trim $value]
        }
    }
    if {[llength $found] != 1} {
        fail "$path prints cpu_s [llength $found] times, once expected"
    }
    set value [lindex $found 0]
    if {![::datasheet::is_number $value] || $value < 0} {
        fail "$path prints cpu_s = $value"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Sums
# ----------------------------------------------------------------------------
# Every bench of the configuration that simulates cells is summed over its
# run folders. Returns a dict with benches {name {runs N total S corners
# {corner S}}}, absent (transistor benches with no folder in the run) and
# untimed (benches without cells).

proc ::cpu::collect {run config} {
    set spec [file join $run spec]
    if {![file isdirectory $spec]} {
        fail "$spec is not a folder"
    }
    set corners [dict keys [dict get $config corner]]
    set benches [dict create]
    set absent {}
    set untimed {}
    dict for {name bench} [dict get $config bench] {
        if {![dict exists $bench cell]} {
            lappend untimed $name
            continue
        }
        set folder [file join $spec $name]
        if {![file isdirectory $folder]} {
            lappend absent $name
            continue
        }
        set runs [lsort [glob -nocomplain -type d -directory $folder *]]
        if {![llength $runs]} {
            fail "$folder holds no run"
        }
        set sums [dict create]
        set total 0.0
        foreach path $runs {
            set corner [folder_corner [file tail $path] $corners]
            set seconds [run_seconds [file join $path command.log]]
            if {![dict exists $sums $corner]} {
                dict set sums $corner 0.0
            }
            dict set sums $corner [expr {[dict get $sums $corner] + $seconds}]
            set total [expr {$total + $seconds}]
        }
        dict set benches $name [dict create runs [llength $runs] total $total corners $sums]
    }
    if {![dict size $benches]} {
        fail "$spec holds no run of a transistor bench"
    }
    return [dict create benches $benches absent $absent untimed $untimed corners $corners]
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
# Markdown, the costliest bench first.

proc ::cpu::table {collected} {
    set corners [dict get $collected corners]
    set benches [dict get $collected benches]
    set order [lsort -real -decreasing -index 1 [lmap name [lsort [dict keys $benches]] {
        list $name [dict get $benches $name total]
    }]]

    set lines [list "| Bench | Runs | [join $corners { | }] | CPU s |"]
    lappend lines "|[string repeat ---| [expr {[llength $corners] + 3}]]"
    set runs 0
    set total 0.0
    set corner_totals [dict create]
    foreach pair $order {
        set name [lindex $pair 0]
        set bench [dict get $benches $name]
        set cells [list $name [dict get $bench runs]]
        foreach corner $corners {
            if {[dict exists $bench corners $corner]} {
                set seconds [dict get $bench corners $corner]
                lappend cells [format %.0f $seconds]
                if {![dict exists $corner_totals $corner]} {
                    dict set corner_totals $corner 0.0
                }
                dict set corner_totals $corner [expr {[dict get $corner_totals $corner] + $seconds}]
            } else {
                lappend cells n/a
            }
        }
        lappend cells [format %.0f [dict get $bench total]]
        lappend lines "| [join $cells { | }] |"
        incr runs [dict get $bench runs]
        set total [expr {$total + [dict get $bench total]}]
    }
    set cells [list Total $runs]
    foreach corner $corners {
        lappend cells [expr {[dict exists $corner_totals $corner] ? [format %.0f [dict get $corner_totals $corner]] : "n/a"}]
    }
    lappend cells [format %.0f $total]
    lappend lines "| [join $cells { | }] |"

    if {[llength [dict get $collected absent]]} {
        lappend lines "" "Not in this run: [join [dict get $collected absent] {, }]."
    }
    if {[llength [dict get $collected untimed]]} {
        lappend lines "" "Not timed, no transistors: [join [dict get $collected untimed] {, }]."
    }
    return [join $lines \n]
}

proc ::cpu::main {arguments} {
    set usage "usage: tclsh tcl/cpu.tcl ?-config FILE? RUN_FOLDER"
    set config signoff/lipod.toml
    if {[lindex $arguments 0] eq "-config"} {
        set arguments [lassign $arguments - config]
    }
    if {[llength $arguments] != 1} {
        puts stderr $usage
        exit 2
    }
    if {[file pathtype $config] eq "relative"} {
        set config [file join $::datasheet::root $config]
    }
    if {[catch {table [collect [lindex $arguments 0] [::datasheet::read_config $config]]} text]} {
        puts stderr $text
        exit 1
    }
    puts $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::cpu::main $argv
}
