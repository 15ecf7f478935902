// Controller sequence checks

`timescale 1ns / 1ps

module logic_checks #(
    parameter int GUARD     = 6,
    parameter int SLOTS     = 13,
    parameter int SLOT_CLK  = 4,
    parameter int SYNC      = 3,
    parameter int DUMP_CLK  = 2,
    parameter int SAR_BITS  = 10,
    parameter int HALF_MIN  = 60
) (
    input logic       clk,
    input logic       demod,
    input logic       rst_n,
    input logic [1:0] sel,
    input logic       amp_rst,
    input logic       s1,
    input logic       s2,
    input logic       chop,
    input logic       dump,
    input logic       enp,
    input logic       enn,
    input logic       adc_sample,
    input logic       cmp_clk,
    input logic       valid
);

    int failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t ns: %s", $time, what);
    endtask

    // Count CLK rising edges since the last DEMOD edge
    int  since_edge = -1;
    int  half_length = 0;
    logic half_positive = 1'b0;
    logic demod_seen = 1'b0;
    int  halves = 0;

    // Per-half records, judged at the next DEMOD edge
    int  s1_count, s2_count, first_s1, last_s1_gap_bad, overlap;
    int  dump_count, dump_late, sample_count, sample_early, chop_wrong, order_wrong;
    int  cmp_pulses_after_sample, valid_count;
    int  last_s1;
    logic was_sampling;
    logic short_half_in_period = 1'b0;
    logic period_short;

    task automatic clear_half();
        s1_count = 0; s2_count = 0; first_s1 = -1; last_s1 = -100; last_s1_gap_bad = 0;
        overlap = 0; dump_count = 0; dump_late = 0; sample_count = 0; sample_early = 0;
        chop_wrong = 0; order_wrong = 0; cmp_pulses_after_sample = 0; valid_count = 0; was_sampling = 1'b0;
    endtask

    // Judge a finished half
    task automatic judge_half();
        if (halves < 3 || amp_rst) return;
        if (half_length < HALF_MIN) return;
        if (s1_count != SLOTS) fail($sformatf("%0d s1 slots in a half, expected %0d", s1_count, SLOTS));
        if (s2_count != SLOTS) fail($sformatf("%0d s2 slots in a half, expected %0d", s2_count, SLOTS));
        if (first_s1 != SYNC + GUARD)
            fail($sformatf("first slot %0d CLK after the DEMOD edge, expected %0d", first_s1, SYNC + GUARD));
        if (last_s1_gap_bad) fail("slots not 4 CLK apart, or s2 not 2 CLK after s1");
        if (overlap) fail("s1 and s2 high together");
        if (chop_wrong) fail("chop does not follow the half's sign");
        if (order_wrong) fail("dump or chop moves on the CLK edge at which the ADC's sample ends");
        if (half_positive) begin
            if (dump_count != DUMP_CLK) fail($sformatf("dump high %0d CLK in the positive half, expected %0d", dump_count, DUMP_CLK));
            if (dump_late) fail($sformatf("dump high outside CLK 1 to %0d of the positive half", DUMP_CLK));
            if (sample_count != 0) fail("ADC samples in the positive half");
            if (cmp_pulses_after_sample != SAR_BITS)
                fail($sformatf("%0d comparator clocks after the sample, expected %0d", cmp_pulses_after_sample, SAR_BITS));
        end else begin
            if (dump_count != 0) fail("dump high in the negative half");
            if (sample_count == 0) fail("no ADC sample in the negative half");
            if (sample_early) fail("ADC samples before the negative half's slots end");
        end
    endtask

    always @(posedge clk) begin
        if (since_edge >= 0) since_edge++;
    end

    // Sample the registered phases in the middle of each CLK cycle
    always @(negedge clk) begin
        // The first SYNC cycles of a half still show the last half's phases
        if (since_edge >= SYNC) begin
            int count;
            count = since_edge - SYNC;
            if (s1) begin
                s1_count++;
                if (first_s1 < 0) first_s1 = since_edge;
                else if (since_edge - last_s1 != SLOT_CLK) last_s1_gap_bad = 1;
                last_s1 = since_edge;
            end
            if (s2) begin
                s2_count++;
                if (since_edge - last_s1 != 2) last_s1_gap_bad = 1;
            end
            if (s1 && s2) overlap = 1;
            // CHOP and DUMP keep the last half's levels for one CLK after the edge, while the
            // sample that ended there opens, and then settle within the guard
            if (count == 0) begin
                if (chop === half_positive || dump) order_wrong = 1;
            end else if (chop !== half_positive) chop_wrong = 1;
            if (dump) begin
                dump_count++;
                if (count < 1 || count > DUMP_CLK || count >= GUARD) dump_late = 1;
            end
            if (adc_sample) begin
                sample_count++;
                if (count < GUARD + SLOTS * SLOT_CLK) sample_early = 1;
                was_sampling = 1'b1;
            end
        end
    end

    // Count comparator clocks once the sample has ended
    always @(posedge cmp_clk) begin
        if (since_edge >= 0 && half_positive && !adc_sample) cmp_pulses_after_sample++;
    end

    // Split the run into halves at each DEMOD edge
    always @(demod) begin
        if (demod_seen) begin
            judge_half();
            halves++;
        end
        demod_seen = 1'b1;
        half_length = 0;
        half_positive = demod;
        since_edge = 0;
        clear_half();
    end

    always @(posedge clk) half_length++;

    // Judge again from the third whole half after a reset
    always @(negedge rst_n) halves = 0;

    // Release the amplifiers only at a DEMOD edge
    int release_at = -1;
    logic edge_since_reset = 1'b0;
    always @(posedge rst_n) edge_since_reset = 1'b0;
    always @(demod) if (rst_n) edge_since_reset = 1'b1;
    always @(negedge amp_rst) begin
        if (!edge_since_reset) fail("amplifiers released before a DEMOD edge");
        else if (since_edge != SYNC) fail($sformatf("amplifiers released %0d CLK after the DEMOD edge, expected %0d", since_edge, SYNC));
    end

    // Check the SEL modes after the synchroniser
    always @(negedge clk) begin
        static logic [1:0] sel_delay [0:2];
        if (rst_n && !amp_rst && sel_delay[0] == sel && sel_delay[1] == sel && sel_delay[2] == sel) begin
            if (enp !== !sel[1] || enn !== !sel[0])
                fail($sformatf("SEL %b gives enp %b enn %b", sel, enp, enn));
        end
        sel_delay[2] = sel_delay[1];
        sel_delay[1] = sel_delay[0];
        sel_delay[0] = sel;
    end

endmodule
