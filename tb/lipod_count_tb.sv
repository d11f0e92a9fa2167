// ----------------------------------------------------------------------------
// lipod_count_tb.sv : directed self-checking testbench of lipod_count
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module lipod_count_tb;

    // ------------------------------------------------------------------------
    // Rings and detector
    // ------------------------------------------------------------------------
    // The detector is modelled as the circuit works: a sampler clocked by the
    // stress ring takes the reference level, three more stages follow, beat
    // is stage three and edge is stage two and not stage four. A bounce
    // pattern can replace the sampler's output after a natural transition
    // that comes while the detector runs.

    localparam real T_REF   = 2500.0;
    localparam real T_TREE  = 400.0;
    localparam real T_CQ    = 150.0;

    // The sampled reference level can have another duty than the clock
    // that the logic sees, which sets the beat's duty.

    real  t_stress = 2525.0;
    real  duty = 0.5;
    logic ref_ring = 1'b0;
    logic ref_level = 1'b0;
    logic stress_ring = 1'b0;
    logic clk_ref;

    always #(T_REF / 2.0) ref_ring = ~ref_ring;
    always @(posedge ref_ring) begin
        ref_level = 1'b1;
        ref_level <= #(duty * T_REF) 1'b0;
    end
    always #(t_stress / 2.0) stress_ring = ~stress_ring;
    assign #(T_TREE) clk_ref = ref_ring;

    logic       natural_last = 1'b0;
    logic       sample = 1'b0, stage2 = 1'b0, stage3 = 1'b0, stage4 = 1'b0;
    logic [7:0] bounce_rise = '0, bounce_fall = '0;
    int         bounce_rise_len = 0, bounce_fall_len = 0;
    logic [7:0] pattern;
    int         pattern_left = 0;
    logic       held = 1'b1;
    bit         bounce_last_only = 1'b0;

    // With bounce_last_only a fall bounces only while the logic counts, so
    // the bounce lands on the fall just before the closing rise.

    always @(posedge stress_ring) begin
        logic natural;
        natural = ref_level;
        if (held) begin
            pattern_left = 0;
        end else if (natural && !natural_last && bounce_rise_len > 0) begin
            pattern = bounce_rise;
            pattern_left = bounce_rise_len;
        end else if (!natural && natural_last && bounce_fall_len > 0
                     && (!bounce_last_only || dut.state == 2'd1)) begin
            pattern = bounce_fall;
            pattern_left = bounce_fall_len;
        end
        natural_last <= natural;
        if (held) begin
            sample <= #(T_CQ) 1'b0;
            stage2 <= #(T_CQ) 1'b0;
            stage3 <= #(T_CQ) 1'b0;
            stage4 <= #(T_CQ) 1'b0;
        end else begin
            if (pattern_left > 0) begin
                sample <= #(T_CQ) pattern[pattern_left - 1];
                pattern_left = pattern_left - 1;
            end else begin
                sample <= #(T_CQ) natural;
            end
            stage2 <= #(T_CQ) sample;
            stage3 <= #(T_CQ) stage2;
            stage4 <= #(T_CQ) stage3;
        end
    end

    // ------------------------------------------------------------------------
    // Device
    // ------------------------------------------------------------------------

    logic       rst_n = 1'b0;
    logic       meas = 1'b0;
    logic [7:0] n;
    logic       done, ovf;

    lipod_count dut (
        .clk_ref   (clk_ref),
        .rst_n     (rst_n),
        .meas      (meas),
        .beat_edge (stage2 & ~stage4),
        .beat      (stage3),
        .n         (n),
        .done      (done),
        .ovf       (ovf)
    );

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int passed = 0, failed = 0;

    task automatic check(input string name, input bit ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %s: %s", name, detail);
        end else begin
            failed++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    function automatic real expected_n(input real t_slow);
        return t_slow / (t_slow - T_REF);
    endfunction

    task automatic set_ratio(input real n_true);
        t_stress = T_REF * n_true / (n_true - 1.0);
    endtask

    task automatic measure(input int cycle_limit);
        int cycles;
        meas = 1'b1;
        #(3 * T_REF);
        held = 1'b0;
        cycles = 0;
        while (!done && cycles < cycle_limit) begin
            @(posedge clk_ref);
            cycles++;
        end
        #(T_REF);
    endtask

    task automatic stop;
        meas = 1'b0;
        held = 1'b1;
        #(10 * T_REF);
    endtask

    task automatic count_case(input string name, input real n_true);
        real error;
        measure(600);
        error = $itor(n) - n_true;
        check(name, done && !ovf && error > -1.0 && error < 1.0,
              $sformatf("n %0d against %0.2f, done %b, ovf %b", n, n_true, done, ovf));
    endtask

    function automatic bit counted_right(input real n_true);
        real error;
        error = $itor(n) - n_true;
        return done && !ovf && error > -1.0 && error < 1.0;
    endfunction

    // A beat too fast to count must raise ovf, never latch a wrong count.
    task automatic fast_case(input string name, input real n_true);
        measure(600);
        check(name, counted_right(n_true) || (done && ovf),
              $sformatf("n %0d against %0.2f, done %b, ovf %b", n, n_true, done, ovf));
    endtask

    // Walks N down from 24 to 8 in quarter counts. Returns the last N before
    // the first that is not counted right, and the number of wrong counts
    // latched without ovf.
    task automatic sweep_fast(output real smallest, output int wrong);
        real n_true;
        bit  right, missed;
        smallest = 0.0;
        wrong = 0;
        missed = 1'b0;
        for (n_true = 24.0; n_true >= 8.0; n_true -= 0.25) begin
            set_ratio(n_true);
            measure(600);
            right = counted_right(n_true);
            if (!right && !(done && ovf)) wrong++;
            stop();
            if (!right) missed = 1'b1;
            if (!missed) smallest = n_true;
        end
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        real n1_true, n2_true;

        #(5 * T_REF);
        check("reset", n === 8'd0 && done === 1'b0 && ovf === 1'b0,
              $sformatf("n %0d done %b ovf %b", n, done, ovf));
        rst_n = 1'b1;
        #(5 * T_REF);

        // first measurement after reset, with bounce on the rise
        set_ratio(95.0);
        bounce_rise = 8'b0001_0011;
        bounce_rise_len = 5;
        count_case("first_after_reset_bounce", 95.0);
        bounce_rise_len = 0;
        stop();
        check("done_clears", !done && n !== 8'd0, $sformatf("done %b n %0d", done, n));

        // bounce inside the window
        bounce_rise = 8'b0000_0101;
        bounce_rise_len = 3;
        count_case("bounce_on_rise", 95.0);
        bounce_rise_len = 0;
        stop();

        // bounce on the fall of the beat
        bounce_fall = 8'b0000_0010;
        bounce_fall_len = 3;
        count_case("bounce_on_fall_short", 95.0);
        stop();
        bounce_fall = 8'b0000_0010;
        bounce_fall_len = 4;
        count_case("bounce_on_fall", 95.0);
        stop();
        bounce_fall = 8'b0001_0010;
        bounce_fall_len = 6;
        count_case("bounce_on_fall_long", 95.0);
        bounce_fall_len = 0;
        stop();

        // 110, then a 3 % shift with no reset
        n1_true = 110.0;
        set_ratio(n1_true);
        count_case("n1_110", n1_true);
        stop();
        t_stress = t_stress / 0.97;
        n2_true = expected_n(t_stress);
        count_case("shift_3pct_after_110", n2_true);
        stop();

        // overflow, then 1 %
        t_stress = T_REF;
        measure(600);
        check("overflow", done && ovf && n == 8'd255, $sformatf("n %0d done %b ovf %b", n, done, ovf));
        stop();
        set_ratio(100.0);
        t_stress = t_stress / 0.99;
        count_case("shift_1pct_after_overflow", expected_n(t_stress));
        stop();

        // smallest count in range
        set_ratio(23.0);
        count_case("smallest_count", 23.0);
        stop();

        // fast beats at three duties, bounce on the last fall or on every fall
        begin
            real fast_n[6];
            real duties[3];
            real smallest;
            int  wrong;
            fast_n = '{23.4, 22.0, 21.5, 21.0, 20.0, 12.5};
            duties = '{0.4, 0.5, 0.6};
            bounce_fall = 8'b0000_0010;
            bounce_fall_len = 4;
            foreach (duties[d]) begin
                duty = duties[d];
                for (int every = 0; every < 2; every++) begin
                    string mode;
                    bounce_last_only = (every == 0);
                    mode = every ? "every_fall" : "last_fall";
                    foreach (fast_n[k]) begin
                        set_ratio(fast_n[k]);
                        fast_case($sformatf("fast_%0.1f_duty%0.0f_%s", fast_n[k], duty * 100, mode), fast_n[k]);
                        stop();
                    end
                    sweep_fast(smallest, wrong);
                    $display("smallest N counted right at duty %0.0f %%, bounce on %s: %0.2f",
                             duty * 100, mode, smallest);
                    check($sformatf("smallest_duty%0.0f_%s", duty * 100, mode), smallest > 0.0 && smallest < 23.0,
                          $sformatf("%0.2f, below the smallest count in range", smallest));
                    check($sformatf("no_wrong_count_duty%0.0f_%s", duty * 100, mode), wrong == 0,
                          $sformatf("%0d wrong counts latched without ovf from N = 24 to 8", wrong));
                end
            end
            bounce_fall_len = 0;
            bounce_last_only = 1'b0;
            duty = 0.5;
        end

        // near the top of the count, then just past it
        set_ratio(240.4);
        count_case("near_top", 240.4);
        stop();
        set_ratio(262.0);
        measure(800);
        check("past_top", done && ovf && n == 8'd255, $sformatf("n %0d done %b ovf %b", n, done, ovf));
        stop();

        // power-on reset clears the result
        rst_n = 1'b0;
        #(T_REF);
        check("rst_clears_n", n === 8'd0 && !done && !ovf, $sformatf("n %0d", n));

        $display("lipod_count_tb: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
