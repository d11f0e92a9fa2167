Trim step over corners
======================

1. Design
---------

The trim bank holds 31 switched nfet_01v8 units (W 0.42 um, L 0.24 um) on
the reference ring's tap node, in binary groups of 1 to 16 units. The units'
channels sit on tap and their gates are driven from the trim bits through two
inverters on the ring's own rail, so the switched charge follows the ring's
supply and the step is a nearly fixed share of the period. Code 0 is the
fastest reference. The range must cover the skew MIM's 2.3 to 2.7 % gap plus
mismatch, the step must stay under 0.2 %, and the switched share must drift
within 8 % of itself over supply and temperature.

2. Results
----------

The table below gives the full range (code 31 against code 0, in % of the
reference period), the mean step, the largest single-bit step and the
stress ring's code-0 gap, with the drift of the range against its value at
1.8 V and 27 C on the same process. Every figure is from the schematic with
estimated wire loads, from ``bench/blk_ring.sp`` wrapped by
``tcl/block_deck.tcl`` for the process, with the deck's supply and
temperature lines set to the point shown (15 runs on 2026-12-23, no failed
measurement). Mismatch was not run.

======= ======== ======= ========= =========== ========== =========
Process Supply   Temp    Range (%) Step (%)    Largest    Drift (%)
                                               step (%)
======= ======== ======= ========= =========== ========== =========
tt      1.80 V   27 C    3.792     0.1223      0.1233      0.00
tt      1.71 V   -20 C   3.742     0.1207      0.1214     -1.31
tt      1.71 V   105 C   3.682     0.1188      0.1201     -2.89
tt      1.89 V   -20 C   3.884     0.1253      0.1260      2.43
tt      1.89 V   105 C   3.818     0.1232      0.1246      0.69
ss      1.80 V   27 C    3.305     0.1066      0.1073      0.00
ss      1.71 V   -20 C   3.241     0.1046      0.1050     -1.92
ss      1.71 V   105 C   3.211     0.1036      0.1046     -2.85
ss      1.89 V   -20 C   3.386     0.1092      0.1098      2.45
ss      1.89 V   105 C   3.336     0.1076      0.1087      0.94
ff      1.80 V   27 C    4.412     0.1423      0.1435      0.00
ff      1.71 V   -20 C   4.363     0.1407      0.1416     -1.12
ff      1.71 V   105 C   4.299     0.1387      0.1403     -2.56
ff      1.89 V   -20 C   4.508     0.1454      0.1464      2.18
ff      1.89 V   105 C   4.454     0.1437      0.1453      0.94
======= ======== ======= ========= =========== ========== =========

The drift stays within -2.9 % and +2.5 % against the 8 % budget. The
code-0 gap is 2.43 to 2.51 % at tt, 2.62 to 2.70 % at ss and 2.25 to 2.31 %
at ff, always inside the range, so a first code reaching N = 90 exists at
every point. The step spreads from -13 % (ss) to +17 % (ff) across process,
mostly because the MIM value moves with the capacitor corner, and stays
below the 0.2 % limit everywhere.
