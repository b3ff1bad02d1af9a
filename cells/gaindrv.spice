* gaindrv: gain-select and amplifier-reset line driver
.include lvlup.spice
.subckt gaindrv AMP_RST_IN BYP_IN SB_IN SC_IN AMP_RST BYP BYP_N SB SB_N SC SC_N VDDA VDDD VSS
* own 1.2 -> 3.3 V shifter for each line; the shifter's 2u/0.4u buffers drive ~100 fF, so each line
* (about 5 pF: the columns' switch gates and the wire across the array) gets a final inverter
* driven from the shifter's complementary output. Sizes: a quarter of azdrv's final stage, which
* drives 20 pF, with a third more for the 10 ns delay at the low supply pair (lvlup bench).
XLR  AMP_RST_IN RQ  RQN  VDDA VDDD VSS lvlup
XLB  BYP_IN     BQ  BQN  VDDA VDDD VSS lvlup
XLSB SB_IN      SBQ SBQN VDDA VDDD VSS lvlup
XLSC SC_IN      SCQ SCQN VDDA VDDD VSS lvlup
* AMP_RST = RQ: inverter from RQN (the shifter's OUT_N); its release at T_AMP sets the x2..x8 reset
XRP  AMP_RST RQN VDDA VDDA sg13_hv_pmos w=12u l=0.4u ng=3    $ 5 pF 10-90% in 8.9 ns, delay 7.4 ns at ss_cold, VDDA 3.0 V, VDDD 1.08 V (hand run)
XRN  AMP_RST RQN VSS  VSS  sg13_hv_nmos w=4u l=0.45u ng=1    $ fall delay 5.6 ns there (with 8u/3u the rise took 9.4 ns)
XBP  BYP   BQN  VDDA VDDA sg13_hv_pmos w=12u l=0.4u ng=3     $ as XRP
XBN  BYP   BQN  VSS  VSS  sg13_hv_nmos w=4u l=0.45u ng=1     $ as XRN
XBPN BYP_N BQ   VDDA VDDA sg13_hv_pmos w=12u l=0.4u ng=3     $ as XRP
XBNN BYP_N BQ   VSS  VSS  sg13_hv_nmos w=4u l=0.45u ng=1     $ as XRN
XSP  SB    SBQN VDDA VDDA sg13_hv_pmos w=12u l=0.4u ng=3     $ as XRP
XSN  SB    SBQN VSS  VSS  sg13_hv_nmos w=4u l=0.45u ng=1     $ as XRN
XSPN SB_N  SBQ  VDDA VDDA sg13_hv_pmos w=12u l=0.4u ng=3     $ as XRP
XSNN SB_N  SBQ  VSS  VSS  sg13_hv_nmos w=4u l=0.45u ng=1     $ as XRN
XCP  SC    SCQN VDDA VDDA sg13_hv_pmos w=12u l=0.4u ng=3     $ as XRP
XCN  SC    SCQN VSS  VSS  sg13_hv_nmos w=4u l=0.45u ng=1     $ as XRN
XCPN SC_N  SCQ  VDDA VDDA sg13_hv_pmos w=12u l=0.4u ng=3     $ as XRP
XCNN SC_N  SCQ  VSS  VSS  sg13_hv_nmos w=4u l=0.45u ng=1     $ as XRN
.ends gaindrv
