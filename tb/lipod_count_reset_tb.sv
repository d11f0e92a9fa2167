// ----------------------------------------------------------------------------
// lipod_count_reset_tb.sv : outputs known after reset, in Icarus
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

module lipod_count_reset_tb;

    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b0;
    logic       meas = 1'bx;
    logic       beat_edge = 1'bx;
    logic       beat = 1'bx;
    logic [7:0] n;
    logic       done, ovf;
    int         unknown = 0;

    lipod_count dut (.*);

    always #1250 clk_ref = ~clk_ref;

    // Outputs are counted as unknown if any bit is x or z, at three points:
    // in reset with every other input unknown, after the release with
    // meas low, and after a measurement start with the beat inputs unknown.
    task automatic look(input string where);
        int bits;
        bits = 0;
        foreach (n[i]) if ($isunknown(n[i])) bits++;
        if ($isunknown(done)) bits++;
        if ($isunknown(ovf)) bits++;
        if (bits > 0) $display("unknown outputs %s: n %b done %b ovf %b", where, n, done, ovf);
        unknown += bits;
    endtask

    initial begin
        #10000 look("in reset");
        rst_n = 1'b1;
        meas = 1'b0;
        #10000 look("after release");
        meas = 1'b1;
        #30000 look("in a measurement");
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
