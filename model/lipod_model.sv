// ----------------------------------------------------------------------------
// lipod_model.sv : real-number core and detector around the count logic
// ----------------------------------------------------------------------------
`timescale 1ns/1fs

module lipod_model #(
    parameter real T_CLK_Q  = 0.15,
    parameter real APERTURE = 0.0,
    parameter int  SEED     = 1
) (
    input  logic       rst_n,
    input  logic       meas,
    input  logic [4:0] trim,
    input  real        vdd,
    input  real        temp,
    input  real        shift_v,
    output logic       clk_ref,
    output logic       beat,
    output logic       beat_edge,
    output logic [7:0] n,
    output logic       done,
    output logic       ovf
);

    localparam real VDD_NOMINAL  = 1.8;
    localparam real TEMP_NOMINAL = 27.0;

    // The stress ring starts a little after the reference, so that the
    // first stress edge never lands on a reference edge in the same step.
    localparam real START_REF    = 1.0;
    localparam real START_STRESS = 1.2;

    // ------------------------------------------------------------------------
    // Fitted parameters
    // ------------------------------------------------------------------------

    real ref_period_ns, ref_period_per_v, ref_period_per_c, ref_period_per_vc;
    real gap_0, gap_per_v, gap_per_c, gap_per_vc, gap_per_code;
    real gap_per_code_per_v, gap_per_code_per_c, gap_per_code_per_vc;
    real shift_period_per_v, shift_period_per_v2;

    localparam int NAMES = 14;

    initial begin
        string       path, line, name, rest;
        int          file, fields, number;
        real         value;
        logic [NAMES-1:0] seen;

        seen   = '0;
        number = 0;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "lipod_model: no +params=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "lipod_model: cannot open %s", path);

        while ($fgets(line, file) != 0) begin
            number++;
            name   = "";
            rest   = "";
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
            if (fields != 2)
                $fatal(1, "lipod_model: %s line %0d is not 'name value' (%s)", path, number, fields > 2 ? rest : line);
            if      (name == "ref_period_ns")       begin ref_period_ns       = value; seen[0]  = 1'b1; end
            else if (name == "ref_period_per_v")    begin ref_period_per_v    = value; seen[1]  = 1'b1; end
            else if (name == "ref_period_per_c")    begin ref_period_per_c    = value; seen[2]  = 1'b1; end
            else if (name == "ref_period_per_vc")   begin ref_period_per_vc   = value; seen[3]  = 1'b1; end
            else if (name == "gap_0")               begin gap_0               = value; seen[4]  = 1'b1; end
            else if (name == "gap_per_v")           begin gap_per_v           = value; seen[5]  = 1'b1; end
            else if (name == "gap_per_c")           begin gap_per_c           = value; seen[6]  = 1'b1; end
            else if (name == "gap_per_vc")          begin gap_per_vc          = value; seen[7]  = 1'b1; end
            else if (name == "gap_per_code")        begin gap_per_code        = value; seen[8]  = 1'b1; end
            else if (name == "gap_per_code_per_v")  begin gap_per_code_per_v  = value; seen[9]  = 1'b1; end
            else if (name == "gap_per_code_per_c")  begin gap_per_code_per_c  = value; seen[10] = 1'b1; end
            else if (name == "gap_per_code_per_vc") begin gap_per_code_per_vc = value; seen[11] = 1'b1; end
            else if (name == "shift_period_per_v")  begin shift_period_per_v  = value; seen[12] = 1'b1; end
            else if (name == "shift_period_per_v2") begin shift_period_per_v2 = value; seen[13] = 1'b1; end
            else $fatal(1, "lipod_model: %s line %0d names no parameter (%s)", path, number, name);
        end
        $fclose(file);
        if (seen != '1) $fatal(1, "lipod_model: %s lacks parameters (found %b)", path, seen);
    end

    // ------------------------------------------------------------------------
    // Ring frequencies
    // ------------------------------------------------------------------------
    // The stress ring does not see the trim code, so it runs at the code-0
    // reference frequency times one less the code-0 gap, slowed by the
    // threshold shift. The trim step is scaled by its supply and temperature
    // law, which is 1 at 1.8 V and 27 C.

    real dv, dt;
    real period_zero_ns, gap_zero, gap_step, gap_code, stretch;
    real f_ref_hz, f_stress_hz;

    always @* begin
        dv             = vdd - VDD_NOMINAL;
        dt             = temp - TEMP_NOMINAL;
        period_zero_ns = ref_period_ns * $exp(ref_period_per_v * dv + ref_period_per_c * dt
                                              + ref_period_per_vc * dv * dt);
        gap_zero       = gap_0 + gap_per_v * dv + gap_per_c * dt + gap_per_vc * dv * dt;
        gap_step       = gap_per_code * $exp(gap_per_code_per_v * dv + gap_per_code_per_c * dt
                                             + gap_per_code_per_vc * dv * dt);
        gap_code       = gap_zero - gap_step * real'(trim);
        stretch        = 1.0 + shift_period_per_v * shift_v + shift_period_per_v2 * shift_v * shift_v;
        f_ref_hz       = 1.0e9 / period_zero_ns * (1.0 - gap_zero) / (1.0 - gap_code);
        f_stress_hz    = 1.0e9 / period_zero_ns * (1.0 - gap_zero) / stretch;
    end

    // ------------------------------------------------------------------------
    // Rings and detector
    // ------------------------------------------------------------------------

    logic clk_stress;

    lipod_ring_model #(.T_START(START_REF)) ring_ref (
        .run     (meas),
        .freq_hz (f_ref_hz),
        .clk     (clk_ref)
    );

    lipod_ring_model #(.T_START(START_STRESS)) ring_stress (
        .run     (meas),
        .freq_hz (f_stress_hz),
        .clk     (clk_stress)
    );

    lipod_beat_model #(.T_CLK_Q(T_CLK_Q), .APERTURE(APERTURE), .SEED(SEED)) detector (
        .run        (meas),
        .clk_stress (clk_stress),
        .clk_ref    (clk_ref),
        .beat       (beat),
        .beat_edge  (beat_edge)
    );

    // ------------------------------------------------------------------------
    // Count logic
    // ------------------------------------------------------------------------

    lipod_count counter (
        .clk_ref   (clk_ref),
        .rst_n     (rst_n),
        .meas      (meas),
        .beat_edge (beat_edge),
        .beat      (beat),
        .n         (n),
        .done      (done),
        .ovf       (ovf)
    );

endmodule
