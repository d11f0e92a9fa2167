# ----------------------------------------------------------------------------
# block_deck.tcl : wraps a block testbench with kit models and cells
# ----------------------------------------------------------------------------
# Usage: tclsh tcl/block_deck.tcl BENCH CORNER OUT CELL...
# The testbench keeps its own supply, temperature and stimulus lines; this
# adds the kit's models at the corner and the leaf netlists with their
# .subckt lines restored.

lassign $argv bench corner out
set cells [lrange $argv 3 end]
set corners {
    tt {fet tt res nom cap nom rescap res_typical__cap_typical}
    ss {fet ss res high cap high rescap res_high__cap_high}
    ff {fet ff res low cap low rescap res_low__cap_low}
}
if {![dict exists $corners $corner] || [llength $cells] == 0 || ![file readable $bench]} {
    puts stderr "usage: block_deck.tcl BENCH tt|ss|ff OUT CELL..."
    exit 2
}
set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
set pick [dict get $corners $corner]

set lines [list "* [file rootname [file tail $bench]] at $corner"]
foreach name {MC_MM_SWITCH MC_PR_SWITCH} { lappend lines ".param $name=0" }
foreach name {corner_factor process_mc_factor mismatch_factor} { lappend lines ".param $name=1" }
foreach file [list \
        continuous/parameters_fet_[dict get $pick fet].spice \
        continuous/parameters_res_[dict get $pick res].spice \
        continuous/parameters_cap_[dict get $pick cap].spice \
        continuous/models_global.spice continuous/models_fet.spice \
        continuous/models_bjt.spice continuous/models_diodes.spice \
        continuous/models_resistors.spice continuous/models_capacitors.spice \
        corners/[dict get $pick fet].spice \
        corners/[dict get $pick fet]/specialized_cells.spice \
        rescap/[dict get $pick rescap].spice \
        rescap/[dict get $pick rescap]__lin.spice] {
    lappend lines ".include [file join $kit $file]"
}

foreach cell $cells {
    set channel [open $cell r]
    set text [read $channel]
    close $channel
    lappend lines [regsub -all -line {^\*\*\.(subckt|ends)} $text {.\1}]
}
lappend lines ".include [file normalize $bench]"

file mkdir [file dirname $out]
set channel [open $out w]
puts $channel [join $lines \n]
close $channel
