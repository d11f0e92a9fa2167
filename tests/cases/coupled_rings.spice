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
* every switching net of both rings, each to vss
Cn0 xring_ref_ring0 vss 1f
Cn1 xring_ref_ring1 vss 1f
Cn2 xring_ref_ring2 vss 1f
Cn3 xring_ref_ring4 vss 1f
Cn4 xring_ref_ring5 vss 1f
Cn5 xring_ref_ring6 vss 1f
Cn6 xring_ref_nand_stack vss 1f
Cn7 xring_ref_buffer_a vss 1f
Cn8 xring_ref_buffer_b vss 1f
Cn9 tap_ref vss 1f
Cn10 ref_a vss 1f
Cn11 ref_b vss 1f
Cn12 xring_str_ring0 vss 1f
Cn13 xring_str_ring1 vss 1f
Cn14 xring_str_ring2 vss 1f
Cn15 xring_str_ring4 vss 1f
Cn16 xring_str_ring5 vss 1f
Cn17 xring_str_ring6 vss 1f
Cn18 xring_str_nand_stack vss 1f
Cn19 xring_str_buffer_a vss 1f
Cn20 xring_str_buffer_b vss 1f
Cn21 tap_str vss 1f
Cn22 str_a vss 1f
Cn23 str_b vss 1f
.ends lipod_core
