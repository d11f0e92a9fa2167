v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* lipod_beat.sym : TSPC beat detector with edge pulse
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 4 0 -100 0 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 0 80 0 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=clk dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=d dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=meas dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=beat dir=out}
B 5 117.5 17.5 122.5 22.5 {name=edge dir=out}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -60 -110 0 0 0.25 0.25 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
T {vdd} 5 -75 0 0 0.2 0.2 {}
T {clk} -95 -48 0 0 0.2 0.2 {}
T {d} -95 -8 0 0 0.2 0.2 {}
T {meas} -95 32 0 0 0.2 0.2 {}
T {beat} 95 -28 0 1 0.2 0.2 {}
T {edge} 95 12 0 1 0.2 0.2 {}
T {vss} 5 58 0 0 0.2 0.2 {}
