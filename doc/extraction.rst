What the layout costs
=====================

Every transistor row of the sign-off simulates the extracted core and the
extracted detector (capacitance only). The figures below set the drawn
blocks against their schematics at the final sizes. The schematic column
comes from ``signoff sim signoff/lipod.toml function ring power zero_shift
meas_time trim --schematic -j 4`` on commit 8155669 (2026-12-25), which
simulates the flat LVS schematics of both blocks. These carry no wire
load at all, where the leaf schematics carry 1 to 4 fF estimates. The
extracted column comes from the clean-clone CI run 534cfe4 of the same
day, on the same circuit.

Extraction gives 14 to 36 fF of wiring on each ring node, where the ring
MIM is 57 fF, so the rings run about 15 % slower and start more slowly,
and power rises with the wiring's share of the switched capacitance. The
wiring also dilutes the skew MIM and the trim units, which is why the
code-0 gap and the trim range shrink by about a quarter, and why the skew
MIM and the units were sized on the extracted core
(``doc/trim_step.rst``). The counts hardly move, because both rings carry
the same wiring.

1. Rows
-------

The worst figure of each row is listed in the following table with the
corner where it was taken.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted
   * - function_typical
     - at most 1.5 counts
     - 0.29 (tt)
     - 0.21 (tt)
   * - function
     - at most 1.5 counts
     - 0.68 (ff); tt 0.29, ss 0.59
     - 0.32 (ss); tt 0.21, ff 0.08
   * - startup
     - at most 50 ns
     - 14.8 ns (ss)
     - 23.3 ns (ss)
   * - ref_slowest
     - at least 200 MHz
     - 247.7 MHz (ss, 105 C, 1.71 V)
     - 213.3 MHz (ss, 105 C, 1.71 V)
   * - counter_clock
     - at least 0 %
     - missed, -9.71 % (ff, -20 C, 1.89 V)
     - 7.86 % (ff, -20 C, 1.89 V)
   * - counter_clock_passives
     - at least 0 %
     - missed, -9.61 % (ss, low passives, -20 C, 1.89 V)
     - 8.49 % (ss, low passives, -20 C, 1.89 V)
   * - zero_shift
     - at most 15 %
     - 6.34 % (ss, -20 C, 1.89 V)
     - 7.14 % (ff, 105 C, 1.89 V)
   * - trim
     - 90 to 110 counts
     - 90.08 to 102.85 (10 samples a corner)
     - 90.20 to 100.27 (10 samples a corner)
   * - meas_time
     - at most 1.5 us
     - 0.683 us (ss, 105 C, 1.71 V)
     - 0.549 us (ss, 105 C, 1.71 V)
   * - power
     - at most 2 mW
     - 1.466 mW (tt)
     - 1.600 mW (tt)

Both power figures are of the analog rails alone, as the power row was
then measured; the row now adds the routed count logic.

The two counter_clock rows fail on the schematic. They hold the fastest
code-0 reference period above the period at which the count logic is
timed, and that period was set from the extracted ring
(``spice/lipod_timing.spice``), which the schematic without wire loads
outruns by about 10 %. The measurement time depends on where the first
beat edge falls after the start-up blanking, which adds up to a whole beat,
so the two columns differ by that phase rather than by the wiring (N 89 at
250 MHz on the schematic, N 93 at 216 MHz extracted, both at ss, 105 C).

2. Trim
-------

The trim bank and the skew MIM are sized on the extracted core. Their
figures over the 10 CI samples of each corner at 1.8 V and 27 C are listed
in the following table.

======= ================= ============= ============ ========== ==========
Process Code-0 gap (%),   Range (%),    Range (%),   Codes,     Codes,
        mean and sigma,   schematic     extracted    schematic  extracted
        schematic
======= ================= ============= ============ ========== ==========
tt      3.459, 0.301      4.16 to 4.24  3.38 to 3.43 14 to 24   10 to 18
ss      3.695, 0.325      3.82 to 3.90  3.16 to 3.21 18 to 29   13 to 22
ff      3.212, 0.275      4.51 to 4.59  3.59 to 3.65 12 to 20   7 to 15
======= ================= ============= ============ ========== ==========

The extracted code-0 gap spans 2.13 to 3.03 % at tt, 2.38 to 3.31 % at ss
and 1.87 to 2.75 % at ff over the CI samples. Its mean and sigma over 30
samples at ss and ff are in ``doc/mismatch.rst``, section 5 (2.730 % and
0.366 % at ss, 2.224 % and 0.318 % at ff).

3. Detector
-----------

The drawn detector carries 18 fF on its clk line and 2 to 10 fF on its
stage nodes, where the schematic has none. Its clock-to-output delay at ss
(1.71 V, -20 C, ``bench/beat_alone.sp``) is listed in the following table,
from ``signoff sim signoff/lipod_beat.toml beat_alone --corner ss`` with
and without ``--schematic`` (2026-12-25).

=============== ========= =========
Output          Schematic Extracted
=============== ========= =========
beat (from clk) 336 ps    582 ps
edge (from clk) 413 ps    725 ps
=============== ========= =========

The detector deck behind the flow's input delays gives 0.37 to 1.20 ns at
ss on the extracted detector, against 0.22 to 0.86 ns on the schematic
(``doc/failures/beat_layout_delay.rst``), and the routed logic closes
with 0.132 ns of setup slack at ss on the new delays.
