* ----------------------------------------------------------------------------
* pulling.cir : free-running rings of the core alone at code 0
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

vt0 t0_src 0 dc 0
vt1 t1_src 0 dc 0
vt2 t2_src 0 dc 0
vt3 t3_src 0 dc 0
vt4 t4_src 0 dc 0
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
* Run
* ----------------------------------------------------------------------------
* A 5 ps step with Gear keeps the simulator's own cycle-to-cycle spread at
* a few ppm; the benches' 30 ps step leaves 90 to 200 ppm.
.options method=gear reltol=1e-4
.save v(ref_a) v(str_a)

.control
set num_threads=1
tran 5p <STOP> 0 5p
wrdata rings.txt v(ref_a) v(str_a)
.endc
