Short-window counts off by four near N = 90
===========================================

The trim search took N from the two ring periods over a 40 ns window. On the
extracted core at tt the search kept code 11, whose window gave N = 90 or
more, while the count latched by the logic over the whole measurement was
86 (shift bench, extracted, 2026-12-24).

Cause: the two ring periods swing together by about 0.1 % once a beat as the
rings' phase slips, so a gap taken over part of a beat depends on where in
the beat the window lies. Windows of 50 ns over a 700 ns run at code 11 gave
N from 82.1 to 89.6, repeating every 250 ns (one beat), while the average
over whole beats equals the count. At code 0 (N about 45) the swing is about
1.5 counts with the beat's own period, about 120 ns. The swing stayed the
same with ideal supply, mode and trim sources, without the beat detector,
without the count logic, with a 5 ps step limit, with reltol 1e-5 and with
Gear integration, and it vanished with the stress ring removed.

The path is the layout. The extracted netlist of that drawing held 0.55 fF
between tap_ref and tap_str, where the mirrored trim and dummy banks met
beside the two taps; every other pair of ring nodes of the two rings held
at most 0.002 fF. The core alone at code 0 (0.5 ohm supplies, no detector,
5 ps step, Gear) swung its reference period by 1,597 ppm peak to peak over
a beat, where the same core from its schematic netlists swings 6.5 ppm, and
the pulling grows about 2,900 ppm per fF between the taps. The schematic
benches above never had that capacitor, which is why their sources and
integration settings changed nothing.

Fix, first: every code the trim search confirms is judged over whole beats
(lipod::beat_window), and the zero-shift bench takes the count at the corner
over whole beats too. Those runs use a 50 ps step, which moved both periods
by 0.07 % alike and left the count within 0.2. Codes 0 and 31, which only
steer the prediction, keep the short window.

Fix, final: the ring pair is redrawn interleaved with grounded shields
between every pair of switching nets of the two rings, and none is left in
the extraction (``doc/coupling.rst``). The swing is now 20 ppm at tt,
17 ppm at ss and 22 ppm at ff at the final trim sizes (row ``pulling`` of ``signoff/lipod_core.toml``, clean clone of d4ee3a5).

Short windows again
-------------------

The benches have gone back to judging every code on the 40 ns window from
30 ns, with no whole-beat run. The trim search still runs codes 0 and 31,
the predicted code and the one below. The zero-shift, model and jitter
benches take every count from ring periods on the same window, read at the
rings' first stage nodes (``ring_window_output_load.rst``). Whole beats are
kept where a row reads the count latched by the logic (function, shift,
meas_time and power), since those benches run the whole circuit to done.

A window of less than a beat gives the count of whole beats only while the
rings do not pull each other. ``make window-check`` runs the trim search at
tt, then the trimmed code over the window and over about two beats in one
session, and prints ``n_short``, ``n_whole`` and ``n_difference``, which
the row ``short_window`` of ``sweeps/window.toml`` holds within 0.2 counts
(``WINDOW_FLAGS=`` runs it on the drawn core). The counts of its two runs
of 2026-12-24 at tt, ``make window-check`` on the schematic core and the
same bench without ``--schematic`` on the extracted core, are listed in the
following table.

=========== ====== ======== ======== ==========
Core        Code   Window   Whole    Difference
=========== ====== ======== ======== ==========
schematic   14     96.213   96.034   +0.178
extracted   13     92.725   90.158   +2.567
interleaved 10     99.442   99.262   +0.180
=========== ====== ======== ======== ==========

The schematic core meets the 0.2 counts at N = 96, which is where its trim
lands, not at 90. The mirrored drawing pulled, and its window read 2.6
counts high. The interleaved drawing with the resized trim bank (last row,
``make window-check CORNER=tt WINDOW_FLAGS=`` on the extracted core,
2026-12-24) meets the 0.2 counts at N = 99, where its trim lands at tt.
