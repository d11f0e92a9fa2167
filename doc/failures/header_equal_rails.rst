Crowbar current with equal rails
================================

With vdd and vstress within a few millivolts of each other the comparator
output rested near mid-rail. The first vmax inverter then conducted from
both rails, and a DC sweep of vstress through vdd in off mode drew up to
7.9 uA from vstress and 6.1 uA from vdd at tt. Equal rails are inside the
allowed supply ranges, so the power-down limit would have been missed.

The first inverter now uses L 4 devices to limit its current, and an NMOS
(L 8) that is enabled by the inverter output adds about a quarter of the
mirror current to the comparator output, so the output snaps. The same
sweep now stays below 0.35 uA in total at tt and below 1.2 uA at ff
(1.89 V, 105 C).

Shown by a DC sweep of vstress from 1.76 V to 1.84 V at tt (deck eq.sp in
the header run folder, not part of the repository).
