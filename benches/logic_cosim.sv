`timescale 1ns / 1ps
// serlume_cosim: bench adaptor of the logic for d_cosim
module serlume_cosim (
    input  wire [5:0]  DIN,
    output wire [19:0] DOUT
);
    wire [19:0] q;
    serlume_logic u_logic (.DIN(DIN), .DOUT(q));

    // Result lines
    // CODE, NEG and OVF follow the counter on every count during a conversion. Only the result is
    // read, so they leave this module while DONE is high and read 0 otherwise: each toggle would
    // cross into ngspice as a bridge edge, a breakpoint for the whole chain.
    wire [11:0] result = q[12] ? q[11:0] : 12'd0;

    assign DOUT = {q[19:12], result} ^ 20'h3_2000;
endmodule
