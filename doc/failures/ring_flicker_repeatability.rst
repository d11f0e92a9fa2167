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
