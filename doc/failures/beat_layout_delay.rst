Drawn detector slower than the count logic's input delay covered
================================================================

flow/lipod_count.sdc took beat at most 0.86 ns after the rising reference
edge at ss, from the detector deck on the schematic. A rising beat leaves
on the second stress edge after the one that samples the reference, when
the stress edge lags the reference edge by up to 3 x 2.70/22 = 0.37 ns at
N = 23, so the detector's own delay from its clk pin to beat could be
0.49 ns. The drawn detector was held to that first
(``bench/beat_alone.sp``: ss, 1.71 V, -20 C, pins driven by the ring's
output buffer, 7 fF on beat and edge). The schematic gives 336 ps.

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

The drawing stopped at 582 ps against 490 ps. Removing clk's wiring and
the couplings between q3, qb3, q3_b and beat altogether still gives
460 ps, so a drawing in this style cannot reach the old bound; the stacks
would need shared diffusion and clk a shorter line. The edge output is
slower still: 725 ps from clk, against 413 ps on the schematic.

Since the bound came from the schematic, the detector deck behind the
flow's input delays (``make flow-detector``) was rerun on the drawn
detector's extracted netlist. Its latest output at ss moved from 854 ps to
1190 ps after the reference edge (1.71 V, -20 C) and its earliest from
230 ps to 371 ps, and at ff from 586 to 786 ps and from 154 to 247 ps.
flow/lipod_count.sdc now takes 0.37 to 1.20 ns at ss and 0.24 to 0.79 ns
at ff, and the routed logic still closes with 0.132 ns of setup slack at
ss (0.171 ns before), 0.155 ns of hold slack at ff and no route violation
(``make flow`` and ``tclsh tcl/bench/flow.tcl``, 2026-12-25). The row
``clock_to_output`` of ``signoff/lipod_beat.toml`` holds the detector's
own delay to either output at ss to the 0.83 ns that the new input delay
covers after the 0.37 ns lag. The drawn detector gives 725 ps there
(edge; beat 582 ps).

Shown by ``signoff sim signoff/lipod_beat.toml beat_alone --corner ss``
on each drawing, and with ``--schematic``.
