Stress skew short of 2.5 % with a 10 fF MIM
===========================================

A 10 fF cap_mim_m3_1 (W = L = 2.09 um) on the stress ring's tap gave a
code-0 gap of 2.26 % at tt instead of 2.5 %. The ring's effective
capacitance is about 440 fF rather than 400 fF, because the device and
wire loads add about a quarter to each 44 fF MIM and the trim bank adds
its fixed junction load on tap.

The skew MIM in the testbench is now 11 fF (W = L = 2.2 um), which gives a
gap of 2.47 % at tt, 2.64 to 2.70 % at ss and 2.25 to 2.31 % at ff. The
same size must be used for the skew MIM in the assembled core.

Shown by the first tt run of bench/blk_ring.sp (1.8 V, 27 C).

After the mismatch resizing (57 fF ring MIMs, trim units at L 0.30 um) the
skew MIM is 15 fF (W = L = 2.55 um), which centres the code-0 gap at 2.14 %
(ff) to 2.51 % (ss) inside the smaller trim range (``doc/mismatch.rst``).

On the interleaved core each ring node carries 14 to 36 fF of wiring, and
the 2.85 um skew MIM (18 fF) sized on the mirrored drawing gave a mean
code-0 gap of 2.267 % at ss and 1.812 % at ff over 30 mismatch samples
(``signoff sim signoff/lipod.toml trim --corner C --samples 30``,
2026-12-25). The ff low side of the trim window then stood at 2.9 sigma.
The skew MIM is now 3.15 x 3.15 um (22 fF), which moves the mean gap to
2.730 % (ss) and 2.224 % (ff) over the same runs and puts both near sides
of the window above four sigma (``doc/mismatch.rst``).
