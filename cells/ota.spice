* ota: folded-cascode OTA of the ramp integrator
.subckt ota INP INN OUT VBN VBNC VBC VBO VDDA VSS
* --- input pair and tail
XT   TAIL VBN  VSS  VSS  sg13_hv_nmos w=48u l=4u ng=12  $ 48 x unit density -> 48 uA from VBN
XM1  F1   INP  TAIL VSS  sg13_hv_nmos w=48u l=0.5u ng=6  $ short and moderately wide: gm/I ~ 18/V with only ~40 fF of gate (the step gate shares it with VRA)
XM2  F2   INN  TAIL VSS  sg13_hv_nmos w=48u l=0.5u ng=6    $ INN on the output side: OUT falls when INN rises
* --- folding current sources (PMOS, from VBO) and cascodes (VBC)
XP1  F1   VBO  VDDA VDDA sg13_hv_pmos w=72u l=4u ng=12  $ 36 x unit density -> 36 uA; l=4u for high r_o
XP2  F2   VBO  VDDA VDDA sg13_hv_pmos w=72u l=4u ng=12  $ as XP1
XP3  D1   VBC  F1   VDDA sg13_hv_pmos w=24u l=1u ng=6   $ 12 uA at the VBC replica's density (2u/1u per uA): F1 at VDDA-0.28 V
XP4  OUT  VBC  F2   VDDA sg13_hv_pmos w=24u l=1u ng=6   $ as XP3
* --- wide-swing cascoded NMOS mirror (VBNC keeps the lower pair at V_DS ~0.27 V)
XN3  D1   VBNC S1   VSS  sg13_hv_nmos w=12u l=1u ng=3   $ cascode: 12 uA at the VBNC replica's density (1u/1u per uA)
XN4  OUT  VBNC S2   VSS  sg13_hv_nmos w=12u l=1u ng=3   $ as XN3
XN5  S1   D1   VSS  VSS  sg13_hv_nmos w=12u l=4u ng=3   $ mirror input, gate from the cascode drain (wide-swing); l=4u for r_o
XN6  S2   D1   VSS  VSS  sg13_hv_nmos w=12u l=4u ng=3   $ mirror output
* estimated wire loads
CW1 F1 VSS 5f                                            $ estimated wire load
CW2 F2 VSS 5f                                            $ estimated wire load
CW3 D1 VSS 5f                                            $ estimated wire load
.ends ota
