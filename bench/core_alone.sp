Lipod core alone: reference ring at trim code 31
* ----------------------------------------------------------------------------
* core_alone.sp : reference ring frequency of the drawn core
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vvdd     vdd_pin     0   dc {vdd}
rvdd     vdd_pin     vdd 0.5
vvstress vstress_pin 0   dc {vstress}
rvstress vstress_pin vstress 0.5

* ----------------------------------------------------------------------------
* Mode and trim inputs
* ----------------------------------------------------------------------------
vstress_in stress_src 0 dc 0
rstress_in stress_src stress 1k
vmeas_in   meas_src   0 pwl(0 0 5n 0 5.1n {vdd})
rmeas_in   meas_src   meas 1k
vdc_in     dc_src     0 dc 0
rdc_in     dc_src     dc 1k

vt0 t0_src 0 dc {vdd}
vt1 t1_src 0 dc {vdd}
vt2 t2_src 0 dc {vdd}
vt3 t3_src 0 dc {vdd}
vt4 t4_src 0 dc {vdd}
rt0 t0_src t0 1k
rt1 t1_src t1 1k
rt2 t2_src t2 1k
rt3 t3_src t3 1k
rt4 t4_src t4 1k

* ----------------------------------------------------------------------------
* Core and its loads
* ----------------------------------------------------------------------------
* Each output drives one clkbuf_1, the cell on the count logic's clock pin.
xdut vdd vstress 0 stress meas dc t0 t1 t2 t3 t4 ref_a ref_b str_a str_b lipod_core

vvload vdd_load 0 dc {vdd}
xload_ref_a ref_a 0 0 vdd_load vdd_load load_ref_a sky130_fd_sc_hd__clkbuf_1
xload_ref_b ref_b 0 0 vdd_load vdd_load load_ref_b sky130_fd_sc_hd__clkbuf_1
xload_str_a str_a 0 0 vdd_load vdd_load load_str_a sky130_fd_sc_hd__clkbuf_1
xload_str_b str_b 0 0 vdd_load vdd_load load_str_b sky130_fd_sc_hd__clkbuf_1

* ----------------------------------------------------------------------------
* Ring period over eight cycles, after 15 ns of start-up
* ----------------------------------------------------------------------------
.tran 10p 70n 0 10p
.meas tran t_first when v(ref_a)='0.5*vdd' rise=1 from=20n
.meas tran t_last  when v(ref_a)='0.5*vdd' rise=9 from=20n
.meas tran f_ref_mhz param='8 / (t_last - t_first) * 1e-6'

.save v(ref_a)

.control
set num_threads=1
.endc

.end
