`timescale 1ns / 1ps

module model_tb #(
    parameter real C_BIT7  = 1148.0,
    parameter real C_BIT6  = 574.0,
    parameter real C_BIT5  = 287.0,
    parameter real C_BIT4  = 143.5,
    parameter real C_BIT3  = 71.75,
    parameter real C_BIT2  = 35.875,
    parameter real C_BIT1  = 17.9375,
    parameter real C_BIT0  = 8.96875,
    parameter real C_DUMMY = 8.96875,
    parameter real C_TOP   = 2443.0,
    parameter real KR      = 0.940,
    parameter real VOS_A   = 0.0,
    parameter real VOS_B   = 0.0
);

    localparam int  DECISIONS = 10;
    localparam int  ROW_LIMIT = 40000;
    localparam real VR0       = 0.40;
    localparam real VR4       = 1.40;
    localparam real LSB       = (VR4 - VR0) / 1024.0;
    localparam real RESET     = 1.40;

    // input Vrst - Vsig, overranged so that either end transition shows with an offset of either sign
    localparam real LOWEST  = -0.020;
    localparam real HIGHEST = 1.020;
    localparam real BRACKET = LSB / 64.0;

    logic       clk = 1'b0, rst_n = 1'b0, row = 1'b0;
    logic       cmp;
    logic [9:0] code;
    logic       valid, branch, samp, conv;
    logic [7:0] dl;
    logic [3:0] th, tl;
    logic       rs_a, rh_a, rz_a, rc_a, rs_b, rh_b, rz_b, rc_b;
    logic       azi, azs, latch;

    real vin = RESET;
    real vr0 = VR0, vr1 = 0.65, vr2 = 0.90, vr3 = 1.15, vr4 = VR4, vcm = 1.0;

    sar_ctrl dut (.*);

    sar_column_model #(
        .C_BIT7(C_BIT7), .C_BIT6(C_BIT6), .C_BIT5(C_BIT5), .C_BIT4(C_BIT4),
        .C_BIT3(C_BIT3), .C_BIT2(C_BIT2), .C_BIT1(C_BIT1), .C_BIT0(C_BIT0),
        .C_DUMMY(C_DUMMY), .C_TOP(C_TOP), .KR(KR), .VOS_A(VOS_A), .VOS_B(VOS_B), .NOISE(0.0)
    ) column (.*);

    always #10 clk = !clk;

    int edges = 0;
    always @(posedge clk) edges++;

    // rows
    // Rows follow each other without a gap, so sar_ctrl swaps the branches on every row.

    int start_edge = -1, row_zero = 0, rows = 0;
    bit fresh = 1'b1;

    always @(negedge clk) row = edges + 1 == start_edge;

    task automatic tick();
        @(posedge clk);
        #1;
    endtask

    task automatic wait_cycle(input int cycle);
        while (edges - row_zero < cycle) tick();
    endtask

    // converts Vsig during the coming row and presents next_reset to the idle branch afterwards
    task automatic run_row(input real signal, input real next_reset, output int result,
                           output bit served_by_b, output bit result_valid);
        start_edge = fresh ? edges + 3 : row_zero + dut.ROW_CYCLES;
        while (edges < start_edge) tick();
        row_zero = start_edge;
        fresh    = 1'b0;
        vin      = signal;
        served_by_b = branch;
        wait_cycle(dut.CONV_START);
        vin = next_reset;
        wait_cycle(dut.CONV_END + 1);
        result       = code;
        result_valid = valid;
        rows++;
        if (rows > ROW_LIMIT) $fatal(1, "model_tb stopped after %0d rows", ROW_LIMIT);
    endtask

    // transition search
    // Each branch bisects its own intervals, depth first, one conversion a row that it serves.
    // An interval narrower than BRACKET places every transition inside it at its centre, so a
    // code with no width shows as two equal transitions.

    localparam int DEPTH = 64;
    localparam int LOW_END = 0, HIGH_END = 1, SEARCH = 2, DONE = 3;

    int  phase[2] = '{LOW_END, LOW_END};
    real probe[2] = '{RESET - LOWEST, RESET - LOWEST};
    real low_input[2][DEPTH], high_input[2][DEPTH];
    int  low_code[2][DEPTH], high_code[2][DEPTH];
    int  depth[2] = '{0, 0};
    real current_low[2], current_high[2];
    int  current_low_code[2], current_high_code[2], end_code[2];

    function automatic string side_name(input int side);
        return side ? "b" : "a";
    endfunction

    task automatic push(input int side, input real low, input real high, input int code_low, input int code_high);
        if (depth[side] == DEPTH) $fatal(1, "search stack of branch %s is full", side_name(side));
        low_input[side][depth[side]]  = low;
        high_input[side][depth[side]] = high;
        low_code[side][depth[side]]   = code_low;
        high_code[side][depth[side]]  = code_high;
        depth[side]++;
    endtask

    task automatic next_probe(input int side);
        real low, high;
        int  code_low, code_high;
        while (depth[side] > 0) begin
            depth[side]--;
            low       = low_input[side][depth[side]];
            high      = high_input[side][depth[side]];
            code_low  = low_code[side][depth[side]];
            code_high = high_code[side][depth[side]];
            if (code_high > code_low) begin
                if (high - low <= BRACKET) begin
                    for (int k = code_low + 1; k <= code_high; k++)
                        $display("transition %s %0d %.9f", side_name(side), k, (low + high) / 2.0);
                end else begin
                    current_low[side]       = low;
                    current_high[side]      = high;
                    current_low_code[side]  = code_low;
                    current_high_code[side] = code_high;
                    probe[side] = RESET - (low + high) / 2.0;
                    return;
                end
            end
        end
        phase[side] = DONE;
    endtask

    task automatic take_code(input int side, input int result);
        real middle;
        case (phase[side])
            LOW_END: begin
                end_code[side] = result;
                $display("end %s low %0d", side_name(side), result);
                phase[side] = HIGH_END;
                probe[side] = RESET - HIGHEST;
            end
            HIGH_END: begin
                $display("end %s high %0d", side_name(side), result);
                phase[side] = SEARCH;
                push(side, LOWEST, HIGHEST, end_code[side], result);
                next_probe(side);
            end
            SEARCH: begin
                middle = (current_low[side] + current_high[side]) / 2.0;
                push(side, middle, current_high[side], result, current_high_code[side]);
                push(side, current_low[side], middle, current_low_code[side], result);
                next_probe(side);
            end
            default: ;
        endcase
    endtask

    task automatic solve_transitions();
        int result, side;
        bit served_by_b, result_valid;
        run_row(RESET, RESET, result, served_by_b, result_valid);
        while (phase[0] != DONE || phase[1] != DONE) begin
            side = !branch;
            run_row(phase[side] == DONE ? RESET - 0.5 : probe[side], RESET, result, served_by_b, result_valid);
            if (served_by_b != side) $fatal(1, "row %0d was served by the other branch", rows);
            if (!result_valid) $fatal(1, "row %0d gave no valid code", rows);
            take_code(side, result);
        end
    endtask

    // ramp rows
    // Each line of the file holds a row's signal level and the reset level presented after it.

    task automatic convert_rows(input string path);
        int  file, count, result;
        bit  served_by_b, result_valid;
        real signal, next_reset;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "no rows file %s", path);
        if ($fscanf(file, "%f\n", vin) != 1) $fatal(1, "%s has no first reset level", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%f %f\n", signal, next_reset);
            if (count != 2) $fatal(1, "unreadable row %0d in %s", rows, path);
            run_row(signal, next_reset, result, served_by_b, result_valid);
            $display("row %0d branch %s valid %0d code %0d", rows - 1, side_name(served_by_b), result_valid, result);
        end
        $fclose(file);
    endtask

    initial begin
        string path;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        if ($value$plusargs("rows=%s", path))
            convert_rows(path);
        else
            solve_transitions();
        $display("rows = %0d", rows);
        $finish;
    end

endmodule
