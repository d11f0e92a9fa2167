Trim step over corners
======================

1. Design
---------

The trim bank holds 31 switched nfet_01v8 units (W 0.64 um, L 0.30 um) on
the reference ring's tap node, in binary groups of 1 to 16 units. The units'
channels sit on tap and their gates are driven from the trim bits through two
inverters on the ring's own rail, so the switched charge follows the ring's
supply and the step is a nearly fixed share of the period. Code 0 is the
fastest reference. The stress ring carries the same bank held at code 0 and
the skew MIM (3.15 x 3.15 um, 22 fF) on its tap node.

The range must cover the code-0 gap of every mismatch sample, on both sides
of the trim window (``doc/mismatch.rst``, section 4). The specification asks
for 0 to 3.1 % in 0.1 % steps. The step moves with process, mostly because
the ring MIMs move with the capacitor corner, and it is smallest at ss. The
units are therefore sized for 3.1 % at ss on the extracted core, which
gives 0.110 % a code at tt. They stay at
the longest length allowed for them and are widened instead, because the
wiring of the drawn core dilutes each unit's share of the node
(``doc/failures/trim_step_extracted.rst``).

The skew MIM sets the code-0 gap, which is 1/N at code 0. It is sized so
that the mean code-0 gap lies near 2.5 % with the three corners on either
side of it. A 5.2 um MIM of the ring adds about 57 fF and the 3.15 um skew
MIM about 22 fF, both from the kit's area capacitance on sides widened by
0.15 um. Sections 2 to 5 were run with a 2.85 um skew MIM (18 fF), first
on the mirrored drawing.

The gate drivers are those of the W 0.42 um units (a pfet of 0.42 um a
unit). At code 31 on the extracted core at tt, in a design-time run
without mismatch at 1.8 V and 27 C (2026-12-24), the gate of bit 4 swings
by 92 mV and that of bit 0 by 103 mV while the tap swings rail to rail,
against 70 and 79 mV with the W 0.42 um units. The bits carry the same
ripple within 11 mV, so the binary weights hold, and the ripple is part of
every figure below.

2. Step and range
-----------------

The range is the reference period at code 31 against code 0, in %, and the
step is the range over 31 codes. Two kinds of run give them. The trim
bench takes them from its own code-0 and code-31 runs (figures
``trim.range_pct`` and ``trim.step_pct``), with the stress period of the
same run, so the range is (gap0 - gap31) / (1 - gap0). The design-time runs
without mismatch simulate codes 0 and 31 on the same extracted core with
the bench's own period measurement (40 ns after 25 ns of settling, 30 ps
step) at 1.8 V and 27 C, 2026-12-24.

The step and range at each process corner at 1.8 V and 27 C are listed in
the following table. The mismatch columns are the 10 CI samples of
``signoff sim signoff/lipod.toml trim --corner tt,ss,ff -j 3`` on the
extracted core (the detector from its schematic), 2026-12-24.

======= ========== ========= ================== ==================
Process Range (%), Step (%), Range (%),         Step (%),
        no         no        10 samples,        10 samples,
        mismatch   mismatch  lowest to highest  lowest to highest
======= ========== ========= ================== ==================
tt      3.412      0.1101    3.404 to 3.490     0.1098 to 0.1126
ss      3.178      0.1025    3.149 to 3.279     0.1016 to 0.1058
ff      3.652      0.1178    3.637 to 3.716     0.1173 to 0.1199
======= ========== ========= ================== ==================

The range reaches 3.1 % at every corner and on every sample, with the least
margin at ss (3.149 %, 1.6 % above it). The step is 0.103 % at ss,
0.110 % at tt and 0.118 % at ff, so a step of exactly 0.1 % at tt would
leave ss at about 2.9 %. A grounded shield beside the ring wiring adds
about 1 fF to every ring node, about 1 % of the node, which would lower
the range by about as much and leave the lowest ss sample near 3.12 %.

3. Code-0 gap and trim window
-----------------------------

The code-0 gap of each sample is 1 - f_stress/f_ref at code 0, taken from
the search's code-0 run. Mismatch spreads it around the mean, and trim can
only lower it. A sample whose gap less the range stays above 1/90
(1.111 %) misses on the high side, and one whose gap is already below 1/110
(0.909 %) misses on the low side.

The code-0 gap at each process corner is listed in the following table.
The 30-sample figures are seeds 1 to 10 from the trim bench run of
section 2 and seeds 11 to 30 from design-time code-0 runs of the same
extracted core with the same measurement, 2026-12-24. These draws are the
trim bench's own (seed 1 at tt gives 2.4806 % in both).

======= ========== ================= ================= ==============
Process Gap (%),   Mean and sigma    Mean and sigma    Lowest and
        no         (%), 10 samples   (%), 30 samples   highest (%),
        mismatch                                       30 samples
======= ========== ================= ================= ==============
tt      2.504      2.406, 0.361      2.504, 0.310      1.914, 3.269
ss      2.716      2.606, 0.394      2.723, 0.336      2.072, 3.542
ff      2.293      2.208, 0.332      2.288, 0.287      1.756, 2.973
======= ========== ================= ================= ==============

Sigma over 30 samples is 0.31 % at tt, 0.29 % at ff and 0.34 % at ss. At
ss it is just above 0.33 %, the sigma at which a 2.5 % gap and a 3.1 %
range keep three sigma inside both sides of the window. The ss draws of this netlist are wider than
those of the netlist with the W 0.42 um units and the 2.55 um skew MIM
(0.281 % over its own 30 samples). The same 30 draws run on the present
netlist with those two sizes set back (a design-time edit of the extracted
netlist, 2026-12-24) gave 0.342 %, and the gap moved by 0.426 % on every
sample within 0.010 %, so the resizing does not widen the spread.

The distance of each side of the trim window from the mean code-0 gap, in
sigmas of the 30-sample runs, is given in the following table, with the
mean range of the 10 CI samples.

======= ============ =========== ========= ===================== ======================
Process Mean code-0  Sigma (%)   Range (%) Low side, sigmas      High side, sigmas
        gap (%)                            (gap - 0.909) / sigma (range + 1.111 - gap)
                                                                 / sigma
======= ============ =========== ========= ===================== ======================
tt      2.504        0.310       3.436     5.1                   6.6
ss      2.723        0.336       3.204     5.4                   4.7
ff      2.288        0.287       3.673     4.8                   8.7
======= ============ =========== ========= ===================== ======================

The nearest sides are the ss high side at 4.7 sigma and the ff low side at
4.8 sigma. All 30 samples of the trim run of section 2 (10 a corner)
reached 90.41 to 100.82 counts (codes 6 to 21), with no miss.

These runs were made on the mirrored drawing. On the interleaved core the
extra wiring of each column dilutes the skew MIM further, and 30 samples
at ss and ff with the 2.85 um skew MIM gave a mean code-0 gap of 2.267 %
(ss) and 1.812 % (ff), with the ff low side at 2.9 sigma. The skew MIM
was grown to 3.15 um, which gives 2.730 % (ss) and 2.224 % (ff) with both
near sides above four sigma (``doc/mismatch.rst``, sections 4 and 5).

4. Drift over supply and temperature
------------------------------------

Trim is set at 1.8 V and 27 C, and the share that the trimmed units take
of the period must hold within 8 % of itself over supply and temperature.
The range and the code-0 gap at the supply and temperature ends are listed
in the following table, from design-time runs of codes 0 and 31 without
mismatch on the extracted core (as in section 2, 2026-12-24). The drift is
the range against its value at 1.8 V and 27 C on the same process.

======= ======== ======= ========= ========= ========= =========
Process Supply   Temp    Range (%) Step (%)  Drift (%) Code-0
                                                       gap (%)
======= ======== ======= ========= ========= ========= =========
tt      1.80 V   27 C    3.412     0.1101    0.00      2.504
tt      1.71 V   -20 C   3.496     0.1128    2.46      2.578
tt      1.71 V   105 C   3.192     0.1030    -6.45     2.441
tt      1.89 V   -20 C   3.561     0.1149    4.38      2.535
tt      1.89 V   105 C   3.300     0.1064    -3.29     2.427
ss      1.80 V   27 C    3.178     0.1025    0.00      2.716
ss      1.71 V   -20 C   3.248     0.1048    2.22      2.786
ss      1.71 V   105 C   2.988     0.0964    -5.98     2.646
ss      1.89 V   -20 C   3.300     0.1065    3.85      2.742
ss      1.89 V   105 C   3.077     0.0993    -3.17     2.633
ff      1.80 V   27 C    3.652     0.1178    0.00      2.293
ff      1.71 V   -20 C   3.736     0.1205    2.31      2.365
ff      1.71 V   105 C   3.429     0.1106    -6.11     2.232
ff      1.89 V   -20 C   3.826     0.1234    4.75      2.354
ff      1.89 V   105 C   3.564     0.1149    -2.42     2.222
======= ======== ======= ========= ========= ========= =========

The drift stays within -6.5 % and +4.8 % against the 8 % allowed, wider
than the -4.5 % to +3.4 % of the W 0.42 um units on the schematic. The
code-0 gap moves by at most 0.08 points from its value at 1.8 V and 27 C.

5. Other rows
-------------

Larger units slow the reference at code 31 and add load at code 0. The
rows that this touches, as run on the extracted core on 2026-12-24, are
listed in the following table.

====================== ================================================= ==========================
Row                    Figure                                            Run
====================== ================================================= ==========================
ref_slowest            219.4 MHz (ss, 1.71 V, 105 C, code 31), 237.1 MHz ``signoff sim signoff/lipod.toml ring --corner ss -j 2``
                       at -20 C, against at least 200 MHz
counter_clock          24.0 % (ss, 1.89 V, -20 C), against at least 0 %  same run
counter_clock_passives 4.91 % (ss, 1.89 V, -20 C), against at least 0 %  same run
power                  1.593 mW (tt, code 13), against at most 2 mW      ``signoff sim signoff/lipod.toml power --corner tt -j 1``
====================== ================================================= ==========================

No zero-shift figure was recorded from these runs. The README gives that
row from the CI run.

The floor of ref_slowest was 224.3 MHz with the W 0.42 um units (CI run
721a762). About 1 fF of shield on every ring node, about 1 % of the
node, would take it to about 217 MHz, 8 % above the floor, so the ring
MIM was left at 5.2 um. counter_clock at ff was not run.
