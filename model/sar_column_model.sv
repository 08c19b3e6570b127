`timescale 1ns / 1ps

module sar_column_model #(
    // bank, top plate to each bottom plate and in all, in fF
    parameter real C_BIT7  = 1148.0,
    parameter real C_BIT6  = 574.0,
    parameter real C_BIT5  = 287.0,
    parameter real C_BIT4  = 143.5,
    parameter real C_BIT3  = 71.75,
    parameter real C_BIT2  = 35.875,
    parameter real C_BIT1  = 17.94,
    parameter real C_BIT0  = 8.97,
    parameter real C_DUMMY = 8.97,
    parameter real C_TOP   = 2443.0,

    // branches
    parameter real KR    = 0.940,
    parameter real VOS_A = 0.0,
    parameter real VOS_B = 0.0,

    // rms at the converter input, in V
    parameter real NOISE = 0.0,
    parameter int  SEED  = 1
) (
    input  logic       samp,
    input  logic       conv,
    input  logic [7:0] dl,
    input  logic [3:0] th,
    input  logic [3:0] tl,
    input  logic       rs_a,
    input  logic       rh_a,
    input  logic       rz_a,
    input  logic       rc_a,
    input  logic       rs_b,
    input  logic       rh_b,
    input  logic       rz_b,
    input  logic       rc_b,
    input  logic       azi,
    input  logic       azs,
    input  logic       latch,
    input  real        vin,
    input  real        vr0,
    input  real        vr1,
    input  real        vr2,
    input  real        vr3,
    input  real        vr4,
    input  real        vcm,
    output logic       cmp
);

    localparam real K = (C_BIT0 + C_BIT1 + C_BIT2 + C_BIT3 + C_BIT4 + C_BIT5 + C_BIT6 + C_BIT7
                         + C_DUMMY) / C_TOP;

    real vsig, vrst_a, vrst_b;
    int  seed;

    initial begin
        vsig   = 0.0;
        vrst_a = 0.0;
        vrst_b = 0.0;
        seed   = SEED;
        cmp    = 1'b0;
    end

    function automatic real bit_cap(input int bit_index);
        case (bit_index)
            7: return C_BIT7;
            6: return C_BIT6;
            5: return C_BIT5;
            4: return C_BIT4;
            3: return C_BIT3;
            2: return C_BIT2;
            1: return C_BIT1;
            default: return C_BIT0;
        endcase
    endfunction

    // tap multiplexers
    // A select that is not one-hot leaves the plates on the highest selected tap, as a priority
    // decode. The logic bench checks one-hot selects on its own.

    function automatic real high_tap(input logic [3:0] select);
        if (select[3])      return vr4;
        else if (select[2]) return vr3;
        else if (select[1]) return vr2;
        else if (select[0]) return vr1;
        else                return vsig;
    endfunction

    function automatic real low_tap(input logic [3:0] select);
        if (select[3])      return vr3;
        else if (select[2]) return vr2;
        else if (select[1]) return vr1;
        else if (select[0]) return vr0;
        else                return vsig;
    endfunction

    // sampled levels
    // The bank and each branch hold the input they saw when their sampling switch opened. A
    // plate that floats outside conv keeps that level, so vp and vn then sit at vcm.

    always @(negedge samp) vsig   <= vin;
    always @(negedge rs_a) vrst_a <= vin;
    always @(negedge rs_b) vrst_b <= vin;

    // comparator input
    // vp = vcm + sum of C_i (V_i - Vsig) / C_top, vn = vcm + kr (vr4 - Vrst) on the serving branch

    function automatic real bank_top();
        real high, low, charge;
        high   = high_tap(th);
        low    = low_tap(tl);
        charge = C_DUMMY * ((conv ? high : vsig) - vsig);
        for (int bit_index = 0; bit_index < 8; bit_index++)
            charge += bit_cap(bit_index) * ((conv ? (dl[bit_index] ? low : high) : vsig) - vsig);
        return vcm + charge / C_TOP;
    endfunction

    function automatic real branch_top();
        if (rc_a && rh_a)      return vcm + KR * (vr4 - vrst_a);
        else if (rc_b && rh_b) return vcm + KR * (vr4 - vrst_b);
        else                   return vcm;
    endfunction

    // offset of the serving branch
    function automatic real branch_offset();
        if (rc_a)      return VOS_A;
        else if (rc_b) return VOS_B;
        else           return 0.0;
    endfunction

    // decision
    // The noise is drawn at the comparator input, so the input-referred sigma is scaled by the bank gain.
    always @(posedge latch) begin : decision
        real difference;
        difference = bank_top() - branch_top() + branch_offset();
        if (NOISE > 0.0)
            difference += K * NOISE * $dist_normal(seed, 0, 1000000) / 1.0e6;
        cmp <= difference > 0.0;
    end

endmodule
