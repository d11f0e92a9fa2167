Reset current read before the stack nodes settled
=================================================

The supply current in reset, averaged 30 to 60 ns after meas fell, read
4.4 nA at tt against 0.84 nA at the operating point with the same clock
levels (run r1_0). The difference is a falling tail from stack nodes
that charge towards vdd minus a threshold through a device in weak
inversion. It is not a node drifting towards mid-rail.

The testbench now averages 150 to 200 ns after meas falls and also reports
the operating point with meas low and clk and d parked at each of the four
level pairs, with the largest distance of any gate node from its rail.
That distance is below 0.2 mV at every corner (run f1).
