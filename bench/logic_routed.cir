* ----------------------------------------------------------------------------
* logic_routed.cir : the routed count logic on transistors, for whole.cir
* ----------------------------------------------------------------------------
* The flow's routed netlist on the kit's cell netlists with each net's
* wire capacitance (tcl/routed_netlist.tcl), clocked by the reference ring
* through the clock input cell. vvcount is the logic's own supply, part of
* the IP's measure-mode power; the input cells stay on vvlogic. Each
* output carries the 10 fF of the constraints.

vvcount vdd_count 0 dc {vdd}
.include <ROUTED>
xcount clk_logic rst_n meas edge_logic beat_logic n0 n1 n2 n3 n4 n5 n6 n7 done ovf vdd_count 0 lipod_count_routed
cn0  n0  0 10f
cn1  n1  0 10f
cn2  n2  0 10f
cn3  n3  0 10f
cn4  n4  0 10f
cn5  n5  0 10f
cn6  n6  0 10f
cn7  n7  0 10f
cdone done 0 10f
covf  ovf  0 10f
