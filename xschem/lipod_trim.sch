v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* lipod_trim.sch : 5-bit switched gate-capacitor trim bank
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -1300 0 0 {name=p1 lab=tap}
C {ipin.sym} -500 -1260 0 0 {name=p2 lab=t0}
C {ipin.sym} -500 -1220 0 0 {name=p3 lab=t1}
C {ipin.sym} -500 -1180 0 0 {name=p4 lab=t2}
C {ipin.sym} -500 -1140 0 0 {name=p5 lab=t3}
C {ipin.sym} -500 -1100 0 0 {name=p6 lab=t4}
C {iopin.sym} -500 -1060 0 0 {name=p7 lab=vdd}
C {iopin.sym} -500 -1020 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 -1080 0 0 {name=MPI0
W=0.84
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 -1110 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 -1080 0 0 {name=l2 sig_type=std_logic lab=t0}
C {lab_pin.sym} -280 -1050 0 1 {name=l3 sig_type=std_logic lab=t0_b}
C {lab_pin.sym} -280 -1080 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 -940 0 0 {name=MNI0
W=0.42
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 -970 0 1 {name=l5 sig_type=std_logic lab=t0_b}
C {lab_pin.sym} -320 -940 0 0 {name=l6 sig_type=std_logic lab=t0}
C {lab_pin.sym} -280 -910 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -940 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -120 -1080 0 0 {name=MPD0
W=0.42
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -100 -1110 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 -1080 0 0 {name=l10 sig_type=std_logic lab=t0_b}
C {lab_pin.sym} -100 -1050 0 1 {name=l11 sig_type=std_logic lab=gate0}
C {lab_pin.sym} -100 -1080 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -120 -940 0 0 {name=MND0
W=0.42
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -100 -970 0 1 {name=l13 sig_type=std_logic lab=gate0}
C {lab_pin.sym} -140 -940 0 0 {name=l14 sig_type=std_logic lab=t0_b}
C {lab_pin.sym} -100 -910 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 -940 0 1 {name=l16 sig_type=std_logic lab=vss}
C {capa.sym} 30 -1000 0 0 {name=Cw0
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 30 -1030 0 1 {name=l17 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 30 -970 0 1 {name=l18 sig_type=std_logic lab=vss}
T {estimated wire load} 0 -960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1000 0 0 {name=MU0_0
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -1030 0 1 {name=l19 sig_type=std_logic lab=tap}
C {lab_pin.sym} 180 -1000 0 0 {name=l20 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 220 -970 0 1 {name=l21 sig_type=std_logic lab=tap}
C {lab_pin.sym} 220 -1000 0 1 {name=l22 sig_type=std_logic lab=vss}
T {W 0.64 L 0.30: a 0.11 % step at tt keeps 3.1 % of range at ss} 290 -1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -820 0 0 {name=MPI1
W=0.84
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 -850 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 -820 0 0 {name=l24 sig_type=std_logic lab=t1}
C {lab_pin.sym} -280 -790 0 1 {name=l25 sig_type=std_logic lab=t1_b}
C {lab_pin.sym} -280 -820 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 -680 0 0 {name=MNI1
W=0.42
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 -710 0 1 {name=l27 sig_type=std_logic lab=t1_b}
C {lab_pin.sym} -320 -680 0 0 {name=l28 sig_type=std_logic lab=t1}
C {lab_pin.sym} -280 -650 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -680 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -120 -820 0 0 {name=MPD1
W=0.84
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -100 -850 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 -820 0 0 {name=l32 sig_type=std_logic lab=t1_b}
C {lab_pin.sym} -100 -790 0 1 {name=l33 sig_type=std_logic lab=gate1}
C {lab_pin.sym} -100 -820 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -120 -680 0 0 {name=MND1
W=0.42
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -100 -710 0 1 {name=l35 sig_type=std_logic lab=gate1}
C {lab_pin.sym} -140 -680 0 0 {name=l36 sig_type=std_logic lab=t1_b}
C {lab_pin.sym} -100 -650 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 -680 0 1 {name=l38 sig_type=std_logic lab=vss}
C {capa.sym} 30 -740 0 0 {name=Cw1
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 30 -770 0 1 {name=l39 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 30 -710 0 1 {name=l40 sig_type=std_logic lab=vss}
T {estimated wire load} 0 -700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -740 0 0 {name=MU1_0
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -770 0 1 {name=l41 sig_type=std_logic lab=tap}
C {lab_pin.sym} 180 -740 0 0 {name=l42 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 220 -710 0 1 {name=l43 sig_type=std_logic lab=tap}
C {lab_pin.sym} 220 -740 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 -740 0 0 {name=MU1_1
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 -770 0 1 {name=l45 sig_type=std_logic lab=tap}
C {lab_pin.sym} 320 -740 0 0 {name=l46 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 360 -710 0 1 {name=l47 sig_type=std_logic lab=tap}
C {lab_pin.sym} 360 -740 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 -560 0 0 {name=MPI2
W=0.84
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 -590 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 -560 0 0 {name=l50 sig_type=std_logic lab=t2}
C {lab_pin.sym} -280 -530 0 1 {name=l51 sig_type=std_logic lab=t2_b}
C {lab_pin.sym} -280 -560 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 -420 0 0 {name=MNI2
W=0.42
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 -450 0 1 {name=l53 sig_type=std_logic lab=t2_b}
C {lab_pin.sym} -320 -420 0 0 {name=l54 sig_type=std_logic lab=t2}
C {lab_pin.sym} -280 -390 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -420 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -120 -560 0 0 {name=MPD2
W=1.68
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -100 -590 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 -560 0 0 {name=l58 sig_type=std_logic lab=t2_b}
C {lab_pin.sym} -100 -530 0 1 {name=l59 sig_type=std_logic lab=gate2}
C {lab_pin.sym} -100 -560 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -120 -420 0 0 {name=MND2
W=0.84
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -100 -450 0 1 {name=l61 sig_type=std_logic lab=gate2}
C {lab_pin.sym} -140 -420 0 0 {name=l62 sig_type=std_logic lab=t2_b}
C {lab_pin.sym} -100 -390 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 -420 0 1 {name=l64 sig_type=std_logic lab=vss}
C {capa.sym} 30 -480 0 0 {name=Cw2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 30 -510 0 1 {name=l65 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 30 -450 0 1 {name=l66 sig_type=std_logic lab=vss}
T {estimated wire load} 0 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -480 0 0 {name=MU2_0
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -510 0 1 {name=l67 sig_type=std_logic lab=tap}
C {lab_pin.sym} 180 -480 0 0 {name=l68 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 220 -450 0 1 {name=l69 sig_type=std_logic lab=tap}
C {lab_pin.sym} 220 -480 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 -480 0 0 {name=MU2_1
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 -510 0 1 {name=l71 sig_type=std_logic lab=tap}
C {lab_pin.sym} 320 -480 0 0 {name=l72 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 360 -450 0 1 {name=l73 sig_type=std_logic lab=tap}
C {lab_pin.sym} 360 -480 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 -480 0 0 {name=MU2_2
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 -510 0 1 {name=l75 sig_type=std_logic lab=tap}
C {lab_pin.sym} 460 -480 0 0 {name=l76 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 500 -450 0 1 {name=l77 sig_type=std_logic lab=tap}
C {lab_pin.sym} 500 -480 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 -480 0 0 {name=MU2_3
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 -510 0 1 {name=l79 sig_type=std_logic lab=tap}
C {lab_pin.sym} 600 -480 0 0 {name=l80 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 640 -450 0 1 {name=l81 sig_type=std_logic lab=tap}
C {lab_pin.sym} 640 -480 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 0 {name=MPI3
W=0.84
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 -330 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 -300 0 0 {name=l84 sig_type=std_logic lab=t3}
C {lab_pin.sym} -280 -270 0 1 {name=l85 sig_type=std_logic lab=t3_b}
C {lab_pin.sym} -280 -300 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 -160 0 0 {name=MNI3
W=0.42
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 -190 0 1 {name=l87 sig_type=std_logic lab=t3_b}
C {lab_pin.sym} -320 -160 0 0 {name=l88 sig_type=std_logic lab=t3}
C {lab_pin.sym} -280 -130 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -160 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -120 -300 0 0 {name=MPD3
W=3.36
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -100 -330 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 -300 0 0 {name=l92 sig_type=std_logic lab=t3_b}
C {lab_pin.sym} -100 -270 0 1 {name=l93 sig_type=std_logic lab=gate3}
C {lab_pin.sym} -100 -300 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -120 -160 0 0 {name=MND3
W=1.68
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -100 -190 0 1 {name=l95 sig_type=std_logic lab=gate3}
C {lab_pin.sym} -140 -160 0 0 {name=l96 sig_type=std_logic lab=t3_b}
C {lab_pin.sym} -100 -130 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 -160 0 1 {name=l98 sig_type=std_logic lab=vss}
C {capa.sym} 30 -220 0 0 {name=Cw3
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 30 -250 0 1 {name=l99 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 30 -190 0 1 {name=l100 sig_type=std_logic lab=vss}
T {estimated wire load} 0 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -220 0 0 {name=MU3_0
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -250 0 1 {name=l101 sig_type=std_logic lab=tap}
C {lab_pin.sym} 180 -220 0 0 {name=l102 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 220 -190 0 1 {name=l103 sig_type=std_logic lab=tap}
C {lab_pin.sym} 220 -220 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 -220 0 0 {name=MU3_1
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 -250 0 1 {name=l105 sig_type=std_logic lab=tap}
C {lab_pin.sym} 320 -220 0 0 {name=l106 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 360 -190 0 1 {name=l107 sig_type=std_logic lab=tap}
C {lab_pin.sym} 360 -220 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 -220 0 0 {name=MU3_2
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 -250 0 1 {name=l109 sig_type=std_logic lab=tap}
C {lab_pin.sym} 460 -220 0 0 {name=l110 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 500 -190 0 1 {name=l111 sig_type=std_logic lab=tap}
C {lab_pin.sym} 500 -220 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 -220 0 0 {name=MU3_3
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 -250 0 1 {name=l113 sig_type=std_logic lab=tap}
C {lab_pin.sym} 600 -220 0 0 {name=l114 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 640 -190 0 1 {name=l115 sig_type=std_logic lab=tap}
C {lab_pin.sym} 640 -220 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 -220 0 0 {name=MU3_4
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 -250 0 1 {name=l117 sig_type=std_logic lab=tap}
C {lab_pin.sym} 740 -220 0 0 {name=l118 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 780 -190 0 1 {name=l119 sig_type=std_logic lab=tap}
C {lab_pin.sym} 780 -220 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -220 0 0 {name=MU3_5
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -250 0 1 {name=l121 sig_type=std_logic lab=tap}
C {lab_pin.sym} 880 -220 0 0 {name=l122 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 920 -190 0 1 {name=l123 sig_type=std_logic lab=tap}
C {lab_pin.sym} 920 -220 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -220 0 0 {name=MU3_6
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 -250 0 1 {name=l125 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1020 -220 0 0 {name=l126 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1060 -190 0 1 {name=l127 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1060 -220 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -220 0 0 {name=MU3_7
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 -250 0 1 {name=l129 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1160 -220 0 0 {name=l130 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1200 -190 0 1 {name=l131 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1200 -220 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 -40 0 0 {name=MPI4
W=0.84
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 -70 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 -40 0 0 {name=l134 sig_type=std_logic lab=t4}
C {lab_pin.sym} -280 -10 0 1 {name=l135 sig_type=std_logic lab=t4_b}
C {lab_pin.sym} -280 -40 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=MNI4
W=0.42
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 70 0 1 {name=l137 sig_type=std_logic lab=t4_b}
C {lab_pin.sym} -320 100 0 0 {name=l138 sig_type=std_logic lab=t4}
C {lab_pin.sym} -280 130 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 100 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -120 -40 0 0 {name=MPD4
W=6.72
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -100 -70 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 -40 0 0 {name=l142 sig_type=std_logic lab=t4_b}
C {lab_pin.sym} -100 -10 0 1 {name=l143 sig_type=std_logic lab=gate4}
C {lab_pin.sym} -100 -40 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {W 6.72: 0.42 per unit holds the gates} -30 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -120 100 0 0 {name=MND4
W=3.36
L=0.15
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -100 70 0 1 {name=l145 sig_type=std_logic lab=gate4}
C {lab_pin.sym} -140 100 0 0 {name=l146 sig_type=std_logic lab=t4_b}
C {lab_pin.sym} -100 130 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 100 0 1 {name=l148 sig_type=std_logic lab=vss}
C {capa.sym} 30 40 0 0 {name=Cw4
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 30 10 0 1 {name=l149 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 30 70 0 1 {name=l150 sig_type=std_logic lab=vss}
T {estimated wire load} 0 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=MU4_0
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 10 0 1 {name=l151 sig_type=std_logic lab=tap}
C {lab_pin.sym} 180 40 0 0 {name=l152 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 220 70 0 1 {name=l153 sig_type=std_logic lab=tap}
C {lab_pin.sym} 220 40 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 40 0 0 {name=MU4_1
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 10 0 1 {name=l155 sig_type=std_logic lab=tap}
C {lab_pin.sym} 320 40 0 0 {name=l156 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 360 70 0 1 {name=l157 sig_type=std_logic lab=tap}
C {lab_pin.sym} 360 40 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 40 0 0 {name=MU4_2
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 10 0 1 {name=l159 sig_type=std_logic lab=tap}
C {lab_pin.sym} 460 40 0 0 {name=l160 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 500 70 0 1 {name=l161 sig_type=std_logic lab=tap}
C {lab_pin.sym} 500 40 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 40 0 0 {name=MU4_3
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 10 0 1 {name=l163 sig_type=std_logic lab=tap}
C {lab_pin.sym} 600 40 0 0 {name=l164 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 640 70 0 1 {name=l165 sig_type=std_logic lab=tap}
C {lab_pin.sym} 640 40 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 40 0 0 {name=MU4_4
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 10 0 1 {name=l167 sig_type=std_logic lab=tap}
C {lab_pin.sym} 740 40 0 0 {name=l168 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 780 70 0 1 {name=l169 sig_type=std_logic lab=tap}
C {lab_pin.sym} 780 40 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 40 0 0 {name=MU4_5
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 10 0 1 {name=l171 sig_type=std_logic lab=tap}
C {lab_pin.sym} 880 40 0 0 {name=l172 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 920 70 0 1 {name=l173 sig_type=std_logic lab=tap}
C {lab_pin.sym} 920 40 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 40 0 0 {name=MU4_6
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 10 0 1 {name=l175 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1020 40 0 0 {name=l176 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 1060 70 0 1 {name=l177 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1060 40 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 40 0 0 {name=MU4_7
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 10 0 1 {name=l179 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1160 40 0 0 {name=l180 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 1200 70 0 1 {name=l181 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1200 40 0 1 {name=l182 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 40 0 0 {name=MU4_8
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1340 10 0 1 {name=l183 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1300 40 0 0 {name=l184 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 1340 70 0 1 {name=l185 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1340 40 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 40 0 0 {name=MU4_9
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 10 0 1 {name=l187 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1440 40 0 0 {name=l188 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 1480 70 0 1 {name=l189 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1480 40 0 1 {name=l190 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 40 0 0 {name=MU4_10
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 10 0 1 {name=l191 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1580 40 0 0 {name=l192 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 1620 70 0 1 {name=l193 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1620 40 0 1 {name=l194 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1740 40 0 0 {name=MU4_11
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1760 10 0 1 {name=l195 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1720 40 0 0 {name=l196 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 1760 70 0 1 {name=l197 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1760 40 0 1 {name=l198 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 40 0 0 {name=MU4_12
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1900 10 0 1 {name=l199 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1860 40 0 0 {name=l200 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 1900 70 0 1 {name=l201 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1900 40 0 1 {name=l202 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 40 0 0 {name=MU4_13
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2040 10 0 1 {name=l203 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2000 40 0 0 {name=l204 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 2040 70 0 1 {name=l205 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2040 40 0 1 {name=l206 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 40 0 0 {name=MU4_14
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2180 10 0 1 {name=l207 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2140 40 0 0 {name=l208 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 2180 70 0 1 {name=l209 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2180 40 0 1 {name=l210 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 40 0 0 {name=MU4_15
W=0.64
L=0.30
nf=1
mult=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2320 10 0 1 {name=l211 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2280 40 0 0 {name=l212 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 2320 70 0 1 {name=l213 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2320 40 0 1 {name=l214 sig_type=std_logic lab=vss}
T {Channel on tap and gate driven, so a selected unit is inverted while tap is below vdd - Vt.} 200 -1230 0 0 0.2 0.2 {}
T {The gate-on-tap form drifted 12 % over supply and temperature.} 200 -1200 0 0 0.2 0.2 {}
T {Tie vdd to the ring's own vring, because the gate-high level sets the switched charge.} 200 -1170 0 0 0.2 0.2 {}
