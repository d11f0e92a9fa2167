# ----------------------------------------------------------------------------
# route.tcl : antennas, opens and size of the routed count logic
# ----------------------------------------------------------------------------
# openroad -no_init -exit flow/route.tcl, with LIPOD_ROOT and FLOW_RESULTS
# (the ORFS results folder) set. Prints "route NAME = VALUE" lines after
# the antenna checker's own totals.

foreach name {LIPOD_ROOT FLOW_RESULTS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "route.tcl: $name is not set"
        exit 1
    }
}
source [file join $::env(LIPOD_ROOT) tcl flow flow.tcl]

read_db [file join $::env(FLOW_RESULTS) 6_final.odb]
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]

# ----------------------------------------------------------------------------
# Antennas
# ----------------------------------------------------------------------------

check_antennas

# ----------------------------------------------------------------------------
# Opens
# ----------------------------------------------------------------------------
# Every signal net with two or more terminals is rebuilt from its routed
# shapes and its pins, and must form one piece.

proc net_shapes {net} {
    set shapes {}
    set terms  {}

    foreach iterm [$net getITerms] {
        set term "i[$iterm getId]"
        lappend terms $term
        foreach geometry [$iterm getGeometries] {
            lassign $geometry layer rect
            lappend shapes [list $term [$layer getName] [$rect xMin] [$rect yMin] [$rect xMax] [$rect yMax]]
        }
    }
    foreach bterm [$net getBTerms] {
        set term "b[$bterm getId]"
        lappend terms $term
        foreach bpin [$bterm getBPins] {
            foreach box [$bpin getBoxes] {
                lappend shapes [list $term [[$box getTechLayer] getName] \
                                    [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
            }
        }
    }

    set wire [$net getWire]
    if {$wire eq "NULL"} {
        return [list $shapes $terms]
    }
    set paths [odb::dbWirePathItr]
    set path  [odb::dbWirePath]
    set step  [odb::dbWirePathShape]
    set serial 0
    $paths begin $wire
    while {[$paths getNextPath $path]} {
        while {[$paths getNextShape $step]} {
            set shape [$step cget -shape]
            set group "w[incr serial]"
            if {![$shape isVia]} {
                lappend shapes [list $group [[$shape getTechLayer] getName] \
                                    [$shape xMin] [$shape yMin] [$shape xMax] [$shape yMax]]
                continue
            }

            # via boxes around the via's origin
            lassign [$shape getViaXY] x y
            set via [$shape getTechVia]
            if {$via eq "NULL"} { set via [$shape getVia] }
            foreach box [$via getBoxes] {
                lappend shapes [list $group [[$box getTechLayer] getName] \
                                    [expr {$x + [$box xMin]}] [expr {$y + [$box yMin]}] \
                                    [expr {$x + [$box xMax]}] [expr {$y + [$box yMax]}]]
            }
        }
    }
    return [list $shapes $terms]
}

set opens 0
set nets  0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    lassign [net_shapes $net] shapes terms
    set pieces [lipod::flow::pieces $shapes $terms]
    incr nets
    if {$pieces > 1} {
        puts "open net [$net getName] in $pieces pieces"
        incr opens [expr {$pieces - 1}]
    }
}

# ----------------------------------------------------------------------------
# Size
# ----------------------------------------------------------------------------
# Fill, decap and tap cells are left out of the cell count and area.

set cells 0
set area  0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP}} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($micron * $micron)}]
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / ($micron * $micron)}]

puts "route opens = $opens"
puts "route nets = $nets"
puts "route cells = $cells"
puts [format "route core_area_um2 = %.1f" $core_area]
puts [format "route cell_area_um2 = %.1f" $area]
