`timescale 1ns / 1ps

module logic_tb;

    localparam int DECISIONS   = 10;
    localparam int RANDOM_ROWS = 200;
    localparam int CYCLE_LIMIT = 40000;

    localparam real VR0         = 0.40;
    localparam real VR4         = 1.40;
    localparam real LSB         = (VR4 - VR0) / 1024.0;
    localparam real RESET_LOW   = 1.38;
    localparam real RESET_HIGH  = 1.42;
    localparam real SIGNAL_HIGH = 1.42;
    localparam real PAUSE_STEP  = 12.0e-3;

    // model offsets of opposite signs, kr a little above the bank gain
    localparam real VOS_A = 2.0e-3;
    localparam real VOS_B = -1.5e-3;
    localparam real KR    = 0.945;

    logic       clk = 1'b0, rst_n = 1'b0, row = 1'b0;
    logic       cmp;
    logic [9:0] code;
    logic       valid, branch, samp, conv;
    logic [7:0] dl;
    logic [3:0] th, tl;
    logic       rs_a, rh_a, rz_a, rc_a, rs_b, rh_b, rz_b, rc_b;
    logic       azi, azs, latch;

    real vin = VR4;
    real vr0 = VR0, vr1 = 0.65, vr2 = 0.90, vr3 = 1.15, vr4 = VR4, vcm = 1.0;

    sar_ctrl dut (.*);

    sar_column_model #(.KR(KR), .VOS_A(VOS_A), .VOS_B(VOS_B), .NOISE(0.0)) column (.*);

    always #10 clk = !clk;

    int edges = 0;
    always @(posedge clk) edges++;

    always @(posedge clk)
        if (edges > CYCLE_LIMIT) $fatal(1, "logic_tb stopped after %0d clock cycles", CYCLE_LIMIT);

    // schedule of the design
    // These numbers are written out rather than read from sar_ctrl, so that a changed parameter
    // shows up as a mismatch instead of moving the expectation with it.

    localparam int ROW_CYCLES      = 45;
    localparam int AZS_FALL        = 8;
    localparam int AZI_FALL        = 9;
    localparam int SAMP_FALL       = 10;
    localparam int CONV_START      = 11;
    localparam int CONV_END        = 43;
    localparam int RZ_ON           = 1;
    localparam int RZ_OFF          = 43;
    localparam int RS_ON           = 13;
    localparam int RS_OFF          = 44;
    localparam int FRAME_GAP       = 8;

    // both coarse decisions take a cycle more than the fine ones
    function automatic int decision_cycles(input int decision);
        return decision < 2 ? 4 : 3;
    endfunction

    // The latch rises on the falling edge in the last cycle of a decision and falls at the rising
    // edge that ends it, where cmp is taken.
    function automatic int decision_end(input int decision);
        int cycle;
        cycle = CONV_START;
        for (int k = 0; k <= decision; k++) cycle += decision_cycles(k);
        return cycle;
    endfunction

    function automatic bit last_cycle(input int cycle);
        for (int k = 0; k < DECISIONS; k++)
            if (cycle == decision_end(k) - 1) return 1'b1;
        return 1'b0;
    endfunction

    localparam int SAMP = 12, AZS = 11, AZI = 10, CONV = 9, LATCH = 8;
    localparam int RS_A = 7, RH_A = 6, RZ_A = 5, RC_A = 4, RS_B = 3, RH_B = 2, RZ_B = 1, RC_B = 0;

    function automatic bit during(input int cycle, input int from, input int to);
        return cycle >= from && cycle < to;
    endfunction

    function automatic logic [12:0] scheduled(input int cycle, input bit second_half, input bit serving_branch);
        logic [3:0] serving_lines, idle_lines;
        logic       converting;
        converting    = during(cycle, CONV_START, CONV_END);
        serving_lines = {1'b0, converting, 1'b0, during(cycle, 0, CONV_END)};
        idle_lines    = {during(cycle, RS_ON, RS_OFF), 1'b0, during(cycle, RZ_ON, RZ_OFF), 1'b0};
        return {during(cycle, 0, SAMP_FALL), during(cycle, 0, AZS_FALL), during(cycle, 0, AZI_FALL),
                converting,
                converting && second_half && last_cycle(cycle),
                serving_branch ? idle_lines : serving_lines,
                serving_branch ? serving_lines : idle_lines};
    endfunction

    function automatic bit one_hot(input logic [3:0] select);
        return !$isunknown(select) && $countones(select) == 1;
    endfunction

    // line monitor
    // It samples 2 ns after each clock edge, after the stimulus has moved at 1 ns, so that the
    // latch's half cycle is seen.

    int    row_zero = -1000000;
    bit    serving = 1'b0;
    int    schedule_errors = 0, tap_errors = 0, overlap_errors = 0, latch_errors = 0, latches = 0;
    int    early_latches = 0, trial_half = 0;
    string first_schedule_error = "";
    int    azs_fell, azi_fell, samp_fell, rz_rose, rz_fell, rs_rose, rs_fell;

    logic [12:0] lines_before = '0;
    logic [8:0]  first_before = '0, second_before = '0;
    logic [16:0] trial_before = '0;

    always @(clk) begin
        int          cycle, half;
        bit          second_half;
        logic [12:0] lines, expected, rose, fell;
        logic [8:0]  first, second, overlaps;
        logic [16:0] trial;
        int          idle_rz, idle_rs;
        second_half = clk === 1'b0;
        #2;
        cycle = edges - row_zero;
        half  = 2 * edges + second_half;
        lines = {samp, azs, azi, conv, latch, rs_a, rh_a, rz_a, rc_a, rs_b, rh_b, rz_b, rc_b};

        expected = scheduled(cycle, second_half, serving);
        if (lines !== expected) begin
            if (schedule_errors == 0)
                first_schedule_error = $sformatf("cycle %0d.%0d shows %b against %b",
                                                 cycle, 5 * second_half, lines, expected);
            schedule_errors++;
        end

        if (conv !== 1'b0 && !(one_hot(th) && th === tl))
            tap_errors++;

        // break-before-make pairs
        // A pair fails when both are on, or when one closes on the edge where the other opens.
        first  = {samp, azi, rs_a, rc_a, rs_a, rs_b, rc_b, rs_b, rc_a};
        second = {conv, conv, rh_a, rz_a, rc_a, rh_b, rz_b, rc_b, rc_b};
        // Icarus miscounts $countones of an expression, so the pairs are counted from a variable.
        overlaps = (first & second) | ((first ^ first_before) & (second ^ second_before));
        if ($isunknown(overlaps))
            overlap_errors++;
        else
            overlap_errors += $countones(overlaps);
        first_before  = first;
        second_before = second;

        trial = {conv, dl, th, tl};
        if (trial !== trial_before) trial_half = half;
        trial_before = trial;

        rose = lines & ~lines_before;
        fell = lines_before & ~lines;
        lines_before = lines;

        if (cycle == 0 && !second_half) begin
            azs_fell  = -1;
            azi_fell  = -1;
            samp_fell = -1;
            rz_rose   = -1;
            rz_fell   = -1;
            rs_rose   = -1;
            rs_fell   = -1;
            latches   = 0;
        end
        // A trial must stand for all but the last half of its decision's cycles before the latch.
        if (rose[LATCH]) begin
            if (conv !== 1'b1 || samp !== 1'b0 || azi !== 1'b0 || azs !== 1'b0 || latches >= DECISIONS
                || !second_half || cycle != decision_end(latches) - 1)
                latch_errors++;
            else if (half - trial_half < 2 * decision_cycles(latches) - 1)
                early_latches++;
            latches++;
        end
        if (lines[LATCH] && !second_half) latch_errors++;
        if (fell[AZS])  azs_fell  = cycle;
        if (fell[AZI])  azi_fell  = cycle;
        if (fell[SAMP]) samp_fell = cycle;
        idle_rz = serving ? RZ_A : RZ_B;
        idle_rs = serving ? RS_A : RS_B;
        if (rose[idle_rz]) rz_rose = cycle;
        if (fell[idle_rz]) rz_fell = cycle;
        if (rose[idle_rs]) rs_rose = cycle;
        if (fell[idle_rs]) rs_fell = cycle;
    end

    // code tolerance
    // A code is compared at the centre of its bin with (Vrst - Vsig)/LSB clipped to the span. The
    // window is the largest input offset that the model adds (its branch offset and the kr/k term
    // over the reset range), the worst error of its bank's binary ratios, and half an LSB.

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real larger(input real first, input real second);
        return first > second ? first : second;
    endfunction

    function automatic real code_tolerance();
        real bank[8], total, gain, ratio_error, offset;
        bank = '{column.C_BIT0, column.C_BIT1, column.C_BIT2, column.C_BIT3,
                 column.C_BIT4, column.C_BIT5, column.C_BIT6, column.C_BIT7};
        total = column.C_DUMMY;
        foreach (bank[i]) total += bank[i];
        gain = total / column.C_TOP;

        ratio_error = 0.0;
        foreach (bank[i]) ratio_error += magnitude(256.0 * bank[i] / total - 2.0 ** i);

        offset = larger(magnitude(column.VOS_A), magnitude(column.VOS_B)) / gain
                 + magnitude(1.0 - column.KR / gain) * larger(VR4 - RESET_LOW, RESET_HIGH - VR4);
        return offset / LSB + ratio_error + 0.5;
    endfunction

    real tolerance;
    initial tolerance = code_tolerance();

    function automatic real ideal_code(input real reset, input real signal);
        real difference;
        difference = (reset - signal) / LSB;
        if (difference < 0.0) return 0.0;
        if (difference > 1024.0) return 1024.0;
        return difference;
    endfunction

    // checks

    int passed = 0, failed = 0, rows = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL row %0d: %s", rows, what);
        end
    endtask

    task automatic check_lines(input string when);
        check(schedule_errors == 0, $sformatf("%s, %0d schedule mismatches, first at %s",
                                              when, schedule_errors, first_schedule_error));
        check(tap_errors == 0, $sformatf("%s, tap selects not one-hot or not adjacent in %0d cycles", when, tap_errors));
        check(overlap_errors == 0, $sformatf("%s, %0d break-before-make violations", when, overlap_errors));
        schedule_errors = 0;
        tap_errors = 0;
        overlap_errors = 0;
    endtask

    // stimulus
    // Each row pulse is high across the rising edge that it is meant for.

    int  start_edge = -1, stray_edge = -1;
    always @(negedge clk) row = edges + 1 == start_edge || edges + 1 == stray_edge;

    int  seed = 7321;
    bit  fresh = 1'b1;
    bit  expect_valid;
    real presented_reset = VR4, row_reset, row_signal;

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) % 1000001) / 1.0e6;
    endfunction

    function automatic real random_reset();
        return uniform(RESET_LOW, RESET_HIGH);
    endfunction

    // signal level that many LSB below the reset level now presented
    function automatic real below(input real lsbs);
        return presented_reset - lsbs * LSB;
    endfunction

    task automatic tick();
        @(posedge clk);
        #1;
    endtask

    task automatic wait_cycle(input int cycle);
        while (edges - row_zero < cycle) tick();
    endtask

    // spacing counts clock cycles from the previous row's cycle 0, and 0 stands for one row period
    task automatic start_row(input real signal, input int spacing, input int stray);
        bit pause;
        start_edge   = fresh ? edges + 3 : row_zero + (spacing > 0 ? spacing : ROW_CYCLES);
        pause        = !fresh && spacing > ROW_CYCLES + FRAME_GAP;
        expect_valid = !fresh && !pause;
        if (stray > 0) stray_edge = start_edge + stray;

        // The PGA moves to another reset level once a pause passes the frame gap, so a row that
        // converts against the stale sample lands PAUSE_STEP off its ideal code.
        if (pause) begin
            wait_cycle(ROW_CYCLES + FRAME_GAP);
            presented_reset += presented_reset > VR4 ? -PAUSE_STEP : PAUSE_STEP;
            vin = presented_reset;
        end
        row_reset  = presented_reset;
        row_signal = signal;

        while (edges < start_edge) tick();
        row_zero = start_edge;
        serving  = fresh ? 1'b0 : !serving;
        vin      = signal;
    endtask

    task automatic return_to_reset(input real next_reset);
        wait_cycle(CONV_START);
        vin = next_reset;
        presented_reset = next_reset;
    endtask

    task automatic run_row(input real signal, input real next_reset, input int spacing = 0, input int stray = 0);
        real ideal;
        start_row(signal, spacing, stray);
        return_to_reset(next_reset);

        // The row is judged once the monitor has seen its last cycle and before the next row's
        // pulse rises at the falling edge, so that rows follow back to back.
        wait_cycle(ROW_CYCLES - 1);
        #2;

        // codes follow the DUT's valid, so a stale row flagged valid fails here as well
        if (valid === 1'b1) begin
            ideal = ideal_code(row_reset, row_signal);
            check(!$isunknown(code) && magnitude(code + 0.5 - ideal) <= tolerance,
                  $sformatf("code %0d for %.2f LSB (reset %.4f V, signal %.4f V), tolerance %.2f LSB",
                            code, ideal, row_reset, row_signal, tolerance));
        end
        check(valid === expect_valid, $sformatf("valid %b, expected %b", valid, expect_valid));
        check(branch === serving, $sformatf("branch %b, expected %b", branch, serving));
        check(azs_fell >= 0 && azi_fell == azs_fell + 1 && samp_fell == azi_fell + 1,
              $sformatf("azs, azi and samp opened at cycles %0d, %0d and %0d", azs_fell, azi_fell, samp_fell));
        check(rs_rose >= CONV_START && rz_fell >= 0 && rz_fell < rs_fell && rs_fell < ROW_CYCLES,
              $sformatf("idle branch closed rz and rs at cycles %0d and %0d, opened them at %0d and %0d",
                        rz_rose, rs_rose, rz_fell, rs_fell));
        check(rz_rose > 0 && rz_rose < azi_fell,
              $sformatf("idle branch closed rz at cycle %0d, azi opened at %0d", rz_rose, azi_fell));
        check(latches == DECISIONS && latch_errors == 0,
              $sformatf("%0d latch pulses, %0d of them outside a clean conversion or the last half cycle of a decision",
                        latches, latch_errors));
        check(early_latches == 0,
              $sformatf("%0d latch pulses before the last half cycle of their trial", early_latches));
        latch_errors  = 0;
        early_latches = 0;
        check_lines("row");

        fresh = 1'b0;
        rows++;
    endtask

    task automatic apply_reset(input int cycles);
        @(negedge clk);
        rst_n      = 1'b0;
        row_zero   = -1000000;
        start_edge = -1;
        stray_edge = -1;
        repeat (cycles) @(negedge clk);
        rst_n = 1'b1;
        fresh = 1'b1;
    endtask

    task automatic reset_in_row(input real signal, input int cycle);
        start_row(signal, 0, 0);
        if (cycle > CONV_START) return_to_reset(random_reset());
        wait_cycle(cycle);
        apply_reset(2);
    endtask

    real boundaries[12] = '{254.6, 255.7, 256.4, 257.3, 510.8, 511.6, 512.3, 513.5, 766.7, 767.8, 768.2, 769.4};

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // span ends and tap boundaries
        run_row(1.00, 1.42);
        run_row(VR0, 1.38);
        run_row(SIGNAL_HIGH, 1.40);
        run_row(below(0.4), 1.41);
        run_row(below(1022.6), 1.40);
        run_row(VR0, random_reset());
        foreach (boundaries[i]) run_row(below(boundaries[i]), random_reset());

        // frame gaps
        run_row(below(500.4), random_reset(), ROW_CYCLES + 1);
        run_row(below(300.7), random_reset(), ROW_CYCLES + FRAME_GAP);
        run_row(below(900.2), random_reset(), ROW_CYCLES + FRAME_GAP + 1);
        run_row(below(100.5), random_reset(), 4 * ROW_CYCLES);
        run_row(below(101.5), random_reset());

        // row pulses inside a row are ignored
        run_row(below(901.3), random_reset(), ROW_CYCLES, 20);
        run_row(below(902.6), random_reset(), ROW_CYCLES, ROW_CYCLES - 1);
        run_row(below(903.1), random_reset());

        // reset between rows and inside rows
        apply_reset(3);
        run_row(below(700.2), random_reset());
        run_row(below(701.8), random_reset());
        reset_in_row(below(702.5), 30);
        run_row(below(703.3), random_reset());
        run_row(below(704.9), random_reset());
        reset_in_row(below(650.5), 5);
        run_row(below(651.1), random_reset());
        run_row(below(652.7), random_reset());

        repeat (RANDOM_ROWS) run_row(uniform(VR0, SIGNAL_HIGH), random_reset());

        repeat (ROW_CYCLES) tick();
        check_lines("after the last row");

        $display("rows = %0d", rows);
        $display("checks = %0d", passed);
        $display("failures = %0d", failed);
        $finish;
    end

endmodule
