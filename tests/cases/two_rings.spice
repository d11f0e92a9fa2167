* two_rings.spice : netlist case for the aging walk
.subckt inv a y vdd vss
xm1 y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2
xm2 y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
.ends
.subckt pair a vdd vss
xreference a y vdd vss inv
xstress y z vdd vss inv
.ends
