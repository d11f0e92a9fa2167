// ----------------------------------------------------------------------------
// lipod_count_cosim.v : lipod_count with vector ports for d_cosim
// ----------------------------------------------------------------------------
// vlnggen orders scalar ports its own way, so the bridges see one input
// vector and one output vector.

module lipod_count_cosim (
    input  [4:0] din,
    output [9:0] dout
);

    lipod_count logic_core (
        .clk_ref   (din[0]),
        .rst_n     (din[1]),
        .meas      (din[2]),
        .beat_edge (din[3]),
        .beat      (din[4]),
        .n         (dout[7:0]),
        .done      (dout[8]),
        .ovf       (dout[9])
    );

endmodule
