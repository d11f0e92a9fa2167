Short windows off by two counts at the ring outputs
===================================================

With the trim search back on a 40 ns window, ``make window-check`` on the
schematic core at tt read N = 95.79 over the window and 96.03 over whole
beats at code 14, 0.24 counts apart where 0.2 is allowed (2026-12-24, ring
periods taken at the rings' first buffer outputs).

Cause: ref_out and str_out also drive the beat detector, the reference
its sampler's data pin and the stress ring its clock pins. The delay from
each ring's stage node ring1 to its output changes with the phase between
the two rings, by 4 ps peak to peak on the reference and 10 ps on the
stress ring. A window shorter than a beat sees part of that swing as a
change of period, and whole beats, over which the phase turns once, keep
the mean. A design-time run outside CI (schematic core and detector at tt,
code 14, one 640 ns transient at the benches' 30 ps step, N over fifteen
successive 40 ns windows from 30 ns) gave the counts listed in the
following table.

=================== ============ ==================
Nodes               Whole beats  40 ns windows
=================== ============ ==================
ref_out, str_out    96.028       93.62 to 98.06
ring1 of each ring  96.034       95.71 to 96.29
ring4 of each ring  96.033       95.73 to 96.25
=================== ============ ==================

The same transient at a 5 ps step with Gear and reltol 1e-4 gave 94.19 to
97.38 over the windows at the outputs (95.82 over whole beats), so the
time step is not the cause. At ring1 the windows still follow the beat, by
up to 0.3 counts either way.

Fix: every window shorter than a beat is read at the first stage node of
each ring (xring_ref_ring1 and xring_str_ring1, ``lipod::bench::stage_count``).
The whole-circuit benches still read the outputs over the whole
measurement, as the count does.
