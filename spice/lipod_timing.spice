* ----------------------------------------------------------------------------
* lipod_timing.spice : Liberty pairings and periods of the count logic
* ----------------------------------------------------------------------------
* The count logic shares the die and the supply with the reference ring, so
* each process is timed at its fastest code-0 reference period over supply,
* temperature and passives, on a Liberty of the same process whose supply
* lies at or below every supply at which the ring runs. The ring bench holds
* every code-0 period above these, and the flow times each pairing with a
* 5 % derate. Periods are those of the extracted core.

* ss: 2.78 ns at 1.89 V and -20 C with low MIM; 1v60 lies below the 1.71 V floor
* liberty_ss sky130_fd_sc_hd__ss_n40C_1v60
.param t_timed_ss = 2.70n

* ff: 2.21 ns at 1.89 V and -20 C; 1v65 lies below the 1.71 V floor
* liberty_ff sky130_fd_sc_hd__ff_n40C_1v65
.param t_timed_ff = 2.15n
