* rampgen: shared ramp generator
.include ota.spice
.include trimdac.spice
.include lvlup.spice
.subckt rampgen RAMP RAMP_RST STEP T0 T1 T2 T3 T4 VBN VBNC VBC VBO VDDA VDDD VSS
* --- level shifters (own, one per input)
XLR  RAMP_RST RS   RS_N  VDDA VDDD VSS lvlup
XLS  STEP     ST   ST_N  VDDA VDDD VSS lvlup
XL0  T0       TH0  TN0   VDDA VDDD VSS lvlup
XL1  T1       TH1  TN1   VDDA VDDD VSS lvlup
XL2  T2       TH2  TN2   VDDA VDDD VSS lvlup
XL3  T3       TH3  TN3   VDDA VDDD VSS lvlup
XL4  T4       TH4  TN4   VDDA VDDD VSS lvlup
* --- the integrator; its C_INT bottom plate (CB) is RAMP itself here
XCORE RAMP RAMP X RS RS_N ST ST_N TN0 TN1 TN2 TN3 TN4 VBN VBNC VBC VBO VDDA VSS rampcore
.ends rampgen

* rampcore: the integrator alone (everything of rampgen but the shifters). CB is C_INT's bottom plate,
* tied to RAMP in rampgen; the loop-gain bench (rampac) opens the loop there with a series source.
* X (summing node) is a pin only so that the bench can bias the open integrator at DC.
.subckt rampcore RAMP CB X RS RS_N ST ST_N TN0 TN1 TN2 TN3 TN4 VBN VBNC VBC VBO VDDA VSS
* --- start level and step: 10 uA from VBO through 1 k (step) into two NMOS diodes (V_R0). 10 uA (not 2)
*     so that the diodes restore VRA/VRB within ~100 ns after the step gate shares the OTA input's gate
*     charge with them; at 2 uA that recovery took ~1 us and bent the ramp's first 100 counts.
XPV1 VRA  VBO  VDDA VDDA sg13_hv_pmos w=10u l=4u ng=5    $ 5 unit fingers: 5 uA
XPV2 VRA  VBO  VDDA VDDA sg13_hv_pmos w=10u l=4u ng=5    $ 5 uA (10 uA in all)
XRS  VRA  VRB  VSS rppd w=2u l=11.8u                     $ 1.50 k (255 ohm/sq): 15 mV, ~12.8 mV at RAMP after rampbuf's gain; at x8 the
*                                                          stage's output kicks CIN toward the crossing at AZ's release, and 10 mV
*                                                          left CMP high past the blanking at ff_hot
XND1 VRB  VRB  VRM  VSS sg13_hv_nmos w=10u l=4u ng=5     $ diode at unit density: ~0.95 V (with body effect)
XND2 VRM  VRM  VSS  VSS sg13_hv_nmos w=10u l=4u ng=5     $ diode at unit density: ~0.9 V
XCVA VRA  VSS  cap_cmim w=36.5u l=36.5u                  $ 2 pF: holds VRA against the step gate's kick
XCVB VRB  VSS  cap_cmim w=36.5u l=36.5u                  $ 2 pF: holds VRB
* --- step selector: VP = VRA when ST=1, VRB when ST=0 (transmission gates; PMOS carries at ~2 V)
XSA1 VP   ST   VRA  VSS  sg13_hv_nmos w=1u l=0.45u ng=1  $ small: only charges the OTA gate (~30 fF)
XSA2 VP   ST_N VRA  VDDA sg13_hv_pmos w=2u l=0.4u ng=1   $ PMOS half: V_SG ~2 V, the one that conducts at ss
XSB1 VP   ST_N VRB  VSS  sg13_hv_nmos w=1u l=0.45u ng=1  $ as XSA1, opposite phase
XSB2 VP   ST   VRB  VDDA sg13_hv_pmos w=2u l=0.4u ng=1   $ as XSA2
CWVP VP   VSS  10f                                       $ estimated wire load, ~40 um
* --- integrator
XOTA VP   X    RAMP VBN VBNC VBC VBO VDDA VSS ota
XCI1 X    CB   cap_cmim w=37.6u l=37.6u                  $ C_INT, 4 x 2.13 pF = 8.5 pF (10 pF x rampbuf's 0.85); bottom plate (MINUS) on CB = RAMP,
XCI2 X    CB   cap_cmim w=37.6u l=37.6u                  $ the driven node, so its substrate parasitic loads the OTA
XCI3 X    CB   cap_cmim w=37.6u l=37.6u                  $ output, not the summing node
XCI4 X    CB   cap_cmim w=37.6u l=37.6u
XDAC X    TN0 TN1 TN2 TN3 TN4 VBN VBNC VBO VDDA VSS trimdac
* --- reset gate across C_INT
XRN  X    RS   RAMP VSS  sg13_hv_nmos w=2u l=0.45u ng=1  $ R_on ~5 k at ~1.2 V overdrive: C_INT reset tau ~50 ns
XRP  X    RS_N RAMP VDDA sg13_hv_pmos w=4u l=0.4u ng=1   $ PMOS half: conducts at ss with VP ~2 V; opposite charge injection
* estimated wire loads
CWX  X    VSS  20f                                       $ estimated wire load: summing node, ~80 um
CWR  RAMP VSS  50f                                       $ estimated wire load: RAMP inside rampgen, ~200 um
.ends rampcore
