* other_columns: the other columns' comparators and column sinks, on the shared lines
.subckt other_columns RAMP AZ AZ_N VBN VBNC VBNK VBNT VDDA VSS
* The 39 columns that share this column's ramp and bias lines stand here as one copy of 39 in
* parallel (each device m=39 times the column's, each capacitor 39 times its own): their comparators,
* whose AZ release charges RAMP and whose two stages switch on every shared edge, and their column
* sinks, which load VBN and VBNC. Their column inputs are held (dark columns), so they cross the
* ramps as a dark frame does. Their gain stages' loads on VBP and VBNC are not carried here: the trim
* bench, which puts the columns themselves on every line, carries them (benches/chip.py, array_top).

* coupling caps, 39 x 0.5 pF on each side: one MIM of the same capacitance (113.9 um square: the
* same area cap, and fringe within 0.5% of 39 separate 18.2 um squares)
XCR RAMP gr cap_cmim w=113.9u l=113.9u
XCC VSS gc cap_cmim w=113.9u l=113.9u                    $ to their column lines, each held by its follower: AC ground here

* first stages: the comparator's devices, m=39 on each; tails on VBNT as their own
XM1 d1   gr   tail VSS  sg13_hv_nmos w=4u l=1u ng=1 m=39
XM2 out1 gc   tail VSS  sg13_hv_nmos w=4u l=1u ng=1 m=39
XM3 d1   d1   VDDA VDDA sg13_hv_pmos w=4u l=1u ng=1 m=39
XM4 out1 d1   VDDA VDDA sg13_hv_pmos w=4u l=1u ng=1 m=39
XMT tail VBNT VSS  VSS  sg13_hv_nmos w=1u l=4u ng=1 m=312  $ 39 x 8 unit sinks
XS1 gr   AZ_N d1   VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=39 $ ramp-side AZ switches: their release kicks RAMP
XS2 gc   AZ_N out1 VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=39
XCL out1 out1 VDDA VDDA sg13_hv_pmos w=0.3u l=4u ng=1 m=39

* second stages: 39 x 25 fF coupling (25.0 um square), the stage's devices m=39, its sink on VBNK
XC2 out1 g2   cap_cmim w=25.0u l=25.0u
XM5 out2 g2   VDDA VDDA sg13_hv_pmos w=4u l=1u ng=1 m=39
XM6 out2 VBNK VSS  VSS  sg13_hv_nmos w=1u l=2u ng=1 m=39
XS3 g2   AZ_N out2 VDDA sg13_hv_pmos w=0.6u l=0.45u ng=1 m=39
XD3 g2   AZ   g2   VDDA sg13_hv_pmos w=0.3u l=0.45u ng=1 m=39
COUT out2 VSS 780f                                        $ 20 fF each: the level shifter's input and OUT2's wire

* column sinks: three unit sinks under three cascodes each, m=39; their column lines stand at VDDA,
* which keeps both in saturation as the column's follower does
XMS sn   VBN  VSS  VSS  sg13_hv_nmos w=1u l=4u ng=1 m=117
XMC VDDA VBNC sn   VSS  sg13_hv_nmos w=1u l=1u ng=1 m=117

* the drawn column's wiring at gr and d1 (its extraction), 39 times
CGA gr AZ_N 40f                                           $ 1.0 fF each
CGR gr RAMP 86f                                           $ 2.2 fF each
CGG gr gc   222f                                          $ 5.7 fF each
CG0 gr VSS  714f                                          $ 18.3 fF each to the rails and VBN
CDA d1 AZ_N 80f                                           $ 2.1 fF each
CD0 d1 VSS  290f                                          $ 7.4 fF each to the rails, tail and out1
CKA VBNK AZ_N 12.5f                                       $ 0.32 fF each, VBNK's track under AZ_N's
CKO VBNK out2 5.7f                                        $ 0.15 fF each, the sink's gate to its drain's riser
.ends other_columns
