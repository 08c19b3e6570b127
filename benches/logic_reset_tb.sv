`timescale 1ns / 1ps

module logic_reset_tb;

    logic       clk, rst_n, row, cmp;
    logic [9:0] code;
    logic       valid, branch, samp, conv;
    logic [7:0] dl;
    logic [3:0] th, tl;
    logic       rs_a, rh_a, rz_a, rc_a, rs_b, rh_b, rz_b, rc_b;
    logic       azi, azs, latch;

    sar_ctrl dut (.*);

    int unknowns = 0;
    int seed = 4411;

    task automatic count_unknowns(input string when);
        logic [40:0] outputs;
        int          found;
        outputs = {code, valid, branch, samp, conv, dl, th, tl, rs_a, rh_a, rz_a, rc_a,
                   rs_b, rh_b, rz_b, rc_b, azi, azs, latch};
        found = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) found++;
        if (found > 0) $display("FAIL %s: %0d unknown output bits in %b", when, found, outputs);
        unknowns += found;
    endtask

    // Outputs are counted in both halves of the cycle, because latch is also launched by the
    // falling edge.
    task automatic clock(input string when);
        #5 count_unknowns(when);
        #5 clk = 1'b1;
        #5 count_unknowns(when);
        #5 clk = 1'b0;
    endtask

    // The comparator's SR latch holds no known level until its first decision, so cmp stays
    // unknown up to the first latch pulse.
    always @(posedge latch) #3 cmp = $random(seed);

    initial begin
        #5 rst_n = 1'b0;
        #5 count_unknowns("reset asserted, every other input unknown");

        clk = 1'b0;
        repeat (3) clock("reset asserted and clocked, row and cmp unknown");

        row = 1'b0;
        #5 rst_n = 1'b1;
        repeat (5) clock("idle after reset");

        repeat (2) begin
            row = 1'b1;
            repeat (dut.ROW_CYCLES) begin
                clock("first rows after reset");
                row = 1'b0;
            end
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
