# ----------------------------------------------------------------------------
# datasheet.tcl : datasheet tables from a sign-off run
# ----------------------------------------------------------------------------
# tclsh tcl/datasheet.tcl ?-without TABLE? ?-config FILE? RUN_FOLDER LABEL OUT
#
# RUN_FOLDER is signoff's folder of the configuration (build/signoff/lipod
# after signoff run signoff/lipod.toml), LABEL names the run in every table
# and OUT is the RST file written (doc/datasheet_figures.rst). -config reads
# the rows from another configuration, with paths from the project's root as
# signoff takes them. -without model, flow or trim, repeated as needed,
# leaves that bench's table out and says so in OUT. It serves only while a
# bench has not run, and the datasheet's own run must have every bench.

namespace eval ::datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable spec_keys {
        name figure min max unit about corners at stretch samples reason statistic cell out_of_reach
    }
    variable read_blocks {spec corner cell bench}
    variable cell_words  {lipod_core core lipod_beat detector}

    # benches that run the routed count logic on transistors
    variable routed_benches {power}
    variable leaveable   {model flow trim}

    # model bench figures
    variable model_figures {
        trim_code            {trim code found at the corner}                    code
        n_transistor         {N of the extracted core over the 40 ns window}    counts
        n_model              {N latched by the logic around the model}          counts
        n_fit                {N from the fitted equations}                      counts
        n_error              {model N against transistor N}                     counts
        f_ref_error_ppm      {reference frequency, model against transistors}   ppm
        fit_residual_ppm     {reference-period fit, worst residual}             ppm
        gap_residual_ppm     {ring-gap fit, worst residual}                     ppm
        shift_residual_ppm   {threshold-shift fit, worst residual}              ppm
        shift_3pct_mv        {threshold shift for a 3 % stress-frequency drop}  mV
        sweep_points         {points of the shift sweep}                        points
        sweep_error_1pct_pts {sweep, worst shift error up to 1 %}               {% points}
        sweep_error_3pct_pts {sweep, worst shift error up to 3 %}               {% points}
    }

    # flow bench figures of the routed design
    variable flow_figures {
        cells              {standard cells}                                   cells
        cell_area_um2      {cell area}                                        um2
        core_area_um2      {core area}                                        um2
        drc_markers        {detailed-route DRC markers}                       markers
        opens              {open nets}                                        nets
        antenna_violations {antenna violations, nets and pins}                violations
        route_violations   {markers, opens and antenna violations together}   violations
    }
}

# ----------------------------------------------------------------------------
# Files and numbers
# ----------------------------------------------------------------------------

proc ::datasheet::fail {message} {
    error "datasheet: $message" {} {DATASHEET}
}

proc ::datasheet::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Tcl reads nan and inf as doubles, which no figure may be.
proc ::datasheet::is_number {text} {
    expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}
}

proc ::datasheet::number_text {value} {
    if {$value == round($value) && abs($value) < 1e9} {
        return [format %.0f $value]
    }
    if {abs($value) >= 1000} {
        return [format %.1f $value]
    }
    return [format %.4g $value]
}

# One line of CSV as Python's csv module writes it: a field is quoted when
# it holds a comma or a quote, and a quote inside it is doubled.
proc ::datasheet::csv_fields {line where} {
    set fields {}
    set rest $line
    while 1 {
        if {[string index $rest 0] eq "\""} {
            if {![regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $rest -> field comma rest]} {
                fail "$where: unreadable quoted field in '$line'"
            }
            set field [string map {\"\" \"} $field]
        } else {
            if {![regexp {^([^,"]*)(,|$)(.*)$} $rest -> field comma rest]} {
                fail "$where: stray quote in '$line'"
            }
        }
        lappend fields $field
        if {$comma eq ""} {
            return $fields
        }
    }
}

# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------
# Enough of signoff's TOML for the [[spec]], [[corner]], [[cell]] and
# [[bench]] blocks, whose every line must read as key = value on one line.
# Lines of other tables are passed over, and an include is read where it
# stands, so included rows come first as in signoff's own table.

proc ::datasheet::toml_value {text where} {
    set text [string trim $text]
    if {[string index $text 0] eq "\""} {
        if {![regexp {^"([^"\\]*)"\s*(?:#.*)?$} $text -> string]} {
            fail "$where: unreadable string $text"
        }
        return $string
    }
    regsub {\s*#[^"\]\}]*$} $text {} text
    if {[is_number $text]} {
        return $text
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        set rest [string trim $inner]
        while {$rest ne ""} {
            if {![regexp {^("[^"\\]*"|[^,"\[\]\{\}]+)\s*(,\s*|$)(.*)$} $rest -> item comma rest]} {
                fail "$where: unreadable array $text"
            }
            lappend items [toml_value $item $where]
            set rest [string trim $rest]
        }
        return $items
    }
    if {[regexp {^\{[^\{\}]*\}$} $text]} {
        return $text
    }
    fail "$where: unreadable value $text"
}

proc ::datasheet::read_config {path {config {}} {seen {}}} {
    variable root
    variable read_blocks
    variable spec_keys

    if {$config eq {}} {
        set config [dict create spec {} corner {} cell {} bench {}]
    }
    if {[file normalize $path] in $seen} {
        fail "$path includes itself"
    }
    lappend seen [file normalize $path]

    set block {}
    set entry {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set where "$path line $number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        if {[regexp {^\[\[(\w+)\]\]\s*(?:#.*)?$} $line -> name] ||
            [regexp {^\[([\w.]+)\]\s*(?:#.*)?$} $line -> name]} {
            set config [close_block $config $block $entry $where]
            set block [expr {[string match {\[\[*} $line] && $name in $read_blocks ? $name : "other"}]
            set entry [dict create]
            continue
        }
        if {$block eq "other"} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(\S.*)$} $line -> key text]} {
            fail "$where: cannot read '$line'"
        }
        set value [toml_value $text $where]

        if {$block eq {}} {
            if {$key eq "include"} {
                foreach included $value {
                    set config [read_config [file join $root $included] $config $seen]
                }
            }
            continue
        }
        if {$block eq "spec" && $key ni $spec_keys} {
            fail "$where: unknown key $key in a \[\[spec\]\] row"
        }
        if {[dict exists $entry $key]} {
            fail "$where: $key given twice"
        }
        dict set entry $key $value
    }
    return [close_block $config $block $entry "$path end"]
}

proc ::datasheet::close_block {config block entry where} {
    if {$block in {{} other}} {
        return $config
    }
    if {![dict exists $entry name]} {
        fail "$where: a \[\[$block\]\] block has no name"
    }
    set name [dict get $entry name]
    if {$block eq "spec"} {
        set entry [spec_row $entry $where]
    }
    if {[dict exists $config $block $name]} {
        fail "$where: a second \[\[$block\]\] named $name"
    }
    dict set config $block $name $entry
    return $config
}

proc ::datasheet::spec_row {entry where} {
    set name [dict get $entry name]
    if {![dict exists $entry figure] || ![regexp {^(\w+)\.\w+$} [dict get $entry figure] -> bench]} {
        fail "$where: row $name has no figure of the form BENCH.NAME"
    }
    dict set entry bench $bench
    foreach key {min max} {
        if {[dict exists $entry $key] && ![is_number [dict get $entry $key]]} {
            fail "$where: row $name has $key [dict get $entry $key]"
        }
    }
    if {![dict exists $entry min] && ![dict exists $entry max]} {
        fail "$where: row $name has neither min nor max"
    }
    if {[dict exists $entry statistic] && [dict get $entry statistic] ne "worst"} {
        fail "$where: row $name takes the [dict get $entry statistic] of its samples, which these tables do not show"
    }
    foreach {key default} {unit {} about {} stretch 0 samples 0} {
        if {![dict exists $entry $key]} {
            dict set entry $key $default
        }
    }
    if {![string is integer -strict [dict get $entry samples]]} {
        fail "$where: row $name has samples [dict get $entry samples]"
    }
    if {![string is boolean -strict [dict get $entry stretch]]} {
        fail "$where: row $name has stretch [dict get $entry stretch]"
    }
    return $entry
}

# Corners of a row: its own list, or with samples and none the typical
# corner alone, as signoff runs it.
proc ::datasheet::row_corners {config row} {
    set known [dict keys [dict get $config corner]]
    if {[dict exists $row corners]} {
        set corners [dict get $row corners]
    } elseif {[dict get $row samples] > 0} {
        set corners {}
        dict for {name corner} [dict get $config corner] {
            if {[dict exists $corner process] && [dict get $corner process] eq "tt"} {
                set corners [list $name]
                break
            }
        }
    } else {
        set corners $known
    }
    foreach corner $corners {
        if {$corner ni $known} {
            fail "row [dict get $row name] names corner $corner, which the configuration lacks"
        }
    }
    if {![llength $corners]} {
        fail "row [dict get $row name] has no corner"
    }
    return $corners
}

proc ::datasheet::limit_text {row} {
    set unit [dict get $row unit]
    set bounds {}
    foreach key {min max} {
        lappend bounds [expr {[dict exists $row $key] ? [number_text [dict get $row $key]] : {}}]
    }
    lassign $bounds low high
    if {$low ne "" && $high ne ""} {
        set text "$low to $high"
    } elseif {$low ne ""} {
        set text "at least $low"
    } else {
        set text "at most $high"
    }
    return [string trim "$text $unit"]
}

# ----------------------------------------------------------------------------
# Worst figure
# ----------------------------------------------------------------------------
# The worst value has the least margin to the nearer limit, so a two-sided
# row is judged against whichever bound is closer. On a tie the first value
# stands.

proc ::datasheet::margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# points is a list of {value condition ...}. Returns the worst point.
proc ::datasheet::worst {row points} {
    if {![llength $points]} {
        fail "row [dict get $row name] has no value to judge"
    }
    set found [lindex $points 0]
    foreach point [lrange $points 1 end] {
        if {[margin $row [lindex $point 0]] < [margin $row [lindex $found 0]]} {
            set found $point
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Run tables
# ----------------------------------------------------------------------------

# values.csv, one line per row and condition. Returns {row {corner {value
# condition netlist} corner ...}}.
proc ::datasheet::read_values {path config} {
    set specs [dict get $config spec]
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        fail "$path has no header row,where,value,unit,netlist"
    }
    set found [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv_fields [string trimright $line \r] "$path line $number"]
        if {[llength $fields] != 5} {
            fail "$path line $number has [llength $fields] fields, 5 expected"
        }
        lassign $fields name where value unit netlist
        if {![dict exists $specs $name]} {
            fail "$path line $number names row '$name', which the configuration lacks"
        }
        set row [dict get $specs $name]
        if {![is_number $value]} {
            fail "$path line $number gives row $name the value '$value'"
        }
        if {$unit ne [dict get $row unit]} {
            fail "$path line $number gives row $name the unit '$unit', not '[dict get $row unit]'"
        }
        if {$netlist ni {schematic layout configured}} {
            fail "$path line $number has the netlist '$netlist'"
        }
        set corner [lindex [split $where] 0]
        if {$corner ni [row_corners $config $row]} {
            fail "$path line $number puts row $name at '$where', outside its corners"
        }
        set condition [condition_text [string trim [string range $where [string length $corner] end]] "$path line $number"]
        dict lappend found $name $corner [list $value $condition $netlist]
    }
    return $found
}

# Condition of a value as signoff writes it after the corner
# (passives_low=1 temp=-20 vdd=1.89 sample 3), in words.
proc ::datasheet::condition_text {text where} {
    set words {}
    set tokens [split $text]
    for {set index 0} {$index < [llength $tokens]} {incr index} {
        set token [lindex $tokens $index]
        if {$token eq ""} {
            continue
        }
        if {$token eq "sample"} {
            set sample [lindex $tokens [incr index]]
            if {![string is integer -strict $sample]} {
                fail "$where: sample '$sample' in '$text'"
            }
            lappend words "sample $sample"
        } elseif {[regexp {^(\w+)=(\S+)$} $token -> key value]} {
            switch -- $key {
                temp          { lappend words "$value C" }
                vdd           { lappend words "$value V" }
                shift_pct     { lappend words "$value % shift" }
                passives_low  { lappend words [expr {$value ? "low passives" : "typical passives"}] }
                default       { lappend words "$key $value" }
            }
        } else {
            fail "$where: cannot read the condition '$text'"
        }
    }
    return [join $words ", "]
}

# table.md gives each row's status, keyed by its about text (its name where
# it has none). Returns {row word}, the word being met, missed or not
# measured.
proc ::datasheet::read_status {path config} {
    set lines [split [string trim [read_text $path]] \n]
    if {[string trim [lindex $lines 0]] ne "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"} {
        fail "$path has an unknown header"
    }
    if {![regexp {^\|(---\|)+$} [string trim [lindex $lines 1]]]} {
        fail "$path has no rule under its header"
    }

    set keys [dict create]
    dict for {name row} [dict get $config spec] {
        set key [expr {[dict get $row about] ne "" ? [dict get $row about] : $name}]
        if {[dict exists $keys $key]} {
            fail "rows [dict get $keys $key] and $name share the text '$key'"
        }
        dict set keys $key $name
    }

    set found [dict create]
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set line [string trim $line]
        if {![regexp {^\|(.*)\|$} $line -> inner]} {
            fail "$path line $number is no table row"
        }
        set cells [lmap cell [split [string map {\\| \x01} $inner] |] {
            string trim [string map {\x01 |} $cell]
        }]
        if {[llength $cells] != 8} {
            fail "$path line $number has [llength $cells] cells, 8 expected"
        }
        set key [lindex $cells 0]
        if {![dict exists $keys $key]} {
            fail "$path line $number is a row that the configuration lacks: '$key'"
        }
        set name [dict get $keys $key]
        if {[dict exists $found $name]} {
            fail "$path gives row $name twice"
        }
        if {![regexp {^(met|missed|not measured)( on the schematic)?( \(stretch\))?$} [lindex $cells 7] -> word - stretch]} {
            fail "$path line $number has the status '[lindex $cells 7]'"
        }
        if {($stretch ne "") != [dict get $config spec $name stretch]} {
            fail "$path line $number and the configuration disagree on whether $name is a stretch row"
        }
        dict set found $name $word
    }
    foreach name [dict keys [dict get $config spec]] {
        if {![dict exists $found $name]} {
            fail "$path has no row $name"
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Bench logs
# ----------------------------------------------------------------------------
# A command.log holds the bench's name = value figures. Lines that start
# with one of the bench's own message prefixes are kept as notes, and any
# other line fails the table, because it means the bench did not end as
# it should.

proc ::datasheet::bench_log {path {prefixes {}}} {
    set figures [dict create]
    set notes {}
    foreach line [split [read_text $path] \n] {
        set line [string trimright $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![is_number $value]} {
                fail "$path prints $name = $value"
            }
            dict lappend figures $name $value
            continue
        }
        set known 0
        foreach prefix $prefixes {
            if {[string match "$prefix*" $line]} {
                set known 1
            }
        }
        if {!$known} {
            fail "$path holds a line that is no figure: '$line'"
        }
        lappend notes $line
    }
    return [dict create path $path figures $figures notes $notes]
}

proc ::datasheet::log_figure {log name} {
    set figures [dict get $log figures]
    if {![dict exists $figures $name]} {
        fail "[dict get $log path] prints no $name"
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        fail "[dict get $log path] prints $name [llength $values] times"
    }
    return [lindex $values 0]
}

# Corners of the rows that read a bench.
proc ::datasheet::bench_corners {config bench} {
    set corners {}
    dict for {name row} [dict get $config spec] {
        if {[dict get $row bench] eq $bench} {
            foreach corner [row_corners $config $row] {
                if {$corner ni $corners} {
                    lappend corners $corner
                }
            }
        }
    }
    if {![llength $corners]} {
        fail "no row of the configuration reads the $bench bench"
    }
    return [lsort -command [list corner_order $config] $corners]
}

proc ::datasheet::corner_order {config first second} {
    set known [dict keys [dict get $config corner]]
    expr {[lsearch $known $first] - [lsearch $known $second]}
}

proc ::datasheet::bench_ran {run bench} {
    set folder [file join $run spec $bench]
    if {![file isdirectory $folder]} {
        fail "the $bench bench did not run in $run ($folder is missing); -without $bench leaves its table out"
    }
    return $folder
}

# ----------------------------------------------------------------------------
# Source of a row
# ----------------------------------------------------------------------------
# The model bench gives "model", the logic bench "RTL" and the flow bench
# "flow". Every other bench simulates the whole circuit, whose cells are
# extracted where the configuration gives them a layout and schematic
# where it does not. signoff marks such a row "schematic" when any of its
# cells is, so a drawn core with a detector schematic reads "extracted core,
# schematic detector", and its netlist column must say so. With every cell
# drawn, a command bench's row is marked "configured", because the bench
# includes signoff's extracted netlists itself. The power bench adds the
# routed count logic on transistors.

proc ::datasheet::row_source {config row points} {
    variable cell_words
    variable routed_benches
    set bench [dict get $row bench]
    switch -- $bench {
        model { return model }
        logic { return RTL }
        flow  { return flow }
    }
    if {![dict exists $config bench $bench cell]} {
        fail "row [dict get $row name] reads bench $bench, which names no cell"
    }

    set drawn {}
    set plain {}
    foreach cell [dict get $config bench $bench cell] {
        if {![dict exists $config cell $cell]} {
            fail "bench $bench names cell $cell, which the configuration lacks"
        }
        set word [expr {[dict exists $cell_words $cell] ? [dict get $cell_words $cell] : $cell}]
        if {[dict exists $config cell $cell layout]} {
            lappend drawn $word
        } else {
            lappend plain $word
        }
    }
    set expected [expr {[llength $plain] ? {schematic} : {layout configured}}]
    foreach point $points {
        if {[lindex $point 2] ni $expected} {
            fail "the run marks row [dict get $row name] '[lindex $point 2]' where its cells give '[join $expected { or }]'"
        }
    }

    if {![llength $drawn]} {
        set source "schematic [join $plain { and }]"
    } elseif {![llength $plain]} {
        set source "extracted [join $drawn { and }]"
    } else {
        set source "extracted [join $drawn { and }], schematic [join $plain { and }]"
    }
    if {$bench in $routed_benches} {
        append source ", routed logic"
    }
    return $source
}

# ----------------------------------------------------------------------------
# RST
# ----------------------------------------------------------------------------

proc ::datasheet::rst_text {text} {
    set text [string map {\\ \\\\ * \\* ` \\` | \\|} $text]
    regsub -all {_(?=\s|$)} $text {\\_} text
    return $text
}

# A paragraph of plain words, wrapped.
proc ::datasheet::paragraph {text {width 76}} {
    set lines {}
    set line {}
    foreach word [split [regsub -all {\s+} [string trim $text] " "] " "] {
        if {$line ne {} && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line
    return [join $lines \n]
}

proc ::datasheet::literal {text} {
    return "``$text``"
}

# The title and the cells are already RST.
proc ::datasheet::list_table {title header rows} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set lead "   * - "
        foreach cell $row {
            lappend lines "$lead$cell"
            set lead "     - "
        }
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Electrical characteristics
# ----------------------------------------------------------------------------

proc ::datasheet::electrical_table {run label config} {
    set values [read_values [file join $run spec values.csv] $config]
    set status [read_status [file join $run spec table.md] $config]
    set corners [dict keys [dict get $config corner]]

    set rows {}
    dict for {name row} [dict get $config spec] {
        set measured [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
        set word [dict get $status $name]
        if {($word eq "not measured") != ([llength $measured] == 0)} {
            fail "row $name is '$word' in table.md against [expr {[llength $measured] / 2}] values in values.csv"
        }

        set points {}
        set cells [list [literal $name] [rst_text [dict get $row about]] [rst_text [limit_text $row]]]
        foreach corner $corners {
            if {$corner ni [row_corners $config $row]} {
                lappend cells n/a
                continue
            }
            set here {}
            foreach {where point} $measured {
                if {$where eq $corner} {
                    lappend here $point
                }
            }
            if {![llength $here]} {
                lappend cells "not measured"
                continue
            }
            lappend points {*}$here
            lassign [worst $row $here] value condition
            set text [number_text $value]
            if {$condition ne ""} {
                append text " ($condition)"
            }
            lappend cells [rst_text $text]
        }

        if {[dict get $row stretch]} {
            set word "stretch $word"
        }
        lappend cells [rst_text [row_source $config $row $points]] $word
        lappend rows $cells
    }

    set text [paragraph "The electrical characteristics of the sign-off run \"$label\" are
        listed in the following table. Each corner gives the worst figure over its
        conditions and mismatch samples, judged against the nearer limit, in the
        row's unit and with the condition where it was taken. A corner at which a
        row is not run is marked n/a."]
    append text \n\n [list_table "Electrical characteristics, sign-off run \"$label\"" \
        [list Row Description Limit {*}$corners Source Status] $rows]
    return $text
}

# ----------------------------------------------------------------------------
# Model figures
# ----------------------------------------------------------------------------

proc ::datasheet::model_table {run label config} {
    variable model_figures
    set folder [bench_ran $run model]
    set corners [bench_corners $config model]
    set logs [dict create]
    foreach corner $corners {
        dict set logs $corner [bench_log [file join $folder $corner command.log] {model: }]
    }

    set rows {}
    foreach {name about unit} $model_figures {
        set cells [list [literal $name] [rst_text $about] [rst_text $unit]]
        foreach corner $corners {
            lappend cells [number_text [log_figure [dict get $logs $corner] $name]]
        }
        lappend rows $cells
    }

    set text [paragraph "The model bench's figures at each corner of the sign-off run
        \"$label\" are listed in the following table."]
    append text \n\n [list_table "Model figures, sign-off run \"$label\"" [list Figure Description Unit {*}$corners] $rows]
    return $text
}

# ----------------------------------------------------------------------------
# Logic timing and routing
# ----------------------------------------------------------------------------
# The flow bench prints each pairing's slacks as setup_slack_PAIRING_ns,
# hold_slack_PAIRING_ns and pulse_slack_PAIRING_ns.

proc ::datasheet::flow_table {run label config} {
    variable flow_figures
    set folder [bench_ran $run flow]
    set corners [bench_corners $config flow]
    if {[llength $corners] != 1} {
        fail "the flow rows name the corners $corners, one expected"
    }
    set log [bench_log [file join $folder [lindex $corners 0] command.log]]

    set pairings {}
    foreach name [dict keys [dict get $log figures]] {
        if {[regexp {^setup_slack_(\w+)_ns$} $name -> pairing]} {
            lappend pairings $pairing
        }
    }
    if {![llength $pairings]} {
        fail "[dict get $log path] prints no pairing's setup slack"
    }

    set rows {}
    foreach pairing $pairings {
        set cells [list [literal $pairing]]
        foreach kind {setup hold pulse} {
            lappend cells [number_text [log_figure $log ${kind}_slack_${pairing}_ns]]
        }
        lappend rows $cells
    }
    set text [paragraph "The slack of the routed count logic at each Liberty pairing of
        the sign-off run \"$label\" is listed in the following table, in ns."]
    append text \n\n [list_table "Logic timing per pairing, sign-off run \"$label\"" \
        {Pairing {Setup slack} {Hold slack} {Pulse-width slack}} $rows]

    set rows {}
    foreach {name about unit} $flow_figures {
        lappend rows [list [literal $name] [rst_text $about] [number_text [log_figure $log $name]] [rst_text $unit]]
    }
    append text \n\n [paragraph "The routed design of the same run is described in the following
        table."] \n\n
    append text [list_table "Routed count logic, sign-off run \"$label\"" {Figure Description Value Unit} $rows]
    return $text
}

# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------
# Each sample runs in its own folder, CORNER_..._sample_K. A sample that
# misses the window prints which side it missed on.

proc ::datasheet::trim_table {run label config} {
    set folder [bench_ran $run trim]
    set row {}
    dict for {name entry} [dict get $config spec] {
        if {[dict get $entry bench] eq "trim"} {
            if {$row ne {}} {
                fail "rows [dict get $row name] and $name both read the trim bench"
            }
            set row $entry
        }
    }
    if {$row eq {}} {
        fail "no row of the configuration reads the trim bench"
    }
    set samples [dict get $row samples]
    if {$samples < 1} {
        fail "row [dict get $row name] runs no mismatch samples"
    }
    set corners [row_corners $config $row]

    # folders by corner, the longest corner name first
    set found [dict create]
    foreach corner $corners {
        dict set found $corner {}
    }
    foreach path [lsort [glob -nocomplain -type d -directory $folder *]] {
        set tail [file tail $path]
        set owner {}
        foreach corner $corners {
            if {[string match "${corner}_*" $tail] && [string length $corner] > [string length $owner]} {
                set owner $corner
            }
        }
        if {$owner eq {} || ![regexp {_sample_(\d+)$} $tail -> sample]} {
            fail "$path is no sample of a corner of row [dict get $row name]"
        }
        dict lappend found $owner [list $sample [bench_log [file join $path command.log] {trim: }]]
    }

    set rows {}
    foreach corner $corners {
        set runs [lsort -integer -index 0 [dict get $found $corner]]
        if {[llength $runs] != $samples} {
            fail "trim ran [llength $runs] samples at $corner, $samples expected"
        }
        set counts {}
        set codes {}
        set gaps {}
        set misses {}
        foreach pair $runs {
            lassign $pair sample log
            lappend counts [list [log_figure $log n1] $sample]
            lappend codes [number_text [log_figure $log trim_code]]
            lappend gaps [log_figure $log gap_code0_pct]
            foreach note [dict get $log notes] {
                if {![regexp {^trim: (low-side|high-side|step) miss} $note -> side]} {
                    fail "[dict get $log path] has the note '$note'"
                }
                lappend misses "sample $sample ($side)"
            }
        }
        set counts [lsort -real -index 0 $counts]
        set least [lindex $counts 0]
        set greatest [lindex $counts end]
        set gaps [lsort -real $gaps]
        lappend rows [list $corner $samples \
            [format "%.2f (sample %d)" {*}$least] \
            [format "%.2f (sample %d)" {*}$greatest] \
            [join [lsort -integer -unique $codes] ", "] \
            [format "%.2f to %.2f" [lindex $gaps 0] [lindex $gaps end]] \
            [expr {[llength $misses] ? [join $misses ", "] : "none"}]]
    }

    set text [paragraph "The trim row's mismatch samples of the sign-off run \"$label\"
        are summed up in the following table, with N1 in counts and the code-0 gap
        in % of the reference frequency."]
    append text \n\n [list_table "Trim over the mismatch samples, sign-off run \"$label\"" \
        {Corner Samples {Least N1} {Greatest N1} {Codes found} {Code-0 gap} Misses} $rows]
    return $text
}

# ----------------------------------------------------------------------------
# File
# ----------------------------------------------------------------------------
# Each table sits between marker comments, so that the datasheet can
# include it in its own section with :start-after: and :end-before:.

proc ::datasheet::generate {run label config_path without {shown {}}} {
    variable leaveable
    if {$shown eq {}} {
        set shown $config_path
    }
    foreach table $without {
        if {$table ni $leaveable} {
            fail "-without takes one of [join $leaveable {, }], not $table"
        }
    }
    if {[string trim $label] eq "" || [string match *\n* $label]} {
        fail "the run needs a label of one line"
    }
    if {![file isdirectory $run]} {
        fail "$run is no run folder"
    }
    set label [rst_text $label]
    set config [read_config $config_path]
    if {![dict size [dict get $config spec]]} {
        fail "$shown holds no \[\[spec\]\] row"
    }
    if {![dict size [dict get $config corner]]} {
        fail "$shown holds no \[\[corner\]\]"
    }

    set parts [list electrical [electrical_table $run $label $config]]
    foreach {part bench about} {
        model  model "model figures"
        timing flow  "logic timing and routing figures"
        trim   trim  "trim figures"
    } {
        if {$bench in $without} {
            lappend parts $part [paragraph "The $about of the sign-off run \"$label\" are left
                out of this file, because it was generated with ``-without $bench``."]
        } else {
            lappend parts $part [${bench}_table $run $label $config]
        }
    }

    set text ".. Generated by tcl/datasheet.tcl from the sign-off run \"$label\"\n"
    append text "   ($run, rows of $shown). Do not edit.\n"
    foreach {part body} $parts {
        append text "\n.. datasheet-$part\n\n$body\n"
    }
    append text "\n.. datasheet-end\n"
    return $text
}

proc ::datasheet::main {arguments} {
    variable root
    set usage "usage: tclsh tcl/datasheet.tcl ?-without model|flow|trim? ?-config FILE? RUN_FOLDER LABEL OUT"
    set without {}
    set config signoff/lipod.toml
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        if {![llength $arguments]} {
            puts stderr $usage
            exit 2
        }
        switch -- $option {
            -without { set arguments [lassign $arguments table]; lappend without $table }
            -config  { set arguments [lassign $arguments config] }
            default  { puts stderr $usage; exit 2 }
        }
    }
    if {[llength $arguments] != 3} {
        puts stderr $usage
        exit 2
    }
    lassign $arguments run label out

    # Write through a scratch file, so that a failed run leaves no table
    # behind.
    set config_path [expr {[file pathtype $config] eq "relative" ? [file join $root $config] : $config}]
    if {[catch {generate $run $label $config_path $without $config} text]} {
        puts stderr $text
        exit 1
    }
    set scratch $out.partial
    set channel [open $scratch w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $scratch $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::datasheet::main $argv
}
