* dc_core.spice : a core with the whole stress ring, for the DC-stress device pick
* lipod_core is flat and renumbered, as an extraction gives it; core_schematic
* holds the same ring through the ring's own subcircuit.

.subckt lipod_core vdd vstress vss stress meas dc t0 t1 t2 t3 t4 ref_a ref_b str_a str_b
X0 str_b xring_str_buffer_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 vring_str xring_str_buffer_b str_b vring_str sky130_fd_pr__pfet_01v8 w=2 l=0.15
X2 xring_str_buffer_b xring_str_ring6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 xring_str_buffer_b xring_str_ring6 vring_str vring_str sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X4 vss xring_str_buffer_a str_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 str_a xring_str_buffer_a vring_str vring_str sky130_fd_pr__pfet_01v8 w=2 l=0.15
X6 xring_str_buffer_a xring_str_ring6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 vring_str xring_str_ring6 xring_str_buffer_a vring_str sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X8 xring_str_ring6 xring_str_ring5 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.40
X9 xring_str_ring6 xring_str_ring5 vring_str vring_str sky130_fd_pr__pfet_01v8 w=5.6 l=0.15
X10 vss xring_str_ring4 xring_str_ring5 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.40
X11 xring_str_ring5 xring_str_ring4 vring_str vring_str sky130_fd_pr__pfet_01v8 w=5.6 l=0.15
X12 xring_str_ring4 tap_str vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.40
X13 vring_str tap_str xring_str_ring4 vring_str sky130_fd_pr__pfet_01v8 w=5.6 l=0.15
X14 tap_str xring_str_ring2 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.40
X15 tap_str xring_str_ring2 vring_str vring_str sky130_fd_pr__pfet_01v8 w=5.6 l=0.15
X16 vss xring_str_ring1 xring_str_ring2 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.40
X17 xring_str_ring2 xring_str_ring1 vring_str vring_str sky130_fd_pr__pfet_01v8 w=5.6 l=0.15
X18 xring_str_ring1 xring_str_ring0 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.40
X19 vring_str xring_str_ring0 xring_str_ring1 vring_str sky130_fd_pr__pfet_01v8 w=5.6 l=0.15
X20 xring_str_nand_stack en_str vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.40
X21 xring_str_ring0 xring_str_ring6 xring_str_nand_stack vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.40
X22 vring_str xring_str_ring6 xring_str_ring0 vring_str sky130_fd_pr__pfet_01v8 w=5.6 l=0.15
X23 xring_str_ring0 en_str vring_str vring_str sky130_fd_pr__pfet_01v8 w=5.6 l=0.15
X24 vring_str xhead_str_gate_m vstress xhead_str_vmax sky130_fd_pr__pfet_01v8 w=120 l=0.18 nf=12
X25 en_str xhead_str_dc_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X26 tap_str xtrim_str_gate0 tap_str vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.24
X27 xring_ref_ring1 xring_ref_ring0 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.4
.ends

.subckt ring vring en tap out_a out_b vss
xmp0a ring0 en vring vring sky130_fd_pr__pfet_01v8 W=5.6 L=0.15 mult=1 m=1
xmp0b ring0 ring6 vring vring sky130_fd_pr__pfet_01v8 W=5.6 L=0.15 mult=1 m=1
xmn0a ring0 ring6 nand_stack vss sky130_fd_pr__nfet_01v8 W=4.4 L=0.40 mult=1 m=1
xmn0b nand_stack en vss vss sky130_fd_pr__nfet_01v8 W=4.4 L=0.40 mult=1 m=1
xmp1 ring1 ring0 vring vring sky130_fd_pr__pfet_01v8 W=5.6 L=0.15 mult=1 m=1
xmn1 ring1 ring0 vss vss sky130_fd_pr__nfet_01v8 W=2.2 L=0.40 mult=1 m=1
xmp2 ring2 ring1 vring vring sky130_fd_pr__pfet_01v8 W=5.6 L=0.15 mult=1 m=1
xmn2 ring2 ring1 vss vss sky130_fd_pr__nfet_01v8 W=2.2 L=0.40 mult=1 m=1
xmp3 tap ring2 vring vring sky130_fd_pr__pfet_01v8 W=5.6 L=0.15 mult=1 m=1
xmn3 tap ring2 vss vss sky130_fd_pr__nfet_01v8 W=2.2 L=0.40 mult=1 m=1
xmp4 ring4 tap vring vring sky130_fd_pr__pfet_01v8 W=5.6 L=0.15 mult=1 m=1
xmn4 ring4 tap vss vss sky130_fd_pr__nfet_01v8 W=2.2 L=0.40 mult=1 m=1
xmp5 ring5 ring4 vring vring sky130_fd_pr__pfet_01v8 W=5.6 L=0.15 mult=1 m=1
xmn5 ring5 ring4 vss vss sky130_fd_pr__nfet_01v8 W=2.2 L=0.40 mult=1 m=1
xmp6 ring6 ring5 vring vring sky130_fd_pr__pfet_01v8 W=5.6 L=0.15 mult=1 m=1
xmn6 ring6 ring5 vss vss sky130_fd_pr__nfet_01v8 W=2.2 L=0.40 mult=1 m=1
xmpa1 buffer_a ring6 vring vring sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 mult=1 m=1
xmna1 buffer_a ring6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 mult=1 m=1
xmpa2 out_a buffer_a vring vring sky130_fd_pr__pfet_01v8 W=2 L=0.15 mult=1 m=1
xmna2 out_a buffer_a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 mult=1 m=1
xmpb1 buffer_b ring6 vring vring sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 mult=1 m=1
xmnb1 buffer_b ring6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 mult=1 m=1
xmpb2 out_b buffer_b vring vring sky130_fd_pr__pfet_01v8 W=2 L=0.15 mult=1 m=1
xmnb2 out_b buffer_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 mult=1 m=1
.ends

.subckt core_schematic vdd vss str_a str_b
xring_str vring_str en_str tap_str str_a str_b vss ring
xclamp vring_str gate_c vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15
.ends
