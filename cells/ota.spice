* ota: folded-cascode OTA of the ramp integrator; NMOS input pair, PMOS folding sources and cascodes,
* wide-swing cascoded NMOS mirror, single-ended output. Biased from the bias lines only.
* Ports: INP (non-inverting), INN (inverting), OUT, VBN, VBNC, VBC, VBO, VDDA, VSS.
* Currents: tail 48 uA, folding sources 36 uA each, 12 uA in each cascode branch: 72 uA from VDDA (the
* tail current returns through the folding sources).
* The current buys gm (~0.5 mS) for a ~4 MHz loop into 20 pF: the held level follows STEP (10 mV) with
* tau ~45 ns, so the ramp's start transient has died out by the reset ramp's first crossing (count 12).
* Gain: gm1 (~0.5 mS at 24 uA, moderate inversion) times the cascoded output resistance (> 1 G) -> > 80 dB.
* Stability: one stage, dominant pole at OUT (20 pF outside + C_INT); the folding nodes and the mirror
* node sit at ~100-200 MHz, over a decade above the ~4 MHz unity-gain frequency.
* Swing: OUT from ~0.45 V (two NMOS at ~0.27 + 0.15 V) up to VDDA - ~0.5 V.
* Input common mode: 1.2 V to VDDA - 0.6 V (tail needs ~0.2 V under a V_GS of ~0.8 V).
* Offset does not matter here: the integrator's start level is arbitrary (the comparator is AC coupled).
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
