Lipod design review
===================

The plan was reviewed before design work by reading the requirements, the
kit's models and Liberty, and by arithmetic. No simulation was part of the
review. Each finding below was fixed in the plan, and the last column names
the bench, test or run that covers it. Cases R13 to R15 came from a second
reading of the plan after the first circuits were built, R16 to R20 from a
review of the first cut, R21 to R24 from a review of the revised plan,
R25 and R26 from the logic's flow and its bench around the model, R27 to
R29 to R32 from a review of the drawn core, R33 to R36 from a review of
the plan for the interleaved pair, R37, R38 and R44 from a review of the
interleaved core, R39 to R43 from a review of the plan for the modes,
the views and the array, and R45 from the power of the whole IP. R39 and R40 belong to the array of stress rings,
which is later work.

1. Findings
-----------

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The count logic timed at the fastest ring period (about 1.4 ns) on the
       slow Liberty has negative setup slack, and the flip-flop's minimum low
       pulse exceeds the half period.
     - high
     - Each Liberty corner is timed at the fastest reference period of its own
       process corner (the ring and the logic share one die). The periods are
       kept once in ``spice/lipod_timing.spice``.
     - row ``counter_clock`` (ring bench, ss and ff, both temperatures); rows
       ``logic_setup``, ``logic_hold``, ``logic_pulse`` (flow, not built yet)
   * - R2
     - Power at the typical corner was budgeted at 330 MHz, but the ring runs
       near 400 MHz there, which puts the total at the 2 mW limit.
     - high
     - About 400 fF per ring and a 210 MHz floor at the slow corner, for about
       1.6 mW in all.
     - row ``power`` (whole-circuit bench, both rails)
   * - R3
     - A minimum-length trim unit switches about 0.24 fF, so 31 codes cover
       only 1.5 % against the 1.6 % that the slow skew plus mismatch needs.
     - high
     - Unit W 0.42 um, L 0.30 um (about 0.5 fF switched), range about 3.7 %.
     - trim-step run at tt, ss and ff (``bench/blk_ring.sp``); row ``trim``
   * - R4
     - The minimum-length nfet loses 0.19 V of threshold from 27 to 105 C, so
       the switched capacitance and the zero-shift count rise with
       temperature.
     - high
     - Trim units at L 0.30 um, whose threshold moves far less.
     - row ``zero_shift``; trim-step run at -20 and 105 C
   * - R5
     - One transient per trim code makes every trim search 11 to 19 runs, and
       CI far longer than its 30-minute aim.
     - high
     - Predictive search: codes 0 and 31, a straight-line guess, then the
       guess and the code below (four runs).
     - ``tests/trim.test`` (four runs on a straight trim law); CI wall time in
       the README
   * - R6
     - Writing ``delvto`` for aging overwrites the kit's corner and mismatch
       shift, so the stress ring runs fast at the slow corner and N reads
       about 42.
     - high
     - The aging shift is added to the inner device's own ``delvto``, positive
       on nfets and negative on pfets.
     - ``tests/aging.test``; figure ``shift.restore_ppm`` (unshifted value
       written back); rows ``resolution`` and ``accuracy_*``
   * - R7
     - A trim search that reloads the circuit per code draws a new mismatch
       sample each time.
     - high
     - Trim bits are bench sources changed with ``alter`` in one ngspice
       session; nothing is reloaded.
     - row ``trim`` (10 samples, three corners) with figure
       ``trim.sample_drift_mv``
   * - R8
     - A blanking window taken from the last count blanks the true edge after
       a large shift (110 then 3 %), so N reads about 53.
     - high
     - The window is a fixed 8 cycles, a quarter of the 32-count clamp, after
       reset and after every count alike.
     - ``tb/lipod_count_tb.sv`` cases ``shift_3pct_after_110`` and
       ``shift_1pct_after_overflow``
   * - R9
     - The stopped reference ring's rail stays near vdd through its off
       header, so its pfets age under DC stress during stress mode.
     - high
     - An nfet clamp grounds the rail of each stopped ring, break-before-make
       with its header.
     - figure ``meas_time.ref_rail_mv`` (reference rail in stress mode);
       ``bench/blk_header.sp``
   * - R10
     - With the clocks stopped, dynamic TSPC nodes drift to mid-rail, draw
       current and give false edges at start-up.
     - medium
     - Every detector stage is held in reset while meas is low.
     - stretch row ``powerdown``; ``bench/blk_beat.sp``
   * - R11
     - With vstress below vdd, the off stress header conducts backwards into
       vstress.
     - medium
     - Off header gates and n-wells sit on the higher of the two rails.
     - row ``power`` (both rails); stretch row ``powerdown``;
       ``bench/blk_header.sp`` at ff
   * - R12
     - The model's N multiplies any gap error by N squared, so a 0.1 % error
       in one ring's frequency costs about 12 counts.
     - medium
     - The model fits f_ref and the gap 1 - f_stress/f_ref directly.
     - row ``model_agreement`` (model not built yet)
   * - R13
     - Bounce as the beat falls makes a rising edge in mid-beat. A window
       opened only by rising edges lets it through, and N reads half.
     - high
     - The detector also gives the beat level. Any rise or fall of the beat
       restarts the window, and an edge that comes with a fall is refused.
     - ``tb/lipod_count_tb.sv`` cases ``bounce_on_fall*``
   * - R14
     - A window taken from the last latched count is zero after reset, so
       bounce in the first measurement latches a count of 3.
     - high
     - Fixed 8-cycle window (as R8).
     - ``tb/lipod_count_tb.sv`` case ``first_after_reset_bounce``
   * - R15
     - Beat edges come just after a reference clock edge. If the capturing
       edge lands there, some beats are caught a cycle late and the count is
       off by one.
     - medium
     - The synchroniser's first stage samples on the falling reference edge,
       half a period away from the detector's transitions.
     - ``tb/lipod_count_tb.sv`` (clock-tree delay of 400 ps in the model);
       row ``function``; constraints in the flow (not built yet)
   * - R16
     - The ss ring reaches its fastest period at 1.89 V and 105 C (2.99 ns in
       the first cut), 12 % faster than the 3.40 ns at which the slow
       Liberty was to be timed, because the row ran ss at 1.71 V only.
     - high
     - Each process is paired with a Liberty of that process below every
       supply, at its fastest code-0 period over supply, temperature and
       passives (the ss ring is fastest with low MIM). The pairings live in
       ``spice/lipod_timing.spice``.
     - rows ``counter_clock`` at 1.71 and 1.89 V, both temperatures, ss and
       ff, and ``counter_clock_passives`` (ss with low MIM and resistors);
       rows ``logic_setup``, ``logic_hold``, ``logic_pulse`` at every pairing
       (flow, not built yet)
   * - R17
     - Trim only slows the reference. With 0.8 % one sigma of ring-to-ring
       gap, about 4 % of ff samples read above 110 at code 0, which no code
       can mend, as often as the upward miss of ss sample 8.
     - high
     - One sigma of the code-0 gap halved to 0.4 % by resizing the devices
       that carry it, with the skew kept centred. The trim search names a
       sample whose code 0 already reads above 110 as a low-side miss.
     - row ``trim`` (10 samples at tt, ss, ff, figure ``trim.n_code0``);
       30-sample runs at ss and ff in ``doc/mismatch.rst``
   * - R18
     - Any rise or fall restarting the 8-cycle window makes a true rise wait
       8 quiet cycles after the fall, so with a 53/47 beat N = 21.5 latches
       43 with done and no ovf, and N = 21 reads 255.
     - medium
     - Every beat edge opens a 3-cycle window for its own bounce, and only a
       true rise restarts the 8-cycle window. Two true falls between the
       accepted rises raise ovf, so a beat too fast to count is never
       latched as a plausible N.
     - ``tb/lipod_count_tb.sv`` cases ``fast_*`` (N = 23.4 to 12.5, duty 40,
       50 and 60 %), ``smallest_*`` and ``no_wrong_count_*``
   * - R19
     - The conversion takes any whole number. A count above the counter's
       range converts, and a 20-digit count saturates and reads as a 1 %
       shift.
     - medium
     - Counts the counter cannot give are refused, each with its own
       message: below its 8-cycle window, the overflow value 255, above 255
       and more than three digits.
     - ``tests/convert.test`` cases ``shift-10`` to ``shift-14``
   * - R20
     - ``make odometer`` prints nothing for about eight minutes.
     - low
     - The shift bench prints each figure as its step ends, and the target
       follows the bench's log.
     - ``make odometer``, its output shown in the README
   * - R21
     - The first cut's count logic needs about 5.6 ns on ss_n40C_1v60
       against the ss ring's 2.99 ns, and misses the ff ring at -20 C by
       0.1 ns.
     - high
     - The logic is to be rebuilt for speed (every register-to-register
       path within 2.6 ns on ss_n40C_1v60 with the derate).
     - rows ``logic_setup``, ``logic_hold``, ``logic_pulse`` (flow, not built
       yet); ``counter_clock``
   * - R22
     - signoff renumbers an extracted cell's devices, so aging by instance
       name finds no device on the drawn core.
     - high
     - The ring's devices are found by connectivity (drain or source on a
       ring net, trim units left out by their gates, header and clamp left
       out by the rail) and held against the ring schematic's count and
       summed width.
     - ``tests/aging.test`` cases ``ring-*`` and ``totals-*`` on a
       renumbered netlist; figures ``shift.aged_nfets``, ``aged_pfets``,
       ``aged_w_um`` and ``restore_ppm`` on schematic and extracted runs
   * - R23
     - A bounce on a fall gives an edge pulse that restarted the full window,
       so at 60 % duty N = 22 to 27 latched 2N with done and no ovf.
     - medium
     - A rise inside a fall's short window restarts that window alone (as
       R18).
     - ``tb/lipod_count_tb.sv`` cases ``fast_*_every_fall`` and
       ``fast_*_last_fall``
   * - R24
     - Doubling W and L of both device types leaves the mismatch at about
       0.55 % and drops the ss code-31 floor to about 150 MHz, because the
       longer pfet has a higher threshold and spread.
     - medium
     - Longer and wider nfets, wider pfets at minimum length, about 80 fF a
       node.
     - ``doc/mismatch.rst`` (contributors run apart); rows ``trim``,
       ``power``, ``ref_slowest``
   * - R25
     - The beat's falls, and edge pulses from bounce on a fall, leave the
       detector 0.63 to 0.70 ns after a falling clk_ref edge at ss, close to
       the falling-edge first stage's own sampling edge, and the SDC times
       only the events that follow a rising edge.
     - low
     - None needed: a fall sampled one period late or early moves only its
       3-cycle short window and never starts or ends a count, and the
       second stage gives the first a half period to settle.
     - logic bench cases ``bounce`` and ``fast_bounce_*`` (falls on every
       phase); ``tb/lipod_count_tb.sv`` bounce cases
   * - R26
     - A bounce that stays quiet longer than the 3-cycle short window is
       taken as a true edge. With the model detector's window of unresolved
       samples at 0.2 ns and N near 29 (about 0.1 ns of slip a cycle), both
       the first and the rebuilt logic latch wrong counts with no ovf (n 14
       at N = 29.25).
     - low
     - None in the logic: a bounce lasts about the unresolved window times
       N over the period in cycles, and the transistor detector resolves
       far inside 0.1 ns (function rows at every corner count within
       1.5). The logic bench runs the model detector at 0.08 and 0.12 ns.
     - logic bench cases ``bounce`` and ``fast_bounce_*``; row ``function``
   * - R27
     - The drawn core pulls its rings. Its reference period swings 1,598 ppm
       peak to peak once a beat at code 0 on the extracted core, against
       6.5 ppm from the schematic, through 0.55 fF between tap_ref and
       tap_str where the mirrored trim and dummy banks meet.
     - medium
     - The ring pair is redrawn interleaved with a grounded shield between
       every pair of nets of the two rings, the tap routes included.
     - row ``pulling`` of ``signoff/lipod_core.toml`` at every corner;
       ``doc/coupling.rst`` (the capacitances between the two rings)
   * - R28
     - The rings are one cell placed twice, mirrored about the nfet rail,
       so the pfets' gate centroids lie about 40 um apart across the axis
       and a gradient across it reads as aging.
     - medium
     - Both rings interleaved stage by stage in one common-centroid row.
     - ``make gradient``, recorded in ``doc/gradient.rst``
   * - R29
     - CI took 52 to 64 minutes on a clean clone against the 30 minutes
       aimed at, most of it whole-beat windows in every trim search and
       the model bench replayed at three corners for one fault.
     - medium
     - Short windows once the pulling is gone (R35), the model fault aimed
       at one run.
     - README, section 6 (clean-clone wall time and each bench's CPU
       seconds)
   * - R30
     - The model held the trim code's step at its 1.8 V, 27 C value, so its
       zero-shift N was 4.5 counts off the transistors at ss, 1.71 V,
       105 C, beyond the 4 counts of the model row, although firmware
       trims once and measures anywhere in the range.
     - low
     - The step is fitted against supply and temperature from code-31 runs
       at the four ends of the range, and the model bench runs the
       trimmed code there as well.
     - row ``model_agreement_range`` (model bench, every corner);
       ``doc/model.rst``, section 7
   * - R31
     - The detector was still a schematic with estimated wire loads (the
       ring's estimates were 2 fF where extraction gives 13 to 23 fF), and
       its clock-to-output delays set the flow's input delays.
     - low
     - The detector is drawn (``layout/lipod_beat.tcl``) and every bench
       simulates it extracted. The detector deck behind the flow's input
       delays was rerun on the extracted netlist, which took them from
       0.22 to 0.86 ns to 0.37 to 1.20 ns at ss.
     - ``signoff/lipod_beat.toml`` (DRC, LVS, row ``clock_to_output``);
       rows ``logic_setup`` and ``logic_hold``; every transistor row of
       ``signoff/lipod.toml`` on both extracted blocks
   * - R32
     - The README put its results table fifth, and ``make odometer`` built
       the count logic through the whole stock flow before its first
       transistor run.
     - low
     - Results straight after the block diagram. The odometer depends on
       the netlists, the cosim library and the drawn core only.
     - README; ``make odometer`` run from a clean clone with an empty HOME
   * - R33
     - Interleaving as first planned would couple the rings about 8 times
       more than the mirrored drawing: facing met3 lines at 7 of 13 column
       boundaries and 48 crossings of each pfet-to-nfet line over the other
       ring's tracks, about 4 fF in all.
     - high
     - Each ring its own channel (reference above the pfet row, stress
       below the nfet row), each stage joined in its own column, a grounded
       met3 line between columns of different rings, MIMs of the two rings
       apart, an n-well a ring.
     - row ``ring_coupling`` of ``signoff/lipod_core.toml`` (sum over
       switching nets at most 0.01 fF); ``doc/coupling.rst``
   * - R34
     - A first pulling budget of 0.02 fF a pair allowed 65 ppm for one
       pair, took in the rails, and asked for ideal sources and a step at
       which the benches' own numerical jitter (90 to 200 ppm) hides it.
     - medium
     - The sum over switching nets at most 0.01 fF. The pulling row at
       100 ppm, with the core-alone deck's 0.5 ohm and 1 kohm sources, a
       5 ps step, Gear and reltol 1e-4.
     - rows ``pulling`` and ``ring_coupling``
   * - R35
     - Short windows with a whole-beat confirm would save only about 29 %
       of the rows' CPU time, and the faults run two at a time, so the
       model fault would still take two waves.
     - medium
     - No whole-beat run in the trim search, the model bench's fit runs on
       short windows, the model fault aimed at a project row on the model
       bench at tt alone. Benches still share no results.
     - ``make window-check`` (``doc/failures/ring_pulling_window.rst``);
       README, section 6
   * - R36
     - The drawn trim bank gave 0.070 to 0.083 % a code, a range of 2.2 to
       2.6 % against the specification's 0 to 3.1 %, and the mean code-0
       gap sat at 1.89 % (ff) to 2.28 % (ss).
     - medium
     - Trim units and skew MIM resized for 0.1 % a code at tt and a code-0
       gap near 2.5 % (3.15 um skew MIM on the interleaved core, mean gap
       2.22 % at ff to 2.73 % at ss over 30 samples).
     - trim bench figures ``step_pct`` and ``range_pct``; row ``trim``;
       the 30-sample runs in ``doc/mismatch.rst``
   * - R37
     - CI took 3851 s against the 30 minutes aimed at. The whole circuit's
       configuration ran at five jobs beside the core's at three, so three
       cores idled for most of the run once the core's configuration had
       ended, and about 63 trim searches carry a third of the CPU time.
     - medium
     - The whole circuit's configuration runs on all eight cores beside
       the drawn blocks' configurations. The search's simulated time was
       not cut, because CI came within the aim without it.
     - README, section 6 (clean-clone wall time 1842 s and each bench's
       CPU seconds)
   * - R38
     - The pending row of the stretch repeatability named the figure of
       an earlier core.
     - low
     - The row gives the figure of the run it follows.
     - ``signoff/pending`` against the CI run's note
   * - R39
     - Neighbour rings of the array left in AC stress while one ring is
       measured would draw about 4.3 mW at tt beside the measured pair,
       against the 2 mW power row, and pull it.
     - high
     - Rings not selected stand clamped while meas is high (meas and sel
       gate each stress header's request), with a power row on the array
       at tt.
     - not built: the array of stress rings is later work
   * - R40
     - The array's rows as first listed would add about 36 minutes to CI
       (pulling of every neighbour at every corner, a trim of each ring,
       isolation at every corner).
     - medium
     - CI keeps the array's function per ring and its power at tt and one
       ring's rows at every corner; isolation, each ring's trim, the
       neighbours' pulling and the gradient are recorded make targets.
     - not built: the array of stress rings is later work
   * - R41
     - DC aging as first written held 7 devices, where 6 nfets and 6
       pfets of the ring stand under gate bias with the enable low
       (buffer devices and the NAND's ring-input nfet among them), so the
       bench's own count check would fail.
     - medium
     - The DC-aged set is found by connectivity and static gate level and
       held against the count that the same rule gives on the ring's
       schematic; the six loop devices set the shift.
     - row ``dc_resolution`` (shift bench in its dc mode, every corner);
       tests of ``lipod::dc_stressed`` in ``tests/dc.test``
   * - R42
     - The NAND's stack node floats between two off devices in DC stress,
       so a row holding every stress-ring node within 50 mV would fail by
       construction.
     - medium
     - The row holds ring0 to ring6, the tap and the buffer outputs, and
       the stack node is printed.
     - row ``dc_hold`` at every corner; fault ``dc_tied_low``
   * - R43
     - LEF views named with the top level's pins would not match the drawn
       cells, whose ports differ, and lipod_top has no layout.
     - low
     - Each drawn block gets its own LEF from Magic, in its own port names
       and order, committed under ``lef/``; lipod_top has none.
     - signoff's ``lef`` and ``rebuilt`` checks on both drawn blocks
   * - R44
     - The ring-coupling row passed on a netlist in which it found no net
       of either ring, because capacitors whose nets it could not place in
       a ring were skipped, so a renamed net gave 0 fF and a pass.
     - low
     - The bench fails unless the netlist holds every switching net of
       both rings (ring nodes, tap, NAND stack, buffer nets and outputs,
       twelve a ring).
     - tests ``nets-1`` to ``nets-3`` of ``tests/coupling.test``; row
       ``ring_coupling``
   * - R45
     - The power row counted the analog rails alone; the count logic in
       d_cosim drew nothing.
     - high
     - The power bench runs the routed logic on transistors; a clkbuf_2
       tree and clock gates cut its power.
     - row ``power``
