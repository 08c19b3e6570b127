`timescale 1ns / 1ps

module sar_ctrl_reset_tb;

    logic       clk = 1'b0, rst_n = 1'b1, row = 1'b0, cmp = 1'b0;
    `include "sar_ctrl_dut.svh"

    int unknowns = 0;

    task automatic count_unknowns(input string when);
        logic [40:0] outputs;
        int          found = 0;
        outputs = {samp, conv, dl, th, tl, rs_a, rh_a, rz_a, rc_a, rs_b, rh_b, rz_b, rc_b,
                   azi, azs, latch, code, valid, branch};
        for (int i = 0; i < 41; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) found++;
        if (found > 0) $display("FAIL %s: %0d unknown output bits %b", when, found, outputs);
        unknowns += found;
    endtask

    initial begin
        // the reset is asynchronous, so no clock runs yet
        #5 rst_n = 1'b0;
        #5 count_unknowns("during reset, no clock");

        repeat (3) begin
            #10 clk = 1'b1;
            #10 clk = 1'b0;
        end
        count_unknowns("during reset, clocked");

        rst_n = 1'b1;
        repeat (5) begin
            #10 clk = 1'b1;
            #10 clk = 1'b0;
            count_unknowns("after reset, idle");
        end

        // one whole row with cmp low
        row = 1'b1;
        repeat (60) begin
            #10 clk = 1'b1;
            #10 clk = 1'b0;
            row = 1'b0;
            count_unknowns("after reset, first row");
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
