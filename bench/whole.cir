* ----------------------------------------------------------------------------
* whole.cir : whole-circuit fixture around lipod_top
* ----------------------------------------------------------------------------
* Read by tcl/lipod/bench.tcl, which fills in the fields in angle brackets.

* KLU is about a fifth faster on this circuit; no .noise runs here.
.option klu

* supplies
vvdd     vdd_pin     0 dc {vdd}
rvdd     vdd_pin     vdd 0.5
vvstress vstress_pin 0 dc {vstress}
rvstress vstress_pin vstress 0.5

* mode and reset inputs
vstress_in stress_src 0 pwl(<STRESS>)
rstress_in stress_src stress 1k
vmeas_in   meas_src   0 pwl(<MEAS>)
rmeas_in   meas_src   meas 1k
vdc_in     dc_src     0 pwl(<DC>)
rdc_in     dc_src     dc 1k
vrst_in    rst_src    0 pwl(0 0 2n 0 2.1n {vdd})
rrst_in    rst_src    rst_n 1k

* trim bits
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

* device under test
xdut vdd vstress 0 stress meas dc t0 t1 t2 t3 t4 clk_ref beat edge lipod_top

* logic input cells
* They sit on a supply of their own, so the IP's power leaves them out.
vvlogic vdd_logic 0 dc {vdd}
xclock clk_ref 0 0 vdd_logic vdd_logic clk_logic  sky130_fd_sc_hd__clkbuf_1
xbeat  beat    0 0 vdd_logic vdd_logic beat_logic sky130_fd_sc_hd__buf_1
xedge  edge    0 0 vdd_logic vdd_logic edge_logic sky130_fd_sc_hd__buf_1

* count logic, from bench/logic_cosim.cir or bench/logic_routed.cir
<LOGIC>
