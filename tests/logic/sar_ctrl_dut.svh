    logic [9:0] code;
    logic       valid, branch, samp, conv;
    logic [7:0] dl;
    logic [3:0] th, tl;
    logic       rs_a, rh_a, rz_a, rc_a, rs_b, rh_b, rz_b, rc_b;
    logic       azi, azs, latch;

    sar_ctrl dut (.*);
