// routed_cells.v : output declarations of the kit cells in the routed case
module sky130_fd_sc_hd__clkbuf_1 (X, A);
    output X;
    input  A;
endmodule

module sky130_fd_sc_hd__dfrtp_1 (Q, CLK, D, RESET_B);
    output Q;
    input  CLK;
    input  D;
    input  RESET_B;
endmodule

module sky130_fd_sc_hd__inv_1 (Y, A);
    output Y;
    input  A;
endmodule
