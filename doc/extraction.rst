What the layout costs
=====================

Every transistor row of the sign-off simulates the extracted core
(capacitance only). The schematic figures below come from the last
schematic runs at the final device sizes, with the leaf cells' estimated
wire loads (2026-12-24, ``signoff sim`` on the leaf-cell schematics, the
runs named below the table), and the extracted figures from the clean-clone CI
run of the same day (``signoff run signoff/lipod.toml``). Extraction gives
11 to 15 fF of wiring on each ring node against the 2 fF estimated in the
schematic. The rings therefore run 9 to 11 % slower and start more slowly,
and the power rises with the wiring's share of the switched capacitance.
The counts hardly move, because both rings carry the same wiring.

The worst figure of each row is listed in the following table with the
corner where it was taken.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted
   * - function (tt)
     - at most 1.5 counts
     - 0.09 (tt)
     - 0.51 (tt)
   * - function
     - at most 1.5 counts
     - 0.62 (ss); ff not run
     - 0.51 (tt); ss 0.38, ff 0.15
   * - startup
     - at most 50 ns
     - 15.8 (ss)
     - 22.7 (ss)
   * - ref_slowest
     - at least 200 MHz
     - 248.9 (ss, 105 C, 1.71 V)
     - 224.4 (ss, 105 C, 1.71 V)
   * - counter_clock (fastest code 0, ss and ff)
     - period above its pairing
     - 3.00 ns (ss, -20 C, 1.89 V), 1.96 ns (ff, -20 C, 1.89 V)
     - 3.30 ns (ss, -20 C, 1.89 V), 2.21 ns (ff, -20 C, 1.89 V)
   * - trim
     - 90 to 110 counts
     - 90.28 to 98.49 (10 samples a corner, 40 ns windows)
     - 90.26 to 96.87 (10 samples a corner, whole beats)
   * - zero_shift
     - at most 15 %
     - 4.66 % (ss, 105 C, 1.89 V); tt and ff not run
     - 4.76 % (ss, 105 C, 1.89 V)
   * - power
     - at most 2 mW
     - 1.472 mW (tt)
     - 1.593 mW (tt)
   * - repeatability (stretch)
     - at most 1 count
     - 1.59 (tt)
     - 1.53 (ss), 1.36 (tt)

The schematic runs of 2026-12-24 were the ring bench at ss and ff, the
function bench at tt and ss, the power and jitter benches at tt, the
zero-shift bench at ss and the trim bench with 10 samples at each corner,
each ``signoff sim --schematic`` on the leaf-cell schematics.
The schematic trim took N from 40 ns windows, before the search was moved
to whole beats (``doc/failures/ring_pulling_window.rst``), and the CI run
took it over whole beats. The search has since gone back to 40 ns windows
for every code. The shift,
measurement-time and power-down benches, and the function bench at ff, were
not run on the schematic at the final sizes, so those rows have no
schematic figure here. On the extracted core resolution is 7 counts (tt,
0.1 %), accuracy 0.027 and 0.074 points (ff at 1 %, ss at 3 %), the
measurement time 0.507 us (ss, 105 C, 1.71 V) and the power-down current
1.47 uA (ff, 105 C, 1.89 V), all in the CI run.
