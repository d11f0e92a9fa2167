* ----------------------------------------------------------------------------
* lipod_timing.spice : clock periods at which the count logic is timed
* ----------------------------------------------------------------------------
* Each Liberty corner is timed at the fastest reference period (trim code 0)
* of its own process corner, with a 5 % derate in the flow. The ring bench
* holds every ring period above these.

.param t_timed_ss = 3.40n
.param t_timed_ff = 1.70n
