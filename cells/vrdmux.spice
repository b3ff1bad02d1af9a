* vrdmux: reset-drain selector
.include lvlup.spice
.subckt vrdmux VRD VRD_T VRD_SEL VRD_PIX VDDA VDDD VSS
XLS  VRD_SEL SH SH_N VDDA VDDD VSS lvlup                  $ own 1.2 -> 3.3 V shifter
* --- gate A: VRD -> VRD_PIX while VRD_SEL = 0 (SH low, SH_N high)
XAN  VRD_PIX SH_N VRD VSS  sg13_hv_nmos w=1u l=0.45u ng=1 $ NMOS half, minimum length: low charge injection
XAP  VRD_PIX SH   VRD VDDA sg13_hv_pmos w=2u l=0.4u ng=1  $ PMOS half: ~3 k at V_SG 1.9 V, ss
* --- gate B: VRD_T -> VRD_PIX while VRD_SEL = 1
XBN  VRD_PIX SH   VRD_T VSS  sg13_hv_nmos w=1u l=0.45u ng=1 $ as XAN
XBP  VRD_PIX SH_N VRD_T VDDA sg13_hv_pmos w=2u l=0.4u ng=1  $ as XAP
.ends vrdmux
