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
Gear integration, and it vanished with the stress ring removed. No element
shared by the two rings was found to carry it, so its path is not known.

Fix: every code the trim search confirms is judged over whole beats
(lipod::beat_window), and the zero-shift bench takes the count at the corner
over whole beats too. Those runs use a 50 ps step, which moved both periods
by 0.07 % alike and left the count within 0.2. Codes 0 and 31, which only
steer the prediction, keep the short window.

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
=========== ====== ======== ======== ==========

The schematic core meets the 0.2 counts at N = 96, which is where its trim
lands, not at 90. The drawn core still pulls, so on it the trim, zero-shift
and model figures taken on the window can be off by a few counts against
whole beats until the ring pair is redrawn.
