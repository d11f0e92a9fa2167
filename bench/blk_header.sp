* ----------------------------------------------------------------------------
* blk_header.sp : supply header testbench with a stand-in ring
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Models and cells
* ----------------------------------------------------------------------------
* The three lines below select the corner. Replace them for the others:
*   ss   ss.spice   -20 C   vdd 1.71 V   vstress 1.95 V
*   ff   ff.spice   105 C   vdd 1.89 V   vstress 1.71 V
.temp 27
.param vdd_nom=1.80 vstress_nom=1.95

.csparam vdd_v={vdd_nom}
.csparam vstress_v={vstress_nom}

* ----------------------------------------------------------------------------
* Rails and inputs
* ----------------------------------------------------------------------------
vvdd     vdd     0 {vdd_nom}
vvstress vstress 0 {vstress_nom}

* off, stress, measure (stress released at 420 ns), off, measure, stress, off
vstress_src stress_src 0 pwl
+ 0 0  20n 0  20.1n {vdd_nom}  420n {vdd_nom}  420.1n 0
+ 800n 0  800.1n {vdd_nom}  920n {vdd_nom}  920.1n 0
vmeas_src   meas_src   0 pwl
+ 0 0  220n 0  220.1n {vdd_nom}  520n {vdd_nom}  520.1n 0
+ 620n 0  620.1n {vdd_nom}  820n {vdd_nom}  820.1n 0
vdc_src     dc_src     0 dc 0
rstress stress_src stress 1k
rmeas   meas_src   meas   1k
rdc     dc_src     dc     1k

* ----------------------------------------------------------------------------
* Header and ring load
* ----------------------------------------------------------------------------
xhdr vdd vstress stress meas dc vring en 0 lipod_header

* W 3.2 / 1.6: about 400 MHz and 0.35 mA at tt behind the header, 57 fF per node
.subckt ring_inv a y vp vn
xp y a vp vp sky130_fd_pr__pfet_01v8 L=0.15 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
+ nrd=0.0906 nrs=0.0906 sa=0 sb=0 sd=0 mult=1 m=1
xn y a vn vn sky130_fd_pr__nfet_01v8 L=0.15 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
+ nrd=0.181 nrs=0.181 sa=0 sb=0 sd=0 mult=1 m=1
xc y vn sky130_fd_pr__cap_mim_m3_1 W=5.2 L=5.2 MF=1
.ends

.subckt ring_nand a b y vp vn
xpa y a vp vp sky130_fd_pr__pfet_01v8 L=0.15 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
+ nrd=0.0906 nrs=0.0906 sa=0 sb=0 sd=0 mult=1 m=1
xpb y b vp vp sky130_fd_pr__pfet_01v8 L=0.15 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
+ nrd=0.0906 nrs=0.0906 sa=0 sb=0 sd=0 mult=1 m=1
xna y a mid vn sky130_fd_pr__nfet_01v8 L=0.15 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
+ nrd=0.0906 nrs=0.0906 sa=0 sb=0 sd=0 mult=1 m=1
xnb mid b vn vn sky130_fd_pr__nfet_01v8 L=0.15 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
+ nrd=0.0906 nrs=0.0906 sa=0 sb=0 sd=0 mult=1 m=1
xc y vn sky130_fd_pr__cap_mim_m3_1 W=5.2 L=5.2 MF=1
.ends

xr1 en n7 n1 vring 0 ring_nand
xr2 n1 n2 vring 0 ring_inv
xr3 n2 n3 vring 0 ring_inv
xr4 n3 n4 vring 0 ring_inv
xr5 n4 n5 vring 0 ring_inv
xr6 n5 n6 vring 0 ring_inv
xr7 n6 n7 vring 0 ring_inv

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(vring) v(en) v(stress) v(meas) v(n4) v(xhdr.vmax) i(vvdd) i(vvstress)
+ @m.xhdr.xmphm.msky130_fd_pr__pfet_01v8[id] @m.xhdr.xmphs.msky130_fd_pr__pfet_01v8[id]
tran 10p 1000n

let half      = vdd_v / 2
let vdd_90    = 0.9 * vdd_v
let vdd_95    = 0.95 * vdd_v
let vst_90    = 0.9 * vstress_v
let vdd_above = vdd_v + 0.05
let vdd_below = vdd_v - 0.05
let i_vdd     = -i(vvdd)
let i_vstress = -i(vvstress)

* smaller of the two header channel currents, nonzero only while both conduct
let i_hm   = abs(@m.xhdr.xmphm.msky130_fd_pr__pfet_01v8[id])
let i_hs   = abs(@m.xhdr.xmphs.msky130_fd_pr__pfet_01v8[id])
let i_both = (i_hm + i_hs - abs(i_hm - i_hs)) / 2

* results start at a marker value so that a failed meas shows as failed
let unset = 1e99
foreach name vring_off vring_stress vring_meas1 vring_meas2 vring_off2 vring_off3
+ f_ring_meas t_stress_vring t_stress_en t_meas_vring t_meas_en t_switch_vring
+ t_switch_en t_back_en t_meas_en_low t_meas_low t_stress_low vring_at_en vmax_min
+ i_both_on_s i_both_s_m i_both_off_m i_both_on_m i_both_m_s i_both_off_s
+ i_rev_vstress1 i_rev_vstress2 i_off_vdd i_off_vstress i_off2_vdd i_off2_vstress
+ i_ring_meas t_en_before_rail
  let $name = unset
end

* mode levels
meas tran vring_off    avg v(vring) from=10n  to=20n
meas tran vring_stress avg v(vring) from=150n to=220n
meas tran vring_meas1  avg v(vring) from=450n to=520n
meas tran vring_meas2  avg v(vring) from=750n to=800n
meas tran vring_off2   avg v(vring) from=600n to=620n
meas tran vring_off3   avg v(vring) from=980n to=1000n
let t_ring_a = unset
let t_ring_b = unset
meas tran t_ring_a when v(n4)=$&half rise=1 td=750n
meas tran t_ring_b when v(n4)=$&half rise=21 td=750n
if t_ring_b < 1e90
  let f_ring_meas = 20 / (t_ring_b - t_ring_a) / 1e6
end

* off to stress, off to measure
meas tran t_stress_vring trig v(stress) val=$&half rise=1 targ v(vring) val=$&vst_90 rise=1
meas tran t_stress_en    trig v(stress) val=$&half rise=1 targ v(en) val=$&half rise=1
meas tran t_meas_vring   trig v(meas) val=$&half rise=2 targ v(vring) val=$&vdd_90 rise=1 td=600n
meas tran t_meas_en      trig v(meas) val=$&half rise=2 targ v(en) val=$&half rise=1 td=600n
meas tran vring_at_en    find v(vring) when v(en)=$&half rise=1 td=600n

* stress to measure and back, en drops and returns on the new rail
meas tran t_switch_en    trig v(meas) val=$&half rise=1 targ v(en) val=$&half rise=1 td=220n
meas tran t_back_en      trig v(meas) val=$&half fall=2 targ v(en) val=$&half rise=1 td=820n
if vstress_v > vdd_v
  meas tran t_switch_vring trig v(meas) val=$&half rise=1 targ v(vring) val=$&vdd_above fall=1 td=220n
else
  meas tran t_switch_vring trig v(meas) val=$&half rise=1 targ v(vring) val=$&vdd_below rise=1 td=220n
end
let vmax_all = v(xhdr.vmax)
meas tran vmax_min min vmax_all from=220n to=520n

* release to the clamp
meas tran t_meas_en_low  trig v(meas) val=$&half fall=1 targ v(en) val=$&half fall=1 td=520n
meas tran t_meas_low     trig v(meas) val=$&half fall=1 targ v(vring) val=0.05 fall=1 td=520n
meas tran t_stress_low   trig v(stress) val=$&half fall=2 targ v(vring) val=0.05 fall=1 td=920n
let t_rail_drop = unset
meas tran t_rail_drop    trig v(meas) val=$&half fall=1 targ v(vring) val=$&vdd_95 fall=1 td=520n
if t_rail_drop < 1e90
  if t_meas_en_low < 1e90
    let t_en_before_rail = t_rail_drop - t_meas_en_low
  end
end

* overlap of the two headers at each change-over
meas tran i_both_on_s  max i_both from=20n  to=40n
meas tran i_both_s_m   max i_both from=220n to=240n
meas tran i_both_off_m max i_both from=520n to=540n
meas tran i_both_on_m  max i_both from=620n to=640n
meas tran i_both_m_s   max i_both from=820n to=840n
meas tran i_both_off_s max i_both from=920n to=940n

* rail currents, positive out of the rail
meas tran i_rev_vstress1 avg i_vstress from=470n to=520n
meas tran i_rev_vstress2 avg i_vstress from=750n to=800n
meas tran i_ring_meas    avg i_vdd     from=750n to=800n
meas tran i_off_vdd      avg i_vdd     from=10n  to=20n
meas tran i_off_vstress  avg i_vstress from=10n  to=20n
meas tran i_off2_vdd     avg i_vdd     from=600n to=620n
meas tran i_off2_vstress avg i_vstress from=600n to=620n

* ----------------------------------------------------------------------------
* Report
* ----------------------------------------------------------------------------
let drop_meas1 = unset
let drop_meas2 = unset
let vring_at_en_pct = unset
if vring_meas1 < 1e90
  let drop_meas1 = vdd_v - vring_meas1
end
if vring_meas2 < 1e90
  let drop_meas2 = vdd_v - vring_meas2
end
if vring_at_en < 1e90
  let vring_at_en_pct = vring_at_en / vdd_v * 100
end

foreach name vring_stress vring_meas1 vring_meas2 vmax_min
  let value = $name
  if abs(value) > 1e90
    echo "$name = failed"
  else
    echo "$name = $&value V"
  end
end
foreach name vring_off vring_off2 vring_off3 drop_meas1 drop_meas2
  let value = $name
  if abs(value) > 1e90
    echo "$name = failed"
  else
    let value = value * 1e3
    echo "$name = $&value mV"
  end
end
foreach name f_ring_meas vring_at_en_pct
  let value = $name
  if abs(value) > 1e90
    echo "$name = failed"
  else
    echo "$name = $&value"
  end
end
foreach name t_stress_vring t_stress_en t_meas_vring t_meas_en t_switch_vring t_switch_en
+ t_back_en t_meas_en_low t_en_before_rail t_meas_low t_stress_low
  let value = $name
  if abs(value) > 1e90
    echo "$name = failed"
  else
    let value = value * 1e9
    echo "$name = $&value ns"
  end
end
foreach name i_both_on_s i_both_s_m i_both_off_m i_both_on_m i_both_m_s i_both_off_s
+ i_rev_vstress1 i_rev_vstress2 i_off_vdd i_off_vstress i_off2_vdd i_off2_vstress
  let value = $name
  if abs(value) > 1e90
    echo "$name = failed"
  else
    let value = value * 1e6
    echo "$name = $&value uA"
  end
end
let value = i_ring_meas
if abs(value) > 1e90
  echo "i_ring_meas = failed"
else
  let value = value * 1e3
  echo "i_ring_meas = $&value mA"
end
.endc
.end
