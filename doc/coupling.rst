Coupling between the rings
==========================

1. Design
---------

The two rings must not pull each other, because a swing of the reference
period at the beat frequency moves the count as a shift of the stress
ring would. The drawn pair keeps every switching net of one ring away
from every switching net of the other behind grounded metal. The switching
nets are the ring nodes (ring0 to ring6, stage 3 being the tap), the NAND
stack, the buffer nets and the outputs. The rails, the enables, the trim
gates and the header nets stay static while the rings run.

Two rows of ``signoff/lipod_core.toml`` hold the pair. Row
``ring_coupling`` sums the extracted capacitance between switching nets
of the two rings (at most 0.01 fF), and row ``pulling`` holds the
reference period's peak-to-peak swing over one beat at code 0 to at most
100 ppm at every corner (``tcl/bench/pulling.tcl``: core alone, supplies
through 0.5 ohm, inputs through 1 kohm, no detector, 5 ps step, Gear,
reltol 1e-4). At that step the simulator's own spread is a few ppm, where
the benches' 30 ps step leaves 90 to 200 ppm. The pulling grows about
2,900 ppm per fF of switching coupling.

2. Extracted capacitances
-------------------------

Every extracted capacitor between a net of the reference ring and a net of
the stress ring above 0.001 fF is listed below for both drawings. The
lists come from ``make coupling`` (``tcl/bench/coupling.tcl`` on the
netlist of ``signoff extract signoff/lipod_core.toml lipod_core``,
2026-12-24), on the mirrored drawing of commit c5f7519 and on the
interleaved drawing of this revision.

The mirrored drawing, with the two ring cells mirrored about a shared vss
rail and the trim and dummy banks meeting at the taps, holds the
following capacitors.

=================== =================== ========= ================
Reference net       Stress net          fF        Class
=================== =================== ========= ================
tap_ref             tap_str             0.5458    switching
xtrim_ref_gate4     xtrim_str_gate4     0.2169    static
xtrim_ref_gate3     xtrim_str_gate3     0.1106    static
xtrim_ref_gate2     xtrim_str_gate2     0.0641    static
xtrim_ref_gate1     xtrim_str_gate1     0.0347    static
xtrim_ref_gate0     xtrim_str_gate0     0.0310    static
tap_ref             xtrim_str_gate4     0.0092    one net static
xtrim_ref_gate4     tap_str             0.0092    one net static
tap_ref             xtrim_str_gate3     0.0048    one net static
xtrim_ref_gate3     tap_str             0.0048    one net static
tap_ref             xtrim_str_gate2     0.0027    one net static
xtrim_ref_gate2     tap_str             0.0027    one net static
en_ref              en_str              0.0020    static
xring_ref_ring6     xring_str_ring6     0.0020    switching
tap_ref             xtrim_str_gate1     0.0015    one net static
xtrim_ref_gate1     tap_str             0.0015    one net static
=================== =================== ========= ================

The sum over switching nets is 0.548 fF, almost all of it between the two
taps, and the core-alone pulling bench gives 1,597 ppm at tt on that
drawing (``signoff sim signoff/lipod_core.toml pulling --corner tt``,
2026-12-24).

The interleaved drawing holds the following capacitors.

=================== =================== ========= ================
Reference net       Stress net          fF        Class
=================== =================== ========= ================
vring_ref           vring_str           13.5401   static
xring_ref_ring6     vring_str           0.7694    one net static
xring_ref_ring0     vring_str           0.4974    one net static
xring_ref_ring2     vring_str           0.4141    one net static
xring_ref_ring4     vring_str           0.4141    one net static
tap_ref             vring_str           0.4139    one net static
xring_ref_ring1     vring_str           0.4139    one net static
xring_ref_ring5     vring_str           0.4139    one net static
ref_b               vring_str           0.1945    one net static
ref_a               vring_str           0.1934    one net static
en_ref              vring_str           0.1790    one net static
xring_ref_buffer_a  vring_str           0.0053    one net static
xring_ref_buffer_b  vring_str           0.0053    one net static
vring_ref           xring_str_ring0     0.0010    one net static
=================== =================== ========= ================

No capacitor at all is extracted between switching nets of the two rings,
so the sum is 0 fF. Every reference column line crosses the stress ring's
rail on its way to the reference channel, which gives about 0.4 fF from
each reference node to vring_str (3.5 fF in all). That rail is held by
its header in measure mode, and the pulling row includes the path through
it.
