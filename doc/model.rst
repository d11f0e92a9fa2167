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
    g0(c)    = gap_0 + gap_per_v dv + gap_per_c dt + gap_per_vc dv dt
               - gap_per_code c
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
gap_per_code         1         as above, gap lost per trim unit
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

=================== ===================== ================= ======
Step                Supply, temperature   Code              Time
=================== ===================== ================= ======
trim search         1.8 V, 27 C           0 and 31, then    244 s
                                          the predicted
                                          code and the one
                                          below
checked point       corner                trimmed            46 s
threshold shift     corner                trimmed, 8, 16    147 s
                                          and 24 mV
code 0              1.8 V, 27 C and the   0                 244 s
                    four ends of 1.71 to
                    1.89 V and -20 to
                    105 C
=================== ===================== ================= ======

Every run is judged over the trim search's window, 40 ns from 30 ns, so
every fitted and checked gap is taken alike. The window holds less than a
beat, which is exact only while the rings do not pull each other's period
(``doc/failures/ring_pulling_window.rst``). The sweep rows hold the model
to its own stress period.

The points of each fit are as follows.

* T0 is fitted to the reference periods of the five code-0 runs (four
  parameters, five points).
* The gap is fitted to the five code-0 gaps and the trim search's codes
  at 1.8 V and 27 C other than 0, 31 and the trimmed code (five
  parameters, six or seven points). Where the search ran no such code, its
  code-31 run takes their place and the bench says so.
* The shift law is fitted to the stress periods at 0, 8, 16 and 24 mV (the
  period at zero shift and two parameters, four points).

The checked point, the trimmed code at the corner's own supply and
temperature, is never among the fitted points. At ss and ff the code-0 gap
at the same supply and temperature is fitted, and the trimmed code is
predicted through the code slope found at 1.8 V and 27 C. At tt the corner
is the trim point itself, where the codes on either side of the trimmed
one are fitted. The residuals are printed as ``fit_residual_ppm`` (worst
reference-frequency error of the T0 fit), ``gap_residual_ppm`` (worst gap
error, 1 ppm being 0.01 counts at N = 100) and ``shift_residual_ppm``
(worst stress-period error). The bench also prints ``f_ref_error_ppm``,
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
============================ ==================================================

6. Results
----------

The figures at each corner are listed in the following table. They come
from ``signoff sim signoff/lipod.toml model --corner CORNER -j 1`` at ss
and ff, and from the tt run of the README's cost table (``-j 2`` with the
trim, zero-shift and jitter benches), all on 2026-12-24, extracted core
with the detector's schematic, 40 ns windows, with the CPU time of the
whole bench on a heavily loaded machine.

======================== ========== ========== ========== ===============
Figure                   tt         ss         ff         Limit
======================== ========== ========== ========== ===============
trim code                13         17         10
n_transistor             92.72      90.69      99.15
n_model                  92         90         100
n_fit                    92.76      90.56      100.13
n_error                  0.72       0.69       0.85       at most 4
fit_residual_ppm         1213       1499       914
gap_residual_ppm         13.1       5.8        64.1
shift_residual_ppm       67.9       13.5       54.3
f_ref_error_ppm          1569       94         266
shift_3pct_mv            17.79      14.72      22.08
sweep_error_1pct_pts     0.026      0.023      0.022      at most 0.08
sweep_error_3pct_pts     0.114      0.090      0.073      at most 0.3
CPU time                 664 s      620 s      672 s
======================== ========== ========== ========== ===============

The bench over whole beats, run at each corner earlier the same day, gave
n_transistor 90.18 (tt), 88.24 (ss) and 95.73 (ff), with n_error 0.18,
0.76 and 1.27. The window reads 2.5 to 3.4 counts higher on the drawn
core because its rings still pull
(``doc/failures/ring_pulling_window.rst``), and the model, fitted on the
same window, follows it. The first ss run ended when ngspice exited during
a trim transient with no message; a second run of the same bench gave the
figures above.

The T0 residual is the curvature of the period at the centre point, which
the supply-temperature term cannot follow, and it does not reach N.

7. Limits
---------

The code slope ``gap_per_code`` is found at 1.8 V and 27 C and held at every
supply and temperature. The trim units are gate capacitors whose share of
the period drifts by -4 to +3 % over the ranges, so the model's N at the
trimmed code moves off the transistors' away from the trim point. A
design-time run outside CI (2026-12-24, code 0 and the trimmed code over
whole beats at each condition, same session settings as the bench) gave
the drift and its cost in counts listed in the following table.

=============== =========== =========== ===========
Supply, temp    tt          ss          ff
=============== =========== =========== ===========
1.71 V, -20 C   +0.9 %,     +0.6 %,     +1.1 %,
                -0.7        -0.6        -0.7
1.71 V, 105 C   -4.2 %,     -4.1 %,     -4.0 %,
                +3.7        +4.5        +3.0
1.89 V, -20 C   +3.2 %,     +3.1 %,     +3.1 %,
                -2.6        -3.2        -2.1
1.89 V, 105 C   -1.4 %,     -1.2 %,     -0.7 %,
                +1.3        +1.4        +0.6
=============== =========== =========== ===========

The ss and ff corners sit at 1.71 V, -20 C and 1.89 V, 105 C, where the
cost stays under 1.5 counts. At 1.71 V and 105 C the model's N is off by
up to 4.5 counts, more than the 4 counts that the agreement row allows at
the corners, so the model is not to be used there to judge a count.
Fitting the slope at each condition would take one more run at each of
the four ends, about 200 s more a corner at the times of section 4.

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

The model bench was run once at tt on a copy of the project with the patch
applied (2026-12-24, ``signoff sim signoff/lipod.toml model --corner tt``,
617 s of CPU time, 40 ns windows). The search kept code 13, which now
selects 22 units, and its neighbours 12 and 14 select 6 and 14. The
transistors gave N = 261.60 and the model 77 (n_fit 76.99), an n_error of
184.6 counts against the limit of 4, and the gap residual rose from 13 to
2766 ppm. By the same arithmetic the search would keep codes 17 at ss and
9 at ff, whose fitted neighbours 16 and 8 select 1 and 2 units, so the
slope is wrong there as well. Those two corners were not run with the
fault.
