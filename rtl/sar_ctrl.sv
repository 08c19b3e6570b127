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
    assign decide     = next_counting && deciding && next_cycle == DECISION_END[CW*decision +: CW];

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
    logic [8:0] code_upper;
    logic       code_lsb;

    assign th   = th_stored ^ TAP_VR2;
    assign tl   = tl_stored ^ TAP_VR2;
    assign code = {code_upper, code_lsb};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            decision   <= '0;
            code_upper <= '0;
            valid      <= 1'b0;
        end else if (row_start) begin
            decision <= '0;
        end else if (decide) begin
            decision <= decision + 1'b1;
            if (decision == 4'd9) begin
                code_upper <= {coarse, dl[7:1]};
                valid      <= row_valid;
            end
        end
    end

    // registers that take cmp
    // cmp is valid only 2 ns before the rising edge, because the latch fires at the falling edge.
    // Their next state is therefore prepared for either answer from the state alone, and cmp picks
    // one in sar_ctrl_answer, a module that synthesis keeps, so that cmp can't be buried in the
    // decision logic.

    function automatic logic [19:0] answered(input logic [19:0] state, input logic starting,
                                             input logic deciding_now, input logic [3:0] step,
                                             input logic answer);
        logic       high;
        logic [1:0] pair;
        logic [7:0] bits, trial;
        logic [3:0] upper, lower;
        logic       lsb;
        {high, pair, bits, upper, lower, lsb} = state;
        trial = (step >= 4'd2) ? (8'h80 >> (step - 4'd2)) : 8'h00;
        if (starting) begin
            bits  = '0;
            upper = '0;
            lower = '0;
        end else if (deciding_now) begin
            case (step)
                4'd0: begin
                    high  = answer;
                    upper = tap_select({answer, 1'b1});
                    lower = upper;
                end
                4'd1: begin
                    pair  = {high, answer};
                    upper = tap_select({high, answer});
                    lower = upper;
                    bits  = 8'h80;
                end
                4'd9: begin
                    lsb   = answer;
                    bits  = '0;
                    upper = '0;
                    lower = '0;
                end
                default: bits = (bits & ~trial) | (answer ? trial : 8'h00) | (trial >> 1);
            endcase
        end
        return {high, pair, bits, upper, lower, lsb};
    endfunction

    logic [19:0] held, if_high, if_low, chosen;

    assign held    = {coarse_high, coarse, dl, th_stored, tl_stored, code_lsb};
    assign if_high = answered(held, row_start, decide, decision, 1'b1);
    assign if_low  = answered(held, row_start, decide, decision, 1'b0);

    sar_ctrl_answer choice (.cmp, .if_high, .if_low, .chosen);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) {coarse_high, coarse, dl, th_stored, tl_stored, code_lsb} <= '0;
        else        {coarse_high, coarse, dl, th_stored, tl_stored, code_lsb} <= chosen;
    end

endmodule

// The select stays in this file, so that every tool that reads sar_ctrl gets it too.
/* verilator lint_off DECLFILENAME */
(* keep_hierarchy *)
module sar_ctrl_answer (
    input  logic        cmp,
    input  logic [19:0] if_high,
    input  logic [19:0] if_low,
    output logic [19:0] chosen
);

    assign chosen = cmp ? if_high : if_low;

endmodule
