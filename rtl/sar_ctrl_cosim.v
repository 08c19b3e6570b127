`timescale 1ns / 1ps

// d_cosim takes the first node of an instance's list as the vector's top bit, so the order of the
// two assignments below is the order of the nodes in the bench's d_cosim instance.
module sar_ctrl_cosim (
    input  wire [3:0]  inputs,
    output wire [40:0] outputs
);

    wire       clk, row, rst_n, cmp;
    wire [9:0] code;
    wire [7:0] dl;
    wire [3:0] th, tl;
    wire       valid, branch, samp, conv;
    wire       rs_a, rh_a, rz_a, rc_a, rs_b, rh_b, rz_b, rc_b;
    wire       azi, azs, latch;

    assign {clk, row, rst_n, cmp} = inputs;

    assign outputs = {samp, conv, dl, th, tl,
                      rs_a, rh_a, rz_a, rc_a, rs_b, rh_b, rz_b, rc_b,
                      azi, azs, latch, code, valid, branch};

    sar_ctrl core (
        .clk    (clk),
        .rst_n  (rst_n),
        .row    (row),
        .cmp    (cmp),
        .code   (code),
        .valid  (valid),
        .branch (branch),
        .samp   (samp),
        .conv   (conv),
        .dl     (dl),
        .th     (th),
        .tl     (tl),
        .rs_a   (rs_a),
        .rh_a   (rh_a),
        .rz_a   (rz_a),
        .rc_a   (rc_a),
        .rs_b   (rs_b),
        .rh_b   (rh_b),
        .rz_b   (rz_b),
        .rc_b   (rc_b),
        .azi    (azi),
        .azs    (azs),
        .latch  (latch)
    );

endmodule
