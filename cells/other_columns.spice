* other_columns: the other columns' comparator first stages
.subckt other_columns RAMP AZ_N VBO VDDA VSS
* The 39 columns that share this column's ramp release their AZ switches on the same AZ_N edge. Their
* first stages stand here as one stage of 39 in parallel, so that RAMP takes their release charge and
* their coupling caps' load as it does in the array. Their tails draw from a line of their own, so
* that the stand-in adds nothing to the columns' VBNCOL but its wire.

* coupling caps, 39 x 0.5 pF on each side: one MIM of the same capacitance (113.9 um square: the
* same area cap, and fringe within 0.5% of 39 separate 18.2 um squares)
XCR RAMP gr cap_cmim w=113.9u l=113.9u
XCC VSS gc cap_cmim w=113.9u l=113.9u                    $ to their column lines, each held by its follower: AC ground here

* first stages, 39 in parallel: the comparator's devices, m=39 on each
XM1 d1   gr   tail VSS  sg13_hv_nmos w=4u l=1u ng=1 m=39
XM2 out1 gc   tail VSS  sg13_hv_nmos w=4u l=1u ng=1 m=39
XM3 d1   d1   VDDA VDDA sg13_hv_pmos w=4u l=1u ng=1 m=39
XM4 out1 d1   VDDA VDDA sg13_hv_pmos w=4u l=1u ng=1 m=39
XMT tail vbt  VSS  VSS  sg13_hv_nmos w=1u l=4u ng=1 m=312  $ 39 x 8 unit sinks
XS1 gr   AZ_N d1   VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=39 $ ramp-side AZ switches: their release kicks RAMP
XS2 gc   AZ_N out1 VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=39
XCL out1 out1 VDDA VDDA sg13_hv_pmos w=0.3u l=4u ng=1 m=39

* their tail line: a twin of the bias cell's VBNCOL replica, fed from VBO
XPT vbt  VBO  VDDA VDDA sg13_hv_pmos w=8u l=4u ng=4
XNT vbt  vbt  VSS  VSS  sg13_hv_nmos w=4u l=4u ng=4

* the drawn column's wiring at gr and d1 (its extraction), 39 times
CGA gr AZ_N 40f                                           $ 1.0 fF each
CGR gr RAMP 86f                                           $ 2.2 fF each
CGG gr gc   222f                                          $ 5.7 fF each
CG0 gr VSS  714f                                          $ 18.3 fF each to the rails and VBN
CDA d1 AZ_N 80f                                           $ 2.1 fF each
CD0 d1 VSS  290f                                          $ 7.4 fF each to the rails, tail and out1
.ends other_columns
