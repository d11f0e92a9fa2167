Lipod design review
===================

The plan was reviewed before design work by reading the requirements, the
kit's models and Liberty, and by arithmetic. No simulation was part of the
review. Each finding below was fixed in the plan, and the last column names
the bench, test or run that covers it. Cases R13 to R15 came from a second
reading of the plan after the first circuits were built.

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
