`timescale 1ns / 1ps
// serlume_logic: d_cosim view of the logic
module serlume_logic (
    input  wire [7:0]  DIN,
    output wire [23:0] DOUT
);
    serlume_logic_core u_core (
        .CLK(DIN[0]), .RST_N(DIN[1]), .START(DIN[2]), .TRIM_MODE(DIN[3]), .LONG(DIN[4]),
        .CMP(DIN[5]), .GAIN(DIN[7:6]),
        .RG_N(DOUT[13]), .TX(DOUT[14]), .SEL(DOUT[15]), .AZ(DOUT[16]), .RAMP_RST(DOUT[17]),
        .STEP(DOUT[18]), .VRD_SEL(DOUT[19]), .CODE(DOUT[9:0]), .NEG(DOUT[10]), .OVF(DOUT[11]),
        .DONE(DOUT[12]), .AMP_RST(DOUT[20]), .BYP(DOUT[21]), .SB(DOUT[22]), .SC(DOUT[23])
    );
endmodule
