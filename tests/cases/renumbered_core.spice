* renumbered_core.spice : core netlist cases for the ring-device search
* lipod_core is flat and renumbered, as an extraction gives it; core_schematic
* holds the same stress ring through a ring subcircuit.

.subckt lipod_core vdd vstress vss stress meas t0 t1 t2 t3 t4 ref_a ref_b str_a str_b
X0 xring_str_ring0 en_str vring_str vring_str sky130_fd_pr__pfet_01v8 w=5.6 l=0.15
X1 xring_str_ring0 xring_str_ring6 xring_str_nand_stack vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.3
X2 xring_str_nand_stack en_str vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.3
X3 tap_str xring_str_ring2 vring_str vring_str sky130_fd_pr__pfet_01v8 w=5.6 l=0.15
X4 str_a xring_str_buffer_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 vring_str xhead_str_gate_m vdd xhead_str_vmax sky130_fd_pr__pfet_01v8 w=120 l=0.18 nf=12
X6 vring_str xhead_str_gate_c vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X7 tap_str xtrim_str_gate0 tap_str vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.24
X8 xtrim_str_gate0 xtrim_str_t0_b vring_str vring_str sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X9 xring_ref_ring1 xring_ref_ring0 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.3
X10 ref_a xring_ref_buffer_a vss vss sky130_fd_pr__nfet_01v8 w=1e-06 l=1.5e-07
C0 xring_str_ring0 vss 1.2f
.ends

.subckt ring vring en tap out_a vss
xmp0 ring0 en vring vring sky130_fd_pr__pfet_01v8 W=5.6 L=0.15 mult=1 m=1
xmn0a ring0 ring6 nand_stack vss sky130_fd_pr__nfet_01v8 W=2.8 L=0.3 mult=1 m=1
xmn0b nand_stack en vss vss sky130_fd_pr__nfet_01v8 W=2.8 L=0.3 mult=1 m=1
xmp3 tap ring2 vring vring sky130_fd_pr__pfet_01v8 W=5.6 L=0.15 mult=1 m=1
xmna2 out_a buffer_a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 mult=1 m=1
.ends

.subckt core_schematic vdd vss str_a
xring_str vring_str en_str tap_str str_a vss ring
xclamp vring_str gate_c vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15
xunit tap_str xtrim_str.gate0 tap_str vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.24
.ends
