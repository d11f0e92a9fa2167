Repeatability set by the ring devices' flicker noise
====================================================

The repeatability row asks for a three-sigma spread of N under one count.
The estimate of ``tcl/bench/jitter.tcl`` (whole circuit for the trimmed
count, the ring periods and the ring rail currents; ``.noise`` of the
ring's inverter nfet and pfet at that current, drain at half the supply;
equations in ``tcl/lipod/jitter.tcl``) gave 2.60 counts at tt in
``signoff sim signoff/lipod.toml jitter --corner tt`` on 2026-12-23:
N 94.0, period 2.54 ns, 317 uA a ring, sigma_y 1.9e-5 from white noise
and 6.7e-5 from flicker noise over the 239 ns count window. The clean-clone
CI run of the same day gave 2.60 (tt) to 2.99 (ss) counts over the three
process corners.

Cause: the count multiplies the rings' fractional frequency error by N^2,
about 8800, and the flicker noise of the small ring devices (nfet W 1.4,
pfet W 2.8, L 0.15 um) dominates that error. In ``.noise`` the flicker
corner of these devices sits near 1 GHz.

Fix, not made yet: at a fixed frequency, the spread falls as the square
root of the device gate area and current scaled together, so scaling
alone needs about seven times the ring power, beyond the power row.
Longer channels with less MIM capacitance per node keep the frequency and
power and lower the flicker density as 1/(W L); that is the next attempt.
The row stands in ``signoff/pending`` with its figure.

Second attempt: the mismatch resizing (nfets W 2.2 L 0.40 um, pfets W 5.6
L 0.15 um, ``doc/mismatch.rst``) lowers the devices' flicker noise, and the
estimate on the extracted core falls to 1.53 counts at ss and 1.36 at tt
(jitter bench, 2026-12-24), still above one count. The bench now takes the
ring current as half the vdd current, because the extracted core's devices
cannot be probed by name.

Third attempt: longer inverter nfets with less MIM per node. In a copy of
the design the inverter nfets went from W 2.2 L 0.40 to W 6.6 L 1.20 um
(nine times the gate area at the same W/L), the NAND nfets from W 4.4 L 0.40
to W 6.6 L 0.60 um, so that the pair in series still matches one inverter
nfet, and the MIM from 5.2 x 5.2 to 2.4 x 2.4 um (about 13 fF a node), which
put the tt code-0 period of a lone ring back within 0.5 % of its old value.
The pfets stayed at W 5.6 L 0.15 um: in design-time ``.noise`` runs at the
ring current, the nfet carried most of the flicker noise and the pfet's
changed little over the sizes that can carry that current. The figures
below are from the schematic, jitter bench in a copy of the design,
2026-12-24, with the core's SPICE level over the leaf cells' netlists and
their estimated wire loads; the unchanged sizes were run the same way.

============================ ============================ ============================
Figure                       Unchanged sizes              Third attempt
============================ ============================ ============================
repeatability, tt            1.37 counts (N 90.9, code    0.93 counts (N 92.2, code
                             13, 405 uA a ring)           11, 468 uA a ring)
sigma_y white, flicker (tt)  1.6e-5, 3.5e-5               1.7e-5, 2.0e-5
repeatability, ss            1.52 counts (N 88.9, code    0.92 counts (N 85.7, code
                             17, 317 uA a ring)           15, 379 uA a ring)
sigma_y white, flicker (ss)  1.6e-5, 4.3e-5               1.7e-5, 2.4e-5
power, tt                    1.471 mW                     1.693 mW
ref_slowest, ss              248.8 MHz                    268.9 MHz
counter_clock, ss            11.3 % (-20 C, 1.89 V)       -3.2 % (-20 C, 1.89 V)
============================ ============================ ============================

The estimate falls below one count at ss and tt on the schematic, but the
row is still missed. The ss figure was taken at a trimmed N of 85.7, and
the spread grows as N^2, so it would be about 1.02 counts at N 90; at N
110, the top of the trim row, it would be 1.3 counts at tt and 1.5 at ss.
Power rises by 15 % to 1.69 mW, which scales to about 1.83 mW on the
extracted core, inside the 2 mW row. The long nfet runs faster than the old
one at the slow process, so ref_slowest rises to 268.9 MHz, but the fastest
code-0 reference at ss, -20 C and 1.89 V reaches 382.7 MHz and misses the
counter_clock row by 3.2 %. Slowing the rings by about 4 % with more MIM
should mend that, and was not run. The ff corner, the extracted core, the
trim row and the mismatch samples were not run either. The flicker part
fell by a factor of 1.8 for nine times the nfet area, about the square root
of the threefold length, while the white part stayed near 1.7e-5 and alone
gives about 0.6 counts. Holding one count up to N 110 at ss needs sigma_y
about 1.5 times lower. With the white part unchanged, the flicker part
would have to fall another 2.7 times, and the MIM left (13 fF a node)
leaves no room for longer nfets at this frequency. Scaling current,
capacitance and widths together would need about 2.3 times the ring power,
near 3.9 mW, beyond the power row.
