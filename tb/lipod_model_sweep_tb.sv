// ----------------------------------------------------------------------------
// lipod_model_sweep_tb.sv : shift sweep of the real-number model
// ----------------------------------------------------------------------------
`timescale 1ns/1fs

module lipod_model_sweep_tb;

    // The detector's aperture is not fitted. 5 ps lets a sample near a
    // reference edge bounce now and then, as the transistor sampler can.
    localparam real APERTURE  = 0.005;
    localparam int  MAX_WAIT  = 1000;

    logic       rst_n;
    logic       meas;
    logic [4:0] trim;
    real        vdd, temp;
    real        shift_v = 0.0;
    logic       clk_ref, done, ovf;
    logic [7:0] n;

    lipod_model #(.APERTURE(APERTURE)) dut (
        .rst_n     (rst_n),
        .meas      (meas),
        .trim      (trim),
        .vdd       (vdd),
        .temp      (temp),
        .shift_v   (shift_v),
        .clk_ref   (clk_ref),
        .beat      (),
        .beat_edge (),
        .n         (n),
        .done      (done),
        .ovf       (ovf)
    );

    // ------------------------------------------------------------------------
    // One measurement
    // ------------------------------------------------------------------------
    // meas is raised and held until done, then dropped; rst_n stays high, as
    // in the field between two readings.

    task automatic measure(output int count, output bit overflow, output real f_stress);
        meas = 1'b1;
        #1;
        f_stress = dut.f_stress_hz;
        fork
            @(posedge done);
            repeat (MAX_WAIT) @(posedge clk_ref);
        join_any
        disable fork;
        #1;
        if (done !== 1'b1) $fatal(1, "no done within %0d reference cycles", MAX_WAIT);
        count    = int'(n);
        overflow = ovf;
        meas     = 1'b0;
        #20;
    endtask

    // ------------------------------------------------------------------------
    // Sweep
    // ------------------------------------------------------------------------

    initial begin
        string path;
        int    code, points, file;
        real   shift_max, shift, f_zero, f_shifted;
        int    n1, n2;
        bit    ovf1, ovf2;

        if (!$value$plusargs("vdd=%f", vdd))             $fatal(1, "no +vdd=");
        if (!$value$plusargs("temp=%f", temp))           $fatal(1, "no +temp=");
        if (!$value$plusargs("trim=%d", code))           $fatal(1, "no +trim=");
        if (!$value$plusargs("shift_max=%f", shift_max)) $fatal(1, "no +shift_max=");
        if (!$value$plusargs("points=%d", points))       $fatal(1, "no +points=");
        if (!$value$plusargs("out=%s", path))            $fatal(1, "no +out=");
        if (code < 0 || code > 31) $fatal(1, "trim code %0d is not 0 to 31", code);
        if (points < 2)            $fatal(1, "%0d points make no sweep", points);
        rst_n = 1'b0;
        meas  = 1'b0;
        trim  = 5'(code);

        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "cannot write %s", path);
        $fdisplay(file, "shift_v,true_pct,n1,n2,ovf1,ovf2");

        #10 rst_n = 1'b1;
        #10;
        for (int k = 0; k < points; k++) begin
            shift   = shift_max * k / (points - 1);
            shift_v = 0.0;
            measure(n1, ovf1, f_zero);
            shift_v = shift;
            measure(n2, ovf2, f_shifted);
            $fdisplay(file, "%.9g,%.9g,%0d,%0d,%0d,%0d", shift, (f_shifted / f_zero - 1.0) * 100.0,
                      n1, n2, ovf1, ovf2);
            if (k == 0) begin
                $display("f_ref_mhz = %.9g", dut.f_ref_hz * 1e-6);
                $display("f_stress_mhz = %.9g", dut.f_stress_hz * 1e-6);
            end
        end
        $fclose(file);
        $finish;
    end

endmodule
