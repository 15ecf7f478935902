// Readout controller

`timescale 1ns / 1ps

module readout_ctrl (
    input  logic       clk,
    input  logic       demod,
    input  logic       rst_n,
    input  logic [1:0] sel,
    input  logic       comp,
    output logic       amp_rst,
    output logic       s1,
    output logic       s2,
    output logic       chop,
    output logic       dump,
    output logic       enp,
    output logic       enn,
    output logic       adc_sample,
    output logic       cmp_clk,
    output logic [8:0] dp,
    output logic [8:0] dn,
    output logic [9:0] dout,
    output logic       valid
);

    localparam int GUARD      = 6;
    localparam int SLOTS      = 13;
    localparam int SLOT_CLK   = 4;
    localparam int SLOTS_END  = GUARD + SLOTS * SLOT_CLK;  // 58
    localparam int HALF_MIN   = 60;
    localparam int DUMP_CLK   = 2;
    localparam int SAR_BITS   = 10;
    localparam int COUNT_MAX  = 127;

    // Synchronise reset release
    logic rst_meta, rst_sync;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta <= 1'b0;
            rst_sync <= 1'b0;
        end else begin
            rst_meta <= 1'b1;
            rst_sync <= rst_meta;
        end
    end

    // Synchronise DEMOD and find its edges
    logic       demod_meta, demod_sync, demod_last;
    logic [1:0] settled;
    always_ff @(posedge clk or negedge rst_sync) begin
        if (!rst_sync) begin
            demod_meta <= 1'b0;
            demod_sync <= 1'b0;
            demod_last <= 1'b0;
            settled    <= 2'd0;
        end else begin
            demod_meta <= demod;
            demod_sync <= demod_meta;
            demod_last <= demod_sync;
            if (settled != 2'd3) settled <= settled + 2'd1;
        end
    end

    // Ignore the level that the synchroniser fills with after reset
    wire edge_seen = settled == 2'd3 && (demod_sync ^ demod_last);

    // Synchronise SEL
    logic [1:0] sel_meta, sel_sync;
    always_ff @(posedge clk or negedge rst_sync) begin
        if (!rst_sync) begin
            sel_meta <= 2'b00;
            sel_sync <= 2'b00;
        end else begin
            sel_meta <= sel;
            sel_sync <= sel_meta;
        end
    end

    // Count CLK within the half-period
    logic [6:0] count;
    logic       positive;
    logic       running;
    logic       half_ok;

    wire [6:0] count_next    = edge_seen ? 7'd0 : (count == COUNT_MAX[6:0] ? count : count + 7'd1);
    wire       positive_next = edge_seen ? demod_sync : positive;
    wire       starting      = edge_seen && demod_sync;
    wire       running_next  = running || starting;
    wire       half_long     = count >= HALF_MIN - 1;

    // Check each half's length at its closing edge
    always_ff @(posedge clk or negedge rst_sync) begin
        if (!rst_sync) begin
            count    <= COUNT_MAX[6:0];
            positive <= 1'b0;
            running  <= 1'b0;
            half_ok  <= 1'b0;
        end else begin
            count    <= count_next;
            positive <= positive_next;
            running  <= running_next;
            if (edge_seen && !demod_sync)
                half_ok <= running && half_long;
        end
    end

    // Decode the demodulator phases for the next CLK
    wire       in_slots   = count_next >= GUARD && count_next < SLOTS_END;
    wire [6:0] slot_tick  = count_next - GUARD[6:0];
    wire       sampling   = running_next && !positive_next && count_next >= SLOTS_END;
    wire       converting = running && starting;

    // Move CHOP and DUMP one CLK after the edge at which the sample ends, from the registered
    // count, so that the ADC's top plates float before the integrator's output moves. On the same
    // edge only gate delays would order them.
    always_ff @(posedge clk or negedge rst_sync) begin
        if (!rst_sync) begin
            s1         <= 1'b0;
            s2         <= 1'b0;
            chop       <= 1'b1;
            dump       <= 1'b1;
            adc_sample <= 1'b0;
            enp        <= 1'b1;
            enn        <= 1'b1;
        end else begin
            s1         <= running_next && in_slots && slot_tick[1:0] == 2'd0;
            s2         <= running_next && in_slots && slot_tick[1:0] == 2'd2;
            chop       <= positive;
            dump       <= !running || (positive && count < DUMP_CLK);
            adc_sample <= sampling;
            enp        <= !sel_sync[1];
            enn        <= !sel_sync[0];
        end
    end

    // Run the successive approximation after each sample
    logic [3:0] bit_index;
    logic       sar_busy;
    logic       sar_valid;
    logic       publish;
    logic [9:0] result;

    always_ff @(posedge clk or negedge rst_sync) begin
        if (!rst_sync) begin
            bit_index <= 4'd0;
            sar_busy  <= 1'b0;
            sar_valid <= 1'b0;
            publish   <= 1'b0;
            result    <= 10'd0;
            dp        <= 9'd0;
            dn        <= 9'd0;
            dout      <= 10'd0;
            valid     <= 1'b0;
        end else begin
            publish <= 1'b0;
            valid   <= publish;
            if (sampling) begin
                dp <= 9'd0;
                dn <= 9'd0;
            end
            if (converting) begin
                sar_busy  <= 1'b1;
                sar_valid <= half_ok && half_long;
                bit_index <= SAR_BITS[3:0] - 4'd1;
                result    <= 10'd0;
            end else if (sar_busy) begin
                result[bit_index] <= comp;
                if (bit_index != 4'd0) begin
                    // Raise the lower side's capacitor of the next bit
                    if (comp) dn[bit_index - 4'd1] <= 1'b1;
                    else      dp[bit_index - 4'd1] <= 1'b1;
                    bit_index <= bit_index - 4'd1;
                end else begin
                    sar_busy <= 1'b0;
                    publish  <= sar_valid;
                    dout     <= {~result[9], result[8:1], comp};
                end
            end
        end
    end

    // Clock the comparator in the low half of CLK while converting
    // It is also clocked in reset and while sampling, because its output latch can power up
    // half-set and spoil the first decision.
    // The enable passes while CLK is high and is held while CLK is low, so an enable that moves
    // at a CLK edge can't cut or stretch a pulse. Synthesis takes the kit's integrated clock gate,
    // sky130_fd_sc_hd__dlclkp, on CLK's inverse: its latch and gate are one characterised cell, and
    // the flow times the enable at the cell's GATE pin. Simulation takes the same latch and gate
    // written out, so that no Icarus or d_cosim build needs the kit's cell models.
    logic cmp_enable_d;
    assign cmp_enable_d = sar_busy | adc_sample | ~rst_sync;
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 cmp_gate (.CLK(~clk), .GATE(cmp_enable_d), .GCLK(cmp_clk));
`else
    logic cmp_enable;
    always_latch
        if (clk) cmp_enable <= cmp_enable_d;
    assign cmp_clk = cmp_enable & ~clk;
`endif

    // Hold the amplifiers in reset until a DEMOD edge
    // At that edge both plates hold C0, so the charge that reset leaves behind is the same on
    // both sides and no differential DC is stored.
    logic amp_hold;
    always_ff @(posedge clk or negedge rst_sync) begin
        if (!rst_sync)      amp_hold <= 1'b1;
        else if (edge_seen) amp_hold <= 1'b0;
    end
    assign amp_rst = amp_hold;

endmodule
