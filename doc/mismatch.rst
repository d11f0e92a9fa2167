Ring-to-ring mismatch
=====================

1. Design
---------

The odometer reads the gap between its two rings, 1 - f_stress/f_ref, and
trim can only slow the reference. Any mismatch between the rings moves the
code-0 gap of a die, so its spread over the mismatch samples must stay
inside the trim window on both sides (section 4). The spread is budgeted
at one sigma of at most 0.33 % in the code-0 gap (itself about 2.5 %) at
every process corner, which keeps three sigma inside both sides of the
window with the corners' own spread of the mean gap.

In the kit's statistical models, the mismatch of nfet_01v8 and pfet_01v8 is
a threshold shift drawn for each device and carried in the inner device's
``delvto``, and the mismatch of cap_mim_m3_1 is a spread of its area
capacitance. One sigma is 3.356 mV um / sqrt(W L) for the nfet, times the
model's size factors (0.064/L + 0.992) (0.245/W + 0.965) (0.056/(W L) +
0.999), 5.856 mV um / sqrt(W L) for the pfet, and 0.47 % um / sqrt(W L)
for the MIM, whose drawn sides are widened by 0.15 um in the model.
Both rings use one schematic and every ring device is a single finger, so
each device draws its own shift.

The one-sigma threshold and capacitance spread of the devices of the core
are listed in the following table (sizes in um).

================================ ============= ============= ========= =========
Device                           First cut     Resized       Sigma,    Sigma,
                                                             first cut resized
================================ ============= ============= ========= =========
ring inverter nfet (MN1 to MN6)  W 1.4 L 0.15  W 2.2 L 0.40  15.0 mV   4.71 mV
ring inverter pfet (MP1 to MP6)  W 2.8 L 0.15  W 5.6 L 0.15  9.04 mV   6.39 mV
NAND nfet (MN0A, MN0B)           W 2.8 L 0.15  W 4.4 L 0.40  8.76 mV   3.07 mV
NAND pfet (MP0A, MP0B)           W 2.8 L 0.15  W 5.6 L 0.15  9.04 mV   6.39 mV
trim unit (MU*)                  W 0.42 L 0.24 W 0.64 L 0.30 32.0 mV   16.1 mV
header pfet (XMPHM)              W 120 L 0.18  unchanged     1.26 mV   1.26 mV
ring MIM (CM0 to CM6)            4.55 x 4.55   5.2 x 5.2     0.100 %   0.088 %
================================ ============= ============= ========= =========

A check over 8 mismatch samples of the first cut (96 ring nfets, 96 ring
pfets, 256 trim units read back from ``delvto``) gave 16.6 mV, 9.9 mV and
35.0 mV against 15.0, 9.04 and 32.0 mV from these expressions.

2. Contributors
---------------

Each device's share of the spread was found from its sensitivity. In one
ngspice session of the whole core (headers, rings, trim banks, detector)
at 1.8 V, 27 C and code 0, the threshold of one reference-ring device was
raised and lowered by 10 mV on top of the kit's own ``delvto``, as the
aging step adds its shift, and the change of the code-0 gap was taken as a
central difference. Each MIM was stepped by 1 % in capacitance. The 31 trim
units, which are all off at code 0, were stepped together and their sum
divided by the square root of 31. Sensitivity times the kit's sigma, summed
in quadrature over a group and over both rings (the stress ring's devices
taken equal to the reference ring's), gives the group's share. These were
design-time runs of 2026-12-24 on the schematic, outside the benches.

As a check, 15 mismatch samples of the first cut and 15 of the resized
core were run at tt with the kit's own draws, once with every device drawn
and once for each group with every other device set back to its nominal
``delvto`` and capacitance.

The contributors to one sigma of the code-0 gap are listed in the following
table, in % like the gap itself, with each group's share of the variance.

================ ======= ============ ========== ============ ========== ============ ============
Group            Devices First cut,   First cut, Resized, tt  Resized,   Resized, ss  Resized, ff
                 a ring  tt (share)   tt,                     tt,        (share)      (share)
                                      samples                 samples
================ ======= ============ ========== ============ ========== ============ ============
inverter nfets   6       0.608 (72 %) 0.681      0.219 (50 %) 0.241      0.224 (45 %) 0.232 (56 %)
inverter pfets   6       0.331 (21 %) 0.313      0.196 (40 %) 0.183      0.224 (45 %) 0.182 (35 %)
NAND stage       4       0.178 (6 %)  0.128      0.092 (9 %)  0.065      0.103 (9 %)  0.088 (8 %)
output buffers   8       0.013        0.008      0.004        0.006      0.011        0.015
MIMs             7       0.039        0.037      0.031 (1 %)  0.029      0.032 (1 %)  0.032 (1 %)
trim units       31      0.0003       0.0025     0.0001       0.0039     0.0001       0.0001
header           2       0.002        0.0026     0.002        0.0039     not run      not run
total                    0.716        0.717      0.309        0.295      0.335        0.309
================ ======= ============ ========== ============ ========== ============ ============

The first cut's ss and ff totals were 0.762 % and 0.657 %, with the nfets
at 68 % and 75 % of the variance. The trim units and the header sit at
the resolution of the period measurement in the sample runs. The header
group was stepped on its main pfet and its clamp only, and at tt only,
because its devices did not change and its spread is about a hundredth of
the ring's.

3. Sizing
---------

The nfets carried three quarters of the variance, so they were made longer
and wider, and the pfets were widened at L 0.15 um, because a longer pfet
raises its threshold and its spread. The device areas set the spread, and
the ring frequency is then set by the MIM and by the nfet's W/L. Power at a
fixed frequency grows with the node capacitance, so the nfet was made
weaker (L 0.40 rather than 0.30 um at about the same area) instead of
slowing the ring with more MIM. This keeps the fastest code-0 reference
below the periods at which the count logic is timed (section 5) and leaves
the trim range as large as the L 0.30 um units allow.

The resized devices are listed in the following table, with the reason for
each size.

==================== ================= =====================================================
Device               Size (um)         Reason
==================== ================= =====================================================
MN1 to MN6           W 2.2 L 0.40      area for matching, long channel holds current and power
MP1 to MP6           W 5.6 L 0.15      area for matching at the shortest pfet channel
MN0A, MN0B           W 4.4 L 0.40      two in series match one inverter nfet
MP0A, MP0B           W 5.6 L 0.15      same pull-up as the inverters
CM0 to CM6           5.2 x 5.2         57 fF, about two thirds of the node, sets the delay
trim units           W 0.64 L 0.30     longest allowed unit, 3.1 % of range at ss when drawn
skew MIM (xskew)     3.15 x 3.15       mean code-0 gap near 2.5 % when drawn
output buffers       unchanged         below 0.02 % of the gap
==================== ================= =====================================================

The MIM is about two thirds of each node rather than four fifths, because
the larger devices add their own gate and junction capacitance (about
27 fF a node). Four fifths would need about 108 fF of MIM a node, and
scaling the measured power to that node at the same frequency gives about
2.4 mW, above the 2 mW row.

The trim units were later widened from W 0.42 um and the skew MIM grown
from 2.55 um for the drawn core, whose wiring dilutes both
(``doc/trim_step.rst``), and the skew MIM again from 2.85 um for the
interleaved core (``doc/failures/ring_skew_mim.rst``). The runs of
section 2 were made with the earlier sizes on the schematic and were not
repeated. Sections 4 and 5 give the extracted core at its final sizes.

4. Trim window
--------------

Trim slows the reference only, so the window has two sides. A sample whose
code-0 gap is below 1/110 (0.909 %) reads above 110 at code 0 and no code
can mend it (a low-side miss). A sample whose gap at code 31, its code-0 gap
less the trim range, stays above 1/90 (1.111 %) reads below 90 at every
code (a high-side miss). The trim bench names either miss with its count.
The skew MIM is chosen so that the ff low side and the ss high side sit
about equally far from the mean in units of sigma.

The trim window of the extracted core at ss and ff is given in the
following table, from the 30-sample runs of section 5 (mean code-0 gap,
sigma and mean range).

======= ============ =========== ========= ===================== ======================
Process Mean code-0  Sigma (%)   Range (%) Low side, sigmas      High side, sigmas
        gap (%)                            (gap - 0.909) / sigma (range + 1.111 - gap)
                                                                 / sigma
======= ============ =========== ========= ===================== ======================
ss      2.730        0.366       3.178     5.0                   4.3
ff      2.224        0.318       3.616     4.1                   7.9
======= ============ =========== ========= ===================== ======================

The nearest sides are the ss high side at 4.3 sigma and the ff low side at
4.1 sigma. With the 2.85 um skew MIM the same draws gave a mean gap of
1.812 % at ff, and the ff low side stood at 2.9 sigma.

One sigma of the code-0 gap is 0.366 % at ss and 0.318 % at ff over these
30 samples. At ss it is above the 0.33 % budgeted for the trim window
(0.336 % over 30 samples of the mirrored drawing). The budget is not met
at ss, and the resizing of section 3 was not repeated for it. A sigma
taken from 30 samples carries about 13 % of its own spread, and both
sides of the window still hold more than four sigma at the nearest
corners.

5. Results
----------

The extracted core at its final sizes was run with ``signoff sim
signoff/lipod.toml trim --corner ss --samples 30`` and the same at ff on
commit 5d91c1d (2026-12-25), once and outside CI, with the detector from
its schematic. The first 10 samples of each are the CI samples. Each
search ran codes 0 and 31, the predicted code and the one below, and five
of the ss and four of the ff searches needed a fifth run.

The trim results of the extracted core are listed in the following table.

======= ======= ============= ================== ===================== ===========
Process Samples Codes         Code-0 gap (%),    N1 (counts)           Misses
                              mean and sigma
======= ======= ============= ================== ===================== ===========
ss      30      10 to 25      2.730, 0.366       90.22 to 98.52        none
ff      30      5 to 16       2.224, 0.318       90.02 to 100.51       none
======= ======= ============= ================== ===================== ===========

The worst N1 is 90.02 counts (ff sample 17, code 12), 0.02 counts inside
the row, because the search keeps the first code that reaches 90. The
extremes of the code-0 gap were 1.63 % (ff sample 18, N 61.2 at code 0,
trimmed at code 5) and 3.57 % (ss sample 20, trimmed at code 25). The
range was 3.139 to 3.238 % at ss (0.101 to 0.104 % a code) and 3.578 to
3.671 % at ff (0.115 to 0.118 % a code). The searches took 2045 CPU
seconds at ss and 2213 at ff, 68 and 74 s a sample on average.

The earlier 30-sample runs on the schematic with estimated wire loads,
before the trim units and skew MIM were resized for the drawn core
(``signoff sim signoff/lipod.toml trim --corner C --schematic --samples
30``, 2026-12-24, 40 ns windows), are listed in the following table.

======= ======= ============= ================== ===================== ===========
Process Samples Codes         Code-0 gap (%),    N1 (counts)           Misses
                              mean and sigma
======= ======= ============= ================== ===================== ===========
ss      30      8 to 28       2.52, 0.360        90.49 to 97.22        none
ff      30      3 to 18       2.15, 0.322        90.07 to 98.59        none
======= ======= ============= ================== ===================== ===========

The other rows held at the schematic level after the first resizing are
listed in the following table.

================ ====================================== ===================
Row              Figure                                 Limit
================ ====================================== ===================
ref_slowest      248.9 MHz (ss, 105 C, 1.71 V, code 31) at least 200 MHz
counter_clock    3.53 % (ss, -20 C, 1.89 V)             at least 0 %
power            1.472 mW (tt, code 13)                 at most 2 mW
function_typical 0.094 counts (tt, code 13, N 90)       at most 1.5 counts
startup          12.1 ns (tt)                           at most 50 ns
zero_shift       4.66 % (ss, 105 C, 1.89 V)             at most 15 %
================ ====================================== ===================

The ring bench gave 267.2 MHz for ref_slowest at -20 C, and 11.9 % for
counter_clock at ff. The fastest code-0 reference runs at 333.1 MHz at ss
and 510.5 MHz at ff (both at -20 C and 1.89 V), against the 2.90 ns and
1.75 ns at which the count logic is timed. The first cut reached 557 MHz
at ff.

The larger devices also lower the repeatability estimate, which is still
above the stretch row's one count. The jitter bench gave 1.59 counts (three
sigma) at tt, against 2.60 before resizing, with N 98.5 at code 14, a
2.81 ns period, 403 uA a ring and sigma_y of 1.6e-5 (white) and 3.5e-5
(flicker). This run used the previous sign-off configuration, which lists
the leaf cells (ring, trim bank, header and detector), because the bench
reads the header current by the header's instance path, which the flat
core netlist does not have. The nfet carries that mean rail current only
at a gate voltage of 1.60 V in the bench's ``.noise`` deck, near the top
of its range.
