* routed_cells.spice : pin lists of the kit cells in the routed case
.subckt sky130_fd_sc_hd__clkbuf_1 A VGND VNB VPB VPWR X
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB
+ VPB VPWR Q
.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
