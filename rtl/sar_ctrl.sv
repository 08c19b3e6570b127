`timescale 1ns / 1ps

module sar_ctrl #(
    parameter int ROW_CYCLES      = 45,
    parameter int AZS_FALL        = 8,
    parameter int AZI_FALL        = 9,
    parameter int SAMP_FALL       = 10,
    parameter int CONV_START      = 11,
    // Cycles of each decision, four bits a decision with the first coarse one lowest. Both coarse
    // trials move the whole bank, and the second must recover from up to half the span, so they get
    // a cycle more than the fine ones.
    parameter logic [39:0] DECISION_CYCLES = {4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd4, 4'd4},
    // The idle branch's rz closes while azi holds vn, so its top plate's step to vcm does not
    // couple onto vn through the rc switch during a decision. Its rs waits for the reset level.
    parameter int IDLE_RZ_ON      = 1,
    parameter int IDLE_RS_ON      = 13,
    parameter int IDLE_RZ_OFF     = 43,
    parameter int IDLE_RS_OFF     = 44,
    // The idle branch's reset sample goes stale in a pause between frames. A row that starts
    // more than FRAME_GAP cycles after the previous row's scheduled end is flagged invalid, so a
    // frame that starts after a pause begins with a priming row whose code is discarded.
    parameter int FRAME_GAP       = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       row,
    input  logic       cmp,
    output logic [9:0] code,
    output logic       valid,
    output logic       branch,
    output logic       samp,
    output logic       conv,
    output logic [7:0] dl,
    output logic [3:0] th,
    output logic [3:0] tl,
    output logic       rs_a,
    output logic       rh_a,
    output logic       rz_a,
    output logic       rc_a,
    output logic       rs_b,
    output logic       rh_b,
    output logic       rz_b,
    output logic       rc_b,
    output logic       azi,
    output logic       azs,
    output logic       latch
);

    localparam int DECISIONS = 10;
    localparam int STALE     = ROW_CYCLES + FRAME_GAP;
    localparam int CW        = $clog2(STALE + 1);

    // first cycle after each decision
    function automatic logic [DECISIONS*CW-1:0] decision_ends();
        int cycle;
        cycle = CONV_START;
        for (int k = 0; k < DECISIONS; k++) begin
            cycle += int'(DECISION_CYCLES[4*k +: 4]);
            decision_ends[CW*k +: CW] = CW'(cycle);
        end
    endfunction

    localparam logic [DECISIONS*CW-1:0] DECISION_END = decision_ends();
    localparam int CONV_END = int'(DECISION_END[CW*(DECISIONS-1) +: CW]);

    // Every register resets to zero, so the power-up state of the cosimulation, which never sees
    // a reset edge when rst_n starts low, is the reset state. th and tl are therefore stored with
    // their vr2 bit inverted.
    localparam logic [3:0] TAP_VR2 = 4'b0010;

    function automatic logic [3:0] tap_select(input logic [1:0] coarse);
        tap_select = (4'b1000 >> coarse) ^ TAP_VR2;
    endfunction

    // row timing
    // counting stays high from a row start until FRAME_GAP cycles after the scheduled row end.

    logic [CW-1:0] cycle, next_cycle;
    logic          counting, next_counting;
    logic          row_start, started, row_valid;
    logic          next_branch;

    assign row_start   = row && (!counting || cycle >= CW'(ROW_CYCLES - 1));
    assign next_branch = row_start ? (started ? !branch : 1'b0) : branch;

    always_comb begin
        next_counting = counting;
        next_cycle    = cycle;
        if (row_start) begin
            next_counting = 1'b1;
            next_cycle    = '0;
        end else if (counting) begin
            next_counting = cycle != CW'(STALE - 1);
            next_cycle    = cycle + 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle     <= '0;
            counting  <= 1'b0;
            started   <= 1'b0;
            branch    <= 1'b0;
            row_valid <= 1'b0;
        end else begin
            cycle    <= next_cycle;
            counting <= next_counting;
            branch   <= next_branch;
            if (row_start) begin
                started   <= 1'b1;
                row_valid <= counting;
            end
        end
    end

    // phase decode for the coming cycle

    logic in_sample, in_azs, in_azi, in_conv, serve_rc, idle_rz, idle_rs, latch_next, decide;
    logic [3:0] decision;
    logic       deciding;

    assign deciding   = decision < 4'(DECISIONS);
    assign in_sample  = next_counting && next_cycle < CW'(SAMP_FALL);
    assign in_azs     = next_counting && next_cycle < CW'(AZS_FALL);
    assign in_azi     = next_counting && next_cycle < CW'(AZI_FALL);
    assign in_conv    = next_counting && next_cycle >= CW'(CONV_START) && next_cycle < CW'(CONV_END);
    assign serve_rc   = next_counting && next_cycle < CW'(CONV_END);
    assign idle_rz    = next_counting && next_cycle >= CW'(IDLE_RZ_ON) && next_cycle < CW'(IDLE_RZ_OFF);
    assign idle_rs    = next_counting && next_cycle >= CW'(IDLE_RS_ON) && next_cycle < CW'(IDLE_RS_OFF);
    assign latch_next = in_conv && deciding && next_cycle == DECISION_END[CW*decision +: CW] - 1'b1;
    assign decide     = next_counting && !row_start && deciding && next_cycle == DECISION_END[CW*decision +: CW];

    // switch outputs
    // The latch fires on the falling edge in the last cycle of its decision, so the comparator gets
    // half a cycle more to settle, and is reset at the rising edge where cmp is taken.

    logic latch_rise, latch_fall;

    assign latch = latch_rise && latch_fall;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) latch_fall <= 1'b0;
        else        latch_fall <= latch_rise;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            samp  <= 1'b0;
            azs   <= 1'b0;
            azi   <= 1'b0;
            conv  <= 1'b0;
            latch_rise <= 1'b0;
            rs_a  <= 1'b0;
            rh_a  <= 1'b0;
            rz_a  <= 1'b0;
            rc_a  <= 1'b0;
            rs_b  <= 1'b0;
            rh_b  <= 1'b0;
            rz_b  <= 1'b0;
            rc_b  <= 1'b0;
        end else begin
            samp  <= in_sample;
            azs   <= in_azs;
            azi   <= in_azi;
            conv  <= in_conv;
            latch_rise <= latch_next;
            rc_a  <= !next_branch && serve_rc;
            rh_a  <= !next_branch && in_conv;
            rz_a  <= next_branch && idle_rz;
            rs_a  <= next_branch && idle_rs;
            rc_b  <= next_branch && serve_rc;
            rh_b  <= next_branch && in_conv;
            rz_b  <= !next_branch && idle_rz;
            rs_b  <= !next_branch && idle_rs;
        end
    end

    // successive approximation
    // cmp comes straight from the comparator's SR latch, which holds it across the sampling edge,
    // so it is used without a synchroniser to keep the decision to one cycle.

    logic [3:0] th_stored, tl_stored;
    logic       coarse_high;
    logic [1:0] coarse;
    logic [7:0] trial_bit;

    assign th = th_stored ^ TAP_VR2;
    assign tl = tl_stored ^ TAP_VR2;

    assign trial_bit = (decision >= 4'd2) ? (8'h80 >> (decision - 4'd2)) : 8'h00;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            decision    <= '0;
            coarse_high <= 1'b0;
            coarse      <= '0;
            dl          <= '0;
            th_stored   <= '0;
            tl_stored   <= '0;
            code        <= '0;
            valid       <= 1'b0;
        end else if (row_start) begin
            decision  <= '0;
            dl        <= '0;
            th_stored <= '0;
            tl_stored <= '0;
        end else if (decide) begin
            decision <= decision + 1'b1;
            case (decision)
                4'd0: begin
                    coarse_high <= cmp;
                    th_stored   <= tap_select({cmp, 1'b1});
                    tl_stored   <= tap_select({cmp, 1'b1});
                end
                4'd1: begin
                    coarse    <= {coarse_high, cmp};
                    th_stored <= tap_select({coarse_high, cmp});
                    tl_stored <= tap_select({coarse_high, cmp});
                    dl        <= 8'h80;
                end
                4'd9: begin
                    code      <= {coarse, dl[7:1], cmp};
                    valid     <= row_valid;
                    dl        <= '0;
                    th_stored <= '0;
                    tl_stored <= '0;
                end
                default: dl <= (dl & ~trial_bit) | (cmp ? trial_bit : 8'h00) | (trial_bit >> 1);
            endcase
        end
    end

endmodule
