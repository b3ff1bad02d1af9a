`timescale 1ns / 1ps
// sequencer: conversion timing table
module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic start,      // asynchronous, rising edge starts a conversion
    input  logic trim_mode,  // 1: second reset pulse in the TX slot, VRD_SEL high 162..DONE
    input  logic long_ramp,  // 1: signal ramp 1088 counts, 0: 320 counts
    input  logic [1:0] gain, // column gain: 00 x1 (amplifier bypassed), 01 x2, 10 x4, 11 x8
    output logic rg_n,       // row driver requests (1.2 V)
    output logic tx,
    output logic sel,
    output logic az,
    output logic ramp_rst,
    output logic step,
    output logic vrd_sel,
    output logic amp_rst,    // gain stage requests (1.2 V, to gaindrv)
    output logic byp,
    output logic sb,
    output logic sc,
    output logic done,
    output logic cnt_clr,    // counter: clear (cycle 0)
    output logic cnt_en,     // counter: ramp window
    output logic cnt_dn,     // counter: 1 = down (reset ramp)
    output logic cnt_last,   // counter: last count of the signal ramp
    output logic cnt_blank   // counter: ignore CMP
);
    // Timing table (counts). The signal-ramp lengths are the only two modes.
    localparam int unsigned T_RG    = 40;   // end of the first RG_N low pulse
    localparam int unsigned T_AMP   = 60;   // end of the amplifier reset, 30 counts before AZ ends (60 at x2..x8)
    localparam int unsigned T_AZ    = 90;   // end of AZ
    localparam int unsigned T_STEP1 = 93;   // first STEP
    localparam int unsigned T_R1    = 98;   // reset ramp released
    localparam int unsigned T_R1END = 162;  // reset ramp end (64 counts)
    localparam int unsigned T_TX    = 172;  // TX (or second RG_N) pulse start
    localparam int unsigned T_TXEND = 202;  // its end
    localparam int unsigned T_STEP2 = 265;  // second STEP (5 counts before its ramp, as the first)
    localparam int unsigned T_R2    = 270;  // signal ramp released
    localparam int unsigned T_BLANK = 10;   // CMP ignored for the first 10 counts of each ramp
    localparam int unsigned T_HGA   = 30;   // settle added after the amplifier's reset at x2..x8 (AZ's end and all after it)
    localparam int unsigned T_HG    = 40;   // settle added after TX at x2..x8 (STEP2, the signal ramp, DONE)
    localparam int unsigned T_SHORT = 320;  // signal ramp, transistor runs
    localparam int unsigned T_LONG  = 1088; // signal ramp, full conversion

    // Settle after TX: only a bench build lengthens it (iverilog -DSEQ_SETTLE_ADD=60), to show
    // that the dark code does not depend on it. The product adds nothing, so its build is unchanged.
`ifndef SEQ_SETTLE_ADD
`define SEQ_SETTLE_ADD 0
`endif

    logic        st_s1, st_s2, st_s3;   // START synchroniser + edge detector
    logic        busy, trim_q, long_q, done_q;
    logic [1:0]  gain_q;
    logic [10:0] t;

    logic        busy_n, trim_n, long_n, done_n;
    logic [1:0]  gain_n;
    logic [10:0] t_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {st_s1, st_s2, st_s3} <= 3'b000;
        else        {st_s1, st_s2, st_s3} <= {start, st_s1, st_s2};

    wire        go    = ~busy & st_s2 & ~st_s3;
    // At x2..x8 the stage's output is still settling from its reset's release (the switch's charge
    // and the column line's own tail, both multiplied by the gain) when AZ would end: AZ's end and
    // every event after it come T_HGA counts later. The column line's residual after TX's edges is
    // multiplied by the gain too: the signal ramp waits T_HG counts longer again.
    wire [10:0] pre_n    = (gain_n != 2'b00) ? 11'(T_HGA) : 11'd0;
    wire [10:0] settle   = 11'(`SEQ_SETTLE_ADD) + ((gain_q != 2'b00) ? 11'(T_HGA + T_HG) : 11'd0);
    wire [10:0] settle_n = 11'(`SEQ_SETTLE_ADD) + ((gain_n != 2'b00) ? 11'(T_HGA + T_HG) : 11'd0);
    wire [10:0] t_end = long_q ? 11'(T_R2 + T_LONG) + settle : 11'(T_R2 + T_SHORT) + settle;

    // next state
    always_comb begin
        busy_n = busy;  t_n = t;  trim_n = trim_q;  long_n = long_q;  gain_n = gain_q;
        done_n = done_q;
        if (go) begin
            busy_n = 1'b1;  t_n = '0;  trim_n = trim_mode;  long_n = long_ramp;  gain_n = gain;
            done_n = 1'b0;
        end else if (busy) begin
            if (t + 11'd1 == t_end) begin
                busy_n = 1'b0;  done_n = 1'b1;
            end
            t_n = t + 11'd1;
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            busy <= 1'b0;  t <= '0;  trim_q <= 1'b0;  long_q <= 1'b0;  gain_q <= 2'b00;
            done_q <= 1'b0;
        end else begin
            busy <= busy_n;  t <= t_n;  trim_q <= trim_n;  long_q <= long_n;  gain_q <= gain_n;
            done_q <= done_n;
        end

    // decode of the next state, registered; the windows are x1's, shifted by pre_n at x2..x8
    function automatic logic in_win_p(input logic [10:0] x, input int unsigned a, input int unsigned b,
                                      input logic [10:0] p);
        return (x >= 11'(a) + p) && (x < 11'(b) + p);
    endfunction

    wire ramp1_n = busy_n & in_win_p(t_n, T_R1, T_R1END, pre_n);
    wire ramp2_n = busy_n & (t_n >= 11'(T_R2) + settle_n);  // busy ends at T_END
    wire slot_n  = busy_n & in_win_p(t_n, T_TX, T_TXEND, pre_n);
    // t_end still holds the old ramp length at go, where t_n = 0 is never the last count
    wire last_n  = busy_n & (t_n + 11'd1 == t_end);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rg_n <= 1'b1;  tx <= 1'b0;  sel <= 1'b0;  az <= 1'b1;  ramp_rst <= 1'b1;
            step <= 1'b0;  vrd_sel <= 1'b0;  done <= 1'b0;
            amp_rst <= 1'b1;  byp <= 1'b1;  sb <= 1'b1;  sc <= 1'b1;
            cnt_clr <= 1'b0;  cnt_en <= 1'b0;  cnt_dn <= 1'b0;  cnt_last <= 1'b0;  cnt_blank <= 1'b0;
        end else begin
            rg_n      <= ~(busy_n & ((t_n < 11'(T_RG)) | (trim_n & slot_n)));
            tx        <= slot_n & ~trim_n;
            sel       <= busy_n;
            az        <= ~busy_n | (t_n < 11'(T_AZ) + pre_n);
            ramp_rst  <= ~(ramp1_n | ramp2_n);
            step      <= busy_n & (in_win_p(t_n, T_STEP1, T_R1END, pre_n) | (t_n >= 11'(T_STEP2) + settle_n));
            vrd_sel   <= busy_n & trim_n & (t_n >= 11'(T_R1END) + pre_n);
            amp_rst   <= ~busy_n | (t_n < 11'(T_AMP)) | (gain_n == 2'b00);  // x1: parked, reset closed
            byp       <= gain_n == 2'b00;
            sb        <= gain_n != 2'b11;
            sc        <= ~gain_n[1];
            done      <= done_n;
            cnt_clr   <= go;
            cnt_en    <= ramp1_n | ramp2_n;
            cnt_dn    <= ramp1_n;
            cnt_last  <= last_n;
            cnt_blank <= busy_n & (in_win_p(t_n, T_R1, T_R1 + T_BLANK, pre_n) |
                                   ((t_n >= 11'(T_R2) + settle_n) & (t_n < 11'(T_R2 + T_BLANK) + settle_n)));
        end
endmodule
