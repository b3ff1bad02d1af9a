`timescale 1ns / 1ps
// counter: 10-bit up/down counter with sign and saturation for Serlume's digital CDS.
//
// The value is an 11-bit two's-complement number (10 bits + sign). Cleared by CLR at the start of
// a conversion, it counts DOWN through the reset ramp (DN = 1) and UP through the signal ramp
// (DN = 0), one count per enabled clock, until the synchronised comparator output rises. The
// remainder is then N_signal - N_reset.
//   CODE = value clamped to 0..1023; NEG = 1 when the value is below 0 (code clamped to 0);
//   OVF  = 1 once an up-count would pass 1023 (the value then holds at 1023, never wraps).
//   The value also never passes -1024 (a down-count there holds); the 64-count reset ramp never
//   gets near it.
// CMP is asynchronous (comparator through the level shifter): two flops synchronise it.
// BLANK (from the sequencer, high for the first 10 counts of each ramp) makes the counter ignore
// CMP, so a comparator left high from before STEP does not stop the count: the count then runs
// at least 10 counts before a high CMP can stop it.
// EN low between ramps re-arms the stop flag. All flops reset asynchronously by RST_N.
module counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clr,     // synchronous clear at the start of a conversion
    input  logic       en,      // ramp window: count while high and not yet stopped
    input  logic       dn,      // 1: count down (reset ramp), 0: count up (signal ramp)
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
            if (dn) begin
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
