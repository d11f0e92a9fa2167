v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* lipod_ring.sch : seven-stage MIM-loaded ring oscillator
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=vring}
C {ipin.sym} -200 -560 0 0 {name=p2 lab=en}
C {iopin.sym} -200 -520 0 0 {name=p3 lab=tap}
C {opin.sym} -200 -480 0 0 {name=p4 lab=out_a}
C {opin.sym} -200 -440 0 0 {name=p5 lab=out_b}
C {iopin.sym} -200 -400 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP0A
W=5.6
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
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=vring}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vring}
C {sky130_fd_pr/pfet_01v8.sym} 120 -300 0 0 {name=MP0B
W=5.6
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
C {lab_pin.sym} 140 -330 0 1 {name=l5 sig_type=std_logic lab=vring}
C {lab_pin.sym} 100 -300 0 0 {name=l6 sig_type=std_logic lab=ring6}
C {lab_pin.sym} 140 -270 0 1 {name=l7 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 140 -300 0 1 {name=l8 sig_type=std_logic lab=vring}
T {W 5.6: same pull-up as the inverters} 210 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN0A
W=4.4
L=0.40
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
C {lab_pin.sym} 20 -130 0 1 {name=l9 sig_type=std_logic lab=ring0}
C {lab_pin.sym} -20 -100 0 0 {name=l10 sig_type=std_logic lab=ring6}
C {lab_pin.sym} 20 -70 0 1 {name=l11 sig_type=std_logic lab=nand_stack}
C {lab_pin.sym} 20 -100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {W 4.4: two in series match one inverter} 90 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MN0B
W=4.4
L=0.40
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
C {lab_pin.sym} 20 10 0 1 {name=l13 sig_type=std_logic lab=nand_stack}
C {lab_pin.sym} -20 40 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 70 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l16 sig_type=std_logic lab=vss}
T {en at the bottom, ring6 next to the output} 90 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -300 0 0 {name=MP1
W=5.6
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
C {lab_pin.sym} 440 -330 0 1 {name=l17 sig_type=std_logic lab=vring}
C {lab_pin.sym} 400 -300 0 0 {name=l18 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 440 -270 0 1 {name=l19 sig_type=std_logic lab=ring1}
C {lab_pin.sym} 440 -300 0 1 {name=l20 sig_type=std_logic lab=vring}
T {W 5.6 L 0.15: matching area at short L} 510 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -100 0 0 {name=MN1
W=2.2
L=0.40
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
C {lab_pin.sym} 440 -130 0 1 {name=l21 sig_type=std_logic lab=ring1}
C {lab_pin.sym} 400 -100 0 0 {name=l22 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 440 -70 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {W 2.2 L 0.40: matching area, low current} 510 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 -300 0 0 {name=MP2
W=5.6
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
C {lab_pin.sym} 700 -330 0 1 {name=l25 sig_type=std_logic lab=vring}
C {lab_pin.sym} 660 -300 0 0 {name=l26 sig_type=std_logic lab=ring1}
C {lab_pin.sym} 700 -270 0 1 {name=l27 sig_type=std_logic lab=ring2}
C {lab_pin.sym} 700 -300 0 1 {name=l28 sig_type=std_logic lab=vring}
C {sky130_fd_pr/nfet_01v8.sym} 680 -100 0 0 {name=MN2
W=2.2
L=0.40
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
C {lab_pin.sym} 700 -130 0 1 {name=l29 sig_type=std_logic lab=ring2}
C {lab_pin.sym} 660 -100 0 0 {name=l30 sig_type=std_logic lab=ring1}
C {lab_pin.sym} 700 -70 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -100 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 -300 0 0 {name=MP3
W=5.6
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
C {lab_pin.sym} 960 -330 0 1 {name=l33 sig_type=std_logic lab=vring}
C {lab_pin.sym} 920 -300 0 0 {name=l34 sig_type=std_logic lab=ring2}
C {lab_pin.sym} 960 -270 0 1 {name=l35 sig_type=std_logic lab=tap}
C {lab_pin.sym} 960 -300 0 1 {name=l36 sig_type=std_logic lab=vring}
C {sky130_fd_pr/nfet_01v8.sym} 940 -100 0 0 {name=MN3
W=2.2
L=0.40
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
C {lab_pin.sym} 960 -130 0 1 {name=l37 sig_type=std_logic lab=tap}
C {lab_pin.sym} 920 -100 0 0 {name=l38 sig_type=std_logic lab=ring2}
C {lab_pin.sym} 960 -70 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -100 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MP4
W=5.6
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
C {lab_pin.sym} 1220 -330 0 1 {name=l41 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1180 -300 0 0 {name=l42 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1220 -270 0 1 {name=l43 sig_type=std_logic lab=ring4}
C {lab_pin.sym} 1220 -300 0 1 {name=l44 sig_type=std_logic lab=vring}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MN4
W=2.2
L=0.40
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
C {lab_pin.sym} 1220 -130 0 1 {name=l45 sig_type=std_logic lab=ring4}
C {lab_pin.sym} 1180 -100 0 0 {name=l46 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1220 -70 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -100 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -300 0 0 {name=MP5
W=5.6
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
C {lab_pin.sym} 1480 -330 0 1 {name=l49 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1440 -300 0 0 {name=l50 sig_type=std_logic lab=ring4}
C {lab_pin.sym} 1480 -270 0 1 {name=l51 sig_type=std_logic lab=ring5}
C {lab_pin.sym} 1480 -300 0 1 {name=l52 sig_type=std_logic lab=vring}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -100 0 0 {name=MN5
W=2.2
L=0.40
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
C {lab_pin.sym} 1480 -130 0 1 {name=l53 sig_type=std_logic lab=ring5}
C {lab_pin.sym} 1440 -100 0 0 {name=l54 sig_type=std_logic lab=ring4}
C {lab_pin.sym} 1480 -70 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 -100 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -300 0 0 {name=MP6
W=5.6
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
C {lab_pin.sym} 1740 -330 0 1 {name=l57 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1700 -300 0 0 {name=l58 sig_type=std_logic lab=ring5}
C {lab_pin.sym} 1740 -270 0 1 {name=l59 sig_type=std_logic lab=ring6}
C {lab_pin.sym} 1740 -300 0 1 {name=l60 sig_type=std_logic lab=vring}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -100 0 0 {name=MN6
W=2.2
L=0.40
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
C {lab_pin.sym} 1740 -130 0 1 {name=l61 sig_type=std_logic lab=ring6}
C {lab_pin.sym} 1700 -100 0 0 {name=l62 sig_type=std_logic lab=ring5}
C {lab_pin.sym} 1740 -70 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 -100 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 200 0 0 {name=CM0 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 170 0 1 {name=l65 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 60 230 0 1 {name=l66 sig_type=std_logic lab=vss}
T {5.2 x 5.2: 57 fF, about two thirds of the node, sets the delay} 80 245 0 0 0.15 0.15 {}
C {capa.sym} 180 200 0 0 {name=Cw0
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 180 170 0 1 {name=l67 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 180 230 0 1 {name=l68 sig_type=std_logic lab=vss}
T {estimated wire load} 150 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 200 0 0 {name=CM1 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l69 sig_type=std_logic lab=ring1}
C {lab_pin.sym} 320 230 0 1 {name=l70 sig_type=std_logic lab=vss}
C {capa.sym} 440 200 0 0 {name=Cw1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 440 170 0 1 {name=l71 sig_type=std_logic lab=ring1}
C {lab_pin.sym} 440 230 0 1 {name=l72 sig_type=std_logic lab=vss}
T {estimated wire load} 410 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 200 0 0 {name=CM2 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 170 0 1 {name=l73 sig_type=std_logic lab=ring2}
C {lab_pin.sym} 580 230 0 1 {name=l74 sig_type=std_logic lab=vss}
C {capa.sym} 700 200 0 0 {name=Cw2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 700 170 0 1 {name=l75 sig_type=std_logic lab=ring2}
C {lab_pin.sym} 700 230 0 1 {name=l76 sig_type=std_logic lab=vss}
T {estimated wire load} 670 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 200 0 0 {name=CM3 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 170 0 1 {name=l77 sig_type=std_logic lab=tap}
C {lab_pin.sym} 840 230 0 1 {name=l78 sig_type=std_logic lab=vss}
C {capa.sym} 960 200 0 0 {name=Cw3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 960 170 0 1 {name=l79 sig_type=std_logic lab=tap}
C {lab_pin.sym} 960 230 0 1 {name=l80 sig_type=std_logic lab=vss}
T {estimated wire load} 930 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 200 0 0 {name=CM4 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 170 0 1 {name=l81 sig_type=std_logic lab=ring4}
C {lab_pin.sym} 1100 230 0 1 {name=l82 sig_type=std_logic lab=vss}
C {capa.sym} 1220 200 0 0 {name=Cw4
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1220 170 0 1 {name=l83 sig_type=std_logic lab=ring4}
C {lab_pin.sym} 1220 230 0 1 {name=l84 sig_type=std_logic lab=vss}
T {estimated wire load} 1190 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 200 0 0 {name=CM5 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1360 170 0 1 {name=l85 sig_type=std_logic lab=ring5}
C {lab_pin.sym} 1360 230 0 1 {name=l86 sig_type=std_logic lab=vss}
C {capa.sym} 1480 200 0 0 {name=Cw5
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1480 170 0 1 {name=l87 sig_type=std_logic lab=ring5}
C {lab_pin.sym} 1480 230 0 1 {name=l88 sig_type=std_logic lab=vss}
T {estimated wire load} 1450 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 200 0 0 {name=CM6 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l89 sig_type=std_logic lab=ring6}
C {lab_pin.sym} 1620 230 0 1 {name=l90 sig_type=std_logic lab=vss}
C {capa.sym} 1740 200 0 0 {name=Cw6
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1740 170 0 1 {name=l91 sig_type=std_logic lab=ring6}
C {lab_pin.sym} 1740 230 0 1 {name=l92 sig_type=std_logic lab=vss}
T {estimated wire load} 1710 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -300 0 0 {name=MPA1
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
C {lab_pin.sym} 2000 -330 0 1 {name=l93 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1960 -300 0 0 {name=l94 sig_type=std_logic lab=ring6}
C {lab_pin.sym} 2000 -270 0 1 {name=l95 sig_type=std_logic lab=buffer_a}
C {lab_pin.sym} 2000 -300 0 1 {name=l96 sig_type=std_logic lab=vring}
T {small first stage to keep ring6 light} 2070 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -100 0 0 {name=MNA1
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
C {lab_pin.sym} 2000 -130 0 1 {name=l97 sig_type=std_logic lab=buffer_a}
C {lab_pin.sym} 1960 -100 0 0 {name=l98 sig_type=std_logic lab=ring6}
C {lab_pin.sym} 2000 -70 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 -100 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2130 -300 0 0 {name=MPA2
W=2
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
C {lab_pin.sym} 2150 -330 0 1 {name=l101 sig_type=std_logic lab=vring}
C {lab_pin.sym} 2110 -300 0 0 {name=l102 sig_type=std_logic lab=buffer_a}
C {lab_pin.sym} 2150 -270 0 1 {name=l103 sig_type=std_logic lab=out_a}
C {lab_pin.sym} 2150 -300 0 1 {name=l104 sig_type=std_logic lab=vring}
T {drives 10 to 20 fF} 2220 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2130 -100 0 0 {name=MNA2
W=1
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
C {lab_pin.sym} 2150 -130 0 1 {name=l105 sig_type=std_logic lab=out_a}
C {lab_pin.sym} 2110 -100 0 0 {name=l106 sig_type=std_logic lab=buffer_a}
C {lab_pin.sym} 2150 -70 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2150 -100 0 1 {name=l108 sig_type=std_logic lab=vss}
C {capa.sym} 2060 200 0 0 {name=Cwa
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2060 170 0 1 {name=l109 sig_type=std_logic lab=buffer_a}
C {lab_pin.sym} 2060 230 0 1 {name=l110 sig_type=std_logic lab=vss}
T {estimated wire load} 2030 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -300 0 0 {name=MPB1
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
C {lab_pin.sym} 2300 -330 0 1 {name=l111 sig_type=std_logic lab=vring}
C {lab_pin.sym} 2260 -300 0 0 {name=l112 sig_type=std_logic lab=ring6}
C {lab_pin.sym} 2300 -270 0 1 {name=l113 sig_type=std_logic lab=buffer_b}
C {lab_pin.sym} 2300 -300 0 1 {name=l114 sig_type=std_logic lab=vring}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -100 0 0 {name=MNB1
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
C {lab_pin.sym} 2300 -130 0 1 {name=l115 sig_type=std_logic lab=buffer_b}
C {lab_pin.sym} 2260 -100 0 0 {name=l116 sig_type=std_logic lab=ring6}
C {lab_pin.sym} 2300 -70 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 -100 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2430 -300 0 0 {name=MPB2
W=2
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
C {lab_pin.sym} 2450 -330 0 1 {name=l119 sig_type=std_logic lab=vring}
C {lab_pin.sym} 2410 -300 0 0 {name=l120 sig_type=std_logic lab=buffer_b}
C {lab_pin.sym} 2450 -270 0 1 {name=l121 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 2450 -300 0 1 {name=l122 sig_type=std_logic lab=vring}
C {sky130_fd_pr/nfet_01v8.sym} 2430 -100 0 0 {name=MNB2
W=1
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
C {lab_pin.sym} 2450 -130 0 1 {name=l123 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 2410 -100 0 0 {name=l124 sig_type=std_logic lab=buffer_b}
C {lab_pin.sym} 2450 -70 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2450 -100 0 1 {name=l126 sig_type=std_logic lab=vss}
C {capa.sym} 2360 200 0 0 {name=Cwb
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2360 170 0 1 {name=l127 sig_type=std_logic lab=buffer_b}
C {lab_pin.sym} 2360 230 0 1 {name=l128 sig_type=std_logic lab=vss}
T {estimated wire load} 2330 240 0 0 0.15 0.15 {}
