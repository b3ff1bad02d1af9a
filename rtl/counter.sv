`timescale 1ns / 1ps
// counter: 10-bit up/down counter for digital CDS
module counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clr,     // synchronous clear at the start of a conversion
    input  logic       en,      // ramp window: count while high and not yet stopped
    input  logic       dn,      // 1: count down (reset ramp), 0: count up (signal ramp)
    input  logic       last,    // last count of the signal ramp
    input  logic       blank,   // 1: ignore CMP (first counts of a ramp)
    input  logic       cmp,     // asynchronous comparator output, high once the ramp crossed
    output logic [9:0] code,
    output logic       neg,
    output logic       ovf
);
    logic        cmp_s1, cmp_s2;   // 2-flop synchroniser
    logic        hit;              // the synchronised CMP has stopped this ramp's count
    logic signed [10:0] val;       // N_signal - N_reset so far
    logic        ovf_q;

    localparam logic signed [10:0] VMAX = 11'sd1023;
    localparam logic signed [10:0] VMIN = -11'sd1024;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cmp_s1 <= 1'b0;
            cmp_s2 <= 1'b0;
        end else begin
            cmp_s1 <= cmp;
            cmp_s2 <= cmp_s1;
        end

    wire stop_now = cmp_s2 & ~blank;       // a crossing that counts
    wire count    = en & ~hit & ~stop_now; // count in this clock

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)     hit <= 1'b0;
        else if (!en)   hit <= 1'b0;
        else if (stop_now) hit <= 1'b1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            val   <= '0;
            ovf_q <= 1'b0;
        end else if (clr) begin
            val   <= '0;
            ovf_q <= 1'b0;
        end else if (count) begin
            // A signal ramp still counting at its last count has no crossing: overload at either
            // length, so that a short ramp cannot read as a small signal.
            if (last) begin
                val   <= VMAX;
                ovf_q <= 1'b1;
            end else if (dn) begin
                if (val != VMIN) val <= val - 11'sd1;
            end else begin
                if (val == VMAX) ovf_q <= 1'b1;        // saturate: hold 1023, flag it
                else             val   <= val + 11'sd1;
            end
        end

    assign neg  = val[10];
    assign ovf  = ovf_q;
    assign code = val[10] ? 10'd0 : val[9:0];
endmodule
