`timescale 1ns / 1ps
// serlume_logic: the d_cosim view of Serlume's logic (serlume_logic_core: sequencer + counter).
// One input vector and one output vector, so that d_cosim (Icarus or Verilator) maps the ports
// by position whatever order a generator gives them (d_cosim lists a vector MSB first).
//   DIN[0] CLK, DIN[1] RST_N, DIN[2] START, DIN[3] TRIM_MODE, DIN[4] LONG, DIN[5] CMP
//   DOUT[9:0] CODE, DOUT[10] NEG, DOUT[11] OVF, DOUT[12] DONE,
//   DOUT[13] RG_N, DOUT[14] TX, DOUT[15] SEL, DOUT[16] AZ,
//   DOUT[17] RAMP_RST, DOUT[18] STEP, DOUT[19] VRD_SEL
module serlume_logic (
    input  wire [5:0]  DIN,
    output wire [19:0] DOUT
);
    serlume_logic_core u_core (
        .CLK(DIN[0]), .RST_N(DIN[1]), .START(DIN[2]), .TRIM_MODE(DIN[3]), .LONG(DIN[4]),
        .CMP(DIN[5]),
        .RG_N(DOUT[13]), .TX(DOUT[14]), .SEL(DOUT[15]), .AZ(DOUT[16]), .RAMP_RST(DOUT[17]),
        .STEP(DOUT[18]), .VRD_SEL(DOUT[19]), .CODE(DOUT[9:0]), .NEG(DOUT[10]), .OVF(DOUT[11]),
        .DONE(DOUT[12])
    );
endmodule
