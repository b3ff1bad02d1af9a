`timescale 1ns / 1ps
// serlume_logic_core: sequencer and counter
module serlume_logic_core (
    input  wire       CLK,
    input  wire       RST_N,
    input  wire       START,
    input  wire       TRIM_MODE,
    input  wire       LONG,
    input  wire [1:0] GAIN,
    input  wire       CMP,
    output wire       RG_N,
    output wire       TX,
    output wire       SEL,
    output wire       AZ,
    output wire       RAMP_RST,
    output wire       STEP,
    output wire       VRD_SEL,
    output wire       AMP_RST,
    output wire       BYP,
    output wire       SB,
    output wire       SC,
    output wire [9:0] CODE,
    output wire       NEG,
    output wire       OVF,
    output wire       DONE
);
    // reset: asserted asynchronously, released synchronously
    logic rst_s1, rst_s2;
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) {rst_s1, rst_s2} <= 2'b00;
        else        {rst_s1, rst_s2} <= {1'b1, rst_s1};

    logic cnt_clr, cnt_en, cnt_dn, cnt_last, cnt_blank;

    sequencer u_seq (
        .clk(CLK), .rst_n(rst_s2), .start(START), .trim_mode(TRIM_MODE), .long_ramp(LONG),
        .gain(GAIN), .rg_n(RG_N), .tx(TX), .sel(SEL), .az(AZ), .ramp_rst(RAMP_RST), .step(STEP),
        .vrd_sel(VRD_SEL), .amp_rst(AMP_RST), .byp(BYP), .sb(SB), .sc(SC), .done(DONE),
        .cnt_clr, .cnt_en, .cnt_dn, .cnt_last, .cnt_blank
    );

    counter u_cnt (
        .clk(CLK), .rst_n(rst_s2), .clr(cnt_clr), .en(cnt_en), .dn(cnt_dn), .last(cnt_last),
        .blank(cnt_blank), .cmp(CMP), .code(CODE), .neg(NEG), .ovf(OVF)
    );
endmodule
