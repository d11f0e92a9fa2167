v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* lipod_header.sym : ring supply header, stress or measure rail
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
B 5 -62.5 -102.5 -57.5 -97.5 {name=vdd dir=inout}
L 7 -60 -100 -60 -80 {}
T {vdd} -56 -76 0 0 0.2 0.2 {}
B 5 37.5 -102.5 42.5 -97.5 {name=vstress dir=inout}
L 7 40 -100 40 -80 {}
T {vstress} 36 -76 0 1 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=stress dir=in}
L 7 -120 -20 -100 -20 {}
T {stress} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=meas dir=in}
L 7 -120 20 -100 20 {}
T {meas} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=dc dir=in}
L 7 -120 60 -100 60 {}
T {dc} -95 54 0 0 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=vring dir=out}
L 7 100 -20 120 -20 {}
T {vring} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=en dir=out}
L 7 100 20 120 20 {}
T {en} 95 14 0 1 0.2 0.2 {}
B 5 -62.5 97.5 -57.5 102.5 {name=vss dir=inout}
L 7 -60 80 -60 100 {}
T {vss} -56 60 0 0 0.2 0.2 {}
T {@symname} -90 -120 0 0 0.25 0.25 {}
T {@name} 40 -120 0 0 0.2 0.2 {}
