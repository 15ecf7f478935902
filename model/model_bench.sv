// Model bench of the readout channel

`timescale 1ns / 1ps

module model_bench;
    `include "model_params.svh"
    `include "bench_common.svh"

    localparam real GAP       = 2.0e-6;
    localparam real INJ_STEP  = 40e-3;
    localparam real CINJ_NOMINAL = 50e-15;
    localparam real FIELD     = 6400.0;
    localparam int  LEVELS    = 17;
    localparam real LEVEL_MAX = 72e-3;
    localparam int  QUIET     = 300;
    localparam int  HALVINGS  = 7;

    // Resets of the noiseless channel, the noisy one and the ADC alone
    logic       rst_n = 1'b0;
    logic       noisy_rst_n = 1'b0;

`ifndef ADC_ONLY
    // Noiseless channel for gain, linearity and field
    logic       test = 1'b0;
    real        vf = 0.0;
    real        vinj = VCM;
    logic [9:0] dout;
    logic       valid;

    readout_model #(
        `CHANNEL_PARAMS(OFFSET_P, OFFSET_N, 0.0, 0.0, 0.0)
    ) channel (
        .clk, .demod, .rst_n, .sel(2'b00), .test, .inj(demod), .vf, .vinj,
        .trimp(TRIMP_CODE[6:0]), .trimn(TRIMN_CODE[6:0]), .dout, .valid
    );

    // The same channel with its noise sources on
    logic [9:0] noisy_dout;
    logic       noisy_valid;

    readout_model #(
        `CHANNEL_PARAMS(OFFSET_P, OFFSET_N, NOISE_P, NOISE_N, CMP_NOISE)
    ) noisy (
        .clk, .demod, .rst_n(noisy_rst_n), .sel(2'b00), .test(1'b0), .inj(demod), .vf(0.0),
        .vinj(VCM), .trimp(TRIMP_CODE[6:0]), .trimn(TRIMN_CODE[6:0]),
        .dout(noisy_dout), .valid(noisy_valid)
    );

`endif

    // ADC alone under the controller, its held input driven here
    logic       adc_rst_n = 1'b0;
    logic       comp, amp_rst, s1, s2, chop, dump, enp, enn, adc_sample, cmp_clk;
    logic [8:0] dp, dn;
    logic [9:0] adc_dout;
    logic       adc_valid;
    real        held_diff = 0.0;
    real        held_p, held_n;

    assign held_p = VREF + held_diff / 2.0;
    assign held_n = VREF - held_diff / 2.0;

    readout_ctrl adc_controller (
        .clk, .demod, .rst_n(adc_rst_n), .sel(2'b00), .comp, .amp_rst, .s1, .s2, .chop, .dump,
        .enp, .enn, .adc_sample, .cmp_clk, .dp, .dn, .dout(adc_dout), .valid(adc_valid)
    );

    sar_adc #(
        .VREF(VREF), .CAPS_P(CAPS_P), .CAPS_N(CAPS_N), .DUMMY_P(DUMMY_P), .DUMMY_N(DUMMY_N),
        .PARASITIC_P(PARASITIC_P), .PARASITIC_N(PARASITIC_N), .CMP_OFFSET(CMP_OFFSET),
        .CMP_NOISE(0.0), .SEED(SEED)
    ) adc (
        .sample(adc_sample), .cmp_clk, .dp, .dn, .in_p(held_p), .in_n(held_n), .comp
    );

    // Stop DEMOD low
    task automatic stop_demod();
        demod_run = 1'b0;
        demod = 1'b0;
    endtask

    // Start DEMOD 25.5 CLK after the reset release, as the transistor benches do
    task automatic start_demod();
        repeat (25) @(posedge clk);
        @(negedge clk);
        demod = 1'b1;
        demod_count = 0;
        demod_run = 1'b1;
    endtask

    // Hold one instance in reset for 20 CLK and release it just after a CLK edge
    task automatic hold_reset(input int part);
        rst_n = 1'b0;
        noisy_rst_n = 1'b0;
        adc_rst_n = 1'b0;
        repeat (20) @(posedge clk);
        #1;
        case (part)
            0: rst_n = 1'b1;
            1: noisy_rst_n = 1'b1;
            2: adc_rst_n = 1'b1;
        endcase
    endtask

`ifndef ADC_ONLY
    // Read the noiseless channel's next code
    task automatic next_code(output int code);
        @(posedge valid);
        code = $signed(dout);
    endtask

    // Set an input just after a DEMOD rise and read the code of that period
    task automatic code_at(input real level, input bit field, output int code);
        int discarded;
        @(posedge demod);
        #(TCLK);
        if (field) vf = level;
        else vinj = VCM + level;
        next_code(discarded);
        next_code(code);
    endtask

`endif

    // Convert one held input on the ADC alone
    task automatic adc_code(input real diff, output int code);
        held_diff = diff;
        @(negedge adc_sample);
        @(posedge adc_valid);
        code = $signed(adc_dout);
    endtask

    // Smallest held input that converts to the code or above, by halving a bracket
    task automatic adc_edge(input int target, input real low, input real high, input int halvings,
                            output real found);
        int  code;
        real middle;
        for (int k = 0; k < halvings; k++) begin
            middle = (low + high) / 2.0;
            adc_code(middle, code);
            if (code >= target) high = middle;
            else low = middle;
        end
        found = high;
    endtask

    real    gain, field_gain, field_error, charge_fc, sum, sum_sq, mean, sigma, resolution;
    real    levels [LEVELS];
    real    codes_inl [LEVELS];
    real    slope, intercept, inl, deviation, sx, sy, sxx, sxy;
    real    edges [-511:511];
    real    lsb_ideal, lsb_mean, width, dnl, dnl_low, dnl_high, adc_inl, line;
    int     code, code_pos, code_neg, missing, widened, curve;
    string  curves;

    initial begin
        $display("progress: model bench, CLK %.4f ns, seed %0d", TCLK, SEED);
`ifndef ADC_ONLY
        // Two injected conversions, +40 mV then -40 mV, as the transistor bench
        charge_fc = CINJ_NOMINAL * INJ_STEP * 1.0e15;
        test = 1'b1;
        vinj = VCM + INJ_STEP;
        stop_demod();
        hold_reset(0);
        start_demod();
        #(TCLK * 129.0);
        vinj = VCM - INJ_STEP;
        next_code(code_pos);
        next_code(code_neg);
        gain = (code_pos - code_neg) / (2.0 * charge_fc);
        $display("progress: injected codes %0d at +40 mV and %0d at -40 mV", code_pos, code_neg);

        // Codes across the range of injection levels
        for (int k = 0; k < LEVELS; k++) begin
            levels[k] = -LEVEL_MAX + 2.0 * LEVEL_MAX * k / (LEVELS - 1);
            code_at(levels[k], 1'b0, code);
            codes_inl[k] = code;
            $display("progress: injection %+.1f mV, code %0d", levels[k] * 1e3, code);
        end
        sx = 0; sy = 0; sxx = 0; sxy = 0;
        for (int k = 0; k < LEVELS; k++) begin
            sx += levels[k];
            sy += codes_inl[k];
            sxx += levels[k] * levels[k];
            sxy += levels[k] * codes_inl[k];
        end
        slope = (LEVELS * sxy - sx * sy) / (LEVELS * sxx - sx * sx);
        intercept = (sy - slope * sx) / LEVELS;
        inl = 0.0;
        for (int k = 0; k < LEVELS; k++) begin
            deviation = codes_inl[k] - (intercept + slope * levels[k]);
            if (deviation < 0) deviation = -deviation;
            if (deviation > inl) inl = deviation;
        end

        // Field of +6.4 and -6.4 kV/m with the injection off
        test = 1'b0;
        vinj = VCM;
        code_at(FIELD * GAP, 1'b1, code_pos);
        code_at(-FIELD * GAP, 1'b1, code_neg);
        vf = 0.0;
        field_gain = (code_pos - code_neg) / (2.0 * FIELD);
        field_error = (field_gain * 25.0 - 1.0) * 100.0;
        $display("progress: field codes %0d at +6.4 kV/m and %0d at -6.4 kV/m", code_pos, code_neg);

        // Codes at zero field with the noise on
        stop_demod();
        hold_reset(1);
        start_demod();
        repeat (3) @(posedge noisy_valid);
        sum = 0; sum_sq = 0;
        for (int k = 0; k < QUIET; k++) begin
            @(posedge noisy_valid);
            code = $signed(noisy_dout);
            sum += code;
            sum_sq += code * code;
        end
        mean = sum / QUIET;
        sigma = $sqrt((sum_sq - QUIET * mean * mean) / (QUIET - 1));
        resolution = sigma / field_gain * $sqrt(2.0 * 100.0 / F0);
        $display("progress: %0d codes at zero field, mean %.2f, %.3f LSB rms", QUIET, mean, sigma);

`endif

        // Code edges of the ADC alone, each found within 2 LSB of the one below
        stop_demod();
        hold_reset(2);
        start_demod();
        repeat (2) @(posedge adc_valid);
        lsb_ideal = 2.0 * VREF / 1024.0;
        // The first edge lies where the comparator's offset puts it, so its bracket is wide
        adc_edge(-511, -600.0 * lsb_ideal, -400.0 * lsb_ideal, 16, edges[-511]);
        widened = 0;
        for (int c = -510; c <= 511; c++) begin
            adc_edge(c, edges[c - 1], edges[c - 1] + 2.0 * lsb_ideal, HALVINGS, edges[c]);
            if (edges[c] >= edges[c - 1] + 2.0 * lsb_ideal) begin
                widened++;
                adc_edge(c, edges[c - 1], edges[c - 1] + 8.0 * lsb_ideal, HALVINGS + 2, edges[c]);
            end
            if (c % 128 == 0)
                $display("progress: ADC edge of code %0d at %.4f mV", c, edges[c] * 1e3);
        end
        lsb_mean = (edges[511] - edges[-511]) / 1022.0;
        dnl = 0.0; dnl_low = 0.0; dnl_high = 0.0; missing = 0; adc_inl = 0.0;
        for (int c = -511; c <= 510; c++) begin
            width = (edges[c + 1] - edges[c]) / lsb_mean - 1.0;
            if (width < dnl_low) dnl_low = width;
            if (width > dnl_high) dnl_high = width;
            if (width < -0.9) missing++;
            line = edges[-511] + (c + 511) * lsb_mean;
            deviation = (edges[c] - line) / lsb_mean;
            if (deviation < 0) deviation = -deviation;
            if (deviation > adc_inl) adc_inl = deviation;
        end
        dnl = (-dnl_low > dnl_high) ? -dnl_low : dnl_high;

        // The curves for the datasheet, where +curves names a folder
        if ($value$plusargs("curves=%s", curves)) begin
`ifndef ADC_ONLY
            curve = $fopen({curves, "/model_transfer.txt"}, "w");
            $fdisplay(curve, "# injection_mv code straight_line");
            for (int k = 0; k < LEVELS; k++)
                $fdisplay(curve, "%.3f %0d %.4f", levels[k] * 1e3, $rtoi(codes_inl[k]), intercept + slope * levels[k]);
            $fclose(curve);
`endif
            curve = $fopen({curves, "/model_dnl.txt"}, "w");
            $fdisplay(curve, "# code dnl_lsb");
            for (int c = -511; c <= 510; c++)
                $fdisplay(curve, "%0d %.4f", c, (edges[c + 1] - edges[c]) / lsb_mean - 1.0);
            $fclose(curve);
        end
        $display("progress: ADC code width %.3f to %.3f LSB about a mean LSB of %.4f mV, %0d missing codes, %0d edges searched wider",
                 dnl_low, dnl_high, lsb_mean * 1e3, missing, widened);

        // Report
`ifndef ADC_ONLY
        $display("gain_lsb_per_fc = %.4f", gain);
        $display("inl_lsb = %.4f", inl);
        $display("inl_slope_lsb_per_mv = %.4f", slope * 1e-3);
        $display("field_gain_err_pct = %.3f", field_error);
        $display("quiet_sigma_lsb = %.4f", sigma);
        $display("resolution_vm = %.4f", resolution);
`endif
        $display("adc_inl_lsb = %.4f", adc_inl);
        $display("dnl_lsb = %.4f", dnl);
        $finish;
    end
endmodule
