// ----------------------------------------------------------------------------
// lipod_ring_model.sv : enabled ring oscillator, real-number frequency
// ----------------------------------------------------------------------------
`timescale 1ns/1fs

module lipod_ring_model #(
    parameter real DUTY    = 0.5,
    parameter real T_START = 1.0
) (
    input  logic run,
    input  real  freq_hz,
    output logic clk
);

    logic     swing;
    realtime  t_next;
    real      period;

    // ------------------------------------------------------------------------
    // Oscillation
    // ------------------------------------------------------------------------
    // Edge times are kept as absolute times and each delay is taken from
    // them, so the femtosecond rounding of every half period never adds up
    // over a measurement. A falling enable ends the wait at once, so a ring
    // stopped and started again within a half period still waits T_START.

    always begin
        swing = 1'b0;
        wait (run === 1'b1);
        t_next = $realtime + T_START;
        while (run === 1'b1) begin
            // Lint cannot show that a delay worked out from reals is nonzero.
            /* verilator lint_off ZERODLY */
            fork
                #(t_next - $realtime);
                @(negedge run);
            join_any
            disable fork;
            /* verilator lint_on ZERODLY */
            if (run === 1'b1) begin
                swing  = ~swing;
                period = 1.0e9 / freq_hz;
                t_next = t_next + (swing ? DUTY : 1.0 - DUTY) * period;
            end
        end
    end

    assign clk = swing & (run === 1'b1);

endmodule
