# ----------------------------------------------------------------------------
# datasheet.test : datasheet tables from a sign-off run
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set datasheet_root      [file dirname [file dirname [file normalize [info script]]]]
set datasheet_generator [file join $datasheet_root tcl datasheet.tcl]
set datasheet_cases     [file join $datasheet_root tests cases]
set datasheet_config    tests/cases/datasheet_config.toml
source $datasheet_generator

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# A fresh copy of the test run, to be garbled by the test that asks for it.
proc fresh_run {} {
    set folder [file join [temporaryDirectory] datasheet_run_[incr ::copies]]
    file delete -force $folder
    file copy [file join $::datasheet_cases datasheet_run] $folder
    return $folder
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc edit_file {path from to} {
    set text [datasheet::read_text $path]
    if {[string first $from $text] < 0} {
        error "edit_file: '$from' is not in $path"
    }
    write_file $path [string map [list $from $to] $text]
}

# Runs the generator as make does. Returns {exit_code output stderr}.
proc run_generator {run args} {
    set out [file join [temporaryDirectory] datasheet_figures.rst]
    file delete $out
    set code [catch {exec tclsh $::datasheet_generator -config $::datasheet_config {*}$args $run "test run" $out 2>@1} message]
    set text [expr {[file exists $out] ? [datasheet::read_text $out] : ""}]
    return [list $code $text $message]
}

# Cells of the list-table row whose first cell is first.
proc table_row {text first} {
    set cells {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^   \* - (.*)$} $line -> cell]} {
            if {$inside} break
            if {$cell eq $first} {
                set inside 1
                lappend cells $cell
            }
        } elseif {$inside && [regexp {^     - (.*)$} $line -> cell]} {
            lappend cells $cell
        } elseif {$inside} {
            break
        }
    }
    return $cells
}

proc test_row {text} {
    return [datasheet::spec_row [dict create {*}$text] test]
}

set datasheet_good [run_generator [file join $datasheet_cases datasheet_run]]

# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

test config-1 {included rows come first, in their order} -body {
    set parsed [datasheet::read_config [file join $datasheet_root $datasheet_config]]
    list [dict keys [dict get $parsed spec]] [dict keys [dict get $parsed corner]]
} -result {{function ref_slowest accuracy_1pct trim model_agreement logic_reset logic_setup powerdown repeatability counter_clock_passives} {tt ss ff}}

test config-2 {limits read as the specification gives them} -body {
    set parsed [datasheet::read_config [file join $datasheet_root $datasheet_config]]
    lmap name {function ref_slowest trim accuracy_1pct} {
        datasheet::limit_text [dict get $parsed spec $name]
    }
} -result {{at most 1.5 counts} {at least 200 MHz} {90 to 110 counts} {at most 0.08 % points}}

test config-3 {a line of a row that cannot be read fails} -body {
    set path [makeFile "\[\[corner\]\]\nname = \"tt\"\n\n\[\[spec\]\]\nname = \"x\"\nfigure function.count_error\nmax = 1\n" garbled.toml]
    datasheet::read_config $path
} -returnCodes error -match glob -result {*line 6: cannot read*}

test config-4 {an unknown key, a split array, a missing include and a statistic fail} -body {
    set failed {}
    foreach {name text} {
        unknown   "\[\[spec\]\]\nname = \"x\"\nfigure = \"a.b\"\nmax = 1\nmaximum = 2\n"
        split     "\[\[spec\]\]\nname = \"x\"\nfigure = \"a.b\"\nmax = 1\ncorners = \[\"tt\",\n  \"ss\"\]\n"
        include   "include = \"tests/cases/datasheet_nothing.toml\"\n"
        statistic "\[\[spec\]\]\nname = \"x\"\nfigure = \"a.b\"\nmax = 1\nsamples = 3\nstatistic = \"mean\"\n"
        nolimit   "\[\[spec\]\]\nname = \"x\"\nfigure = \"a.b\"\n"
    } {
        lappend failed [catch {datasheet::read_config [makeFile $text $name.toml]}]
    }
    set failed
} -result {1 1 1 1 1}

# ----------------------------------------------------------------------------
# Worst figure
# ----------------------------------------------------------------------------

test worst-1 {a row with a max takes the greatest, in either order} -body {
    set row [test_row {name a figure b.c max 1.5}]
    list [datasheet::worst $row {{0.2 first} {0.9 second}}] [datasheet::worst $row {{0.9 first} {0.2 second}}]
} -result {{0.9 second} {0.9 first}}

test worst-2 {a row with a min takes the least, in either order} -body {
    set row [test_row {name a figure b.c min 200}]
    list [datasheet::worst $row {{243.0 cold} {224.4 hot}}] [datasheet::worst $row {{224.4 hot} {243.0 cold}}]
} -result {{224.4 hot} {224.4 hot}}

test worst-3 {a two-sided row takes the value nearer either limit, in either order} -body {
    set row [test_row {name a figure b.c min 90 max 110}]
    list [datasheet::worst $row {{91 low} {108 high}}] [datasheet::worst $row {{108 high} {91 low}}] \
         [datasheet::worst $row {{109.5 high} {90.8 low}}] [datasheet::worst $row {{90.8 low} {109.5 high}}]
} -result {{91 low} {91 low} {109.5 high} {109.5 high}}

test worst-4 {a row with no value fails} -body {
    datasheet::worst [test_row {name a figure b.c max 1}] {}
} -returnCodes error -match glob -result {*no value*}

# ----------------------------------------------------------------------------
# Conditions and logs
# ----------------------------------------------------------------------------

test condition-1 {signoff's conditions read as words} -body {
    list [datasheet::condition_text "passives_low=1 temp=-20 vdd=1.89" x] \
         [datasheet::condition_text "temp=27 vdd=1.8 sample 3" x] \
         [datasheet::condition_text "shift_pct=0.1" x] [datasheet::condition_text "" x]
} -result {{low passives, -20 C, 1.89 V} {27 C, 1.8 V, sample 3} {0.1 % shift} {}}

test condition-2 {a garbled condition fails} -body {
    list [catch {datasheet::condition_text "temp -20" x}] [catch {datasheet::condition_text "sample x" x}]
} -result {1 1}

test log-1 {figures and the bench's own notes are read} -body {
    set bench [datasheet::bench_log [makeFile "n1 = 90.5\nmodel: a note\ntrim_code = 13\n" good.log] {model: }]
    list [datasheet::log_figure $bench n1] [datasheet::log_figure $bench trim_code] [dict get $bench notes]
} -result {90.5 13 {{model: a note}}}

test log-2 {a stray line, a repeated, missing or unreadable figure fails} -body {
    set failed {}
    lappend failed [catch {datasheet::bench_log [makeFile "n1 = 90.5\nwhile executing\n" stray.log]}]
    set bench [datasheet::bench_log [makeFile "n1 = 90.5\nn1 = 91.5\n" twice.log]]
    lappend failed [catch {datasheet::log_figure $bench n1}] [catch {datasheet::log_figure $bench n2}]
    lappend failed [catch {datasheet::bench_log [makeFile "n1 = nan\n" nan.log]}]
    lappend failed [catch {datasheet::bench_log [file join [temporaryDirectory] no_such.log]}]
    set failed
} -result {1 1 1 1 1}

test csv-1 {quoted fields, doubled quotes and empty fields} -body {
    list [datasheet::csv_fields {a,"b,c",d} x] [datasheet::csv_fields {"say ""9""",2} x] [datasheet::csv_fields {a,,} x]
} -result {{a b,c d} {{say "9"} 2} {a {} {}}}

test csv-2 {an open quote or a stray quote fails} -body {
    list [catch {datasheet::csv_fields {a,"b} x}] [catch {datasheet::csv_fields {a,b"c} x}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Source of a row
# ----------------------------------------------------------------------------

proc source_case {beat_drawn netlists {bench function}} {
    set beat [expr {$beat_drawn ? [dict create layout beat.gds] : [dict create schematic beat.spice]}]
    set config [dict create \
        bench [dict create $bench [dict create cell {lipod_core lipod_beat}]] \
        cell  [dict create lipod_core [dict create layout core.gds] lipod_beat $beat]]
    set points [lmap netlist $netlists { list tt 0.2 $netlist }]
    datasheet::row_source $config [dict create name $bench bench $bench] $points
}

test source-1 {both cells drawn, marked configured or layout} -body {
    list [source_case 1 {configured configured}] [source_case 1 {layout configured}]
} -result {{extracted core and detector} {extracted core and detector}}

test source-2 {a schematic detector reads as one} -body {
    source_case 0 {schematic}
} -result {extracted core, schematic detector}

test source-3 {a mark that the cells contradict fails, in either case} -body {
    list [catch {source_case 1 {configured schematic}} first] $first \
         [catch {source_case 0 {configured}} second] $second
} -result {1 {datasheet: the run marks row function 'schematic' where its cells give 'layout or configured'} 1 {datasheet: the run marks row function 'configured' where its cells give 'schematic'}}

test source-4 {the power row names the routed logic} -body {
    source_case 1 {configured} power
} -result {extracted core and detector, routed logic}

test run-1 {the test run gives a file headed by its generator and run} -body {
    lassign $datasheet_good code text
    list $code [string match {.. Generated by tcl/datasheet.tcl from the sign-off run "test run"*} $text]
} -result {0 1}

test run-2 {each corner's worst, its condition, source and status} -body {
    lassign $datasheet_good code text
    lmap name {function ref_slowest accuracy_1pct trim model_agreement logic_reset logic_setup powerdown repeatability counter_clock_passives} {
        lrange [table_row $text "``$name``"] 3 end
    }
} -result {{0.51 0.38 0.15 {extracted core, schematic detector} met} {n/a {224.4 (105 C, 1.71 V)} n/a {extracted core, schematic detector} met} {{0.0098 (1.0 % shift)} {0.0244 (0.1 % shift)} {0.0274 (1.0 % shift)} {extracted core, schematic detector} met} {{90.46 (27 C, 1.8 V, sample 2)} {109.5 (27 C, 1.8 V, sample 1)} {92.26 (27 C, 1.8 V, sample 1)} {extracted core, schematic detector} met} {1.2 0.4 4.5 model missed} {0 n/a n/a RTL met} {0.123 n/a n/a flow met} {n/a n/a {1.47 (105 C, 1.89 V)} {extracted core, schematic detector} {stretch met}} {{not measured} {not measured} {not measured} {extracted core, schematic detector} {stretch not measured}} {n/a {3.113 (low passives, -20 C, 1.89 V)} n/a {extracted core, schematic detector} met}}

test run-3 {model, timing and trim tables} -body {
    lassign $datasheet_good code text
    list [table_row $text ``n_error``] [table_row $text ``ss``] [lindex [table_row $text ``core_area_um2``] 2] \
         [lrange [table_row $text tt] 2 3] [table_row $text ss] [lrange [table_row $text ff] 2 4]
} -result {{``n_error`` {model N against transistor N} counts 1.51 0.8 2.6} {``ss`` 0.123 0.2134 0.633} 4410.2 {{90.46 (sample 2)} {94.27 (sample 1)}} {ss 2 {90.80 (sample 2)} {109.50 (sample 1)} {22, 28} {2.68 to 3.05} none} {{92.26 (sample 1)} {96.87 (sample 2)} 8}}

test run-4 {a bench that did not run fails, unless its table is left out} -body {
    set run [fresh_run]
    file delete -force [file join $run spec model]
    set failed [run_generator $run]
    set leaving [run_generator $run -without model]
    list [lindex $failed 0] [lindex $failed 1] [string match "*model bench did not run*" [lindex $failed 2]] \
         [lindex $leaving 0] [string match "*model figures*left out*-without model*" [lindex $leaving 1]] \
         [llength [table_row [lindex $leaving 1] ``n_error``]]
} -result {1 {} 1 0 1 0}

test run-5 {a missing or garbled run table fails} -body {
    set failed {}
    foreach {file from to} {
        values.csv {function,ss,0.38} {function,ss,0.3x8}
        values.csv {row,where} {name,where}
        values.csv {function,ff,0.15,counts} {function,ff,0.15}
        values.csv {function,tt} {fnuction,tt}
        values.csv {0.51,counts} {0.51,count}
        values.csv {powerdown,ff temp=105 vdd=1.89,1.47,uA,schematic} {powerdown,ff temp=105 vdd=1.89,1.47,uA,layout}
        table.md   {met on the schematic (stretch)} {passed (stretch)}
        table.md   {| outputs unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |} {}
        table.md   {not measured (stretch)} {not measured}
        table.md   {| tt | 0.15 |} {| tt | 0.15 | x |}
    } {
        set run [fresh_run]
        edit_file [file join $run spec $file] $from $to
        lappend failed [lindex [run_generator $run] 0]
    }
    foreach file {values.csv table.md} {
        set run [fresh_run]
        file delete [file join $run spec $file]
        lappend failed [lindex [run_generator $run] 0]
    }
    set failed
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test run-6 {a status that its values contradict fails} -body {
    set run [fresh_run]
    edit_file [file join $run spec table.md] {| at most 1 |  | counts |  |  |  | not measured (stretch) |} \
        {| at most 1 | 0.5 | counts | tt | 0.5 | 0.5 | met (stretch) |}
    lindex [run_generator $run] 0
} -result 1

test run-7 {a garbled flow, model or trim log fails} -body {
    set failed {}
    foreach {file from to} {
        flow/tt/command.log                        {hold_slack_ss_ns = 0.2134} {}
        flow/tt/command.log                        {setup_slack_ff_ns} {setup_slack_xx_ns}
        model/ss/command.log                       {n_error = 0.8} {n_error = 0..8}
        model/ff/command.log                       {sweep_points = 41} {[Error] sweep_points}
    } {
        set run [fresh_run]
        edit_file [file join $run spec $file] $from $to
        lappend failed [lindex [run_generator $run] 0]
    }
    set run [fresh_run]
    edit_file [file join $run spec trim ss_temp_27_vdd_1.8_sample_2 command.log] {n1 = 90.8} "trim: a note\nn1 = 90.8"
    lappend failed [lindex [run_generator $run] 0]
    set run [fresh_run]
    file delete -force [file join $run spec trim ff_temp_27_vdd_1.8_sample_2]
    lappend failed [lindex [run_generator $run] 0]
    set run [fresh_run]
    file delete [file join $run spec flow tt command.log]
    lappend failed [lindex [run_generator $run] 0]
    set failed
} -result {1 1 1 1 1 1 1}

test run-8 {a sample that misses the window is named} -body {
    set run [fresh_run]
    set sample_log [file join $run spec trim ss_temp_27_vdd_1.8_sample_2 command.log]
    edit_file $sample_log {n1 = 90.8} "trim: high-side miss, code 31 still reads 88.40 counts, below 90\nn1 = 88.4"
    lindex [table_row [lindex [run_generator $run] 1] ss] end
} -result {sample 2 (high-side)}

test run-9 {wrong arguments give the usage} -body {
    list [catch {exec tclsh $datasheet_generator 2>@1} message] [string match usage:* $message] \
         [catch {exec tclsh $datasheet_generator -without bogus a b c 2>@1}]
} -result {1 1 1}

foreach path [glob -nocomplain -directory [temporaryDirectory] datasheet_run_* datasheet_figures.rst] {
    file delete -force $path
}
cleanupTests
