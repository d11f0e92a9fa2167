// ----------------------------------------------------------------------------
// lipod_logic_tb.sv : count logic around the modelled rings and detector
// ----------------------------------------------------------------------------
`timescale 1ns/1fs

module lipod_logic_tb;

    // ------------------------------------------------------------------------
    // Rigs
    // ------------------------------------------------------------------------
    // Rigs 0 to 2 have a clean detector at reference duties of 50, 40 and
    // 60 %. Rig 3 bounces over the shift range, where a stress edge slips 23
    // to 110 ps a period, with up to seven unresolved samples at each beat
    // edge. Rigs 4 to 6 bounce at the fast beats, where it slips 86 to 360 ps.

    localparam int  RIGS          = 7;
    localparam real F_REF         = 400.0e6;
    localparam real T_REF         = 1.0e9 / F_REF;
    localparam real APERTURE_SLOW = 0.08;
    localparam real APERTURE_FAST = 0.12;

    logic            rst_n;
    logic            meas          = 1'b0;
    int              active        = 0;
    real             f_ref_hz      = F_REF;
    real             f_stress_hz   = F_REF;
    real             stress_lag_ns = 0.0;

    logic [RIGS-1:0] rig_meas;
    logic [RIGS-1:0] rig_clk, rig_stress, rig_beat, rig_edge, rig_done, rig_ovf;
    logic [7:0]      rig_n [RIGS];

    always_comb for (int k = 0; k < RIGS; k++) rig_meas[k] = meas && active == k;

    function automatic real aperture(input int index);
        if (index == 3) return APERTURE_SLOW;
        if (index >= 4) return APERTURE_FAST;
        return 0.0;
    endfunction

    // Each rig has its own rings, detector and logic. The stress ring
    // starts stress_lag_ns after the reference, less than a period, which
    // sets where the stress edges fall on the reference edges. The logic's
    // clock is the reference ring through the clock tree. Clock to output
    // of the beat cell's schematic at tt was 0.19 to 0.29 ns in a short
    // transient outside CI.

    localparam real T_START = 1.0;
    localparam real T_TREE  = 0.4;
    localparam real T_CLK_Q = 0.25;

    for (genvar k = 0; k < RIGS; k++) begin : rig
        localparam real DUTY     = (k == 1 || k == 4) ? 0.4 : (k == 2 || k == 6) ? 0.6 : 0.5;
        localparam real APERTURE = aperture(k);

        logic clk_ref, clk_stress, beat_edge;
        logic stress_start;

        assign rig_stress[k] = clk_stress;
        assign rig_edge[k]   = beat_edge;

        // The lag is a real picked at run time and may be zero.
        /* verilator lint_off ZERODLY */
        always @(rig_meas[k]) begin
            if (rig_meas[k] === 1'b1) stress_start <= #(stress_lag_ns) 1'b1;
            else                      stress_start <= 1'b0;
        end
        /* verilator lint_on ZERODLY */

        lipod_ring_model #(.DUTY(DUTY), .T_START(T_START)) reference (
            .run     (rig_meas[k]),
            .freq_hz (f_ref_hz),
            .clk     (clk_ref)
        );

        lipod_ring_model #(.T_START(T_START)) stress (
            .run     (rig_meas[k] & stress_start),
            .freq_hz (f_stress_hz),
            .clk     (clk_stress)
        );

        lipod_beat_model #(.T_CLK_Q(T_CLK_Q), .APERTURE(APERTURE), .SEED(k + 1)) detector (
            .run        (rig_meas[k]),
            .clk_stress (clk_stress),
            .clk_ref    (clk_ref),
            .beat       (rig_beat[k]),
            .beat_edge  (beat_edge)
        );

        assign #(T_TREE) rig_clk[k] = clk_ref;

        lipod_count counter (
            .clk_ref   (rig_clk[k]),
            .rst_n     (rst_n),
            .meas      (rig_meas[k]),
            .beat_edge (beat_edge),
            .beat      (rig_beat[k]),
            .n         (rig_n[k]),
            .done      (rig_done[k]),
            .ovf       (rig_ovf[k])
        );
    end

    // selected rig
    logic       clk, clk_stress, beat_rig, beat_edge, done, ovf;
    logic [7:0] n;

    assign clk        = rig_clk[active];
    assign clk_stress = rig_stress[active];
    assign beat_edge  = rig_edge[active];
    assign beat_rig   = rig_beat[active];
    assign done       = rig_done[active];
    assign ovf        = rig_ovf[active];
    assign n          = rig_n[active];

    // ------------------------------------------------------------------------
    // Model of the core and detector
    // ------------------------------------------------------------------------
    // Its parameters come from +params. tests/cases/logic_model.params holds
    // bench inputs that put N over the shift range at 1.8 V and 27 C, and is
    // no fit of the transistors.

    logic       model_meas;
    logic [4:0] model_trim    = '0;
    real        model_vdd     = 1.8;
    real        model_temp    = 27.0;
    real        model_shift_v = 0.0;
    logic       model_clk, model_beat, model_edge, model_done, model_ovf;
    logic [7:0] model_n;

    lipod_model #(.T_CLK_Q(T_CLK_Q)) core_model (
        .rst_n     (rst_n),
        .meas      (model_meas),
        .trim      (model_trim),
        .vdd       (model_vdd),
        .temp      (model_temp),
        .shift_v   (model_shift_v),
        .clk_ref   (model_clk),
        .beat      (model_beat),
        .beat_edge (model_edge),
        .n         (model_n),
        .done      (model_done),
        .ovf       (model_ovf)
    );

    function automatic real model_n_true;
        if (core_model.f_ref_hz <= core_model.f_stress_hz) return 1.0e9;
        return core_model.f_ref_hz / (core_model.f_ref_hz - core_model.f_stress_hz);
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int    failures;
    int    case_failures;
    int    unknown_edges;
    int    unknown_before;
    bit    finished;
    string case_name = "start";

    task automatic check(input bit ok, input string detail);
        if (!ok) begin
            failures++;
            case_failures++;
            $display("FAIL %s: %s", case_name, detail);
        end
    endtask

    task automatic begin_case(input string name, input int index);
        case_name      = name;
        case_failures  = 0;
        active         = index;
        unknown_before = unknown_edges;
        #(T_REF);
    endtask

    task automatic end_case;
        check(unknown_edges == unknown_before,
              $sformatf("outputs unknown at %0d clock edges", unknown_edges - unknown_before));
        if (case_failures == 0) $display("PASS %s", case_name);
    endtask

    // Outputs are known at every clock edge once reset has been applied.
    // Icarus gives $isunknown of a concatenation as true, so each output is
    // tested on its own.
    always @(posedge clk)
        if (rst_n === 1'b1 && ($isunknown(n) || $isunknown(done) || $isunknown(ovf)))
            unknown_edges <= unknown_edges + 1;

    function automatic string result;
        return $sformatf("n %0d, done %b, ovf %b", n, done, ovf);
    endfunction

    // ------------------------------------------------------------------------
    // Beat monitor
    // ------------------------------------------------------------------------
    // Transitions of the beat no further apart than the detector's unresolved
    // samples can spread them form one cluster, and the level held after a
    // cluster says whether it was a rise or a fall. The first rise of each
    // rise cluster is the edge the logic must count from, so the periods
    // between those edges are what a bouncing detector gave. Transitions in
    // the first STARTUP periods come from the detector's first samples after
    // reset and are left out. The longest quiet time inside a cluster says
    // whether the logic's short window could cover that bounce.

    localparam int  RISES   = 16;
    localparam real STARTUP = 6.0;

    logic    beat_test = 1'b0;
    bit      use_test  = 1'b0;
    logic    beat;
    real     gap_ns    = 1.0e9;
    realtime last_move;
    realtime cluster_rise;
    int      cluster_moves;
    realtime t_start;
    realtime rise_times [RISES];
    int      rise_count;
    int      rise_bounces, fall_bounces;
    real     bounce_quiet;

    assign beat = use_test ? beat_test : beat_rig;

    task automatic monitor_start(input real gap_periods);
        gap_ns        = gap_periods * T_REF;
        t_start       = $realtime;
        last_move     = $realtime;
        cluster_rise  = -1.0;
        cluster_moves = 0;
        rise_count    = 0;
        bounce_quiet  = 0.0;
    endtask

    task automatic close_cluster(input logic level);
        if (level && cluster_rise >= 0.0 && rise_count < RISES) begin
            rise_times[rise_count] = cluster_rise;
            rise_count++;
        end
        if (cluster_moves > 1 && level) rise_bounces++;
        if (cluster_moves > 1 && !level) fall_bounces++;
    endtask

    always @(beat) begin
        if (meas || use_test) begin
            if ($realtime - t_start < STARTUP * T_REF) begin
                cluster_moves = 0;
                cluster_rise  = -1.0;
            end else if ($realtime - last_move > gap_ns) begin
                close_cluster(~beat);
                cluster_moves = 1;
                cluster_rise  = beat ? $realtime : -1.0;
            end else begin
                if (cluster_moves > 0 && ($realtime - last_move) / T_REF > bounce_quiet)
                    bounce_quiet = ($realtime - last_move) / T_REF;
                cluster_moves++;
                if (beat && cluster_rise < 0.0) cluster_rise = $realtime;
            end
            last_move = $realtime;
        end
    end

    // The last cluster is closed once the beat has been quiet for longer
    // than a bounce can be.
    task automatic monitor_stop;
        if ($realtime - last_move > gap_ns) begin
            close_cluster(beat);
            last_move     = $realtime;
            cluster_moves = 0;
            cluster_rise  = -1.0;
        end
    endtask

    // n is within one count of a beat period that the detector gave.
    function automatic bit matches_beat(input logic [7:0] count);
        bit found;
        found = 1'b0;
        for (int k = 1; k < rise_count; k++) begin
            real period;
            period = (rise_times[k] - rise_times[k - 1]) / T_REF;
            if ($itor(count) - period > -1.0 && $itor(count) - period < 1.0) found = 1'b1;
        end
        return found;
    endfunction

    function automatic string beat_periods;
        string text;
        text = "";
        for (int k = 1; k < rise_count; k++)
            text = {text, $sformatf(" %0.2f", (rise_times[k] - rise_times[k - 1]) / T_REF)};
        if (rise_count < 2) text = " none";
        return text;
    endfunction

    // ------------------------------------------------------------------------
    // Measurement
    // ------------------------------------------------------------------------
    // A measurement runs until done, or for a count of reference periods
    // longer than any two beats the counter can give, then on until the beat
    // has been quiet for longer than a bounce can be, so that the closing
    // rise cluster is seen whole.

    localparam int LIMIT_PERIODS = 700;

    real         n_true;
    bit          done_seen;
    logic [31:0] lag_state = 32'd1;

    // Every measurement starts the stress ring at a new, seeded lag.
    task automatic next_lag;
        lag_state     = lag_state * 32'd1103515245 + 32'd12345;
        stress_lag_ns = T_REF * $itor(lag_state[30:16]) / 32768.0;
    endtask

    task automatic set_n(input real value);
        n_true      = value;
        f_ref_hz    = F_REF;
        f_stress_hz = F_REF * (1.0 - 1.0 / value);
    endtask

    task automatic set_frequencies(input real reference, input real stress);
        f_ref_hz    = reference;
        f_stress_hz = stress;
        n_true      = (reference > stress) ? reference / (reference - stress) : 1.0e9;
    endtask

    // Unresolved samples lie within the aperture either side of a reference
    // edge, so the transitions of one cluster are at most as many stress
    // periods apart as the aperture holds samples.
    function automatic real cluster_gap;
        real slip;
        slip = 1.0e9 / f_stress_hz - 1.0e9 / f_ref_hz;
        if (aperture(active) == 0.0) return 0.5;
        if (slip < 2.0 * aperture(active) / 1000.0) return 1000.0;
        return $ceil(2.0 * aperture(active) / slip) + 0.5;
    endfunction

    task automatic measure;
        int periods;
        monitor_start(cluster_gap());
        next_lag();
        meas    = 1'b1;
        periods = 0;
        while (done !== 1'b1 && periods < LIMIT_PERIODS) begin
            #(T_REF);
            periods++;
        end
        done_seen = (done === 1'b1);
        periods   = 0;
        while ($realtime - last_move <= gap_ns && periods < LIMIT_PERIODS) begin
            #(T_REF);
            periods++;
        end
        monitor_stop();
    endtask

    // done and ovf clear when meas falls, and n holds the result.
    task automatic stop;
        logic [7:0] held;
        held = n;
        meas = 1'b0;
        #(10.0 * T_REF);
        check(done === 1'b0 && ovf === 1'b0 && n === held,
              $sformatf("after meas fell %s, n held %0d", result(), held));
    endtask

    function automatic bit counted_right;
        real error;
        error = $itor(n) - n_true;
        return done === 1'b1 && ovf === 1'b0 && error > -1.0 && error < 1.0;
    endfunction

    function automatic bit overflowed;
        return done === 1'b1 && ovf === 1'b1 && n === 8'd255;
    endfunction

    task automatic count_case;
        measure();
        check(done_seen, $sformatf("no result within %0d periods at N %0.2f", LIMIT_PERIODS, n_true));
        check(counted_right(), $sformatf("%s against N %0.2f", result(), n_true));
        stop();
    endtask

    // ------------------------------------------------------------------------
    // Fast beats
    // ------------------------------------------------------------------------
    // Walks N down from 30 to 8 in quarter counts. Every result is right or
    // ovf. Right is within one count of N, or with a bouncing detector within
    // one count of a beat period that it gave. ovf is excused where a bounce
    // left the beat quiet for longer than the 3-period short window. The
    // smallest N is the last before the first result that is neither right
    // nor excused. With windows of 8 and 3 periods the logic counts down to
    // N = 13.75 to 20.75 over duties of 40 to 60 % in its directed
    // testbench, below the smallest N in range (about 23), so 21 is the
    // bound here.

    localparam real QUIET_COVERED = 2.5;
    localparam real SMALLEST_N    = 21.0;

    function automatic bit bounced_right;
        return counted_right() || (done === 1'b1 && ovf === 1'b0 && matches_beat(n));
    endfunction

    task automatic fast_sweep(input string name, input int index);
        real smallest;
        bit  missed;
        begin_case(name, index);
        rise_bounces = 0;
        fall_bounces = 0;
        smallest     = 0.0;
        missed       = 1'b0;
        for (real value = 30.0; value >= 8.0; value -= 0.25) begin
            bit right, excused;
            set_n(value);
            measure();
            right   = bounced_right();
            excused = overflowed() && bounce_quiet > QUIET_COVERED;
            check(done_seen, $sformatf("no result at N %0.2f", value));
            check(right || overflowed(), $sformatf("%s against N %0.2f, beat periods%s", result(), value, beat_periods()));
            if (!right && !excused) missed = 1'b1;
            if (!missed) smallest = value;
            stop();
        end
        $display("%s: smallest N counted right %0.2f, bounces on %0d rises and %0d falls",
                 name, smallest, rise_bounces, fall_bounces);
        check(smallest > 0.0 && smallest <= SMALLEST_N,
              $sformatf("smallest N counted right %0.2f, above %0.0f", smallest, SMALLEST_N));
        if (aperture(index) > 0.0) check(fall_bounces > 0, "no bounce on a fall of the beat");
        end_case();
    endtask

    // ------------------------------------------------------------------------
    // Case tables
    // ------------------------------------------------------------------------

    real gaps     [2]  = '{0.009, 0.010};
    real shifts   [9]  = '{0.0, 0.001, 0.0025, 0.005, 0.01, 0.015, 0.02, 0.025, 0.03};
    real bounce_n [24] = '{110.0, 107.25, 104.5, 102.0, 100.0, 97.5, 95.0, 92.75, 90.25, 85.5, 80.0, 75.25,
                           70.5, 65.0, 60.0, 55.5, 50.0, 45.75, 40.25, 35.0, 30.0, 27.5, 25.0, 23.5};
    real slow_n   [3]  = '{300.0, 1000.0, 256.5};
    real fall_at  [2]  = '{0.5, 1.5};

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        // Both start unknown, so that the asynchronous resets see an edge.
        #1.0;
        rst_n      = 1'b0;
        model_meas = 1'b0;
        #(5.0 * T_REF);

        // reset
        begin_case("reset", 0);
        for (int k = 0; k < RIGS; k++)
            check(rig_n[k] === 8'd0 && rig_done[k] === 1'b0 && rig_ovf[k] === 1'b0,
                  $sformatf("rig %0d in reset: n %0d, done %b, ovf %b", k, rig_n[k], rig_done[k], rig_ovf[k]));
        check(model_n === 8'd0 && model_done === 1'b0 && model_ovf === 1'b0,
              $sformatf("model in reset: n %0d, done %b, ovf %b", model_n, model_done, model_ovf));
        rst_n = 1'b1;
        #(5.0 * T_REF);
        end_case();

        // beat monitor on a known beat
        // A start-up pulse, a rise 50 periods in, a rise with a bounce 80
        // periods later (quiet for 2 then 1 periods), a fall with a bounce
        // (1 then 3), a clean rise 95 periods after the bounce, a clean fall
        // and a rise 90 periods later.
        begin_case("monitor", 0);
        use_test = 1'b1;
        rise_bounces = 0;
        fall_bounces = 0;
        monitor_start(5.0);
        #(3.0 * T_REF)  beat_test = 1'b1;
        #(1.0 * T_REF)  beat_test = 1'b0;
        #(46.0 * T_REF) beat_test = 1'b1;
        #(30.0 * T_REF) beat_test = 1'b0;
        #(50.0 * T_REF) beat_test = 1'b1;
        #(2.0 * T_REF)  beat_test = 1'b0;
        #(1.0 * T_REF)  beat_test = 1'b1;
        #(40.0 * T_REF) beat_test = 1'b0;
        #(1.0 * T_REF)  beat_test = 1'b1;
        #(3.0 * T_REF)  beat_test = 1'b0;
        #(48.0 * T_REF) beat_test = 1'b1;
        #(45.0 * T_REF) beat_test = 1'b0;
        #(45.0 * T_REF) beat_test = 1'b1;
        #(30.0 * T_REF);
        monitor_stop();
        check(rise_count == 4, $sformatf("%0d rise clusters, 4 expected", rise_count));
        check(rise_bounces == 1 && fall_bounces == 1,
              $sformatf("bounces on %0d rises and %0d falls, 1 and 1 expected", rise_bounces, fall_bounces));
        check(matches_beat(8'd80) && matches_beat(8'd95) && matches_beat(8'd90) && !matches_beat(8'd93)
              && !matches_beat(8'd47) && !matches_beat(8'd190) && !matches_beat(8'd50),
              $sformatf("beat periods%s, 80, 95 and 90 expected", beat_periods()));
        check(bounce_quiet > 2.9 && bounce_quiet < 3.1,
              $sformatf("longest quiet time in a bounce %0.2f periods, 3 expected", bounce_quiet));
        monitor_start(5.0);
        #(200.0 * T_REF);
        monitor_stop();
        check(!matches_beat(8'd95) && rise_count == 0, "a beat that never moves matched a count");
        use_test  = 1'b0;
        beat_test = 1'b0;
        end_case();

        // leaf models
        // Ring periods, duties and start, and the detector's stages and
        // delay, on each clean rig at N = 100 with the rings started together.
        for (int index = 0; index < 3; index++) begin
            realtime t_meas, t_first, t_last, t_high, t_stress_rise, t_edge, t_rise, t_fall, t_next;
            real     duty_set, t_stress;
            begin_case($sformatf("leaves_rig%0d", index), index);
            duty_set = (index == 1) ? 0.4 : (index == 2) ? 0.6 : 0.5;
            set_n(100.0);
            t_stress      = 1.0e9 / f_stress_hz;
            stress_lag_ns = 0.0;
            t_meas        = $realtime;
            meas          = 1'b1;

            @(posedge clk) t_first = $realtime;
            @(negedge clk) t_high  = $realtime - t_first;
            repeat (63) @(posedge clk);
            t_last = $realtime;
            check(t_first - t_meas > T_START + T_TREE - 0.001 && t_first - t_meas < T_START + T_TREE + 0.001,
                  $sformatf("first logic clock edge %0.4f ns after meas, %0.2f expected", t_first - t_meas, T_START + T_TREE));
            check((t_last - t_first) / 63.0 > 0.9999 * T_REF && (t_last - t_first) / 63.0 < 1.0001 * T_REF,
                  $sformatf("reference period %0.5f ns, %0.5f expected", (t_last - t_first) / 63.0, T_REF));
            check(t_high / T_REF > duty_set - 0.001 && t_high / T_REF < duty_set + 0.001,
                  $sformatf("reference duty %0.4f, %0.2f expected", t_high / T_REF, duty_set));
            @(posedge clk_stress) t_first = $realtime;
            repeat (63) @(posedge clk_stress);
            check(($realtime - t_first) / 63.0 > 0.9999 * t_stress && ($realtime - t_first) / 63.0 < 1.0001 * t_stress,
                  $sformatf("stress period %0.5f ns, %0.5f expected", ($realtime - t_first) / 63.0, t_stress));

            // beat_edge is stage two and not stage four, beat is stage three
            @(posedge beat_edge) t_edge = $realtime;
            @(posedge beat_rig)  t_rise = $realtime;
            t_stress_rise = t_meas + T_START + t_stress * $floor((t_rise - t_meas - T_START) / t_stress);
            check(t_rise - t_edge > t_stress - 0.001 && t_rise - t_edge < t_stress + 0.001,
                  $sformatf("beat rises %0.4f ns after beat_edge, one stress period expected", t_rise - t_edge));
            check(t_rise - t_stress_rise > T_CLK_Q - 0.001 && t_rise - t_stress_rise < T_CLK_Q + 0.001,
                  $sformatf("beat rises %0.4f ns after a stress edge, %0.2f expected", t_rise - t_stress_rise, T_CLK_Q));
            @(negedge beat_edge);
            check($realtime - t_edge > 2.0 * t_stress - 0.001 && $realtime - t_edge < 2.0 * t_stress + 0.001,
                  $sformatf("beat_edge %0.4f ns wide, two stress periods expected", $realtime - t_edge));
            @(negedge beat_rig) t_fall = $realtime;
            @(posedge beat_rig) t_next = $realtime;
            check((t_fall - t_rise) / (t_next - t_rise) > duty_set - 0.02 && (t_fall - t_rise) / (t_next - t_rise) < duty_set + 0.02,
                  $sformatf("beat high for %0.3f of a beat, %0.2f expected", (t_fall - t_rise) / (t_next - t_rise), duty_set));
            check((t_next - t_rise) / T_REF > 99.0 && (t_next - t_rise) / T_REF < 101.0,
                  $sformatf("beat period %0.2f reference periods, 100 expected", (t_next - t_rise) / T_REF));
            meas = 1'b0;
            #(10.0 * T_REF);
            check(beat_rig === 1'b0 && beat_edge === 1'b0 && clk === 1'b0 && clk_stress === 1'b0,
                  $sformatf("with meas low beat %b, beat_edge %b, clocks %b %b", beat_rig, beat_edge, clk, clk_stress));
            end_case();
        end

        // known answers over the shift range
        // Stress drops of 0 to 3 % from gaps of 0.9 and 1 %.
        begin_case("sweep", 0);
        foreach (gaps[g]) begin
            foreach (shifts[s]) begin
                real stress;
                stress = F_REF * (1.0 - gaps[g]) * (1.0 - shifts[s]);
                set_frequencies(F_REF, stress);
                count_case();
            end
        end
        end_case();

        // known answers from the model over the shift range
        // Trim takes the largest code whose N is at most 110, and the
        // threshold shift for each stress drop is found by bisection on the
        // model's own stress frequency.
        begin_case("model_sweep", 0);
        begin
            int  code;
            real f_stress_zero;
            code = -1;
            for (int value = 0; value < 32; value++) begin
                model_trim = 5'(value);
                #(0.001);
                if (model_n_true() <= 110.0) code = value;
            end
            model_trim = 5'((code < 0) ? 0 : code);
            model_shift_v = 0.0;
            #(0.001);
            f_stress_zero = core_model.f_stress_hz;
            check(code >= 0 && model_n_true() > 80.0,
                  $sformatf("trim code %0d gives N %0.2f, none near 110", code, model_n_true()));
            foreach (shifts[k]) begin
                real low, high, target, expected;
                int  periods;
                low    = 0.0;
                high   = 0.2;
                target = f_stress_zero * (1.0 - shifts[k]);
                repeat (48) begin
                    model_shift_v = (low + high) / 2.0;
                    #(0.001);
                    if (core_model.f_stress_hz > target) low = model_shift_v;
                    else                                 high = model_shift_v;
                end
                check(core_model.f_stress_hz / target > 1.0 - 1.0e-7 && core_model.f_stress_hz / target < 1.0 + 1.0e-7,
                      $sformatf("no threshold shift up to 0.2 V drops the stress ring by %0.2f %%", 100.0 * shifts[k]));
                expected   = model_n_true();
                model_meas = 1'b1;
                periods    = 0;
                while (model_done !== 1'b1 && periods < LIMIT_PERIODS) begin
                    #(T_REF);
                    periods++;
                end
                check(model_done === 1'b1 && model_ovf === 1'b0 && !$isunknown(model_n)
                      && $itor(model_n) - expected > -1.0 && $itor(model_n) - expected < 1.0,
                      $sformatf("n %0d, done %b, ovf %b against N %0.2f at code %0d, %0.2f %% drop, shift %0.2f mV",
                                model_n, model_done, model_ovf, expected, code, 100.0 * shifts[k], 1.0e3 * model_shift_v));
                model_meas = 1'b0;
                #(10.0 * T_REF);
                check(model_done === 1'b0 && model_ovf === 1'b0 && model_clk === 1'b0
                      && model_beat === 1'b0 && model_edge === 1'b0,
                      $sformatf("after meas fell done %b, ovf %b, clock %b, beat %b, beat_edge %b",
                                model_done, model_ovf, model_clk, model_beat, model_edge));
            end
            model_shift_v = 0.0;
        end
        end_case();

        // measurements in a row without reset
        begin_case("in_a_row", 0);
        begin
            real sequence_n [6];
            sequence_n = '{110.0, 28.5, 1.0e9, 100.0, 23.4, 95.25};
            foreach (sequence_n[k]) begin
                logic [7:0] held;
                held = n;
                if (sequence_n[k] > 1.0e6) set_frequencies(F_REF, F_REF);
                else                       set_n(sequence_n[k]);
                next_lag();
                meas = 1'b1;
                #(8.0 * T_REF);
                check(n === held && done === 1'b0 && ovf === 1'b0,
                      $sformatf("%s 8 periods into measurement %0d, n held %0d", result(), k, held));
                meas = 1'b0;
                #(10.0 * T_REF);
                measure();
                check(done_seen, $sformatf("no result in measurement %0d", k));
                if (sequence_n[k] > 1.0e6)
                    check(overflowed(), $sformatf("%s in measurement %0d with equal rings", result(), k));
                else
                    check(counted_right(), $sformatf("%s against N %0.2f in measurement %0d", result(), n_true, k));
                stop();
            end
        end
        end_case();

        // bounce at both beat edges
        // Every result is right or ovf, and ovf only where a bounce left the
        // beat quiet for longer than the 3-period short window inside one
        // cluster.
        begin_case("bounce", 3);
        rise_bounces = 0;
        fall_bounces = 0;
        foreach (bounce_n[k]) begin
            set_n(bounce_n[k]);
            measure();
            check(done_seen, $sformatf("no result at N %0.2f", n_true));
            check(overflowed() || bounced_right(),
                  $sformatf("%s against N %0.2f, beat periods%s", result(), n_true, beat_periods()));
            check(ovf !== 1'b1 || bounce_quiet > QUIET_COVERED,
                  $sformatf("ovf at N %0.2f on a bounce quiet for at most %0.2f periods", n_true, bounce_quiet));
            stop();
        end
        $display("bounce: bounces on %0d rises and %0d falls", rise_bounces, fall_bounces);
        check(rise_bounces > 0 && fall_bounces > 0,
              $sformatf("bounces on %0d rises and %0d falls, both needed", rise_bounces, fall_bounces));
        end_case();

        // fast beats at three duties, clean and bouncing (R18, R23)
        fast_sweep("fast_duty50", 0);
        fast_sweep("fast_duty40", 1);
        fast_sweep("fast_duty60", 2);
        fast_sweep("fast_bounce_duty40", 4);
        fast_sweep("fast_bounce_duty50", 5);
        fast_sweep("fast_bounce_duty60", 6);

        // overflow
        begin_case("overflow", 0);
        set_frequencies(F_REF, F_REF);
        measure();
        check(done_seen && overflowed(), $sformatf("%s with equal rings", result()));
        stop();
        foreach (slow_n[k]) begin
            set_n(slow_n[k]);
            measure();
            check(done_seen && overflowed(), $sformatf("%s at N %0.1f", result(), n_true));
            stop();
        end
        set_n(95.0);
        count_case();
        end_case();

        // meas falling while waiting for the first edge and while counting
        // Both rings start together, so the beat starts high, falls half a
        // beat in and rises one beat in, and half a beat either side of that
        // rise the logic waits and counts.
        begin_case("meas_falls", 0);
        set_n(60.0);
        count_case();
        foreach (fall_at[k]) begin
            logic [7:0] held;
            bit         early;
            held = n;
            set_n(95.0);
            stress_lag_ns = 0.0;
            meas  = 1'b1;
            early = 1'b0;
            for (int period = 0; period < int'(fall_at[k] * 95.0); period++) begin
                #(T_REF);
                if (done !== 1'b0 || ovf !== 1'b0) early = 1'b1;
            end
            check(!early, $sformatf("done or ovf before meas fell at %0.1f beats", fall_at[k]));
            stop();
            check(n === held, $sformatf("n %0d after meas fell at %0.1f beats, %0d held", n, fall_at[k], held));
            set_n(fall_at[k] < 1.0 ? 40.0 : 105.0);
            count_case();
        end
        end_case();

        // power-on reset clears the result
        begin_case("reset_clears", 0);
        rst_n = 1'b0;
        #(2.0 * T_REF);
        check(n === 8'd0 && done === 1'b0 && ovf === 1'b0, result());
        rst_n = 1'b1;
        end_case();

        finished = 1'b1;
        $finish;
    end

    // ------------------------------------------------------------------------
    // Bound and figure
    // ------------------------------------------------------------------------
    // The whole run is bounded by a count of reference periods well above
    // what the cases need, and a run that stops before the last case is a
    // failure.

    localparam int RUN_PERIODS = 2_000_000;

    initial begin
        repeat (RUN_PERIODS) #(T_REF);
        $display("FAIL %s: run stopped after %0d reference periods", case_name, RUN_PERIODS);
        $finish;
    end

    final begin
        if (!finished) begin
            failures++;
            $display("FAIL %s: run ended before the last case", case_name);
        end
        $display("failures = %0d", failures);
    end

endmodule
