* coupled_rings.spice : capacitors between two rings' nets, known sums
.subckt lipod_core vdd vstress vss ref_a str_a
X0 ref_a xring_ref_buffer_a vring_ref vring_ref sky130_fd_pr__pfet_01v8 w=2 l=0.15
Cw0 tap_ref tap_str 2.5e-18
Cw1 xring_str_ring2 xring_ref_ring5 1.5e-18
Cw2 xtrim_ref_gate4 xtrim_str_gate4 4e-16
Cw3 ref_a str_a 0.25f
Cw4 xring_ref_ring1 xring_ref_ring2 3e-15
Cw5 vring_ref vstress 2.8e-14
Cw6 xring_str_nand_stack vss 1e-15
Cw7 vring_ref xring_str_ring0 5e-19
.ends lipod_core
