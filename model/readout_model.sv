// Real-number model of the readout channel

`timescale 1ns / 1ps

// Shutter: plate capacitances in antiphase, in step with DEMOD
module shutter #(
    parameter real C0 = 200e-15,
    parameter real CM = 100e-15,
    parameter real F0 = 15e3
) (
    input  logic clk,
    input  logic demod,
    output real  cap_p,
    output real  cap_n
);
    localparam real PI = 3.141592653589793;

    real rise_s = 0.0;
    real phase;

    // Take the phase from DEMOD, which is high while C_P is above C0
    always @(posedge demod) rise_s = $realtime * 1.0e-9;

    // Move the plates at every CLK edge
    always @(clk or demod) begin
        phase = 2.0 * PI * F0 * ($realtime * 1.0e-9 - rise_s);
        cap_p = C0 + CM * $sin(phase);
        cap_n = C0 - CM * $sin(phase);
    end
endmodule

// Injection plates: P follows INJ, N its complement, both only under TEST
module inject #(
    parameter real VCM = 0.3
) (
    input  logic test,
    input  logic inj,
    input  real  vinj,
    output real  plate_p,
    output real  plate_n
);
    assign plate_p = (test && inj) ? vinj : VCM;
    assign plate_n = (test && !inj) ? vinj : VCM;
endmodule

// Sense amplifier: the plate held at VCM plus offset, v_out = VCM - q / Cf
module sense_amp #(
    parameter real    VCM        = 0.3,
    parameter real    VDD        = 1.8,
    parameter real    CF         = 100e-15,
    parameter real    CINJ       = 50e-15,
    parameter real    CP         = 4.2e-12,
    parameter real    C0         = 200e-15,
    parameter real    LOOP_GAIN  = 1.0e6,
    parameter real    LOOP_PHASE = -90.0,
    parameter real    OFFSET     = 0.0,
    parameter real    TRIM_STEP  = 0.13e-3,
    parameter real    NOISE_RMS  = 0.0,
    parameter integer SEED       = 1
) (
    input  logic       clk,
    input  logic       rst,
    input  logic [6:0] trim,
    input  real        v_fld,
    input  real        cap,
    input  real        v_plate,
    output real        v_out
);
    localparam real PI = 3.141592653589793;

    real    closed;
    real    v_sens;
    real    charge;
    real    charge_reset = 0.0;
    real    noise = 0.0;
    integer seed = SEED;

    function automatic real rail(input real v);
        return (v < 0.0) ? 0.0 : (v > VDD) ? VDD : v;
    endfunction

    // Closed-loop factor |T / (1 + T)| at the shutter frequency
    initial begin
        closed = LOOP_GAIN / $sqrt(1.0 + 2.0 * LOOP_GAIN * $cos(LOOP_PHASE * PI / 180.0)
                                   + LOOP_GAIN * LOOP_GAIN);
    end

    // Draw the input noise, referred to a source driving Cp and C0
    always @(posedge clk) begin
        if (NOISE_RMS > 0.0)
            noise = NOISE_RMS * $dist_normal(seed, 0, 1000000) / 1.0e6;
    end

    // Sum the charge into the plate; the trim code is a fixed input voltage
    assign v_sens = VCM + OFFSET + ($itor(trim) - 64.0) * TRIM_STEP;
    assign charge = cap * (v_fld - v_sens) + CINJ * (v_plate - v_sens) - CP * v_sens;

    // Keep the charge that reset leaves, while Cf is shorted
    always @(rst or charge) begin
        if (rst) charge_reset = charge;
    end

    // Follow the plate in reset, else integrate the charge on Cf
    assign v_out = rst ? v_sens
                 : rail(v_sens - closed * ((charge - charge_reset) + noise * (CP + C0)) / CF);
endmodule

// Demodulator: commutated charge transfer into the integrator, hold and dump
module demod #(
    parameter real VREF       = 0.6,
    parameter real VCM        = 0.3,
    parameter real VDD        = 1.8,
    parameter real CS_OVER_CI = 0.6,
    parameter real OTA_GAIN   = 1.0e5,
    parameter real RESIDUAL   = 0.0
) (
    input  logic s1,
    input  logic s2,
    input  logic chop,
    input  logic dump,
    input  logic en_p,
    input  logic en_n,
    input  real  in_p,
    input  real  in_n,
    output real  out_p,
    output real  out_n
);
    // Finite gain: each transfer keeps a share of the held charge and passes a share of the sample
    localparam real KEEP = (1.0 + 1.0 / OTA_GAIN) / (1.0 + 1.0 / OTA_GAIN + CS_OVER_CI / OTA_GAIN);
    localparam real PASS = CS_OVER_CI / (1.0 + (1.0 + CS_OVER_CI) / OTA_GAIN);

    real sample_p = VCM;
    real sample_n = VCM;
    real held = 0.0;

    function automatic real rail(input real v);
        return (v < 0.0) ? 0.0 : (v > VDD) ? VDD : v;
    endfunction

    // Sample both inputs, or VCM in place of a disabled one, as S1 opens
    always @(negedge s1) begin
        sample_p <= en_p ? in_p : VCM;
        sample_n <= en_n ? in_n : VCM;
    end

    // Transfer as S2 opens, positive while CHOP is high
    always @(negedge s2) begin
        if (!dump)
            held <= KEEP * held + (chop ? PASS : -PASS) * (sample_p - sample_n);
    end

    // Dump the integrator
    always @(posedge dump) held <= 0.0;

    // Drive the outputs about VREF with the chopped offset's residual
    assign out_p = rail(VREF + (held + RESIDUAL) / 2.0);
    assign out_n = rail(VREF - (held + RESIDUAL) / 2.0);
endmodule

// SAR ADC: top-plate sampling on a binary DAC, bottom plates to VREF or VSS, clocked comparator
module sar_adc #(
    parameter real              VREF        = 0.6,
    // Capacitor of bit k in farads as $realtobits, in bits 64 k to 64 k + 63
    parameter logic [64*9-1:0]  CAPS_P      = 0,
    parameter logic [64*9-1:0]  CAPS_N      = 0,
    parameter real              DUMMY_P     = 6.845e-15,
    parameter real              DUMMY_N     = 6.845e-15,
    parameter real              PARASITIC_P = 0.0,
    parameter real              PARASITIC_N = 0.0,
    parameter real              CMP_OFFSET  = 0.0,
    parameter real              CMP_NOISE   = 0.0,
    parameter integer           SEED        = 1
) (
    input  logic       sample,
    input  logic       cmp_clk,
    input  logic [8:0] dp,
    input  logic [8:0] dn,
    input  real        in_p,
    input  real        in_n,
    output logic       comp
);
    real    total_p, total_n;
    real    held_p = 0.0;
    real    held_n = 0.0;
    real    top_p, top_n;
    real    noise;
    integer seed = SEED;

    // Weigh the raised bottom plates of one side
    function automatic real raised(input logic [8:0] bits, input logic [64*9-1:0] caps);
        real sum;
        sum = 0.0;
        for (int k = 0; k < 9; k++)
            if (bits[k]) sum += $bitstoreal(caps[64*k +: 64]);
        return sum;
    endfunction

    // Add up each side's capacitance on its top plate
    initial begin
        total_p = raised(9'h1ff, CAPS_P) + DUMMY_P + PARASITIC_P;
        total_n = raised(9'h1ff, CAPS_N) + DUMMY_N + PARASITIC_N;
        comp = 1'b0;
    end

    // Hold the demodulator output on the top plates as SAMPLE falls
    always @(negedge sample) begin
        held_p = in_p;
        held_n = in_n;
    end

    // Track while sampling, then step each top plate by its raised capacitors
    assign top_p = sample ? in_p : held_p + VREF * raised(dp, CAPS_P) / total_p;
    assign top_n = sample ? in_n : held_n + VREF * raised(dn, CAPS_N) / total_n;

    // Decide on the rising comparator clock; the output latch holds through precharge
    always @(posedge cmp_clk) begin
        noise = (CMP_NOISE > 0.0) ? CMP_NOISE * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
        comp <= (top_p - top_n + CMP_OFFSET + noise) > 0.0;
    end
endmodule

// Channel: two sense amplifiers, demodulator and ADC around the controller
module readout_model #(
    parameter real              VDD          = 1.8,
    parameter real              VCM          = 0.3,
    parameter real              VREF         = 0.6,
    parameter real              F0           = 15e3,
    parameter real              C0           = 200e-15,
    parameter real              CM           = 100e-15,
    parameter real              CP           = 4.2e-12,
    parameter real              CF_P         = 100e-15,
    parameter real              CF_N         = 100e-15,
    parameter real              CINJ_P       = 50e-15,
    parameter real              CINJ_N       = 50e-15,
    parameter real              LOOP_GAIN_P  = 1.0e6,
    parameter real              LOOP_GAIN_N  = 1.0e6,
    parameter real              LOOP_PHASE_P = -90.0,
    parameter real              LOOP_PHASE_N = -90.0,
    parameter real              OFFSET_P     = 0.0,
    parameter real              OFFSET_N     = 0.0,
    parameter real              TRIM_STEP    = 0.13e-3,
    parameter real              NOISE_P      = 0.0,
    parameter real              NOISE_N      = 0.0,
    parameter real              CS_OVER_CI   = 0.6,
    parameter real              OTA_GAIN     = 1.0e5,
    parameter real              RESIDUAL     = 0.0,
    parameter logic [64*9-1:0]  CAPS_P       = 0,
    parameter logic [64*9-1:0]  CAPS_N       = 0,
    parameter real              DUMMY_P      = 6.845e-15,
    parameter real              DUMMY_N      = 6.845e-15,
    parameter real              PARASITIC_P  = 0.0,
    parameter real              PARASITIC_N  = 0.0,
    parameter real              CMP_OFFSET   = 0.0,
    parameter real              CMP_NOISE    = 0.0,
    parameter integer           SEED         = 1
) (
    input  logic       clk,
    input  logic       demod,
    input  logic       rst_n,
    input  logic [1:0] sel,
    input  logic       test,
    input  logic       inj,
    input  real        vf,
    input  real        vinj,
    input  logic [6:0] trimp,
    input  logic [6:0] trimn,
    output logic [9:0] dout,
    output logic       valid
);
    logic       comp, amp_rst, s1, s2, chop, dump, enp, enn, adc_sample, cmp_clk;
    logic [8:0] dp, dn;
    real        v_fld, cap_p, cap_n, plate_p, plate_n, outp, outn, heldp, heldn;

    assign v_fld = VCM + vf;

    readout_ctrl controller (
        .clk, .demod, .rst_n, .sel, .comp, .amp_rst, .s1, .s2, .chop, .dump, .enp, .enn,
        .adc_sample, .cmp_clk, .dp, .dn, .dout, .valid
    );

    shutter #(.C0(C0), .CM(CM), .F0(F0)) plates (.clk, .demod, .cap_p, .cap_n);

    inject #(.VCM(VCM)) injection (.test, .inj, .vinj, .plate_p, .plate_n);

    sense_amp #(
        .VCM(VCM), .VDD(VDD), .CF(CF_P), .CINJ(CINJ_P), .CP(CP), .C0(C0),
        .LOOP_GAIN(LOOP_GAIN_P), .LOOP_PHASE(LOOP_PHASE_P), .OFFSET(OFFSET_P),
        .TRIM_STEP(TRIM_STEP), .NOISE_RMS(NOISE_P), .SEED(SEED)
    ) amp_p (
        .clk, .rst(amp_rst), .trim(trimp), .v_fld, .cap(cap_p), .v_plate(plate_p), .v_out(outp)
    );

    sense_amp #(
        .VCM(VCM), .VDD(VDD), .CF(CF_N), .CINJ(CINJ_N), .CP(CP), .C0(C0),
        .LOOP_GAIN(LOOP_GAIN_N), .LOOP_PHASE(LOOP_PHASE_N), .OFFSET(OFFSET_N),
        .TRIM_STEP(TRIM_STEP), .NOISE_RMS(NOISE_N), .SEED(SEED + 1)
    ) amp_n (
        .clk, .rst(amp_rst), .trim(trimn), .v_fld, .cap(cap_n), .v_plate(plate_n), .v_out(outn)
    );

    // The demodulator's INP is the N amplifier's output, gated by the controller's ENN
    demod #(
        .VREF(VREF), .VCM(VCM), .VDD(VDD), .CS_OVER_CI(CS_OVER_CI), .OTA_GAIN(OTA_GAIN),
        .RESIDUAL(RESIDUAL)
    ) integrator (
        .s1, .s2, .chop, .dump, .en_p(enn), .en_n(enp), .in_p(outn), .in_n(outp),
        .out_p(heldp), .out_n(heldn)
    );

    sar_adc #(
        .VREF(VREF), .CAPS_P(CAPS_P), .CAPS_N(CAPS_N), .DUMMY_P(DUMMY_P), .DUMMY_N(DUMMY_N),
        .PARASITIC_P(PARASITIC_P), .PARASITIC_N(PARASITIC_N), .CMP_OFFSET(CMP_OFFSET),
        .CMP_NOISE(CMP_NOISE), .SEED(SEED + 2)
    ) adc (
        .sample(adc_sample), .cmp_clk, .dp, .dn, .in_p(heldp), .in_n(heldn), .comp
    );
endmodule
