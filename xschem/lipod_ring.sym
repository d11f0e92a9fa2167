v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* lipod_ring.sym : seven-stage MIM-loaded ring oscillator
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
B 5 -62.5 -102.5 -57.5 -97.5 {name=vring dir=inout}
L 7 -60 -100 -60 -80 {}
T {vring} -56 -76 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=en dir=in}
L 7 -120 -40 -100 -40 {}
T {en} -95 -46 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=tap dir=inout}
L 7 100 -40 120 -40 {}
T {tap} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=out_a dir=out}
L 7 100 0 120 0 {}
T {out_a} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=out_b dir=out}
L 7 100 40 120 40 {}
T {out_b} 95 34 0 1 0.2 0.2 {}
B 5 -62.5 97.5 -57.5 102.5 {name=vss dir=inout}
L 7 -60 80 -60 100 {}
T {vss} -56 60 0 0 0.2 0.2 {}
T {@symname} -90 -110 0 0 0.25 0.25 {}
T {@name} 40 -110 0 0 0.2 0.2 {}
