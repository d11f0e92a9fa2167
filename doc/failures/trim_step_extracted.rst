Trim step short on the extracted core
=====================================

The specification asks for a 0 to 3.1 % trim range in 0.1 % steps. The
units (W 0.42 L 0.30 um) were sized on the schematic with estimated wire
loads, where they gave 0.086 % (ss) to 0.104 % (ff) a code. On the drawn
core the step fell to 0.071 % (ss), 0.076 % (tt) and 0.083 % (ff), a
range of 2.20 to 2.56 %, and the code-0 gap sat at 1.92 % (ff) to 2.30 %
(ss) instead of near 2.5 %. These are code-0 and code-31 runs of the
extracted core without mismatch at 1.8 V and 27 C (2026-12-24).

Cause: extraction adds the wiring of the drawn core to each ring node
(``doc/extraction.rst``), so one unit's switched charge is a smaller share
of the node than on the schematic. The skew MIM's share of the stress
ring's tap node shrank in the same way.

Fix: the units were widened to W 0.64 um at L 0.30 um in both banks, which
brings the range at ss to 3.18 % (0.103 % a code, 0.110 % at tt), and the
skew MIM was grown to 2.85 x 2.85 um (18 fF) to put the code-0 gap back
near 2.5 % (``doc/trim_step.rst``).
