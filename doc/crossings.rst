Lipod crossed corners
=====================

The sign-off runs every row at tt, ss and ff. The specification's ranges
also allow other combinations, so each block's shortest bench was run once
more at the crossings below: the ring bench for the rings and the trim
bank, the function bench for the headers, the detector and the count logic,
and the power-down bench for the headers' off state. ``make crossings`` runs
them from ``sweeps/crossings.toml``, which adds the crossed corners to
``signoff/lipod.toml``.

1. Corners
----------

The crossed corners are listed in the following table. vstress is the stress
rail, which is off in measure mode but sets the headers' off-state bias.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - MIM and resistors
     - vdd (V)
     - vstress (V)
     - Temperature (C)
   * - ss_cold
     - ss
     - high
     - 1.71
     - 1.95
     - -20
   * - ff_hot_low
     - ff
     - low
     - 1.71
     - 1.95
     - 105
   * - ss_passives_low
     - ss
     - low
     - 1.71
     - 1.95
     - -20
   * - ff_passives_high
     - ff
     - high
     - 1.89
     - 1.71
     - 105
   * - rails_stress_low
     - tt
     - typical
     - 1.89
     - 1.71
     - 27
   * - rails_stress_high
     - tt
     - typical
     - 1.71
     - 1.95
     - 27
   * - rails_equal
     - tt
     - typical
     - 1.80
     - 1.80
     - 27

2. Results on the drawn core
----------------------------

Each bench ran once per corner on the extracted core, at the corner's own
supply and temperature, on 2026-12-24 (``signoff sim sweeps/crossings.toml
ring function powerdown --corner NAME --at vdd=V --at temp=T``). The ring
bench ran a second time with low MIM and resistors
(``passives_low = 1``). The margin is against the period at which the count
logic is timed for that process in ``spice/lipod_timing.spice``; tt has no
Liberty pairing of its own. Every figure met its limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Count error (counts)
     - Start-up (ns)
     - f_ref code 31 (MHz)
     - Timing margin (%)
     - Margin, low MIM (%)
     - Off current (uA)
   * - ss_cold
     - 0.38
     - 22.7
     - 243.0
     - 49.1
     - 25.7
     - 0.22
   * - ff_hot_low
     - 0.36
     - 16.2
     - 336.3
     - 35.0
     - 35.0
     - 1.01
   * - ss_passives_low
     - 0.40
     - 20.8
     - 287.2
     - 25.7
     - 25.7
     - 0.22
   * - ff_passives_high
     - 0.85
     - 15.2
     - 329.3
     - 38.2
     - 16.9
     - 1.47
   * - rails_stress_low
     - 0.09
     - 15.9
     - 343.4
     - tt, none
     - tt, none
     - 0.56
   * - rails_stress_high
     - 0.33
     - 19.0
     - 289.1
     - tt, none
     - tt, none
     - 0.36
   * - rails_equal
     - 0.42
     - 17.2
     - 317.0
     - tt, none
     - tt, none
     - 0.47

The limits are 1.5 counts, 50 ns, 200 MHz, 0 % and 10 uA.

3. Miss found and mended
------------------------

The first run of the crossings, on the first cut's schematic (2026-12-24,
``signoff sim sweeps/crossings.toml ring function powerdown --schematic``),
found one miss. With ss transistors and low MIM the code-0 reference ran at
425.8 MHz at 1.89 V and -20 C, 19 % faster than the 2.90 ns at which the slow
Liberty was then timed, because the MIM, about two thirds of each ring node,
sits 11 % low at that corner while the transistors are slow. The slow
pairing is now timed at the slow ring's fastest period over supply,
temperature and passives (2.78 ns on the extracted core, timed at 2.70 ns),
and the case is kept as the row ``counter_clock_passives`` of
``signoff/lipod.toml``, which runs the ring bench at ss with the kit's low
resistor and capacitor parameters read after the corner's own.

Every other block worked at every crossing in both runs. With equal rails
(rails_equal) the count error and the start-up time, 0.42 counts and
17.2 ns, match those of the tt corner with vstress at 1.95 V (0.51 counts
and 17.0 ns in the function run of the same day).
