* gaindrv: gain-select and amplifier-reset line driver
.include lvlup.spice
.subckt gaindrv AMP_RST_IN BYP_IN SB_IN SC_IN AMP_RST BYP BYP_N SB SB_N SC SC_N VDDA VDDD VSS
* own 1.2 -> 3.3 V shifter for each line; the shifter's 2u/0.4u buffers drive ~100 fF, so each line
* (about 5 pF: the columns' switch gates and the wire across the array) gets a final inverter
* driven from the shifter's complementary output. Sizes: half of azdrv's final stage, which
* drives 20 pF, for margin on the 10 ns delay at the low supply pair and 85 C (lvlup bench).
XLR  AMP_RST_IN RQ  RQN  VDDA VDDD VSS lvlup
XLB  BYP_IN     BQ  BQN  VDDA VDDD VSS lvlup
XLSB SB_IN      SBQ SBQN VDDA VDDD VSS lvlup
XLSC SC_IN      SCQ SCQN VDDA VDDD VSS lvlup
* AMP_RST = RQ: inverter from RQN (the shifter's OUT_N); its release at T_AMP sets the x2..x8 reset
XRP  AMP_RST RQN VDDA VDDA sg13_hv_pmos w=16u l=0.4u ng=4    $ 5 pF 10-90% in 7.9 ns, delay 8.1 ns at ss_hot, VDDA 3.0 V, VDDD 1.08 V (hand run)
XRN  AMP_RST RQN VSS  VSS  sg13_hv_nmos w=6u l=0.45u ng=2    $ fall delay 4.8 ns there; 12u/4u took 9.2 ns to rise (lvlup bench)
XBP  BYP   BQN  VDDA VDDA sg13_hv_pmos w=16u l=0.4u ng=4     $ as XRP
XBN  BYP   BQN  VSS  VSS  sg13_hv_nmos w=6u l=0.45u ng=2     $ as XRN
XBPN BYP_N BQ   VDDA VDDA sg13_hv_pmos w=16u l=0.4u ng=4     $ as XRP
XBNN BYP_N BQ   VSS  VSS  sg13_hv_nmos w=6u l=0.45u ng=2     $ as XRN
XSP  SB    SBQN VDDA VDDA sg13_hv_pmos w=16u l=0.4u ng=4     $ as XRP
XSN  SB    SBQN VSS  VSS  sg13_hv_nmos w=6u l=0.45u ng=2     $ as XRN
XSPN SB_N  SBQ  VDDA VDDA sg13_hv_pmos w=16u l=0.4u ng=4     $ as XRP
XSNN SB_N  SBQ  VSS  VSS  sg13_hv_nmos w=6u l=0.45u ng=2     $ as XRN
XCP  SC    SCQN VDDA VDDA sg13_hv_pmos w=16u l=0.4u ng=4     $ as XRP
XCN  SC    SCQN VSS  VSS  sg13_hv_nmos w=6u l=0.45u ng=2     $ as XRN
XCPN SC_N  SCQ  VDDA VDDA sg13_hv_pmos w=16u l=0.4u ng=4     $ as XRP
XCNN SC_N  SCQ  VSS  VSS  sg13_hv_nmos w=6u l=0.45u ng=2     $ as XRN
.ends gaindrv
