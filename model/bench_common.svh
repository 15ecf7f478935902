// What the model's benches share, included inside each bench module after model_params.svh

// The channel's parameters from model_params.svh, with the offsets and noise that a bench sets
`define CHANNEL_PARAMS(offset_p, offset_n, noise_p, noise_n, cmp_noise) \
        .VDD(VDD), .VCM(VCM), .VREF(VREF), .F0(F0), .C0(C0), .CM(CM), .CP(CP), \
        .CF_P(CF_P), .CF_N(CF_N), .CINJ_P(CINJ_P), .CINJ_N(CINJ_N), \
        .LOOP_GAIN_P(LOOP_GAIN_P), .LOOP_GAIN_N(LOOP_GAIN_N), \
        .LOOP_PHASE_P(LOOP_PHASE_P), .LOOP_PHASE_N(LOOP_PHASE_N), \
        .OFFSET_P(offset_p), .OFFSET_N(offset_n), .TRIM_STEP(TRIM_STEP), \
        .NOISE_P(noise_p), .NOISE_N(noise_n), \
        .CS_OVER_CI(CS_OVER_CI), .OTA_GAIN(OTA_GAIN), .RESIDUAL(RESIDUAL), \
        .CAPS_P(CAPS_P), .CAPS_N(CAPS_N), .DUMMY_P(DUMMY_P), .DUMMY_N(DUMMY_N), \
        .PARASITIC_P(PARASITIC_P), .PARASITIC_N(PARASITIC_N), \
        .CMP_OFFSET(CMP_OFFSET), .CMP_NOISE(cmp_noise), .SEED(SEED)

    localparam real TCLK = 1.0e9 / (128.0 * F0);

    // Clock and DEMOD at f0, whose edges fall half a CLK from CLK's; a bench starts DEMOD by
    // setting demod, clearing demod_count and raising demod_run
    logic clk = 1'b0;
    logic demod = 1'b0;
    logic demod_run = 1'b0;
    int   demod_count = 0;

    always #(TCLK / 2.0) clk = ~clk;

    always @(negedge clk) begin
        if (demod_run) begin
            if (demod_count == 63) begin
                demod = ~demod;
                demod_count = 0;
            end else begin
                demod_count = demod_count + 1;
            end
        end
    end
