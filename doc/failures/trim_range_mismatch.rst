Trim range short of one mismatch sample at ss
=============================================

The trim row asks for N1 between 90 and 110 after the upward search on
every mismatch sample. In the clean-clone CI run of 2026-12-23
(``signoff run signoff/lipod.toml``, 10 samples at each of tt, ss and ff,
1.8 V and 27 C), 29 samples reached 90.2 to 99.9 counts and one did not:
ss sample 8 ended at code 31 with 67.26 counts. The same sample needed code
28 at tt.

Cause: the gap between the rings spread too far for the trim window. Trim
can only slow the reference, so the window has two sides, and the first
cut's spread failed both of them about once in 30 samples (the ss high side
here, the ff low side at 1.7 sigma). One sigma of the code-0 gap was 0.72 %
at tt (0.76 % at ss, 0.66 % at ff), against the 0.33 % the plan had allowed.
Threshold steps on each device, times the kit's mismatch sigma, put 72 % of
the variance in the ring inverter nfets (W 1.4 L 0.15 um, 15 mV one sigma),
21 % in the pfets and 6 % in the NAND stage. The MIMs, output buffers,
trim units and headers together stayed below 0.5 %. Fifteen kit mismatch
samples, each run with one group's mismatch alone, gave the same split
(``doc/mismatch.rst``, section 2).

Fix: the ring devices were resized for matching (nfets W 2.2 L 0.40 um,
pfets W 5.6 L 0.15 um, NAND nfets W 4.4 L 0.40 um, NAND pfets W 5.6 um),
the ring MIMs grown to 5.2 x 5.2 um, the trim units lengthened to L 0.30 um
and the skew MIM set to 2.55 x 2.55 um to centre the code-0 gap in the
smaller trim range. One sigma of the code-0 gap is now 0.31 % at tt,
0.33 % at ss and 0.31 % at ff by the same method. In the 30-sample runs of
2026-12-24 (``signoff sim signoff/lipod.toml trim --schematic --samples
30``, outside CI), every sample reached 90.49 to 97.22 counts at ss (codes
8 to 28, sigma 0.36 %) and 90.07 to 98.59 counts at ff (codes 3 to 18,
sigma 0.32 %). The nearest sides of the window lie 3.5 sigma (ss high) and
3.8 sigma (ff low) from the mean. The 10-sample runs at tt, ss and ff all
passed. The trim bench now prints the code-0 gap and count of every sample
and names a low-side, high-side or step miss.
