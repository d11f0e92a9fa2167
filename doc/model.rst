Real-number model
=================

1. Design
---------

``model/lipod_model.sv`` is a real-number SystemVerilog model of the core
and the beat detector, built around the same count logic,
``rtl/lipod_count.sv``. Each ring is a clock whose edges advance at a
frequency taken from fitted equations of supply, temperature, trim code
and threshold shift. The detector samples the reference clock at stress
edges through four stages, as the transistor detector does. The model runs
in Icarus with no ngspice and passes Verilator's lint (``make model-lint``).

The fitted parameters are read at time zero from the text file named by
``+params=FILE``, one ``name value`` a line. Blank lines and lines starting
with ``#`` are skipped. A missing file, a missing or unknown name and a line
with more or fewer than two words stop the run with ``$fatal``.

The ports of ``lipod_model`` are listed in the following table.

=========== ========= ===================================================
Port        Direction Description
=========== ========= ===================================================
rst_n       in        power-on reset of the count logic
meas        in        runs both rings, the detector and the count
trim[4:0]   in        reference trim code
vdd         in, real  supply (V)
temp        in, real  temperature (C)
shift_v     in, real  threshold shift of every stress-ring device (V),
                      positive slows the ring
clk_ref     out       reference ring, the count logic's clock
beat        out       detector level
beat_edge   out       detector edge pulse
n[7:0]      out       latched count
done, ovf   out       as the count logic gives them
=========== ========= ===================================================

The ring frequencies are kept in the reals ``f_ref_hz`` and
``f_stress_hz``, which a testbench reads by hierarchy. The module's
parameters ``T_CLK_Q`` (0.15 ns), ``APERTURE`` (0 ns) and ``SEED`` (1) are
passed to the detector.

2. Equations
------------

2.1 Ring frequencies
~~~~~~~~~~~~~~~~~~~~

With dv = vdd - 1.8 V, dt = temp - 27 C, c the trim code and s the
threshold shift, the model computes::

    T0       = ref_period_ns exp(ref_period_per_v dv + ref_period_per_c dt
                                 + ref_period_per_vc dv dt)
    m        = exp(gap_per_code_per_v dv + gap_per_code_per_c dt
                   + gap_per_code_per_vc dv dt)
    g0(c)    = gap_0 + gap_per_v dv + gap_per_c dt + gap_per_vc dv dt
               - gap_per_code m c
    f_ref    = (1 / T0) (1 - g0(0)) / (1 - g0(c))
    f_stress = (1 / T0) (1 - g0(0)) / (1 + shift_period_per_v s
                                          + shift_period_per_v2 s^2)

T0 is the reference period at code 0 and g0(c) the ring gap
1 - f_stress/f_ref at zero shift. The count is N = 1/g, so an error in the
gap reaches N multiplied by N squared (at N = 100, 4 counts are a gap
error of 4e-4). The gap is therefore fitted as a quantity of its own, and
never taken as the difference of two fitted frequencies. The stress ring
carries a trim bank held at code 0 and does not see the code, so the code
acts on f_ref through the gap alone, and the shift acts on f_stress alone.

m is the trim step at dv and dt against the step at 1.8 V and 27 C, and is
1 there. The trim units are gate capacitors whose share of the period
changes with supply and temperature, so the step moves by -6 to +4 % over
the ranges. Held at its 1.8 V, 27 C value, the step would put the model's N
at the trimmed code up to 8.2 counts off the transistors at the ends of the
ranges (section 7).

2.2 Rings
~~~~~~~~~

Each ring is a ``lipod_ring_model``. Its first rising edge comes
``T_START`` after meas rises (1.0 ns on the reference, 1.2 ns on the stress
ring, so that the first edges never coincide), and each half period is
``DUTY / f`` or ``(1 - DUTY) / f`` with f taken at the edge that starts
it (DUTY 0.5). Edge times are kept as absolute times, so the femtosecond
rounding of each half period does not accumulate. The output is low while
meas is low.

2.3 Detector
~~~~~~~~~~~~

``lipod_beat_model`` mirrors ``xschem/lipod_beat.sch``. On every rising
stress edge the first stage takes the reference level and each later stage
takes the one before it. A sample taken within ``APERTURE`` of a reference
edge, before or after it, is unresolved, and the second stage takes a
pseudo-random level in its place (a 32-bit xorshift started from ``SEED``
at every measurement). beat is the third stage and beat_edge the second
stage and not the fourth, a pulse two stress periods wide, both
``T_CLK_Q`` after the stress edge. Every stage is held low while meas is
low.

3. Parameters
-------------

The parameters, their units and the runs they are fitted to are listed in
the following table.

==================== ========= ===============================================
Name                 Unit      Fitted to
==================== ========= ===============================================
ref_period_ns        ns        reference period at code 0, five conditions
ref_period_per_v     1/V       as above, ln T0 against supply
ref_period_per_c     1/C       as above, ln T0 against temperature
ref_period_per_vc    1/(V C)   as above, supply-temperature term
gap_0                1         code-0 gaps at five conditions and the trim
                               search's other codes
gap_per_v            1/V       as above
gap_per_c            1/C       as above
gap_per_vc           1/(V C)   as above
gap_per_code         1         as above, gap lost per trim unit at 1.8 V
                               and 27 C
gap_per_code_per_v   1/V       code-31 span g0(0) - g0(31) at the four ends
                               against the span at 1.8 V and 27 C, ln m
                               against supply
gap_per_code_per_c   1/C       as above, ln m against temperature
gap_per_code_per_vc  1/(V C)   as above, supply-temperature term
shift_period_per_v   1/V       stress period at 0, 8, 16 and 24 mV of shift
shift_period_per_v2  1/V^2     as above
==================== ========= ===============================================

4. Fit
------

The model bench (``tcl/bench/model.tcl``, bench ``model`` of
``signoff/lipod.toml``) fits the parameters at each corner from runs of
the extracted core and the detector in one ngspice session, writes them to
``lipod_model.params`` in its run folder and runs the model on them. Its
runs are listed in the following table, with their wall time in the run of
section 6 at tt.

======================= ===================== ================= ======
Step                    Supply, temperature   Code              Time
======================= ===================== ================= ======
trim search             1.8 V, 27 C           0 and 31, then     70 s
                                              the predicted
                                              code and the one
                                              below
checked point           corner                trimmed            12 s
threshold shift         corner                trimmed, 8, 16     41 s
                                              and 24 mV
supply and temperature  1.8 V, 27 C and the   0 at all five,    175 s
                        four ends of 1.71 to  31 and the
                        1.89 V and -20 to     trimmed code at
                        105 C                 the four ends
======================= ===================== ================= ======

At ss and ff the corner's own point is one of the four ends, where the
checked run serves as the trimmed run, so the step holds 12 runs there and
13 at tt. In the runs of section 6 the whole bench made 21 short transients
at tt and 20 at ss and ff, and no run over whole beats.

Every run is judged over the trim search's window, 40 ns from 30 ns, so
every fitted and checked gap is taken alike. The window holds less than a
beat, which is exact only while the rings do not pull each other's period
(``doc/failures/ring_pulling_window.rst``). The sweep rows hold the model
to its own stress period.

The points of each fit are as follows.

* T0 is fitted to the reference periods of the five code-0 runs (four
  parameters, five points).
* The step law m is fitted to ln(S/S0) at the four ends, where S is the
  span g0(0) - g0(31) at an end and S0 the span of the trim search at
  1.8 V and 27 C (three parameters, four points). The span is taken as a
  ratio, so the bend of the code's line, which the whole bank shows and
  the codes near the trimmed one do not, cancels where it is the same at
  every condition.
* The gap is fitted to the five code-0 gaps and the trim search's codes
  at 1.8 V and 27 C other than 0, 31 and the trimmed code, with m applied
  (five parameters, six or seven points). Where the search ran no such
  code, its code-31 run takes their place and the bench says so.
* The shift law is fitted to the stress periods at 0, 8, 16 and 24 mV (the
  period at zero shift and two parameters, four points).

The checked point, the trimmed code at the corner's own supply and
temperature, is never among the fitted points. At ss and ff the code-0 and
code-31 gaps at the same supply and temperature are fitted, and the
trimmed code is predicted through the code slope found at 1.8 V and 27 C,
scaled by m. Should the trimmed code be 31, the code-31 run at the
corner's own point is not made, and the bench says so. At tt the corner is
the trim point itself, where m is 1 and the codes on either side of the
trimmed one are fitted. The residuals are printed as ``fit_residual_ppm``
(worst reference-frequency error of the T0 fit), ``step_residual_ppm``
(worst error of the code-31 span, in ppm of the gap), ``gap_residual_ppm``
(worst gap error, 1 ppm being 0.01 counts at N = 100) and
``shift_residual_ppm`` (worst stress-period error). The bench also prints ``f_ref_error_ppm``,
the model's reference frequency at the checked point against that run's
own period, and writes every fitted point to ``lipod_model_points.csv``.

5. Agreement and sweep
----------------------

The model is compiled with Icarus into the run folder and the sweep
testbench, ``tb/lipod_model_sweep_tb.sv``, runs it at the corner's supply
and temperature with the trimmed code. The testbench releases rst_n once
and then makes 41 pairs of measurements, without a reset, as firmware takes
them: N1 at zero shift and N2 at a shift that steps from 0 to the shift
that slows the model's stress ring by 3 % (``shift_3pct_mv``). Each pair is
converted by ``lipod::shift``, the firmware's conversion, and compared with
the change of ``f_stress_hz``, the model's own stress frequency. The
detector runs with a 5 ps aperture, which is not fitted, so that a sample
near a reference edge bounces now and then as the transistor sampler can.

The same testbench then runs the model at each of the four ends with the
trimmed code and no shift, and its first N1 is set against the
transistors' trimmed run at that end. An end at which the transistors'
reference is not the faster ring has no count. The bench names it, counts
it in ``range_ends_uncounted`` and leaves ``n_range_error`` and
``n_range_fit_error`` unprinted. It does not stop, so that the rows of the
checked point are still judged when a fault bends the fit that far.

The figures of the bench are defined in the following table.

====================== =========================================================
Figure                 Definition
====================== =========================================================
n_transistor           N from the two ring periods of the checked run, over
                       the 40 ns window
n_model                first N1 latched by the count logic in the model
n_fit                  1/g at the checked point, from the equations alone
n_error                abs(n_model - n_transistor), row ``model_agreement``
sweep_error_1pct_pts   worst abs(derived - true) in % points over the points
                       whose true shift is within 1 %, row
                       ``model_accuracy_1pct``
sweep_error_3pct_pts   the same within 3 %, row ``model_accuracy_3pct``
range_ends_uncounted   ends of the range at which the transistors give no count
n_range_error          worst abs(n_model - n_transistor) over the four ends,
                       both at the trimmed code and zero shift
n_range_fit_error      worst abs(n_fit - n_transistor) over the four ends
====================== =========================================================

n_model is a whole count and n_transistor is not, so n_error carries up
to one count of rounding on top of the fit error (n_fit - n_transistor).
The run folder holds the files listed in the following table.

============================ ==================================================
File                         Contents
============================ ==================================================
lipod_model.params           fitted parameters, read by ``+params=``
lipod_model_points.csv       fitted points: fit, vdd, temp, code, shift_v, value
lipod_model_sweep_raw.csv    the testbench's pairs with their overflow flags
lipod_model_sweep.csv        shift_v, true_pct, n1, n2, derived_pct
lipod_model_sweep.log        the model run's output
lipod_model_range.csv        vdd, temp, code, n_transistor, n_model, n_fit at
                             the four ends
lipod_model_range.log        the output of the model runs at the ends
============================ ==================================================

6. Results
----------

The figures at each corner are listed in the following table. They come
from ``signoff sim signoff/lipod.toml model --corner CORNER --out
build/model_CORNER`` on commit 2c16451, run on 2026-12-25 two at a time
(tt with ss, then ff beside the fault run of section 8) on a machine
shared with other simulations, extracted core with the detector's
schematic and 40 ns windows.

======================== ========== ========== ========== ===============
Figure                   tt         ss         ff         Limit
======================== ========== ========== ========== ===============
trim code                10         13         7
n_transistor             99.44      93.25      101.97
n_model                  100        95         102
n_fit                    99.61      94.21      101.97
n_error                  0.56       1.75       0.03       at most 4
fit_residual_ppm         1224       1504       968
step_residual_ppm        104.2      45.1       173.6
gap_residual_ppm         51.0       45.1       58.7
shift_residual_ppm       3.0        3.3        1.0
f_ref_error_ppm          1294       376        194
shift_3pct_mv            18.18      15.03      22.57
sweep_error_1pct_pts     0.025      0.032      0.023      at most 0.08
sweep_error_3pct_pts     0.105      0.069      0.085      at most 0.3
range_ends_uncounted     0          0          0
n_range_error            1.56       1.75       1.61
n_range_fit_error        1.00       1.05       0.96
CPU time                 300 s      289 s      349 s
======================== ========== ========== ========== ===============

The same bench before the step law was added, run the same day on commit
50bd3d3 with the same command and out folders ``build/model_CORNER_before``
(tt with ss, then ff alone), is set against these runs in the following
table. The trim search and the checked and shift runs are the same in
both, so the added CPU time is mostly that of the 7 or 8 runs at the ends.
The ff run with the law shared the machine with the fault run of section
8, and its trim search took 72 s of wall time against 51 s before.

============================ ========== ========== ==========
Figure                       tt         ss         ff
============================ ========== ========== ==========
n_fit, without the step law  99.61      92.27      104.03
n_error, without the law     0.56       1.25       2.03
n_fit, with the law          99.61      94.21      101.97
n_error, with the law        0.56       1.75       0.03
CPU time, without the law    230 s      212 s      170 s
CPU time, with the law       300 s      289 s      349 s
============================ ========== ========== ==========

At tt m is 1 at the checked point, and n_fit is unchanged. At ss the fit
error is -0.98 counts without the law and +0.95 with it, and n_error grows
by the rounding of n_model.

The T0 residual is the curvature of the period at the centre point, which
the supply-temperature term cannot follow, and it does not reach N.

7. Limits
---------

The model's zero-shift N at the trimmed code is set against the
transistors' at the four ends of the range in the following table, from
the runs of section 6. The last column takes the same fitted parameters
with the three step terms set to 0, the model as it stood before the step
law.

====== =============== ============ ======= ========= =================
Corner Supply, temp    Transistors  Model   Equations Without step law
====== =============== ============ ======= ========= =================
tt     1.71 V, -20 C   94.44        96      95.29     93.57
tt     1.71 V, 105 C   100.28       100     100.17    107.36
tt     1.89 V, -20 C   99.99        101     100.99    96.77
tt     1.89 V, 105 C   105.04       105     104.98    108.69
ss     1.71 V, -20 C   93.25        95      94.21     92.27
ss     1.71 V, 105 C   97.89        98      97.94     106.07
ss     1.89 V, -20 C   99.61        100     100.66    95.68
ss     1.89 V, 105 C   103.38       103     103.46    107.89
ff     1.71 V, -20 C   91.39        93      92.27     91.26
ff     1.71 V, 105 C   98.60        98      98.49     103.43
ff     1.89 V, -20 C   95.67        97      96.63     93.85
ff     1.89 V, 105 C   101.97       102     101.97    104.03
====== =============== ============ ======= ========= =================

The worst ``n_range_error`` is 1.75 counts (ss, 1.71 V and -20 C, which is
also the ss checked point), and the worst fit error is 1.05 counts (ss,
1.89 V and -20 C), against 8.2 counts without the step law (ss, 1.71 V and
105 C). Every end is within the 4 counts of the agreement row.

What remains is at -20 C, where the model reads about 1 count high at both
supplies and every corner. The code's line bends less in the cold, and the
step near the trimmed code is 0.9 to 1.3 % above the mean step of the
whole bank (the code-31 span over 31) at -20 C, against 1.7 to 2.8 % at
27 C and at 105 C. The code-31 ratio cannot see that change, which costs
79 to 95 ppm of gap at the cold ends, and the code-0 gap fit leaves 14 to
18 ppm more there.

The shift law is fitted at the corner's own supply and temperature and
applied unchanged at any other. The detector's aperture and delays are
not fitted.

8. Planted fault
----------------

``tests/faults/trim_bits_reversed.patch`` connects the trim pins to the
core in reversed order in ``spice/lipod_top.spice``, so every code selects
its bit-reversed units. Codes 0 and 31 are unchanged and the trim search
still steers from them, but the code it keeps no longer lies on the line
through the codes that the model's slope is fitted to. The fault's entry
in ``signoff/lipod.toml`` expects the row ``model_agreement_typical`` to
fail, which holds the model bench to the same 4 counts at tt alone, so the
fault costs one run.

The step law does not weaken the fault. Codes 0 and 31 are the same with
it, so the code-31 spans and m are as without it, and m is 1 at the tt
checked point, which is predicted exactly as before.

The model bench was run once at tt on a copy of commit 2c16451 with the
patch applied (2026-12-25, ``signoff sim signoff/lipod.toml model --corner
tt --out build/model_tt_fault``, 361 s of CPU time, 40 ns windows). The
search kept code 9, which now selects 18 units, and its neighbours 8 and
10 select 2 and 10. The transistors gave N = 701.37 and the model 71
(n_fit 71.33), an n_error of 630.37 counts against the limit of 4, and the
gap residual rose from 51 to 3959 ppm. signoff reported the row
``model_agreement_typical`` missed, and the bench ended without error
with ``n_range_error`` at 932.2 counts and every end counted. ss and ff
were not run with the fault.
