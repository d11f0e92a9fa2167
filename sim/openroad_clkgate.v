// ----------------------------------------------------------------------------
// openroad_clkgate.v : clock gate for simulation of the count logic
// ----------------------------------------------------------------------------
// The flow maps OPENROAD_CLKGATE onto the kit's latch clock gate. Every
// enable of the count logic moves just after a rising edge, so the latch,
// open while CK is low, is modelled by a falling-edge register.

/* verilator lint_off DECLFILENAME */
module OPENROAD_CLKGATE (
    input  wire CK,
    input  wire E,
    output wire GCK
);

    reg enable;

    always @(negedge CK)
        enable <= E;

    assign GCK = CK & enable;

endmodule
/* verilator lint_on DECLFILENAME */
