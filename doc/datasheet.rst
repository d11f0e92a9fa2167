Lipod aging odometer datasheet
==============================

1. Design
---------

Lipod reads the aging of a SKY130 application-processor core as the slowing
of a ring oscillator that ages with it. Two matched rings sit side by side in
one drawn cell. The stress ring runs from the core's stress rail while the core
works, and the reference ring stays off, so it stays fresh. To take a
reading, both rings run from vdd and a TSPC flip-flop clocked by the stress
ring samples the reference ring. Its output toggles at the beat frequency
f_ref - f_stress, and the count logic counts reference cycles over one beat::

    N = f_ref / (f_ref - f_stress)

A fixed MIM load makes the stress ring about 2.5 % slower than the
reference, and the trim bank slows the reference until the count N1 of a
fresh part lies between 90 and 110. Aging slows the stress ring further, so
the gap between the rings only widens and N falls. A 0.1 % drop of the
stress frequency lowers N by about 7 counts at N = 90 and about 11 at
N = 110, which follows from the formula above. The method is the silicon
odometer of "Process and Reliability Sensors for Nanoscale CMOS" (Section 2,
equations 1 to 3).

The blocks and the signals between them are shown below::

      vdd, vstress, meas                    t[4:0]
            |                                 |
      +-----v------------+  vring_ref +-------v---------------+  ref_out  +----------------------+
      | lipod_header     |----------->| lipod_ring            |---------->| d                    |
      | reference        |            | lipod_trim on tap     |           |                      |
      +------------------+            +---------------------+-+           | lipod_beat           |
                                                            | clk_ref     | TSPC sampler and     |
      +------------------+  vring_str +------------------+  |             | three more stages,   |
      | lipod_header     |----------->| lipod_ring       |  |   str_out   | edge detector        |
      | stress           |            | skew MIM, dummy  |--|------------>| clk                  |
      +-----^------------+            | bank at code 0   |  |             +----^--------+----+---+
            |                         +--------+---------+  |                  |        |    |
      vdd, vstress, stress, meas               |            |                meas   beat|    |edge
                                     str_dummy v            |                           |    |
                                   clkbuf_1 dummy load      |             +-------------v----v---+
                                                            +------------>| clk_ref              |
                                                                          | lipod_count          |
                                                  rst_n, meas ----------->|                      |
                                                                          +---+--------+------+--+
                                                                              |        |      |
                                                                           n[7:0]     done   ovf

The blocks are listed in the following table.

============ ================================================================
Block        Contents
============ ================================================================
lipod_ring   NAND2 enable stage and six inverters (nfet W 2.2 L 0.40 um,
             pfet W 5.6 L 0.15 um), one 57 fF MIM on each node, two equal
             output buffers and the node ``tap`` for added load
lipod_trim   31 switched nfet_01v8 units (W 0.64 L 0.30 um) in binary
             groups of 1 to 16 on ``tap``, driven from the trim bits
lipod_header PMOS headers from vdd and from vstress onto the ring rail,
             break-before-make, off gates and n-wells on the higher rail,
             nfet clamp that grounds the rail of a stopped ring
lipod_core   both rings and headers, the trim bank on the reference, a
             3.15 x 3.15 um skew MIM and a dummy bank at code 0 on the
             stress ring, drawn as one cell
lipod_beat   TSPC sampler clocked by the stress ring, three more TSPC
             stages, beat level from the third, edge pulse from the second
             and fourth, every stage held in reset while meas is low
lipod_top    core, detector and a clkbuf_1 dummy load on the stress ring's
             second buffer, equal to the clock pin that the reference ring
             drives
lipod_count  count logic in SystemVerilog, clocked by clk_ref, with clock
             gates on the windows and events and on the result registers
============ ================================================================

The count logic runs with the transistor-level circuit in ngspice through
d_cosim and Verilator, and goes through the stock sky130_fd_sc_hd flow as a
block of its own.

2. Pins
-------

The pins of the IP are listed in the following table.

=========== ========= ========================================================
Pin         Direction Description
=========== ========= ========================================================
vdd         supply    nominal core rail, 1.71 to 1.89 V
vstress     supply    stress rail, 1.71 to 1.95 V
vss         ground
stress      in        stress mode, the stress ring runs from vstress
meas        in        measure mode, both rings run from vdd and the count
                      runs, with priority over stress
dc          in        DC stress, the stress ring stands still on vstress in
                      stress mode, changed only while stress is low
t[4:0]      in        reference trim code, held static during a measurement
                      (t0 switches one unit and t4 sixteen)
rst_n       in        reset of the count logic, asynchronous, active low
n[7:0]      out       latched count, held until the next count or rst_n
done        out       n is valid, cleared when meas falls
ovf         out       no count was possible, n reads 255, cleared when meas
                      falls
=========== ========= ========================================================

The core, the detector and the count logic are joined inside the IP by the
nets in the following table.

=========== ================================ =================================
Net         Driven by                        Received by
=========== ================================ =================================
ref_out     reference ring, first buffer     lipod_beat data input (d)
clk_ref     reference ring, second buffer    lipod_count clock
str_out     stress ring, first buffer        lipod_beat clock
str_dummy   stress ring, second buffer       clkbuf_1 dummy load
beat        lipod_beat, third TSPC stage     lipod_count ``beat``
edge        lipod_beat, second and fourth    lipod_count ``beat_edge``
            stages
=========== ================================ =================================

3. Modes and sequences
----------------------

3.1 Modes
~~~~~~~~~

The three mode pins select the state of each block as given in the
following table.

====== ==== == ========================== ====================== ==================================
stress meas dc Stress ring                Reference ring         Detector and count logic
====== ==== == ========================== ====================== ==================================
0      0    x  rail clamped to vss        rail clamped to vss    held in reset, n held
1      0    0  runs from vstress (AC)     rail clamped to vss    held in reset, n held
1      0    1  on vstress, enable low,    rail clamped to vss    held in reset, n held
                standing still (DC)
x      1    x  runs from vdd              runs from vdd          run, one count per rise of meas
====== ==== == ========================== ====================== ==================================

With both mode pins low the IP is powered down. Each header pair switches
break-before-make, so vdd and vstress are never joined, and the clamp of a
stopped ring releases before its header turns on. The off headers' gates
and n-wells sit on the higher of the two rails, so no header conducts
backwards when vstress is below vdd. Stress mode keeps the reference rail
clamped, so the reference ring does not age. BTI recovers in each half
cycle of AC stress, so DC stress ages about twice as much at low frequency
("Process and Reliability Sensors for Nanoscale CMOS", Section 2,
Figure 4). In DC stress ring0, ring2, ring4 and ring6 stand high and ring1,
the tap and ring5 low, so the pfets of stages 2, 4 and 6 and the nfets of
stages 1, 3 and 5 carry the full stress rail on their gates. dc enters
both headers, which stay one cell (the reference header's dc is tied to
vss). dc may change only while stress is low, and meas overrides it, so a
measurement after DC stress starts the ring as after AC stress.

3.2 Reset
~~~~~~~~~

rst_n clears n, done and ovf without a clock, and must be asserted at power
on. The rest of the count logic is held in reset while rst_n or meas is low,
and released on the second rising edge of clk_ref after both are high. The
rings are stopped while meas is low, so the logic has no clock then.

3.3 Measurement
~~~~~~~~~~~~~~~

A measurement starts when meas rises and ends with done. Its steps are
listed in the following table, in reference cycles where the step is
counted by the logic.

==== ================================= ============ ===========================================
Step Event                             Duration     Description
==== ================================= ============ ===========================================
1    meas rises                        ``startup``  clamps release, the rails change over to
                                                    vdd and both rings start
2    run reset released                2 cycles     two-stage synchroniser on clk_ref
3    start-up blanking                 8 cycles     no beat edge is accepted
4    first accepted rising beat edge   up to N      the counter restarts from zero
5    one beat                          N            reference cycles are counted
6    second accepted rising beat edge  a few        synchroniser, registered accept and latch,
                                                    then n is loaded and done rises
==== ================================= ============ ===========================================

The time from the rise of meas to done is the row ``meas_time`` in
section 4. Firmware raises meas, waits for done, reads n and ovf and then
lowers meas, which clears done and ovf and leaves n in place. Stress mode
resumes when meas falls with stress high. The trim code must not change
while meas is high.

3.4 Edge blanking and overflow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detector gives the beat level and an edge pulse, and both pass a
two-stage synchroniser whose first stage samples on the falling edge of
clk_ref, half a period away from the detector's transitions. Every rise or
fall of the beat opens a 3-cycle window that covers its own bounce, and an
edge inside that window only restarts it. A rise outside it is a true rise,
which restarts an 8-cycle window and is accepted once 8 cycles have passed
since the last true rise. The same 8 cycles apply after reset as after every
count.

Three cases end a measurement in overflow, with n = 255 and ovf high
together with done:

* two true falls between the accepted rises, which means a beat too fast to
  count or a true rise lost in bounce,
* a beat of 255 or more reference cycles,
* a first rise accepted 255 or more reference cycles after the logic leaves
  reset.

A count with done high and ovf low therefore lies between 8 and 254.

4. Electrical characteristics
-----------------------------

4.1 Conditions
~~~~~~~~~~~~~~

The rows are held at the process corners of the following table. A row may
add supply and temperature ends to each of its corners, and a row that the
specification sets at fewer corners runs at those alone.

====== ======= ======== ============ =============== ==================
Corner Process vdd (V)  vstress (V)  Temperature (C) MIM and resistors
====== ======= ======== ============ =============== ==================
tt     tt      1.80     1.95         27              typical
ss     ss      1.71     1.95         -20             high
ff     ff      1.89     1.71         105             low
====== ======= ======== ============ =============== ==================

The supply ends are 1.71 and 1.89 V and the temperature ends -20 and 105 C.
The slow corner puts vstress above vdd and the fast corner below, so both
polarities of the rail difference reach the headers. Every row holds after
trim, which is set once at 1.8 V and 27 C. The trim row runs 10 fixed-seed
mismatch samples at each corner.

4.2 Figures
~~~~~~~~~~~

The tables of this datasheet are generated by tcl/datasheet.tcl from one
whole sign-off run of the odometer (``signoff run signoff/lipod.toml``),
which the first sentence of each table names. The source column says what
was simulated:

* extracted core and detector: the whole circuit in ngspice, with the core
  and the detector as the extracted netlists of their layouts (capacitance
  only), and the count logic in d_cosim.
* routed logic: the same, with the routed count logic on the kit's
  transistor netlists and its wire capacitance from the flow's SPEF, its
  supply counted in the row.
* model: the real-number model around the same RTL (section 9).
* RTL: the count logic alone in Icarus.
* flow: the routed count logic timed in OpenSTA (section 7).

The row ``repeatability`` is an estimate from ``.noise`` of the ring
devices and not a simulation of noise in time, which ngspice's transient
does not have. Stretch rows are reported and gate nothing.

The row ``power`` is averaged from 25 ns after meas rises to done, with
the reference ring trimmed and clocking the count logic. In CI run de1d1d1
it is 1.982 mW at tt, of which the analog blocks on vdd and vstress
take 1.600 mW and the count logic 0.382 mW. The logic's input cells are on
a supply of their own and are left out.

.. include:: datasheet_figures.rst
   :start-after: .. datasheet-electrical
   :end-before: .. datasheet-model

The count and the shift derived from it are plotted against the drop of the
stress frequency in the figure below, with the model's sweep as lines and
the transistor runs at 0.1, 1 and 3 % as points.

.. figure:: lipod_shift.png

   N and the derived shift against the stress-frequency drop, from the
   same sign-off run as the tables (tcl/plots.tcl).

The reference frequency at code 0 is plotted against temperature at both
supply ends and each corner in the figure below.

.. figure:: lipod_ring.png

   Reference ring at code 0 against temperature, from the same sign-off run
   as the tables (tcl/plots.tcl). The lines are the model fitted at each
   corner; the points are the ring bench's extracted runs, which are made
   at ss and ff only.

The crossed corners that the ranges allow beyond these three (slow and
cold, fast and hot at low supply, passives against transistors, unequal
and equal rails) are not part of this run. They were run once outside CI
and are kept in `Lipod crossed corners <crossings.rst>`_, section 2.

5. Trim
-------

The trim bank holds 31 nfet_01v8 units on the reference ring's ``tap``
node, in binary groups of 1, 2, 4, 8 and 16 units switched by t0 to t4. Each
unit's channel sits on ``tap`` and its gate is driven from the trim bit
through two inverters on the ring's own rail, so the switched charge
follows the ring's supply. Code 0 is the fastest reference, and each code
slows it by about 0.1 % of its period. The stress ring carries the same bank
held at code 0, so both rings see the same off-state load. On the
extracted core without mismatch, the trim-step runs of 2026-12-24 gave a
full range of 3.18 % (ss) to 3.65 % (ff) of the reference period at 1.8 V
and 27 C, with a mean step of 0.103 % (ss) to 0.118 % (ff) (`Trim step
over corners <trim_step.rst>`_, section 2).

Trim is set once per part at 1.8 V and 27 C, and the first code from zero
whose N reaches 90 is kept. The search works on the ring gap 1/N, which the
code moves almost linearly. It measures codes 0 and 31, predicts the first
code that reaches 90 from the line through them, and confirms that code and
the one below. A wrong guess walks one code at a time. Every code is
judged from the two ring periods over a 40 ns window, less than a beat.
That window reads the gap of whole beats only while the rings do not pull
each other's period (`Short-window counts off by four near N = 90
<failures/ring_pulling_window.rst>`_).

Trim can only slow the reference, so a part can miss on either side. A part
whose count at code 0 is already above 110 is a low-side miss, one whose
count at code 31 is still below 90 is a high-side miss, and a single code
step from below 90 to above 110 is a step miss. The trim bench names each
miss with its count.

.. include:: datasheet_figures.rst
   :start-after: .. datasheet-trim
   :end-before: .. datasheet-end

N1 after the search is plotted for each mismatch sample in the figure
below.

.. figure:: lipod_trim.png

   N1 after the trim search over the mismatch samples at 1.8 V and 27 C,
   from the same sign-off run as the tables (tcl/plots.tcl).

6. Conversion
-------------

Firmware converts two counts of the same part, N1 taken fresh and N2 taken
later, into the relative change of the stress frequency::

    df/f = (N2 - N1) / (N2 (N1 - 1))

The formula follows from N = f_ref / (f_ref - f_stress) with f_ref
unchanged, because the reference ring does not age. The result is a
fraction, negative when the stress ring has slowed. The Tcl package in
tcl/lipod gives it as ``lipod::shift N1 N2``, which refuses every count
that the counter cannot give, each with its own message.

The refused counts are listed in the following table.

====================================== =======================================
Count                                  Reason
====================================== =======================================
not a whole number (abc, 9.5, -5, "")  garbled
more than three digits                 longer than the 8-bit counter gives
0 or 1                                 no beat
2 to 7                                 inside the 8-cycle blanking window
255                                    the overflow value, no beat was counted
256 to 999                             above the counter's range
====================================== =======================================

The known cases of the conversion are listed in the following table. Each
is a case of the package's tests.

======= ======= ================= ============
N1      N2      df/f              In percent
======= ======= ================= ============
100     99      -1/9801           -0.0102 %
100     50      -1/99             -1.0101 %
99      100     +1/9800           +0.0102 %
95      95      0                 0
0 or 1  95      refused
abc     95      refused
======= ======= ================= ============

Swapping the two counts flips the sign, and equal counts give zero.

7. Logic timing
---------------

The count logic shares the die and the supply with the reference ring, and
its clock is the ring itself. Each process corner's Liberty is therefore
timed at the fastest code-0 reference period of that process over the whole
supply, temperature and passives range, on a Liberty whose supply lies at or
below the 1.71 V floor. The pairings are kept once, in
spice/lipod_timing.spice, which the constraints and the flow read. They
are listed in the following table.

======= =============================== ============
Pairing Liberty                         Period timed
======= =============================== ============
ss      sky130_fd_sc_hd__ss_n40C_1v60   2.70 ns
ff      sky130_fd_sc_hd__ff_n40C_1v65   2.15 ns
======= =============================== ============

The rows ``counter_clock`` and ``counter_clock_passives`` of section 4 hold
every code-0 period of the extracted core above its pairing's period.
``make flow`` builds the count logic from its RTL with the stock OpenROAD
flow scripts for sky130hd, repairing timing at the slow pairing's period.
The flow bench then times each pairing on the routed design with its
parasitics, the clock propagated through the routed tree and a 5 % derate
(late 1.05 and early 0.95 on cell and net delays), and checks the routing.
Setup, hold and minimum-pulse-width slack are all reported.

The detector moves beat and edge just after a rising reference edge, so the
first synchroniser stage samples on the falling edge and that path has half
a period. The constraints place the detector's outputs 0.37 to 1.20 ns (ss)
and 0.24 to 0.79 ns (ff) after the rising edge at the clk_ref pin. These
delays come from the drawn detector's extracted netlist at every supply
and temperature end (the deck behind ``make flow-detector``, run outside
CI). The detector
is clocked ahead of the clock tree, so the tree's delay counts against
setup into the falling-edge stage and for its hold. rst_n and meas reach
reset pins only and are bounded to one period with no hold check. n, done
and ovf are read by firmware after done has risen, and are bounded the same
way.

.. include:: datasheet_figures.rst
   :start-after: .. datasheet-timing
   :end-before: .. datasheet-trim

8. Layout and area
------------------

The core is drawn by one Magic script (layout/lipod_core.tcl) from the
kit's own device generators. It measures 148.8 x 321.9 um (47,900 um2).
The layout is shown in the figure below.

.. figure:: lipod_core_layout.png

   Drawn core, rendered from its GDS by ``make plot``.

The two rings are interleaved stage by stage in one row, in the
common-centroid order R0 S0 S1 R1 R2 S2 S3 R3 R4 S4 S5 R5 R6 S6, followed
by the four output buffers. Every column joins its pfet and nfet inside
itself and takes its lines to its own ring's channel, the reference
channel above the pfet row and the stress channel below the nfet row,
where each node runs on its own track between grounded shields. A grounded
fence stands on every column boundary, every column has its own n-well
tied to its ring's rail, and each node's MIM sits over its own stage with
the bottom plates on one met3 plate tied to vss. The trim bank and the
stress ring's dummy bank mirror each other at the two taps, and the skew
MIM sits at the stress tap. The two headers are one cell placed mirrored,
each with its clamp.

The beat detector is drawn by its own script (layout/lipod_beat.tcl) as
one row of slots, each a pfet over an nfet: the three TSPC stages, the
beat buffer, the fourth stage, the edge gate and the meas buffer. d and
clk enter on the west edge on met3 and run the same length to the
sampler's first slot. It measures 65.4 x 9.4 um (615 um2).

.. figure:: lipod_beat_layout.png

   Drawn beat detector, rendered from its GDS by ``make plot``.

Each drawn block is held by its own configuration of the sign-off, with
DRC in KLayout and in Magic and LVS against a flat schematic built from
the leaf netlists without estimated wire loads. signoff/lipod_core.toml
adds the reference ring's floor at code 31, the pulling of the rings at
code 0 and the extracted capacitance between the two rings, and
signoff/lipod_beat.toml the detector's clock-to-output delay at ss. Magic
writes a LEF abstract of each block in ``make layout``, in the block's own
port names and order, and the LEFs are committed under lef/ and held
equal to the built ones.
Extraction gives 14 to 36 fF of wiring on each ring node and 18 fF on the
detector's clk line, so the rings run slower than their schematic, while
the counts hardly move because both rings carry the same wiring (`What
the layout costs <extraction.rst>`_).

The count logic is placed and routed apart, and its area is given in the
routing table of section 7.

9. Model
--------

A real-number SystemVerilog model of the rings and the detector runs
around the same count logic RTL. It carries the reference period at code 0
against supply and temperature, the ring gap 1 - f_stress/f_ref against
supply, temperature and trim code, and the stress period against the
threshold shift. The model bench fits these at each corner from runs of the
extracted core: code 0 at 1.8 V and 27 C and at the four supply and
temperature ends, the trim search's own codes, code 31 at the four ends
for the trim step's drift, and short runs at threshold shifts up to
24 mV. It fits f_ref and the gap directly rather than N,
because N multiplies any error of the gap by N squared. The model's N is
held to the transistors' within 4 counts at every corner, at the corner's
own supply and temperature and at the trimmed code at the four ends of
the range, and its sweep
from zero to a 3 % drop of the stress frequency takes each point as
firmware does, as N1 and then N2 without a reset, and converts them. The
equations are given in `Real-number model <model.rst>`_.

.. include:: datasheet_figures.rst
   :start-after: .. datasheet-model
   :end-before: .. datasheet-timing

10. Open items
--------------

Items that are not met stand in the sign-off's pending list,
signoff/pending, which every run prints. Every other row of the
specification is met in the run of section 4. The open items are listed in
the following table.

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - ``repeatability`` (stretch)
     - Missed at every corner (1.32 to 1.47 counts against 1 in the run of
       section 4). The estimate from ``.noise`` is set by the noise of the
       ring devices. Three attempts are recorded (`Repeatability set by the
       ring devices' flicker noise
       <failures/ring_flicker_repeatability.rst>`_); the third, on the
       schematic, came under one count near N = 90 but not at N = 110, and
       broke the counter_clock row at ss. Meeting it at N = 110 would take
       about 2.3 times the ring power, beyond the power row.

The array of stress rings that share one reference and one counter is
later work, and is neither a row nor a pending item.
