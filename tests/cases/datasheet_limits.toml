# ----------------------------------------------------------------------------
# datasheet_limits.toml : limits of the datasheet generator's test run
# ----------------------------------------------------------------------------

kind = "models"
kit  = "sky130"

[models]
no_liberty = "rows of the datasheet generator's tests"

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27
params  = { vstress = 1.95 }

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.71
temp    = -20
res     = "high"
cap     = "high"
params  = { vstress = 1.95 }

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.89
temp    = 105
res     = "low"
cap     = "low"
params  = { vstress = 1.71 }

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

[[spec]]
name   = "function"
figure = "function.count_error"
max    = 1.5
unit   = "counts"
about  = "latched N against the N of the ring periods"

[[spec]]
name    = "ref_slowest"
figure  = "ring.f_ref_min_mhz"
min     = 200
unit    = "MHz"
about   = "reference ring at code 31"
corners = ["ss"]
at      = { vdd = 1.71, temp = [-20, 105] }
reason  = "the floor is set at the slow process and low supply"

[[spec]]
name   = "accuracy_1pct"
figure = "shift.error_pts"
max    = 0.08
unit   = "% points"
about  = "count-derived shift against the measured period, up to 1 %"
at     = { shift_pct = [0.1, 1.0] }

[[spec]]
name    = "trim"
figure  = "trim.n1"
min     = 90
max     = 110
unit    = "counts"
about   = "N1 after trim, every mismatch sample"
samples = 2
corners = ["tt", "ss", "ff"]
at      = { vdd = 1.8, temp = 27 }
reason  = "trim is set at 1.8 V and 27 C on each process corner"

[[spec]]
name   = "model_agreement"
figure = "model.n_error"
max    = 4
unit   = "counts"
about  = "zero-shift N of the model against the transistors"

[[spec]]
name    = "logic_reset"
figure  = "logic.unknown_outputs"
max     = 0
unit    = "outputs"
about   = "outputs unknown after reset"
corners = ["tt"]
reason  = "the reset test runs RTL alone"

[[spec]]
name    = "logic_setup"
figure  = "flow.setup_slack_ns"
min     = 0
unit    = "ns"
about   = "worst setup slack"
corners = ["tt"]
reason  = "the flow times its own pairings"

[[spec]]
name    = "powerdown"
figure  = "powerdown.i_off_ua"
max     = 10
unit    = "uA"
about   = "power-down current"
corners = ["ff"]
at      = { vdd = 1.89, temp = 105 }
stretch = true

[[spec]]
name    = "repeatability"
figure  = "jitter.n_3sigma_counts"
max     = 1
unit    = "counts"
about   = "three-sigma spread of N"
stretch = true
