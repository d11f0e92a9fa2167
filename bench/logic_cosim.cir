* ----------------------------------------------------------------------------
* logic_cosim.cir : the count logic in d_cosim, for whole.cir
* ----------------------------------------------------------------------------
* The RTL runs in d_cosim and draws no supply current. The bridges stand
* for the input pins of the logic; their delay is the clock tree's
* insertion delay on the clock and a gate delay elsewhere.
.model clock_pin adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=300p fall_delay=300p)
.model logic_pin adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=60p fall_delay=60p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)
.model count_rtl d_cosim simulation="<COSIM>"
aclock [clk_logic] [d_clk] clock_pin
alogic [rst_n meas edge_logic beat_logic] [d_rst d_meas d_edge d_beat] logic_pin
acount [d_beat d_edge d_meas d_rst d_clk] [d_ovf d_done d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0] count_rtl
aout [d_n0 d_n1 d_n2 d_n3 d_n4 d_n5 d_n6 d_n7 d_done d_ovf] [n0 n1 n2 n3 n4 n5 n6 n7 done ovf] logic_out
