// routed_pair.v : routed netlist case for the SPICE subcircuit
module pair (clk,
    n,
    rst_n);
 input clk;
 output [1:0] n;
 input rst_n;

 wire \count[0] ;

 sky130_fd_sc_hd__dfrtp_1 \count[0]$_DFF_PN0_  (.CLK(clk),
    .D(n[1]),
    .RESET_B(rst_n),
    .Q(\count[0] ));
 sky130_fd_sc_hd__inv_1 _1_ (.A(\count[0] ),
    .Y(n[1]));
 sky130_fd_sc_hd__clkbuf_1 _2_ (.A(\count[0] ),
    .X(n[0]));
 sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(clk));
endmodule
