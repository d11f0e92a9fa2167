Drawn detector slower than the count logic's input delay covers
===============================================================

flow/lipod_count.sdc takes beat at most 0.86 ns after the rising reference
edge at ss. A rising beat leaves on the second stress edge after the one
that samples the reference, when the stress edge lags the reference edge by
up to 3 x 2.70/22 = 0.37 ns at N = 23, so the detector's own delay from its
clk pin to beat may be 0.49 ns. The row ``clock_to_beat`` of
``signoff/lipod_beat.toml`` holds it there (``bench/beat_alone.sp``: ss,
1.71 V, -20 C, pins driven by the ring's output buffer, 7 fF on beat and
edge). The schematic gives 336 ps.

The first drawing ran every net on met3 tracks in an 11-track channel
between the pfet and the nfet row, with the beat buffer east of the fourth
stage. It gave 1024 ps. Each stage node carried 3 to 5 fF of wiring, q3
9 fF and clk 22 fF, where the schematic has none on the stage nodes and
4 fF on clk.

Cause: the stages are minimum devices (W 0.42 um). At ss and -20 C a fF of
wiring on the path costs about 50 ps on q3, 45 ps on qb3 and 41 ps on q3_b,
found by removing each net's extracted capacitors from the run; clk's 18 fF
cost 45 ps together. With no wiring at all the extracted devices give
313 ps.

Fix, step by step on the same bench: the nets that go far (clk, run, d, q2
and the ports) moved to tracks above the vdd rail and the stage's own nets
to a short channel (785 ps); the beat buffer moved between the third and
the fourth stage and beat leaves by the north edge above its driver
(666 ps); the stage nets moved to two tracks in the gap between the gate
rows, where shared gate lines cross them (602 ps); both drains of each
inverter leave on one line (582 ps). A slot pitch of 1.35 um instead of
1.6 um gave 576 ps and broke metal spacing, and was not kept.

Not met: 582 ps against 490 ps. Removing clk's wiring and the couplings
between q3, qb3, q3_b and beat altogether still gives 460 ps, so a drawing
in this style cannot reach the bound; the stacks would need shared
diffusion and clk a shorter line. The row stands in ``signoff/pending``.
The edge output is slower still: 725 ps from clk, against 413 ps on the
schematic. The flow's input delays come from the schematic, and rerunning
the detector deck on the drawn detector (architecture, section 6) would
raise them by about 0.09 ns for beat and about 0.3 ns for edge.

Shown by ``signoff sim signoff/lipod_beat.toml beat_alone --corner ss``
on each drawing, and with ``--schematic``.
