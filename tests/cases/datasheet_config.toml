# ----------------------------------------------------------------------------
# datasheet_config.toml : configuration of the datasheet generator's test run
# ----------------------------------------------------------------------------

include = "tests/cases/datasheet_limits.toml"

[[cell]]
name      = "lipod_core"
schematic = "build/lvs/lipod_core.spice"
layout    = "build/layout/lipod_core.gds"

[[cell]]
name      = "lipod_beat"
schematic = "build/xschem/lipod_beat.spice"

[[bench]]
name    = "function"
command = "tclsh tcl/bench/whole.tcl function"
cell    = ["lipod_core", "lipod_beat"]

[[bench]]
name    = "ring"
command = "tclsh tcl/bench/core.tcl ring"
cell    = ["lipod_core", "lipod_beat"]

[[bench]]
name    = "shift"
command = "tclsh tcl/bench/shift.tcl"
cell    = ["lipod_core", "lipod_beat"]

[[bench]]
name    = "trim"
command = "tclsh tcl/bench/core.tcl trim"
cell    = ["lipod_core", "lipod_beat"]

[[bench]]
name    = "powerdown"
command = "tclsh tcl/bench/whole.tcl powerdown"
cell    = ["lipod_core", "lipod_beat"]

[[bench]]
name    = "jitter"
command = "tclsh tcl/bench/jitter.tcl"
cell    = ["lipod_core", "lipod_beat"]

[[bench]]
name    = "model"
command = "tclsh tcl/bench/model.tcl"
cell    = ["lipod_core", "lipod_beat"]

[[bench]]
name       = "logic"
command    = "make -s logic-reset"
no_corners = "RTL alone"

[[bench]]
name       = "flow"
command    = "tclsh tcl/bench/flow.tcl"
no_corners = "the flow times its own pairings"

[[spec]]
name    = "counter_clock_passives"
figure  = "ring.period_margin_pct"
min     = 0
unit    = "%"
about   = "fastest reference period with low passives, above the timed period"
corners = ["ss"]
at      = { vdd = [1.71, 1.89], temp = -20, passives_low = 1 }
reason  = "the passives crossing of the slow process"
