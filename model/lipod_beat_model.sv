// ----------------------------------------------------------------------------
// lipod_beat_model.sv : TSPC beat detector, four stages and edge
// ----------------------------------------------------------------------------
`timescale 1ns/1fs

module lipod_beat_model #(
    parameter real T_CLK_Q  = 0.15,
    parameter real APERTURE = 0.0,
    parameter int  SEED     = 1
) (
    input  logic run,
    input  logic clk_stress,
    input  logic clk_ref,
    output logic beat,
    output logic beat_edge
);

    // ------------------------------------------------------------------------
    // Reference edge times
    // ------------------------------------------------------------------------
    // A stress edge within APERTURE of a reference edge, before or after it,
    // leaves its sample unresolved. The sample is settled when the second
    // stage takes it one stress period later, once every reference edge near
    // it is known, which the outputs cannot tell apart from a sampler that
    // settled at once. Six edges cover a stress period with the reference
    // duty at 40 %.

    localparam int HISTORY = 6;

    realtime ref_edges [HISTORY];

    always @(posedge clk_ref or negedge clk_ref) begin
        for (int k = HISTORY - 1; k > 0; k--) ref_edges[k] <= ref_edges[k - 1];
        ref_edges[0] <= $realtime;
    end

    // ------------------------------------------------------------------------
    // Unresolved samples
    // ------------------------------------------------------------------------

    localparam logic [31:0] NOISE_START = 32'h9E37_79B9 ^ 32'(SEED);

    function automatic logic [31:0] next_noise(input logic [31:0] state);
        logic [31:0] value;
        value = (state == '0) ? 32'h1 : state;
        value = value ^ (value << 13);
        value = value ^ (value >> 17);
        value = value ^ (value << 5);
        return value;
    endfunction

    // ------------------------------------------------------------------------
    // TSPC stages
    // ------------------------------------------------------------------------
    // stage[0] is the sampler on the reference ring. Every stage is held low
    // while run is low, as the reset devices hold each TSPC output, and the
    // noise restarts from the seed with every measurement.

    logic [3:0]  stage;
    logic [31:0] noise;
    realtime     t_sample;

    // A bench that starts with run already low sees no fall of run, so the
    // stages start known.
    initial begin
        stage    = '0;
        noise    = NOISE_START;
        t_sample = -1.0e9;
    end

    function automatic logic near_reference(input realtime t);
        logic near;
        near = 1'b0;
        for (int k = 0; k < HISTORY; k++) begin
            if (ref_edges[k] - t < APERTURE && t - ref_edges[k] < APERTURE) near = 1'b1;
        end
        return near;
    endfunction

    always @(posedge clk_stress or negedge run) begin
        logic [31:0] draw;
        logic        settled;
        if (!run) begin
            stage    <= '0;
            noise    <= NOISE_START;
            t_sample <= -1.0e9;
        end else begin
            draw    = noise;
            settled = stage[0];
            if (near_reference(t_sample)) begin
                draw    = next_noise(draw);
                settled = draw[16];
            end
            noise    <= draw;
            stage    <= {stage[2:1], settled, clk_ref};
            t_sample <= $realtime;
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    // beat is stage three through two inverters, and beat_edge is stage two
    // and not stage four through a NAND and an inverter, a pulse two stress
    // periods wide on every rise of stage two.

    assign #(T_CLK_Q) beat      = stage[2];
    assign #(T_CLK_Q) beat_edge = stage[1] & ~stage[3];

endmodule
