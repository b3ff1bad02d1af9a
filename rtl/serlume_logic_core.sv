`timescale 1ns / 1ps
// serlume_logic_core: Serlume's conversion logic with named ports, sequencer + 10-bit up/down
// counter (one column); the top that goes through the OpenROAD flow. serlume_logic.sv wraps it
// in one input and one output vector for d_cosim.
//   CLK        100 MHz counter clock
//   RST_N      asynchronous reset, active low (released through a 2-flop synchroniser)
//   START      rising edge starts a conversion (asynchronous, synchronised inside)
//   TRIM_MODE  static: second RG_N pulse in the TX slot, VRD_SEL high 162..DONE
//   LONG       static: signal ramp 1088 counts (1) or 320 (0)
//   CMP        comparator, high once the falling ramp crossed (asynchronous)
//   RG_N TX SEL  row driver requests (1.2 V); AZ RAMP_RST STEP VRD_SEL  analog controls
//   CODE NEG OVF  follow the counter during a conversion, the result while DONE is high
// After RST_N every output is a reset flop: RG_N = RAMP_RST = 1, all others 0.
module serlume_logic_core (
    input  wire       CLK,
    input  wire       RST_N,
    input  wire       START,
    input  wire       TRIM_MODE,
    input  wire       LONG,
    input  wire       CMP,
    output wire       RG_N,
    output wire       TX,
    output wire       SEL,
    output wire       AZ,
    output wire       RAMP_RST,
    output wire       STEP,
    output wire       VRD_SEL,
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

    logic cnt_clr, cnt_en, cnt_dn, cnt_blank;

    sequencer u_seq (
        .clk(CLK), .rst_n(rst_s2), .start(START), .trim_mode(TRIM_MODE), .long_ramp(LONG),
        .rg_n(RG_N), .tx(TX), .sel(SEL), .az(AZ), .ramp_rst(RAMP_RST), .step(STEP),
        .vrd_sel(VRD_SEL), .done(DONE),
        .cnt_clr, .cnt_en, .cnt_dn, .cnt_blank
    );

    counter u_cnt (
        .clk(CLK), .rst_n(rst_s2), .clr(cnt_clr), .en(cnt_en), .dn(cnt_dn), .blank(cnt_blank),
        .cmp(CMP), .code(CODE), .neg(NEG), .ovf(OVF)
    );
endmodule
