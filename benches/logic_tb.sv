// Controller and model testbench

`timescale 1ns / 1ps

module logic_tb;

    localparam real CLK_NS   = 1.0e9 / (128.0 * 15.0e3);
    localparam real GAP      = 2.0e-6;
    localparam real LSB_VM   = 25.0;

    // The DAC's capacitors as $realtobits, bit k in bits 64 k to 64 k + 63, from the command line
    parameter logic [64*9-1:0] CAPS = 0;

    logic       clk = 1'b0;
    logic       demod = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] sel = 2'b00;
    logic       test = 1'b0;
    logic       inj = 1'b0;
    logic [6:0] trimp = 7'd64;
    logic [6:0] trimn = 7'd64;
    real        vf = 0.0;
    real        vinj = 0.3;
    logic [9:0] dout;
    logic       valid;

    readout_model #(.CAPS_P(CAPS), .CAPS_N(CAPS)) dut (
        .clk, .demod, .rst_n, .sel, .test, .inj, .vf, .vinj, .trimp, .trimn, .dout, .valid
    );

    logic_checks checks (
        .clk, .demod, .rst_n, .sel, .amp_rst(dut.amp_rst), .s1(dut.s1), .s2(dut.s2),
        .chop(dut.chop), .dump(dut.dump), .enp(dut.enp), .enn(dut.enn),
        .adc_sample(dut.adc_sample), .cmp_clk(dut.cmp_clk), .valid
    );

    always #(CLK_NS / 2.0) clk = ~clk;

    int failures = 0;
    int unknown_outputs = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t ns: %s", $time, what);
    endtask

    // Collect each VALID code as a signed number
    int codes[$];
    int valid_count = 0;
    always @(negedge clk) begin
        if (valid === 1'b1) begin
            codes.push_back($signed(dout));
            valid_count++;
        end
    end

    // Drive DEMOD for one half, its edge half a CLK from CLK's
    task automatic half(input logic level, input int clocks);
        @(negedge clk);
        demod = level;
        repeat (clocks - 1) @(negedge clk);
    endtask

    task automatic periods(input int count);
        repeat (count) begin
            half(1'b1, 64);
            half(1'b0, 64);
        end
    endtask

    // Count the bits of every output that are unknown
    task automatic count_unknown(input string when);
        logic [34:0] outputs;
        int here;
        outputs = {dout, valid, dut.amp_rst, dut.s1, dut.s2, dut.chop, dut.dump, dut.enp, dut.enn,
                   dut.adc_sample, dut.cmp_clk, dut.dp, dut.dn};
        here = 0;
        foreach (outputs[k]) if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) here++;
        if (here > 0) $display("FAIL at %0t ns: %0d unknown output bits %s", $time, here, when);
        unknown_outputs += here;
    endtask

    // Read the codes of the last periods and check they agree
    task automatic settled_code(input string what, output int code);
        int count;
        count = codes.size();
        if (count < 3) begin
            fail($sformatf("%s: only %0d codes", what, count));
            code = 0;
            return;
        end
        code = codes[count - 1];
        if (codes[count - 2] - code > 2 || code - codes[count - 2] > 2)
            fail($sformatf("%s: codes %0d and %0d differ", what, codes[count - 2], code));
        $display("progress: %s gives code %0d", what, code);
    endtask

    task automatic expect_code(input string what, input real field_vm, input real low, input real high);
        int code;
        real expected;
        settled_code(what, code);
        expected = field_vm / LSB_VM;
        if (code < low * expected && code < high * expected || code > low * expected && code > high * expected)
            fail($sformatf("%s: code %0d, expected %0.0f to %0.0f", what, code, low * expected, high * expected));
    endtask

    int code_both, code_single, count_before, code;

    initial begin
        if (CAPS == 0) fail("no DAC capacitors were given");
        $display("progress: reset test");
        repeat (8) @(negedge clk);
        count_unknown("in reset");

        // Convert a field of each sign with both amplifiers
        @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        count_unknown("after reset");
        vf = 6400.0 * GAP;
        periods(5);
        count_unknown("after the first conversions");
        expect_code("+6.4 kV/m", 6400.0, 0.9, 1.1);
        settled_code("+6.4 kV/m again", code_both);
        vf = -6400.0 * GAP;
        periods(4);
        expect_code("-6.4 kV/m", -6400.0, 0.9, 1.1);
        vf = 0.0;
        periods(4);
        settled_code("no field", code);
        if (code > 3 || code < -3) fail($sformatf("no field gives code %0d", code));

        // Read each amplifier alone and the channel's zero
        vf = 6400.0 * GAP;
        sel = 2'b01;
        periods(4);
        settled_code("P alone at +6.4 kV/m", code_single);
        if (code_single < 0.4 * code_both || code_single > 0.6 * code_both)
            fail($sformatf("P alone gives %0d against %0d with both", code_single, code_both));
        sel = 2'b10;
        periods(4);
        settled_code("N alone at +6.4 kV/m", code_single);
        if (code_single < 0.4 * code_both || code_single > 0.6 * code_both)
            fail($sformatf("N alone gives %0d against %0d with both", code_single, code_both));
        sel = 2'b11;
        periods(4);
        settled_code("both inputs on VCM", code);
        if (code > 3 || code < -3) fail($sformatf("SEL = 11 gives code %0d", code));
        sel = 2'b00;
        periods(3);

        // Withhold VALID after a short half-period
        half(1'b1, 64);
        half(1'b0, 64);
        count_before = valid_count;
        half(1'b1, 58);
        half(1'b0, 64);
        half(1'b1, 64);
        if (valid_count != count_before + 1) fail($sformatf("%0d codes across a short positive half, expected 1", valid_count - count_before));
        half(1'b0, 64);
        count_before = valid_count;
        half(1'b1, 64);
        half(1'b0, 58);
        half(1'b1, 64);
        half(1'b0, 64);
        if (valid_count != count_before + 1) fail($sformatf("%0d codes across a short negative half, expected 1", valid_count - count_before));
        periods(2);
        if (valid_count != count_before + 3) fail("VALID did not come back after the short half-periods");

        // Hold reset again and release it at a DEMOD edge
        rst_n = 1'b0;
        repeat (8) @(negedge clk);
        count_unknown("in a second reset");
        rst_n = 1'b1;
        repeat (10) @(negedge clk);
        if (dut.amp_rst !== 1'b1) fail("amplifiers released count_before a DEMOD edge after reset");
        periods(3);

        failures += checks.failures;
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
