v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* lipod_beat.sch : TSPC beat detector with edge pulse
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=clk}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=d}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=meas}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=beat}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=edge}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {meas buffer} -40 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPmeas1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=meas_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=meas}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {W 0.84: first buffer stage on meas} 130 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=MNmeas1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 150 0 1 {name=l5 lab=meas_b}
C {devices/lab_pin.sym} 20 210 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 180 0 0 {name=l7 lab=meas}
C {devices/lab_pin.sym} 20 180 0 1 {name=l8 lab=vss}
T {W 0.42: minimum} 130 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=MPmeas2
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 330 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 390 0 1 {name=l10 lab=run}
C {devices/lab_pin.sym} -20 360 0 0 {name=l11 lab=meas_b}
C {devices/lab_pin.sym} 20 360 0 1 {name=l12 lab=vdd}
T {W 0.84: drives 12 reset gates and 2 fF of wire} 130 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 540 0 0 {name=MNmeas2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 510 0 1 {name=l13 lab=run}
C {devices/lab_pin.sym} 20 570 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} -20 540 0 0 {name=l15 lab=meas_b}
C {devices/lab_pin.sym} 20 540 0 1 {name=l16 lab=vss}
T {W 0.42: minimum} 130 530 0 0 0.2 0.2 {}
T {stage 1 (samples d)} 660 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPfront1a
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 720 30 0 1 {name=l18 lab=front_stack1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l19 lab=d}
C {devices/lab_pin.sym} 720 0 0 1 {name=l20 lab=vdd}
T {W 0.84: two in series, matches the n pull-down} 830 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 180 0 0 {name=MPfront1b
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 150 0 1 {name=l21 lab=front_stack1}
C {devices/lab_pin.sym} 720 210 0 1 {name=l22 lab=front1}
C {devices/lab_pin.sym} 680 180 0 0 {name=l23 lab=clk}
C {devices/lab_pin.sym} 720 180 0 1 {name=l24 lab=vdd}
T {W 0.84: clocked half of the stack} 830 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 360 0 0 {name=MNfront1a
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 330 0 1 {name=l25 lab=front1}
C {devices/lab_pin.sym} 720 390 0 1 {name=l26 lab=front_reset1}
C {devices/lab_pin.sym} 680 360 0 0 {name=l27 lab=d}
C {devices/lab_pin.sym} 720 360 0 1 {name=l28 lab=vss}
T {W 0.42: minimum, front falls well within a half period} 830 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 540 0 0 {name=MNfront1b
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 510 0 1 {name=l29 lab=front_reset1}
C {devices/lab_pin.sym} 720 570 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 680 540 0 0 {name=l31 lab=run}
C {devices/lab_pin.sym} 720 540 0 1 {name=l32 lab=vss}
T {W 0.42: opens the pull-down in reset} 830 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 720 0 0 {name=MPfront1r
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 690 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 720 750 0 1 {name=l34 lab=front1}
C {devices/lab_pin.sym} 680 720 0 0 {name=l35 lab=run}
C {devices/lab_pin.sym} 720 720 0 1 {name=l36 lab=vdd}
T {W 0.42: reset holds front high, static} 830 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 900 0 0 {name=MPpre1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 870 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 720 930 0 1 {name=l38 lab=precharge1}
C {devices/lab_pin.sym} 680 900 0 0 {name=l39 lab=clk}
C {devices/lab_pin.sym} 720 900 0 1 {name=l40 lab=vdd}
T {W 0.42: precharge in the low half period} 830 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1080 0 0 {name=MNpre1a
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1050 0 1 {name=l41 lab=precharge1}
C {devices/lab_pin.sym} 720 1110 0 1 {name=l42 lab=precharge_stack1}
C {devices/lab_pin.sym} 680 1080 0 0 {name=l43 lab=front1}
C {devices/lab_pin.sym} 720 1080 0 1 {name=l44 lab=vss}
T {W 0.84: fast evaluate, wins the race with qb} 830 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1260 0 0 {name=MNpre1b
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l45 lab=precharge_stack1}
C {devices/lab_pin.sym} 720 1290 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 680 1260 0 0 {name=l47 lab=clk}
C {devices/lab_pin.sym} 720 1260 0 1 {name=l48 lab=vss}
T {W 0.84: fast evaluate, wins the race with qb} 830 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1440 0 0 {name=MPqb1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1410 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 720 1470 0 1 {name=l50 lab=qb1}
C {devices/lab_pin.sym} 680 1440 0 0 {name=l51 lab=precharge1}
C {devices/lab_pin.sym} 720 1440 0 1 {name=l52 lab=vdd}
T {W 0.84: restores qb fast after evaluate} 830 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1620 0 0 {name=MNqb1a
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1590 0 1 {name=l53 lab=qb1}
C {devices/lab_pin.sym} 720 1650 0 1 {name=l54 lab=qb_stack1}
C {devices/lab_pin.sym} 680 1620 0 0 {name=l55 lab=precharge1}
C {devices/lab_pin.sym} 720 1620 0 1 {name=l56 lab=vss}
T {W 0.42: weak, limits the qb dip at the clock edge} 830 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1800 0 0 {name=MNqb1b
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1770 0 1 {name=l57 lab=qb_stack1}
C {devices/lab_pin.sym} 720 1830 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l59 lab=clk}
C {devices/lab_pin.sym} 720 1800 0 1 {name=l60 lab=vss}
T {W 0.42: weak, limits the qb dip at the clock edge} 830 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1980 0 0 {name=MPqb1r
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1950 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 720 2010 0 1 {name=l62 lab=qb1}
C {devices/lab_pin.sym} 680 1980 0 0 {name=l63 lab=run}
C {devices/lab_pin.sym} 720 1980 0 1 {name=l64 lab=vdd}
T {W 0.42: reset holds qb high with the clock low} 830 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2160 0 0 {name=MPq1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 2130 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 720 2190 0 1 {name=l66 lab=q1}
C {devices/lab_pin.sym} 680 2160 0 0 {name=l67 lab=qb1}
C {devices/lab_pin.sym} 720 2160 0 1 {name=l68 lab=vdd}
T {W 0.42: weak p, low threshold ignores the qb dip} 830 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2340 0 0 {name=MNq1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 2310 0 1 {name=l69 lab=q1}
C {devices/lab_pin.sym} 720 2370 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 680 2340 0 0 {name=l71 lab=qb1}
C {devices/lab_pin.sym} 720 2340 0 1 {name=l72 lab=vss}
T {W 0.42: minimum} 830 2330 0 0 0.2 0.2 {}
T {stage 2} 1360 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPfront2a
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l74 lab=front_stack2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l75 lab=q1}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l76 lab=vdd}
T {W 0.84: two in series, matches the n pull-down} 1530 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 180 0 0 {name=MPfront2b
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l77 lab=front_stack2}
C {devices/lab_pin.sym} 1420 210 0 1 {name=l78 lab=front2}
C {devices/lab_pin.sym} 1380 180 0 0 {name=l79 lab=clk}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l80 lab=vdd}
T {W 0.84: clocked half of the stack} 1530 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 360 0 0 {name=MNfront2a
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l81 lab=front2}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l82 lab=front_reset2}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l83 lab=q1}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l84 lab=vss}
T {W 0.42: minimum, front falls well within a half period} 1530 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 540 0 0 {name=MNfront2b
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l85 lab=front_reset2}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1380 540 0 0 {name=l87 lab=run}
C {devices/lab_pin.sym} 1420 540 0 1 {name=l88 lab=vss}
T {W 0.42: opens the pull-down in reset} 1530 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 720 0 0 {name=MPfront2r
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 690 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l90 lab=front2}
C {devices/lab_pin.sym} 1380 720 0 0 {name=l91 lab=run}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l92 lab=vdd}
T {W 0.42: reset holds front high, static} 1530 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=MPpre2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 870 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l94 lab=precharge2}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l95 lab=clk}
C {devices/lab_pin.sym} 1420 900 0 1 {name=l96 lab=vdd}
T {W 0.42: precharge in the low half period} 1530 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1080 0 0 {name=MNpre2a
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1050 0 1 {name=l97 lab=precharge2}
C {devices/lab_pin.sym} 1420 1110 0 1 {name=l98 lab=precharge_stack2}
C {devices/lab_pin.sym} 1380 1080 0 0 {name=l99 lab=front2}
C {devices/lab_pin.sym} 1420 1080 0 1 {name=l100 lab=vss}
T {W 0.84: fast evaluate, wins the race with qb} 1530 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1260 0 0 {name=MNpre2b
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l101 lab=precharge_stack2}
C {devices/lab_pin.sym} 1420 1290 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1380 1260 0 0 {name=l103 lab=clk}
C {devices/lab_pin.sym} 1420 1260 0 1 {name=l104 lab=vss}
T {W 0.84: fast evaluate, wins the race with qb} 1530 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1440 0 0 {name=MPqb2
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1410 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l106 lab=qb2}
C {devices/lab_pin.sym} 1380 1440 0 0 {name=l107 lab=precharge2}
C {devices/lab_pin.sym} 1420 1440 0 1 {name=l108 lab=vdd}
T {W 0.84: restores qb fast after evaluate} 1530 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1620 0 0 {name=MNqb2a
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1590 0 1 {name=l109 lab=qb2}
C {devices/lab_pin.sym} 1420 1650 0 1 {name=l110 lab=qb_stack2}
C {devices/lab_pin.sym} 1380 1620 0 0 {name=l111 lab=precharge2}
C {devices/lab_pin.sym} 1420 1620 0 1 {name=l112 lab=vss}
T {W 0.42: weak, limits the qb dip at the clock edge} 1530 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1800 0 0 {name=MNqb2b
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1770 0 1 {name=l113 lab=qb_stack2}
C {devices/lab_pin.sym} 1420 1830 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l115 lab=clk}
C {devices/lab_pin.sym} 1420 1800 0 1 {name=l116 lab=vss}
T {W 0.42: weak, limits the qb dip at the clock edge} 1530 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1980 0 0 {name=MPqb2r
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1950 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1420 2010 0 1 {name=l118 lab=qb2}
C {devices/lab_pin.sym} 1380 1980 0 0 {name=l119 lab=run}
C {devices/lab_pin.sym} 1420 1980 0 1 {name=l120 lab=vdd}
T {W 0.42: reset holds qb high with the clock low} 1530 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2160 0 0 {name=MPq2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 2130 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1420 2190 0 1 {name=l122 lab=q2}
C {devices/lab_pin.sym} 1380 2160 0 0 {name=l123 lab=qb2}
C {devices/lab_pin.sym} 1420 2160 0 1 {name=l124 lab=vdd}
T {W 0.42: weak p, low threshold ignores the qb dip} 1530 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2340 0 0 {name=MNq2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 2310 0 1 {name=l125 lab=q2}
C {devices/lab_pin.sym} 1420 2370 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1380 2340 0 0 {name=l127 lab=qb2}
C {devices/lab_pin.sym} 1420 2340 0 1 {name=l128 lab=vss}
T {W 0.42: minimum} 1530 2330 0 0 0.2 0.2 {}
T {stage 3} 2060 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPfront3a
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l130 lab=front_stack3}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l131 lab=q2}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l132 lab=vdd}
T {W 0.84: two in series, matches the n pull-down} 2230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 180 0 0 {name=MPfront3b
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l133 lab=front_stack3}
C {devices/lab_pin.sym} 2120 210 0 1 {name=l134 lab=front3}
C {devices/lab_pin.sym} 2080 180 0 0 {name=l135 lab=clk}
C {devices/lab_pin.sym} 2120 180 0 1 {name=l136 lab=vdd}
T {W 0.84: clocked half of the stack} 2230 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 360 0 0 {name=MNfront3a
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l137 lab=front3}
C {devices/lab_pin.sym} 2120 390 0 1 {name=l138 lab=front_reset3}
C {devices/lab_pin.sym} 2080 360 0 0 {name=l139 lab=q2}
C {devices/lab_pin.sym} 2120 360 0 1 {name=l140 lab=vss}
T {W 0.42: minimum, front falls well within a half period} 2230 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 540 0 0 {name=MNfront3b
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 510 0 1 {name=l141 lab=front_reset3}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} 2080 540 0 0 {name=l143 lab=run}
C {devices/lab_pin.sym} 2120 540 0 1 {name=l144 lab=vss}
T {W 0.42: opens the pull-down in reset} 2230 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 720 0 0 {name=MPfront3r
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 690 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l146 lab=front3}
C {devices/lab_pin.sym} 2080 720 0 0 {name=l147 lab=run}
C {devices/lab_pin.sym} 2120 720 0 1 {name=l148 lab=vdd}
T {W 0.42: reset holds front high, static} 2230 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 900 0 0 {name=MPpre3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l150 lab=precharge3}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l151 lab=clk}
C {devices/lab_pin.sym} 2120 900 0 1 {name=l152 lab=vdd}
T {W 0.42: precharge in the low half period} 2230 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1080 0 0 {name=MNpre3a
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 1050 0 1 {name=l153 lab=precharge3}
C {devices/lab_pin.sym} 2120 1110 0 1 {name=l154 lab=precharge_stack3}
C {devices/lab_pin.sym} 2080 1080 0 0 {name=l155 lab=front3}
C {devices/lab_pin.sym} 2120 1080 0 1 {name=l156 lab=vss}
T {W 0.84: fast evaluate, wins the race with qb} 2230 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1260 0 0 {name=MNpre3b
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l157 lab=precharge_stack3}
C {devices/lab_pin.sym} 2120 1290 0 1 {name=l158 lab=vss}
C {devices/lab_pin.sym} 2080 1260 0 0 {name=l159 lab=clk}
C {devices/lab_pin.sym} 2120 1260 0 1 {name=l160 lab=vss}
T {W 0.84: fast evaluate, wins the race with qb} 2230 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1440 0 0 {name=MPqb3
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 1410 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 2120 1470 0 1 {name=l162 lab=qb3}
C {devices/lab_pin.sym} 2080 1440 0 0 {name=l163 lab=precharge3}
C {devices/lab_pin.sym} 2120 1440 0 1 {name=l164 lab=vdd}
T {W 0.84: restores qb fast after evaluate} 2230 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1620 0 0 {name=MNqb3a
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 1590 0 1 {name=l165 lab=qb3}
C {devices/lab_pin.sym} 2120 1650 0 1 {name=l166 lab=qb_stack3}
C {devices/lab_pin.sym} 2080 1620 0 0 {name=l167 lab=precharge3}
C {devices/lab_pin.sym} 2120 1620 0 1 {name=l168 lab=vss}
T {W 0.42: weak, limits the qb dip at the clock edge} 2230 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1800 0 0 {name=MNqb3b
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 1770 0 1 {name=l169 lab=qb_stack3}
C {devices/lab_pin.sym} 2120 1830 0 1 {name=l170 lab=vss}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l171 lab=clk}
C {devices/lab_pin.sym} 2120 1800 0 1 {name=l172 lab=vss}
T {W 0.42: weak, limits the qb dip at the clock edge} 2230 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1980 0 0 {name=MPqb3r
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 1950 0 1 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 2120 2010 0 1 {name=l174 lab=qb3}
C {devices/lab_pin.sym} 2080 1980 0 0 {name=l175 lab=run}
C {devices/lab_pin.sym} 2120 1980 0 1 {name=l176 lab=vdd}
T {W 0.42: reset holds qb high with the clock low} 2230 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2160 0 0 {name=MPq3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 2130 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 2120 2190 0 1 {name=l178 lab=q3}
C {devices/lab_pin.sym} 2080 2160 0 0 {name=l179 lab=qb3}
C {devices/lab_pin.sym} 2120 2160 0 1 {name=l180 lab=vdd}
T {W 0.42: weak p, low threshold ignores the qb dip} 2230 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2340 0 0 {name=MNq3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 2310 0 1 {name=l181 lab=q3}
C {devices/lab_pin.sym} 2120 2370 0 1 {name=l182 lab=vss}
C {devices/lab_pin.sym} 2080 2340 0 0 {name=l183 lab=qb3}
C {devices/lab_pin.sym} 2120 2340 0 1 {name=l184 lab=vss}
T {W 0.42: minimum} 2230 2330 0 0 0.2 0.2 {}
T {stage 4} 2760 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MPfront4a
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l186 lab=front_stack4}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l187 lab=q3}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l188 lab=vdd}
T {W 0.84: two in series, matches the n pull-down} 2930 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 180 0 0 {name=MPfront4b
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 150 0 1 {name=l189 lab=front_stack4}
C {devices/lab_pin.sym} 2820 210 0 1 {name=l190 lab=front4}
C {devices/lab_pin.sym} 2780 180 0 0 {name=l191 lab=clk}
C {devices/lab_pin.sym} 2820 180 0 1 {name=l192 lab=vdd}
T {W 0.84: clocked half of the stack} 2930 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 360 0 0 {name=MNfront4a
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l193 lab=front4}
C {devices/lab_pin.sym} 2820 390 0 1 {name=l194 lab=front_reset4}
C {devices/lab_pin.sym} 2780 360 0 0 {name=l195 lab=q3}
C {devices/lab_pin.sym} 2820 360 0 1 {name=l196 lab=vss}
T {W 0.42: minimum, front falls well within a half period} 2930 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 540 0 0 {name=MNfront4b
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 510 0 1 {name=l197 lab=front_reset4}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l198 lab=vss}
C {devices/lab_pin.sym} 2780 540 0 0 {name=l199 lab=run}
C {devices/lab_pin.sym} 2820 540 0 1 {name=l200 lab=vss}
T {W 0.42: opens the pull-down in reset} 2930 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 720 0 0 {name=MPfront4r
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 690 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 2820 750 0 1 {name=l202 lab=front4}
C {devices/lab_pin.sym} 2780 720 0 0 {name=l203 lab=run}
C {devices/lab_pin.sym} 2820 720 0 1 {name=l204 lab=vdd}
T {W 0.42: reset holds front high, static} 2930 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 900 0 0 {name=MPpre4
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 870 0 1 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 2820 930 0 1 {name=l206 lab=precharge4}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l207 lab=clk}
C {devices/lab_pin.sym} 2820 900 0 1 {name=l208 lab=vdd}
T {W 0.42: precharge in the low half period} 2930 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1080 0 0 {name=MNpre4a
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1050 0 1 {name=l209 lab=precharge4}
C {devices/lab_pin.sym} 2820 1110 0 1 {name=l210 lab=precharge_stack4}
C {devices/lab_pin.sym} 2780 1080 0 0 {name=l211 lab=front4}
C {devices/lab_pin.sym} 2820 1080 0 1 {name=l212 lab=vss}
T {W 0.84: fast evaluate, wins the race with qb} 2930 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1260 0 0 {name=MNpre4b
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l213 lab=precharge_stack4}
C {devices/lab_pin.sym} 2820 1290 0 1 {name=l214 lab=vss}
C {devices/lab_pin.sym} 2780 1260 0 0 {name=l215 lab=clk}
C {devices/lab_pin.sym} 2820 1260 0 1 {name=l216 lab=vss}
T {W 0.84: fast evaluate, wins the race with qb} 2930 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1440 0 0 {name=MPqb4
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1410 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 2820 1470 0 1 {name=l218 lab=qb4}
C {devices/lab_pin.sym} 2780 1440 0 0 {name=l219 lab=precharge4}
C {devices/lab_pin.sym} 2820 1440 0 1 {name=l220 lab=vdd}
T {W 0.84: restores qb fast after evaluate} 2930 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1620 0 0 {name=MNqb4a
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1590 0 1 {name=l221 lab=qb4}
C {devices/lab_pin.sym} 2820 1650 0 1 {name=l222 lab=qb_stack4}
C {devices/lab_pin.sym} 2780 1620 0 0 {name=l223 lab=precharge4}
C {devices/lab_pin.sym} 2820 1620 0 1 {name=l224 lab=vss}
T {W 0.42: weak, limits the qb dip at the clock edge} 2930 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1800 0 0 {name=MNqb4b
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1770 0 1 {name=l225 lab=qb_stack4}
C {devices/lab_pin.sym} 2820 1830 0 1 {name=l226 lab=vss}
C {devices/lab_pin.sym} 2780 1800 0 0 {name=l227 lab=clk}
C {devices/lab_pin.sym} 2820 1800 0 1 {name=l228 lab=vss}
T {W 0.42: weak, limits the qb dip at the clock edge} 2930 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1980 0 0 {name=MPqb4r
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1950 0 1 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 2820 2010 0 1 {name=l230 lab=qb4}
C {devices/lab_pin.sym} 2780 1980 0 0 {name=l231 lab=run}
C {devices/lab_pin.sym} 2820 1980 0 1 {name=l232 lab=vdd}
T {W 0.42: reset holds qb high with the clock low} 2930 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2160 0 0 {name=MPq4
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 2130 0 1 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 2820 2190 0 1 {name=l234 lab=q4}
C {devices/lab_pin.sym} 2780 2160 0 0 {name=l235 lab=qb4}
C {devices/lab_pin.sym} 2820 2160 0 1 {name=l236 lab=vdd}
T {W 0.42: weak p, low threshold ignores the qb dip} 2930 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2340 0 0 {name=MNq4
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 2310 0 1 {name=l237 lab=q4}
C {devices/lab_pin.sym} 2820 2370 0 1 {name=l238 lab=vss}
C {devices/lab_pin.sym} 2780 2340 0 0 {name=l239 lab=qb4}
C {devices/lab_pin.sym} 2820 2340 0 1 {name=l240 lab=vss}
T {W 0.42: minimum} 2930 2330 0 0 0.2 0.2 {}
T {beat and edge outputs} 3460 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MPbeat1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l242 lab=q3_b}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l243 lab=q3}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l244 lab=vdd}
T {W 0.84: drives the beat buffer} 3630 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 180 0 0 {name=MNbeat1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 150 0 1 {name=l245 lab=q3_b}
C {devices/lab_pin.sym} 3520 210 0 1 {name=l246 lab=vss}
C {devices/lab_pin.sym} 3480 180 0 0 {name=l247 lab=q3}
C {devices/lab_pin.sym} 3520 180 0 1 {name=l248 lab=vss}
T {W 0.42: minimum} 3630 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 360 0 0 {name=MPbeat2
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 330 0 1 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 3520 390 0 1 {name=l250 lab=beat}
C {devices/lab_pin.sym} 3480 360 0 0 {name=l251 lab=q3_b}
C {devices/lab_pin.sym} 3520 360 0 1 {name=l252 lab=vdd}
T {W 0.84: 8 fF load in about 100 ps} 3630 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 540 0 0 {name=MNbeat2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 510 0 1 {name=l253 lab=beat}
C {devices/lab_pin.sym} 3520 570 0 1 {name=l254 lab=vss}
C {devices/lab_pin.sym} 3480 540 0 0 {name=l255 lab=q3_b}
C {devices/lab_pin.sym} 3520 540 0 1 {name=l256 lab=vss}
T {W 0.42: 8 fF load in about 100 ps} 3630 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 720 0 0 {name=MPedge0
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 690 0 1 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 3520 750 0 1 {name=l258 lab=q4_b}
C {devices/lab_pin.sym} 3480 720 0 0 {name=l259 lab=q4}
C {devices/lab_pin.sym} 3520 720 0 1 {name=l260 lab=vdd}
T {W 0.42: drives one nand input} 3630 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 900 0 0 {name=MNedge0
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 870 0 1 {name=l261 lab=q4_b}
C {devices/lab_pin.sym} 3520 930 0 1 {name=l262 lab=vss}
C {devices/lab_pin.sym} 3480 900 0 0 {name=l263 lab=q4}
C {devices/lab_pin.sym} 3520 900 0 1 {name=l264 lab=vss}
T {W 0.42: minimum} 3630 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1080 0 0 {name=MPedge1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 1050 0 1 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 3520 1110 0 1 {name=l266 lab=edge_b}
C {devices/lab_pin.sym} 3480 1080 0 0 {name=l267 lab=q2}
C {devices/lab_pin.sym} 3520 1080 0 1 {name=l268 lab=vdd}
T {W 0.42: nand, drives one inverter} 3630 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1260 0 0 {name=MPedge2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 1230 0 1 {name=l269 lab=vdd}
C {devices/lab_pin.sym} 3520 1290 0 1 {name=l270 lab=edge_b}
C {devices/lab_pin.sym} 3480 1260 0 0 {name=l271 lab=q4_b}
C {devices/lab_pin.sym} 3520 1260 0 1 {name=l272 lab=vdd}
T {W 0.42: nand, drives one inverter} 3630 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1440 0 0 {name=MNedge1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 1410 0 1 {name=l273 lab=edge_b}
C {devices/lab_pin.sym} 3520 1470 0 1 {name=l274 lab=nand_stack}
C {devices/lab_pin.sym} 3480 1440 0 0 {name=l275 lab=q2}
C {devices/lab_pin.sym} 3520 1440 0 1 {name=l276 lab=vss}
T {W 0.84: two in series} 3630 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1620 0 0 {name=MNedge2
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 1590 0 1 {name=l277 lab=nand_stack}
C {devices/lab_pin.sym} 3520 1650 0 1 {name=l278 lab=vss}
C {devices/lab_pin.sym} 3480 1620 0 0 {name=l279 lab=q4_b}
C {devices/lab_pin.sym} 3520 1620 0 1 {name=l280 lab=vss}
T {W 0.84: two in series} 3630 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1800 0 0 {name=MPedge3
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 1770 0 1 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 3520 1830 0 1 {name=l282 lab=edge}
C {devices/lab_pin.sym} 3480 1800 0 0 {name=l283 lab=edge_b}
C {devices/lab_pin.sym} 3520 1800 0 1 {name=l284 lab=vdd}
T {W 0.84: 8 fF load in about 100 ps} 3630 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1980 0 0 {name=MNedge3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 1950 0 1 {name=l285 lab=edge}
C {devices/lab_pin.sym} 3520 2010 0 1 {name=l286 lab=vss}
C {devices/lab_pin.sym} 3480 1980 0 0 {name=l287 lab=edge_b}
C {devices/lab_pin.sym} 3520 1980 0 1 {name=l288 lab=vss}
T {W 0.42: 8 fF load in about 100 ps} 3630 1970 0 0 0.2 0.2 {}
T {edge is q2 and not q4, not taken from q1: after a metastable sample q1 can sit} 3460 -240 0 0 0.2 0.2 {}
T {between the rails for a whole period and dip at the falling clock edge} 3460 -215 0 0 0.2 0.2 {}
C {devices/capa.sym} 4300 0 0 0 {name=Cwclk
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 4300 -30 0 0 {name=l289 lab=clk}
C {devices/lab_pin.sym} 4300 30 0 0 {name=l290 lab=vss}
T {estimated wire load} 4330 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 4300 180 0 0 {name=Cwrun
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 4300 150 0 0 {name=l291 lab=run}
C {devices/lab_pin.sym} 4300 210 0 0 {name=l292 lab=vss}
T {estimated wire load} 4330 170 0 0 0.2 0.2 {}
C {devices/capa.sym} 4300 360 0 0 {name=Cwq2
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 4300 330 0 0 {name=l293 lab=q2}
C {devices/lab_pin.sym} 4300 390 0 0 {name=l294 lab=vss}
T {estimated wire load} 4330 350 0 0 0.2 0.2 {}
