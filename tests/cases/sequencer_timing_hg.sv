// timing table excerpt for the integrator's tests: the gain stage adds 20 counts
module sequencer_timing_hg;
    localparam int unsigned T_R1    = 98;   // reset ramp released
    localparam int unsigned T_R2    = 270;  // signal ramp released
    localparam int unsigned T_HG    = 20;   // settle added at x2..x8
endmodule
