v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* lipod_trim.sym : 5-bit switched gate-capacitor trim bank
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
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
B 5 117.5 -82.5 122.5 -77.5 {name=tap dir=inout}
L 7 100 -80 120 -80 {}
T {tap} 95 -86 0 1 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=t0 dir=in}
L 7 -120 -80 -100 -80 {}
T {t0} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=t1 dir=in}
L 7 -120 -40 -100 -40 {}
T {t1} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=t2 dir=in}
L 7 -120 0 -100 0 {}
T {t2} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=t3 dir=in}
L 7 -120 40 -100 40 {}
T {t3} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=t4 dir=in}
L 7 -120 80 -100 80 {}
T {t4} -95 74 0 0 0.2 0.2 {}
B 5 -62.5 -142.5 -57.5 -137.5 {name=vdd dir=inout}
L 7 -60 -140 -60 -120 {}
T {vdd} -56 -116 0 0 0.2 0.2 {}
B 5 -62.5 137.5 -57.5 142.5 {name=vss dir=inout}
L 7 -60 120 -60 140 {}
T {vss} -56 100 0 0 0.2 0.2 {}
T {@symname} -90 -150 0 0 0.25 0.25 {}
T {@name} 40 -150 0 0 0.2 0.2 {}
