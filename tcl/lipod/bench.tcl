# ----------------------------------------------------------------------------
# bench.tcl : whole-circuit runs in one ngspice session
# ----------------------------------------------------------------------------

namespace eval ::lipod::bench {
    namespace export measure
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable channel {}
    variable corner {}
    variable step 30p

    # sources at the supply of the count logic's side, set by logic_fixture
    variable supplies {vvdd vvlogic}

    # ring nodes by reference and stress ring
    variable outputs {xdut.ref_out xdut.str_out}
    variable stages  {xdut.xcore.xring_ref_ring1 xdut.xcore.xring_str_ring1}
}

# ----------------------------------------------------------------------------
# Corner from signoff
# ----------------------------------------------------------------------------

proc ::lipod::bench::corner {} {
    variable corner
    set corner [dict create]
    foreach {key name} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST dir SIGNOFF_DIR
                        vdd SIGNOFF_VDD temp SIGNOFF_TEMP vstress SIGNOFF_VSTRESS
                        process SIGNOFF_PROCESS name SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "lipod: $name is not set" {} {LIPOD ENV}
        }
        dict set corner $key $::env($name)
    }
    foreach key {header netlist} {
        if {![file readable [dict get $corner $key]]} {
            error "lipod: [dict get $corner $key] cannot be read" {} {LIPOD ENV}
        }
    }
    return $corner
}

proc ::lipod::bench::parameter {name {default {}}} {
    set variable SIGNOFF_[string toupper $name]
    if {[info exists ::env($variable)] && $::env($variable) ne ""} {
        return $::env($variable)
    }
    if {$default eq {}} {
        error "lipod: $variable is not set" {} {LIPOD ENV}
    }
    return $default
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# The fixture's fields are filled in and lipod_top.spice, the level above
# the leaf cells, is included after signoff's netlist of them.

proc ::lipod::bench::write_deck {title fields {fixture bench/whole.cir} {name lipod.sp}} {
    variable root
    variable corner
    set dir [dict get $corner dir]
    set path [file join $root $fixture]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![dict exists $fields <LOGIC>]} {
        dict set fields <LOGIC> [logic_fixture cosim]
    }
    set text [string map [list <LOGIC> [dict get $fields <LOGIC>]] $text]
    dict unset fields <LOGIC>
    dict set fields <ROUTED> [file join $root build flow lipod_count_routed.spice]
    dict set fields <COSIM> [file join $root build cosim lipod_count_cosim.so]
    if {![dict exists $fields <DC>]} {
        dict set fields <DC> "0 0 1 0"
    }
    set text [string map $fields $text]
    if {[regexp {<[A-Z_]+>} $text field]} {
        error "lipod: field $field of $fixture is not filled in" {} {LIPOD DECK}
    }

    set deck [file join $dir $name]
    set out [open $deck w]
    puts $out "* $title"
    puts $out ".include [dict get $corner header]"
    if {[parameter passives_low 0]} {
        # Passives crossed against the transistors: the kit's low resistor and
        # capacitor parameters are read after the corner's own, which they
        # replace, because ngspice keeps the last value of a parameter.
        set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
        puts $out ".include [file join $kit parameters_res_low.spice]"
        puts $out ".include [file join $kit parameters_cap_low.spice]"
    }
    puts $out ".include [dict get $corner netlist]"
    puts $out ".include [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]"
    puts $out ".include [file join $root spice lipod_top.spice]"
    puts $out $text
    puts $out ".end"
    close $out

    # XSPICE devices make ngspice cut trtol from 7 to 1, which halves the step
    # on the rings and no more than matches a 5 ps reference run; xtrtol puts
    # it back, and the 30 ps step bound keeps both ring periods within 0.1 %.
    set init [open [file join $dir .spiceinit] w]
    puts $init "set num_threads=1\nset xtrtol=7\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    close $init
    return $deck
}

# The count logic for whole.cir's <LOGIC> field: cosim, the RTL in d_cosim,
# or routed, the routed netlist on transistors with its own supply vvcount.

proc ::lipod::bench::logic_fixture {kind} {
    variable root
    variable supplies
    if {$kind ni {cosim routed}} {
        error "lipod: count logic '$kind' is neither cosim nor routed" {} {LIPOD ARGS}
    }
    set path [file join $root bench logic_$kind.cir]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set supplies [expr {$kind eq "routed" ? {vvdd vvlogic vvcount} : {vvdd vvlogic}}]
    return $text
}

# Fixture fields for stress mode from t_stress, then measure mode from
# t_meas, as in the field: the measurement starts with the reference rail
# clamped and the stress ring running from vstress.

# Given t_off, measure falls again there and the rings stop.

proc ::lipod::bench::stress_then_measure {t_stress t_meas {t_off {}}} {
    set edge 0.1e-9
    set meas "0 0 $t_meas 0 [expr {$t_meas + $edge}] {vdd}"
    if {$t_off ne {}} {
        append meas " $t_off {vdd} [expr {$t_off + $edge}] 0"
    }
    return [dict create \
        <STRESS> "0 0 $t_stress 0 [expr {$t_stress + $edge}] {vdd} $t_meas {vdd} [expr {$t_meas + $edge}] 0" \
        <MEAS>   $meas]
}

# The same from DC stress: dc rises at half t_stress, while stress is still
# low, and stays high through the measurement, which meas must override.

proc ::lipod::bench::dc_stress_then_measure {t_stress t_meas {t_off {}}} {
    set t_dc [expr {$t_stress / 2.0}]
    set fields [stress_then_measure $t_stress $t_meas $t_off]
    dict set fields <DC> "0 0 $t_dc 0 [expr {$t_dc + 0.1e-9}] {vdd}"
    return $fields
}

# Deck for ring periods: measure mode from power-down at 5 ns, the rings
# measured over 40 ns after 25 ns of settling. Returns the deck and the
# window.

proc ::lipod::bench::ring_deck {title} {
    set t_meas 5e-9
    set from   [expr {$t_meas + 25e-9}]
    set stop   [expr {$from + 40e-9}]
    set deck [write_deck $title [dict create \
        <STRESS> "0 0 1 0" \
        <MEAS>   "0 0 $t_meas 0 [expr {$t_meas + 0.1e-9}] {vdd}"]]
    return [dict create deck $deck from $from stop $stop]
}

# Subcircuits of signoff's netlist of the leaf cells, as lipod::read_netlist
# gives them.

proc ::lipod::bench::netlist_cells {} {
    variable corner
    set channel [open [dict get $corner netlist] r]
    set cells [::lipod::read_netlist [read $channel]]
    close $channel
    return $cells
}

# One ring's devices in signoff's netlist, found by connectivity and held
# against the ring's own schematic (count and summed width of each type).

proc ::lipod::bench::ring_devices {ring} {
    set found [::lipod::ring_devices [netlist_cells] $ring]
    set expected [::lipod::device_totals [schematic_ring]]
    set totals [::lipod::check_totals [::lipod::device_totals $found] $expected]
    return [dict create devices $found totals $totals]
}

# The devices of that ring that stand under gate bias in DC stress, held
# against the same rule on the ring's schematic.

proc ::lipod::bench::dc_devices {ring} {
    set found [::lipod::dc_stressed [::lipod::ring_devices [netlist_cells] $ring] $ring]
    set expected [::lipod::device_totals [::lipod::dc_stressed [schematic_ring] $ring x]]
    set totals [::lipod::check_totals [::lipod::device_totals $found] $expected]
    return [dict create devices $found totals $totals]
}

proc ::lipod::bench::schematic_ring {} {
    variable root
    set path [file join $root build xschem lipod_ring.spice]
    if {![file readable $path]} {
        error "lipod: $path cannot be read" {} {LIPOD ENV}
    }
    set channel [open $path r]
    set schematic [::lipod::read_netlist [read $channel]]
    close $channel
    return [::lipod::kit_devices $schematic lipod_ring x]
}

# ----------------------------------------------------------------------------
# Session
# ----------------------------------------------------------------------------
# ngspice runs in pipe mode, so one process (one mismatch sample) serves the
# trim search and the measurement. Each command is followed by an echo of a
# marker that ends its output.

proc ::lipod::bench::open_session {deck} {
    variable channel
    variable corner
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "lipod: ngspice is not on PATH" {} {LIPOD TOOL}
    }
    set here [pwd]
    cd [dict get $corner dir]
    set channel [open "|$ngspice -p [file tail $deck] 2>@1" r+]
    cd $here
    fconfigure $channel -buffering line
    command "set num_threads=1"
    return $channel
}

proc ::lipod::bench::command {text} {
    variable channel
    variable corner
    set log [open [file join [dict get $corner dir] session.log] a]
    puts $channel $text
    puts $channel "echo @@lipod-end@@"
    set output {}
    while {1} {
        if {[gets $channel line] < 0} {
            close $log
            error "lipod: ngspice ended during '$text'" {} {LIPOD RUN}
        }
        if {[string trim $line] eq "@@lipod-end@@"} break
        puts $log $line
        lappend output $line
        if {[regexp -nocase {^\s*(error|fatal)\y|singular matrix|timestep too small|doAnalyses: TRAN} $line]} {
            close $log
            error "lipod: ngspice reported '$line' during '$text'" {} {LIPOD RUN}
        }
    }
    close $log
    return [join $output \n]
}

proc ::lipod::bench::close_session {} {
    variable channel
    if {$channel ne {}} {
        puts $channel quit
        catch {close $channel}
        set channel {}
    }
}

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

proc ::lipod::bench::conditions {vdd temp} {
    variable supplies
    command "option temp=$temp"
    foreach source $supplies {
        command "alter $source dc=$vdd"
    }
}

proc ::lipod::bench::set_code {code vdd} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "lipod: trim code '$code' is not 0 to 31" {} {LIPOD ARGS}
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
        command "alter vt$bit dc=$level"
    }
}

# ----------------------------------------------------------------------------
# Ring count from periods
# ----------------------------------------------------------------------------
# Runs one transient to stop and takes both ring periods between from and
# stop, at half the supply. With whole_beats the periods are taken over
# whole beats only, where one fits, as the count logic takes them.

# ring_count reads the rings' first buffer outputs, which the whole-circuit
# benches time. Every window shorter than a beat is read at the first stage
# nodes by stage_count instead, because the detector's load on the outputs
# moves their edges as it toggles (doc/failures/ring_window_output_load.rst).

proc ::lipod::bench::ring_count {stop from vdd {step {}} {whole_beats 0} {until_done 0}} {
    variable outputs
    _ring_periods $outputs $stop $from $vdd $step $whole_beats $until_done
}

proc ::lipod::bench::stage_count {stop from vdd {whole_beats 0}} {
    variable stages
    _ring_periods $stages $stop $from $vdd {} $whole_beats 0
}

# Every node that either count reads, for a bench's save command.
proc ::lipod::bench::ring_vectors {} {
    variable outputs
    variable stages
    join [lmap node [concat $outputs $stages] {string cat v( $node )}]
}

proc ::lipod::bench::_ring_periods {nodes stop from vdd step whole_beats until_done} {
    variable corner
    if {$step eq {}} {
        set step $::lipod::bench::step
    }
    if {$until_done} {
        transient_to_done $stop $step $vdd
    } else {
        command "tran $step $stop"
    }
    lassign $nodes node_ref node_str
    set file [file join [dict get $corner dir] rings.txt]
    command "wrdata $file v($node_ref) v($node_str)"
    lassign [::lipod::read_wave $file 1] times reference
    lassign [::lipod::read_wave $file 3] times stress
    set level [expr {$vdd / 2.0}]
    set edges_ref [::lipod::crossings $times $reference $level rise]
    set edges_str [::lipod::crossings $times $stress $level rise]
    set used_ref [_after $edges_ref $from]
    set used_str [_after $edges_str $from]
    set until {}
    if {$whole_beats} {
        set until [::lipod::beat_window $edges_ref $edges_str $from]
        if {$until ne {}} {
            set used_ref [_before $used_ref $until]
            set used_str [_before $used_str $until]
        }
    }
    set period_ref [::lipod::mean_period $used_ref]
    set period_str [::lipod::mean_period $used_str]
    set result [dict create period_ref $period_ref period_stress $period_str \
                    gap [expr {1.0 - $period_ref / $period_str}] whole_beats [expr {$until ne {}}] \
                    edges_ref $edges_ref edges_stress $edges_str]
    if {$period_str > $period_ref} {
        dict set result n [::lipod::count_from_periods $period_ref $period_str]
    }
    return $result
}

# A whole-circuit run pauses once done rises and resumes for 2 ns more, so
# that the latched outputs settle; it goes on to stop if done never rises.
# ngspice keeps a breakpoint until it is deleted.

proc ::lipod::bench::transient_to_done {stop step vdd} {
    set half [expr {$vdd / 2.0}]
    command "stop when v(done) > $half"
    set output [command "tran $step $stop"]
    command "delete all"
    if {![string match "*simulation interrupted*" $output]} {
        return
    }
    set paused [measure "when v(done)=$half rise=1" t_pause]
    set until [expr {min($stop, $paused + 2e-9)}]
    command "stop when time > $until"
    command "resume"
    command "delete all"
}

proc ::lipod::bench::_after {edges from} {
    set kept {}
    foreach edge $edges {
        if {$edge >= $from} { lappend kept $edge }
    }
    return $kept
}

proc ::lipod::bench::_before {edges until} {
    set kept {}
    foreach edge $edges {
        if {$edge <= $until} { lappend kept $edge }
    }
    return $kept
}

# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------
# The search runs at 1.8 V and 27 C on this corner's process and sample, and
# the corner's own supply and temperature are set back afterwards. Every
# code is judged on the window from from to stop.

proc ::lipod::bench::trim {stop from {must_reach 1}} {
    variable corner
    conditions 1.8 27
    set found [::lipod::trim_search [list ::lipod::bench::trim_run $stop $from]]
    if {$must_reach && ![dict get $found reached]} {
        error "lipod: trim reached no count of 90 (code [dict get $found code], gap [dict get $found gap])" {} {LIPOD TRIM}
    }
    conditions [dict get $corner vdd] [dict get $corner temp]
    set_code [dict get $found code] [dict get $corner vdd]
    return $found
}

proc ::lipod::bench::trim_run {stop from code} {
    set_code $code 1.8
    dict get [stage_count $stop $from 1.8] gap
}

# ----------------------------------------------------------------------------
# Measures on the last transient
# ----------------------------------------------------------------------------

proc ::lipod::bench::measure {text name} {
    return [dict get [::lipod::figures [command "meas tran $name $text"] $name] $name]
}

# Time of done and the latched count and overflow flag just after it. A run
# in which done never rises fails here.

proc ::lipod::bench::latched {vdd} {
    set half [expr {$vdd / 2.0}]
    set t_done [measure "when v(done)=$half rise=1" t_done]
    set after [expr {$t_done + 1e-9}]
    set count 0
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        set count [expr {2 * $count + ([measure "find v(n$bit) at=$after" bit$bit] > $half)}]
    }
    set overflow [expr {[measure "find v(ovf) at=$after" flag_ovf] > $half}]
    return [dict create t_done $t_done count $count overflow $overflow]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc ::lipod::bench::figure {name value} {
    if {![string is double -strict $value]} {
        error "lipod: figure $name is '$value'" {} {LIPOD RUN}
    }
    puts [format "%s = %.6g" $name $value]
    flush stdout
}

# ----------------------------------------------------------------------------
# CPU time
# ----------------------------------------------------------------------------
# ngspice's rusage in this build prints elapsed time under its CPU keywords,
# so CPU time is read from /proc/self/stat instead. It covers the bench
# process and every child that it has waited for (ngspice sessions, batch
# runs, Icarus), so every session must be closed first.

proc ::lipod::bench::cpu_seconds {stat ticks} {
    if {![string is integer -strict $ticks] || $ticks <= 0} {
        error "lipod: clock ticks '$ticks' is not a positive integer" {} {LIPOD ARGS}
    }
    set close [string last ")" $stat]
    if {$close < 0} {
        error "lipod: process status has no command name" {} {LIPOD ARGS}
    }
    set fields [regexp -all -inline {\S+} [string range $stat [expr {$close + 1}] end]]
    set times [lrange $fields 11 14]
    if {[llength $times] != 4} {
        error "lipod: process status ends before its CPU times" {} {LIPOD ARGS}
    }
    set total 0
    foreach value $times {
        if {![string is integer -strict $value] || $value < 0} {
            error "lipod: process status holds the CPU time '$value'" {} {LIPOD ARGS}
        }
        incr total $value
    }
    return [expr {double($total) / $ticks}]
}

proc ::lipod::bench::cpu_figure {} {
    close_session
    set ticks [string trim [exec getconf CLK_TCK]]
    set channel [open /proc/self/stat r]
    set stat [read $channel]
    close $channel
    figure cpu_s [cpu_seconds $stat $ticks]
}
