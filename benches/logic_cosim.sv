`timescale 1ns / 1ps
// serlume_cosim: bench adaptor of the logic for d_cosim
module serlume_cosim (
    input  wire [7:0]  DIN,
    output wire [23:0] DOUT
);
    wire [23:0] q;
    serlume_logic u_logic (.DIN(DIN), .DOUT(q));

    // Result lines
    // CODE, NEG and OVF follow the counter on every count during a conversion. Only the result is
    // read, so they leave this module while DONE is high and read 0 otherwise: each toggle would
    // cross into ngspice as a bridge edge, a breakpoint for the whole chain.
    wire [11:0] result = q[12] ? q[11:0] : 12'd0;

    // Lines that idle high
    // RG_N, AZ, RAMP_RST, AMP_RST, BYP, SB and SC leave inverted, since d_cosim gives 0 on every
    // output before the RTL has run. benches/logic_cosim.inc inverts them back.
    assign DOUT = {q[23:12], result} ^ 24'hF3_2000;
endmodule
