* trimdac: 5-bit trim current DAC
.subckt trimdac IOUT TN0 TN1 TN2 TN3 TN4 VBN VBNC VBO VDDA VSS
* --- reference: 0.25 uA = four unit NMOS in series (a stack of units, not one device of 4x length:
*     the single 1u/16u device carried 6% less at tt and 9.6% less at ss_cold, and the FD-to-code
*     gain then drifted by -6.1% from -20 to 85 C), cascoded at VBNC, into the
*     48-finger PMOS reference XPR. XPR is not a diode: a PMOS follower (XPF) drives the gate line
*     VBI from XPR's drain DR, so the line's ~20 pF of unit gates is charged by the follower's 8 uA
*     instead of the reference's 0.25 uA (a plain diode settled with tau ~3 us).
*     Loop: DR integrates XPR's current error on CDR (dominant pole, unity gain ~ gm_XPR / CDR ~ 1 MHz);
*     the follower's pole on VBI (gm ~ 0.2 mS into ~20 pF, ~1.6 MHz) sits above it.
XR1  R1   VBN  VSS  VSS sg13_hv_nmos w=1u l=4u ng=1     $ 4-stack of units, gates at VBN: 1/4 of a unit's 1 uA
XR2  R2   VBN  R1   VSS sg13_hv_nmos w=1u l=4u ng=1
XR3  R3   VBN  R2   VSS sg13_hv_nmos w=1u l=4u ng=1
XR4  R4   VBN  R3   VSS sg13_hv_nmos w=1u l=4u ng=1
XR5  DR   VBNC R4   VSS sg13_hv_nmos w=1u l=1u ng=1     $ cascode: the stack's current no longer follows VDDA
XPR  DR   VBI  VDDA VDDA sg13_hv_pmos w=96u l=16u ng=48 $ 48 unit fingers: ~5.3 nA each at the line's V_SG
XCDR DR   VSS  cap_cmim w=25.8u l=25.8u                  $ 1 pF: dominant pole of the reference loop; to VSS, so DR starts low at power-up and XPR charges it with its full current
XPF  VSS  DR   VBI  VBI sg13_hv_pmos w=8u l=1u ng=2     $ follower, own n-well at VBI (no body effect): DR = VBI - ~0.9 V
XFS  VBI  VBO  VDDA VDDA sg13_hv_pmos w=16u l=4u ng=8   $ follower bias: 8 unit fingers of VBO, 8 uA
XCR  VDDA VBI cap_cmim w=25.8u l=25.8u                  $ 1 pF: VBI rides VDDA, filters the follower's noise
* --- base and bits: each one device of unit fingers, whose mismatch draw scales with its area as
*     the sum of as many separate units does (one device a bit, not one a unit: simulation time)
* base: 62 unit fingers (gain only)
XPB  IOUT VBI  VDDA VDDA sg13_hv_pmos w=124u l=16u ng=62 $ 0.8 * I0
* --- bit 0: 1 unit(s), switch on when TN0 is low
XU0  B0 VBI VDDA VDDA sg13_hv_pmos w=2u l=16u ng=1   $ unit
XS0  IOUT TN0 B0 VDDA sg13_hv_pmos w=1u l=0.5u ng=1   $ switch: passes <= 85 nA at ~0 V drop; off leakage pA
* --- bit 1: 2 unit(s), switch on when TN1 is low
XU1  B1 VBI VDDA VDDA sg13_hv_pmos w=4u l=16u ng=2   $ 2 unit fingers
XS1  IOUT TN1 B1 VDDA sg13_hv_pmos w=1u l=0.5u ng=1   $ switch: passes <= 85 nA at ~0 V drop; off leakage pA
* --- bit 2: 4 unit(s), switch on when TN2 is low
XU2  B2 VBI VDDA VDDA sg13_hv_pmos w=8u l=16u ng=4   $ 4 unit fingers
XS2  IOUT TN2 B2 VDDA sg13_hv_pmos w=1u l=0.5u ng=1   $ switch: passes <= 85 nA at ~0 V drop; off leakage pA
* --- bit 3: 8 unit(s), switch on when TN3 is low
XU3  B3 VBI VDDA VDDA sg13_hv_pmos w=16u l=16u ng=8  $ 8 unit fingers
XS3  IOUT TN3 B3 VDDA sg13_hv_pmos w=1u l=0.5u ng=1   $ switch: passes <= 85 nA at ~0 V drop; off leakage pA
* --- bit 4: 16 unit(s), switch on when TN4 is low
XU4  B4 VBI VDDA VDDA sg13_hv_pmos w=32u l=16u ng=16 $ 16 unit fingers
XS4  IOUT TN4 B4 VDDA sg13_hv_pmos w=1u l=0.5u ng=1   $ switch: passes <= 85 nA at ~0 V drop; off leakage pA
* estimated wire load: IOUT route to the summing node, ~60 um
CWO IOUT VSS 10f                                        $ estimated wire load
.ends trimdac
