# ----------------------------------------------------------------------------
# plots.tcl : datasheet plots from a sign-off run
# ----------------------------------------------------------------------------
# tclsh tcl/plots.tcl RUN_FOLDER LABEL OUT_FOLDER
# RUN_FOLDER is signoff's folder of lipod.toml (build/signoff/lipod), LABEL
# names the run on every plot.

lappend auto_path [file dirname [file normalize [info script]]]
package require lipod
source [file join [file dirname [file normalize [info script]]] datasheet.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: plots.tcl RUN_FOLDER LABEL OUT_FOLDER"
    exit 2
}
lassign $argv run label out
set spec [file join $run spec]
set work [file join $out .plots]
file mkdir $work

set corners {tt ss ff}
set colours {tt "#1f4e9c" ss "#b03a2e" ff "#2e8b57"}

# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

proc figure_of {folder name} {
    ::datasheet::log_figure [::datasheet::bench_log [file join $folder command.log]] $name
}

# Rows of values.csv whose row name matches, as {where value} pairs.
proc row_values {spec row} {
    set path [file join $spec values.csv]
    set lines [split [string trim [::datasheet::read_text $path]] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "plots: values.csv has an unknown header"
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        lassign [::datasheet::csv_fields [string trimright $line \r] $path] name where value
        if {$name eq $row} {
            if {![::datasheet::is_number $value]} {
                error "plots: $row at $where is '$value'"
            }
            lappend found $where $value
        }
    }
    if {$found eq {}} {
        error "plots: values.csv has no row $row"
    }
    return $found
}

proc write_data {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        error "plots: gnuplot is not on PATH"
    }
    exec gnuplot << $script
}

set terminal "set terminal pngcairo size 900,420 font 'DejaVu Sans,10'"

# ----------------------------------------------------------------------------
# N and derived shift against stress shift
# ----------------------------------------------------------------------------
# Model sweep lines at each corner, transistor points from the shift runs.
# Both give a slowing as a negative shift, plotted here as a positive drop.

set lines_n {}
set lines_error {}
foreach corner $corners {
    set sweep [file join $spec model $corner lipod_model_sweep.csv]
    set rows [lipod::model_sweep_read $sweep]
    set data {}
    foreach row $rows {
        lappend data [format "%.5f %d %.5f" [expr {-[dict get $row true_pct]}] [dict get $row n2] \
            [expr {[dict get $row true_pct] - [dict get $row derived_pct]}]]
    }
    write_data [file join $work sweep_$corner.dat] $data

    set points {}
    foreach shift {0.1 1.0 3.0} {
        set folder [file join $spec shift ${corner}_shift_pct_$shift]
        set measured [expr {-[figure_of $folder measured_pct]}]
        set derived  [expr {-[figure_of $folder derived_pct]}]
        lappend points [format "%.5f %d %.5f" $measured [figure_of $folder n2] [expr {$derived - $measured}]]
    }
    write_data [file join $work shift_$corner.dat] $points
    set colour [dict get $colours $corner]
    lappend lines_n "'$work/sweep_$corner.dat' using 1:2 with lines lw 2 lc rgb '$colour' title '$corner model'" \
        "'$work/shift_$corner.dat' using 1:2 with points pt 7 ps 1.2 lc rgb '$colour' title '$corner extracted'"
    lappend lines_error "'$work/sweep_$corner.dat' using 1:3 with lines lw 2 lc rgb '$colour' notitle" \
        "'$work/shift_$corner.dat' using 1:3 with points pt 7 ps 1.2 lc rgb '$colour' notitle"
}

gnuplot "
$terminal
set output '[file join $out lipod_shift.png]'
set multiplot layout 1,2 title 'Count and derived shift against stress-frequency drop ($label)'
set grid
set xlabel 'stress-frequency drop (%)'
set ylabel 'N2 (counts)'
set key top right
plot [join $lines_n ,]
set ylabel 'derived less true shift (% points)'
set key off
set yrange \[-0.35:0.35\]
set arrow from 0,0.08 to 1,0.08 nohead dt 2 lc rgb 'black'
set arrow from 0,-0.08 to 1,-0.08 nohead dt 2 lc rgb 'black'
set arrow from 1,0.3 to 3,0.3 nohead dt 2 lc rgb 'black'
set arrow from 1,-0.3 to 3,-0.3 nohead dt 2 lc rgb 'black'
plot [join $lines_error ,]
unset multiplot
"

# ----------------------------------------------------------------------------
# Reference frequency against supply and temperature
# ----------------------------------------------------------------------------
# Model lines at code 0 from each corner's fitted parameters, and the ring
# bench's code-0 points at the slow and fast corners.

set lines {}
foreach corner $corners {
    set params [lipod::model_params_read [file join $spec model $corner lipod_model.params]]
    set colour [dict get $colours $corner]
    foreach vdd {1.71 1.89} dash {1 2} {
        set data {}
        for {set temp -20} {$temp <= 105} {incr temp 5} {
            lappend data [format "%d %.3f" $temp [expr {[lipod::model_ref_hz $params $vdd $temp 0] * 1e-6}]]
        }
        write_data [file join $work ref_${corner}_$vdd.dat] $data
        lappend lines "'$work/ref_${corner}_$vdd.dat' using 1:2 with lines lw 2 dt $dash lc rgb '$colour' title '$corner $vdd V model'"
    }
    if {$corner eq "tt"} continue
    set points {}
    foreach temp {-20 105} {
        foreach vdd {1.71 1.89} {
            set folder [file join $spec ring ${corner}_temp_${temp}_vdd_$vdd]
            lappend points [format "%d %.3f" $temp [figure_of $folder f_ref_max_mhz]]
        }
    }
    write_data [file join $work ring_$corner.dat] $points
    lappend lines "'$work/ring_$corner.dat' using 1:2 with points pt 7 ps 1.2 lc rgb '$colour' title '$corner extracted'"
}

gnuplot "
$terminal
set output '[file join $out lipod_ring.png]'
set title 'Reference ring at code 0 against temperature ($label)'
set grid
set xlabel 'temperature (C)'
set ylabel 'f_{ref} (MHz)'
set key outside right
plot [join $lines ,]
"

# ----------------------------------------------------------------------------
# N1 after trim over the mismatch samples
# ----------------------------------------------------------------------------

set lines {}
set offset 0
foreach corner $corners {
    set data {}
    foreach {where value} [row_values $spec trim] {
        if {![regexp "^$corner .*sample (\\d+)$" $where -> sample]} continue
        lappend data [format "%d %.3f" [expr {$offset + $sample}] $value]
    }
    if {$data eq {}} {
        error "plots: no trim samples at $corner"
    }
    write_data [file join $work trim_$corner.dat] $data
    lappend lines "'$work/trim_$corner.dat' using 1:2 with points pt 7 ps 1.4 lc rgb '[dict get $colours $corner]' title '$corner'"
    incr offset 10
}

gnuplot "
$terminal
set output '[file join $out lipod_trim.png]'
set title 'N1 after the trim search, mismatch samples at 1.8 V and 27 C ($label)'
set grid
set xlabel 'sample (tt 1-10, ss 11-20, ff 21-30)'
set ylabel 'N1 (counts)'
set yrange \[85:115\]
set xrange \[0:31\]
set arrow from 0,90 to 31,90 nohead dt 2 lc rgb 'black'
set arrow from 0,110 to 31,110 nohead dt 2 lc rgb 'black'
set key top right
plot [join $lines ,]
"

file delete -force $work
