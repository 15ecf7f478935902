// Tester's bench around the model: one reading through the channel as the tester takes it
//
// Plusargs: +sel=N (0 to 3), +trimp=N, +trimn=N (0 to 127), +test=0|1, +vinj_mv=X (injection
// level about VCM while TEST is high), +conversions=N, +seed=N (the noise draw of this reading).
// It pulses RST_N, waits out the start-up (200 us, the startup row's limit), discards one
// conversion, then prints every code and their mean. The noise of the sense amplifiers and the
// comparator is on. PLANTED_P and PLANTED_N (volts, compile-time defines) add to each
// amplifier's offset from the block runs, so that a test knows the offset the trim must cancel.

`timescale 1ns / 1ps

`ifndef PLANTED_P
`define PLANTED_P 0.0
`endif
`ifndef PLANTED_N
`define PLANTED_N 0.0
`endif

module trim_bench;
    `include "model_params.svh"
    `include "bench_common.svh"

    localparam real STARTUP = 200.0e3;

    logic       rst_n = 1'b0;
    logic [1:0] sel = 2'b00;
    logic       test = 1'b0;
    logic [6:0] trimp = 7'd64;
    logic [6:0] trimn = 7'd64;
    real        vinj = VCM;
    logic [9:0] dout;
    logic       valid;

    readout_model #(
        `CHANNEL_PARAMS(OFFSET_P + `PLANTED_P, OFFSET_N + `PLANTED_N, NOISE_P, NOISE_N, CMP_NOISE)
    ) channel (
        .clk, .demod, .rst_n, .sel, .test, .inj(demod), .vf(0.0), .vinj,
        .trimp, .trimn, .dout, .valid
    );

    int  value, conversions, seed, code;
    real level_mv, sum, released;

    initial begin
        if (!$value$plusargs("sel=%d", value)) $fatal(1, "no +sel");
        sel = value[1:0];
        if (!$value$plusargs("trimp=%d", value)) $fatal(1, "no +trimp");
        trimp = value[6:0];
        if (!$value$plusargs("trimn=%d", value)) $fatal(1, "no +trimn");
        trimn = value[6:0];
        if (!$value$plusargs("test=%d", value)) $fatal(1, "no +test");
        test = value[0];
        if (!$value$plusargs("vinj_mv=%f", level_mv)) $fatal(1, "no +vinj_mv");
        vinj = VCM + level_mv * 1.0e-3;
        if (!$value$plusargs("conversions=%d", conversions) || conversions < 1) $fatal(1, "no +conversions");
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed");

        // Each reading draws its own noise
        channel.amp_p.seed = 3 * seed + 1;
        channel.amp_n.seed = 3 * seed + 2;
        channel.adc.seed   = 3 * seed + 3;

        // Pulse RST_N for 20 CLK, then start DEMOD 25.5 CLK later, as the transistor benches do
        repeat (20) @(posedge clk);
        #1 rst_n = 1'b1;
        released = $realtime;
        repeat (25) @(posedge clk);
        @(negedge clk);
        demod = 1'b1;
        demod_count = 0;
        demod_run = 1'b1;

        // Wait out the start-up, then discard one conversion
        do @(posedge valid); while ($realtime - released < STARTUP);
        @(posedge valid);

        sum = 0.0;
        for (int k = 0; k < conversions; k++) begin
            @(posedge valid);
            code = $signed(dout);
            sum += code;
            $display("code %0d", code);
        end
        $display("mean %.6f", sum / conversions);
        $finish;
    end
endmodule
