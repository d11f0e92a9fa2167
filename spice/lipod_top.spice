* ----------------------------------------------------------------------------
* lipod_top.spice : core, beat detector and the count logic's pins
* ----------------------------------------------------------------------------

.subckt lipod_top vdd vstress vss stress meas dc t0 t1 t2 t3 t4 clk_ref beat edge

xcore vdd vstress vss stress meas dc t0 t1 t2 t3 t4 ref_out clk_ref str_out str_dummy lipod_core
xbeat vdd str_out ref_out meas beat edge vss lipod_beat

* dummy clock load
* The stress ring's second buffer drives the same cell as the reference
* ring's clock pin, so both rings see equal loads.
xdummy str_dummy vss vss vdd vdd dummy_out sky130_fd_sc_hd__clkbuf_1

.ends lipod_top
