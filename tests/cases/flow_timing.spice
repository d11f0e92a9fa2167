* flow_timing.spice : timing pairings case for the flow parser

* slow pairing, period in ns
* liberty_ss sky130_fd_sc_hd__ss_n40C_1v60
.param t_timed_ss = 3.1n

* fast pairing, period in ps
* liberty_ff sky130_fd_sc_hd__ff_n40C_1v65
.param t_timed_ff = 2400p
