`timescale 1ns / 1ps

module sar_ctrl_tb;

    localparam real LSB        = 1.0 / 1024.0;
    localparam int  ROW        = 55;
    localparam int  LAST_VALID = 63;
    localparam int  RANDOM_ROWS = 240;

    logic       clk = 1'b0, rst_n = 1'b0, row = 1'b0, cmp = 1'b0;
    `include "sar_ctrl_dut.svh"

    always #10 clk = !clk;

    int passed = 0, failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    // clock count

    int edges = 0;
    always @(posedge clk) edges++;

    // analog stand-ins
    // vin is the PGA, the bank holds the signal when samp opens, and each reset branch holds vin
    // when its rs opens.

    real vin = 0.9, bank = 0.0, hold_a = 0.0, hold_b = 0.0;
    bit  flip = 1'b0;
    int  latch_errors = 0;

    always @(negedge samp) bank = vin;
    always @(negedge rs_a) hold_a = vin;
    always @(negedge rs_b) hold_b = vin;

    function automatic int one_hot_index(input logic [3:0] sel);
        int index = -1;
        for (int i = 0; i < 4; i++)
            if (sel[i] === 1'b1) index = (index < 0) ? i : 99;
        return index;
    endfunction

    // dac level in LSB from vr4 down, with the taps 256 LSB apart
    function automatic real dac_level(input logic [3:0] high, input logic [3:0] low,
                                      input logic [7:0] bits);
        int  h, l;
        real level;
        h = one_hot_index(high) + 1;
        l = one_hot_index(low);
        level = 256.0 * (4 - h);
        for (int b = 0; b < 8; b++)
            if (bits[b]) level += (2.0 ** b) * (h - l);
        return level;
    endfunction

    always @(posedge latch) begin
        real held, difference;
        bit  decision;
        if (rc_a && rh_a && !rc_b && !rh_b)
            held = hold_a;
        else if (rc_b && rh_b && !rc_a && !rh_a)
            held = hold_b;
        else begin
            held = 0.0;
            latch_errors++;
        end
        if (!conv || samp || azi || azs) latch_errors++;
        difference = (held - bank) / LSB;
        decision = difference > dac_level(th, tl, dl);
        #3 cmp = flip ? !decision : decision;
    end

    // reference schedule
    // Filled by the stimulus: the clock count of the row's cycle 0, its serving branch and validity.

    int  row_zero = -1000;
    bit  row_branch = 1'b0;
    int  schedule_errors = 0;
    string first_error = "";

    function automatic bit in_range(input int k, input int from, input int to);
        return k >= from && k < to;
    endfunction

    always @(posedge clk) begin
        int  k;
        bit  in_row, y;
        logic [12:0] expected, seen;
        #2;
        k = edges - row_zero;
        in_row = k >= 0 && k < ROW;
        y = row_branch;
        expected = '0;
        if (in_row) begin
            expected[12] = k < 10;
            expected[11] = k < 8;
            expected[10] = k < 9;
            expected[9]  = in_range(k, 11, 51);
            expected[8]  = in_range(k, 11, 51) && (k - 11) % 4 == 3;
            expected[7]  = in_range(k, 13, 52) && y;
            expected[6]  = in_range(k, 11, 51) && !y;
            expected[5]  = in_range(k, 13, 51) && y;
            expected[4]  = k < 51 && !y;
            expected[3]  = in_range(k, 13, 52) && !y;
            expected[2]  = in_range(k, 11, 51) && y;
            expected[1]  = in_range(k, 13, 51) && !y;
            expected[0]  = k < 51 && y;
        end
        seen = {samp, azs, azi, conv, latch, rs_a, rh_a, rz_a, rc_a, rs_b, rh_b, rz_b, rc_b};
        if (seen !== expected || one_hot_index(th) < 0 || one_hot_index(th) > 3
            || one_hot_index(tl) < 0 || one_hot_index(tl) > 3
            || ((!in_row || k < 15 || k >= 51) && (th !== 4'b0010 || tl !== 4'b0010 || dl !== 8'h00))) begin
            if (schedule_errors == 0)
                $sformat(first_error, "cycle %0d: saw %b th %b tl %b dl %b, expected %b",
                         k, seen, th, tl, dl, expected);
            schedule_errors++;
        end
    end

    // release order and rz before rs, as clock counts of the falling edges

    int azs_fall, azi_fall, samp_fall, rz_fall, rs_fall;
    always @(negedge azs) azs_fall = edges;
    always @(negedge azi) azi_fall = edges;
    always @(negedge samp) samp_fall = edges;
    always @(negedge rz_a or negedge rz_b) rz_fall = edges;
    always @(negedge rs_a or negedge rs_b) rs_fall = edges;

    // stimulus

    int  seed = 20240611;
    int  since_reset = 0;
    int  rows_done = 0;
    real pending_reset = 1.3;

    task automatic tick();
        @(posedge clk);
        #1;
    endtask

    function automatic int expected_code(input real reset, input real signal);
        real difference = (reset - signal) / LSB;
        if (difference < 0.0) return 0;
        if (difference >= 1023.0) return 1023;
        return int'($floor(difference));
    endfunction

    function automatic real random_unit();
        return ($unsigned($random(seed)) % 10000) / 10000.0;
    endfunction

    // Runs one row whose cycle 0 comes spacing clocks after the previous row's cycle 0. The signal
    // sits target plus a fraction of an LSB below the reset level that the idle branch took during
    // the previous row, and the fraction stays clear of the decision thresholds. stray places an
    // extra row pulse inside the row, which must be ignored.
    task automatic run_row(input int target, input int spacing, input int stray, input bit polarity_test);
        real reset, signal;
        bit  first, expect_valid, expect_branch;
        int  want;

        first = since_reset == 0;
        expect_valid = !first && spacing <= LAST_VALID;
        expect_branch = first ? 1'b0 : !row_branch;
        reset = pending_reset;
        signal = reset - (target + 0.1 + 0.8 * random_unit()) * LSB;
        want = expected_code(reset, signal);

        if (first)
            repeat (3) tick();
        else
            while (edges - row_zero < spacing - 1) tick();
        @(negedge clk) row = 1'b1;
        tick();
        row_zero = edges;
        row_branch = expect_branch;
        vin = signal;
        @(negedge clk) row = 1'b0;

        // PGA moves to the next pixel's reset level at cycle 11
        while (edges - row_zero < 11) tick();
        pending_reset = 1.15 + 0.25 * random_unit();
        vin = pending_reset;

        if (stray > 0) begin
            while (edges - row_zero < stray - 1) tick();
            @(negedge clk) row = 1'b1;
            @(negedge clk) row = 1'b0;
        end

        while (edges - row_zero < 52) tick();
        if (polarity_test) begin
            check(code !== want[9:0], $sformatf("inverted comparator not caught, code %0d", code));
        end else begin
            if (!first)
                check(code === want[9:0], $sformatf("code %0d, expected %0d (target %0d)", code, want, target));
            check(valid === expect_valid, $sformatf("valid %b, expected %b (spacing %0d, first %b)",
                                                  valid, expect_valid, spacing, first));
        end
        check(branch === expect_branch, $sformatf("branch %b, expected %b", branch, expect_branch));
        check(azi_fall == azs_fall + 1 && samp_fall == azi_fall + 1 && azs_fall == row_zero + 8,
              $sformatf("release at edges %0d %0d %0d, row at %0d", azs_fall, azi_fall, samp_fall, row_zero));
        check(latch_errors == 0, $sformatf("%0d latch pulses outside a clean conversion", latch_errors));

        while (edges - row_zero < 53) tick();
        check(rz_fall == row_zero + 51 && rs_fall == row_zero + 52,
              $sformatf("idle branch opened rz at %0d and rs at %0d", rz_fall - row_zero, rs_fall - row_zero));
        check(schedule_errors == 0, $sformatf("schedule, %0d errors, first %s", schedule_errors, first_error));
        schedule_errors = 0;
        latch_errors = 0;

        since_reset++;
        rows_done++;
    endtask

    task automatic end_reset();
        rst_n = 1'b1;
        since_reset = 0;
        row_zero = -1000;
        schedule_errors = 0;
        latch_errors = 0;
    endtask

    int edge_targets [20] = '{0, 1, 255, 256, 257, 511, 512, 513, 767, 768, 769, 1022, 1023,
                              -3, 1030, 682, 341, 128, 896, 640};

    initial begin
        repeat (2) @(negedge clk);
        end_reset();

        // every tap boundary and the clipped ends
        foreach (edge_targets[i]) run_row(edge_targets[i], ROW, 0, 1'b0);

        // frame gaps and row pulses inside a row
        run_row(500, ROW + 1, 0, 1'b0);
        run_row(300, LAST_VALID, 0, 1'b0);
        run_row(900, LAST_VALID + 1, 0, 1'b0);
        run_row(901, ROW, 20, 1'b0);
        run_row(902, ROW, 54, 1'b0);
        run_row(100, 200, 0, 1'b0);
        run_row(101, ROW, 0, 1'b0);

        // reset between rows
        @(negedge clk) rst_n = 1'b0;
        repeat (3) @(negedge clk);
        end_reset();
        run_row(700, ROW, 0, 1'b0);
        run_row(701, ROW, 0, 1'b0);

        // reset in the middle of a row
        fork
            run_row(702, ROW, 0, 1'b0);
            begin
                repeat (30) @(posedge clk);
                @(negedge clk) rst_n = 1'b0;
            end
        join_any
        disable fork;
        repeat (2) @(negedge clk);
        end_reset();
        run_row(703, ROW, 0, 1'b0);
        run_row(704, ROW, 0, 1'b0);

        // random pairs
        repeat (RANDOM_ROWS) run_row($unsigned($random(seed)) % 1024, ROW, 0, 1'b0);

        // an inverted comparator must be caught, with cmp high keeping every bit
        flip = 1'b1;
        run_row(1023, ROW, 0, 1'b1);
        run_row(700, ROW, 0, 1'b1);
        flip = 1'b0;
        run_row(1023, ROW, 0, 1'b0);

        $display("rows = %0d", rows_done);
        $display("bench_passed = %0d", passed);
        $display("bench_failed = %0d", failed);
        $finish;
    end

    initial begin
        #20ms;
        $display("FAIL: time-out");
        $display("bench_passed = %0d", passed);
        $display("bench_failed = %0d", failed + 1);
        $finish;
    end

endmodule
