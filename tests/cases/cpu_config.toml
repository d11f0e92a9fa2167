# ----------------------------------------------------------------------------
# cpu_config.toml : configuration of the CPU table's test run
# ----------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.71
temp    = -20

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.89
temp    = 105

[[bench]]
name    = "trim"
command = "tclsh tcl/bench/core.tcl trim"
cell    = ["lipod_core", "lipod_beat"]

[[bench]]
name    = "zero_shift"
command = "tclsh tcl/bench/core.tcl zero_shift"
cell    = ["lipod_core", "lipod_beat"]

[[bench]]
name    = "jitter"
command = "tclsh tcl/bench/jitter.tcl"
cell    = ["lipod_core", "lipod_beat"]

[[bench]]
name       = "logic"
command    = "make -s logic-reset logic-bench"
no_corners = "the reset test and the bench around the model run the RTL and the model alone in Icarus"
