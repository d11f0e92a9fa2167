Trim step over corners
======================

1. Design
---------

The trim bank holds 31 switched nfet_01v8 units (W 0.42 um, L 0.30 um) on
the reference ring's tap node, in binary groups of 1 to 16 units. The units'
channels sit on tap and their gates are driven from the trim bits through two
inverters on the ring's own rail, so the switched charge follows the ring's
supply and the step is a nearly fixed share of the period. Code 0 is the
fastest reference. The range must cover the skew MIM's code-0 gap plus
three sigma of ring mismatch (``doc/mismatch.rst``, section 4), the step
must stay under 0.2 %, and the switched share must drift within 8 % of
itself over supply and temperature.

The units are at the longest length allowed for them, because the resized
ring nodes (about 84 fF) take a smaller share from each unit than the first
cut's 60 fF nodes did. With L 0.24 um units the range at ss was 2.06 %
(one design-time run of the whole core at 1.8 V and 27 C, 2026-12-24).

2. Results
----------

The table below gives the full range (code 31 against code 0, in % of the
reference period), the mean step, the largest single-bit step and the
stress ring's code-0 gap, with the drift of the range against its value at
1.8 V and 27 C on the same process. Every figure is from the schematic with
estimated wire loads, from ``bench/blk_ring.sp`` wrapped by
``tcl/block_deck.tcl`` for the process, with the deck's supply and
temperature lines set to the point shown and its skew MIM at the 2.55 um
of the core (15 runs on 2026-12-24, no failed measurement). Mismatch was
not run.

======= ======== ======= ========= =========== ========== ========= =========
Process Supply   Temp    Range (%) Step (%)    Largest    Drift (%) Code-0
                                               step (%)             gap (%)
======= ======== ======= ========= =========== ========== ========= =========
tt      1.80 V   27 C    2.935     0.0947      0.0962      0.00     2.300
tt      1.71 V   -20 C   2.970     0.0958      0.0969      1.20     2.351
tt      1.71 V   105 C   2.803     0.0904      0.0925     -4.48     2.254
tt      1.89 V   -20 C   3.031     0.0978      0.0990      3.27     2.324
tt      1.89 V   105 C   2.887     0.0931      0.0952     -1.64     2.243
ss      1.80 V   27 C    2.666     0.0860      0.0873      0.00     2.493
ss      1.71 V   -20 C   2.689     0.0867      0.0876      0.84     2.544
ss      1.71 V   105 C   2.548     0.0822      0.0841     -4.45     2.446
ss      1.89 V   -20 C   2.751     0.0887      0.0897      3.18     2.516
ss      1.89 V   105 C   2.625     0.0847      0.0865     -1.56     2.432
ff      1.80 V   27 C    3.216     0.1037      0.1059      0.00     2.104
ff      1.71 V   -20 C   3.257     0.1051      0.1067      1.28     2.152
ff      1.71 V   105 C   3.074     0.0992      0.1021     -4.42     2.059
ff      1.89 V   -20 C   3.325     0.1072      0.1090      3.38     2.128
ff      1.89 V   105 C   3.175     0.1024      0.1053     -1.29     2.052
======= ======== ======= ========= =========== ========== ========= =========

The drift stays within -4.5 % and +3.4 % against the 8 % budget. The
code-0 gap is 2.24 to 2.35 % at tt, 2.43 to 2.54 % at ss and 2.05 to
2.15 % at ff, always inside the range, so a first code reaching N = 90
exists at every point without mismatch. The step spreads from -9 % (ss)
to +10 % (ff) across process, mostly because the MIM value moves with the
capacitor corner, and stays below the 0.2 % limit everywhere.
