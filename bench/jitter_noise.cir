* ----------------------------------------------------------------------------
* jitter_noise.cir : noise of the ring's inverter devices mid-transition
* ----------------------------------------------------------------------------
* Read by tcl/bench/jitter.tcl, which fills in the fields in angle brackets
* with the supply, the devices of lipod_ring's inverter stage as the netlist
* sizes them, and the ring current measured in the whole circuit.
*
* Each device has its drain held at half the supply, as at the middle of a
* transition, and its gate set for the ring's effective current. The drain
* current is read as a voltage by a current-controlled source, which adds no
* noise, so onoise is the device's noise current in A/sqrt(Hz).

* nfet: gate from the rail side, drain at vdd/2
vgn gn 0 dc {vdd} ac 1
vdn dn 0 dc {vdd/2}
hn  on 0 vdn 1
xmn dn gn 0 0 sky130_fd_pr__nfet_01v8 <NFET>

* pfet: source and body on the rail, drain at vdd/2
vsp sp 0 dc {vdd}
vgp gp 0 dc 0 ac 1
vdp dp 0 dc {vdd/2}
hp  op 0 vdp 1
xmp dp gp sp sp sky130_fd_pr__pfet_01v8 <PFET>

.control
set num_threads=1
* A device that cannot carry the current with its gate at the rail is
* biased at the rail, where it comes closest.
dc vgn 0 <VDD> 0.002
meas dc i_n_max find i(vdn) at=<VDD>
if -i_n_max > <CURRENT>
  meas dc vg_n when i(vdn)=-<CURRENT>
else
  let vg_n = <VDD>
  print vg_n
end
alter vgn dc=vg_n
dc vgp 0 <VDD> 0.002
meas dc i_p_max find i(vdp) at=0
if i_p_max > <CURRENT>
  meas dc vg_p when i(vdp)=<CURRENT> fall=1
else
  let vg_p = 0
  print vg_p
end
alter vgp dc=vg_p
op
print i(vdn) i(vdp)
noise v(on) vgn dec 10 1 10g
setplot previous
wrdata <OUT_N> onoise_spectrum
noise v(op) vgp dec 10 1 10g
setplot previous
wrdata <OUT_P> onoise_spectrum
.endc
