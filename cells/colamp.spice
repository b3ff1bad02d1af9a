* colamp: column gain stage
.subckt colamp COL CIN BYP BYP_N SB SB_N SC SC_N AMP_RST VBP VBNC VDDA VSS
* tail: 20 unit copies of the VBP line (2u/4u per uA), on at every gain: at x1 the stage
* is a follower of the column line (its reset closed), so that its nodes track the line. Switched
* off at x1, its nodes floated (no operating point at ss_cold in the gaindrift bench), and with a
* trickle of 75-112 nA instead they slewed for tens of microseconds after SEL rose, and the tail's
* drift reached the line through the pair's gates (0.1-0.2 LSB of dark-code change over 60 counts
* of wait, dark_settle at ss_hot)
XT   tail_s VBP  VDDA   VDDA sg13_hv_pmos w=40u l=4u ng=10  $ 20 uA; l=4u: lambda small with 0.9 V of V_SD at 3.0 V
XEN  tail   VSS  tail_s VDDA sg13_hv_pmos w=8u l=0.45u ng=2 $ series device, always on: < 20 mV at 20 uA (the tail's drawn row)

* input pair, wells on the tail: no body effect, and C_gs and C_gb ride the common mode
XM1  x1   COL  tail tail sg13_hv_pmos w=120u l=2u ng=12     $ (+) side; gm 118-153 uS at 10 uA; l=2u: V_SG 0.17-0.21 V above the cascodes'
XM2  x2   inn  tail tail sg13_hv_pmos w=120u l=2u ng=12     $ (-) side

* cascodes with their gates on the input, so the pair's drains follow the common mode: XM2's C_gd
* then carries no charge from the output (a fixed cascode bias leaves no room for the input's range)
XP1  d1   COL  x1   x1   sg13_hv_pmos w=240u l=0.4u ng=24   $ short and wide: V_SG 0.39-0.66 V, so the pair keeps 0.17-0.22 V of V_SD
XP2  aout COL  x2   x2   sg13_hv_pmos w=240u l=0.4u ng=24   $ drives the output

* cascoded NMOS mirror at the column sinks' densities (VBNC replica: 1u/1u per uA over 1u/4u)
XN3  d1   VBNC s1   VSS  sg13_hv_nmos w=10u l=1u ng=2       $ cascode, 10 units
XN4  aout VBNC s2   VSS  sg13_hv_nmos w=10u l=1u ng=2       $ cascode, 10 units: A0 67-70 dB with the PMOS side
XN5  s1   d1   VSS  VSS  sg13_hv_nmos w=5u l=2u ng=1        $ mirror input, gate from the cascode drain (wide swing); W/L of 10 units
XN6  s2   d1   VSS  VSS  sg13_hv_nmos w=5u l=2u ng=1        $ mirror output

* feedback network: eight units on the (-) input, G = 8 units over the units on the output: x2 A, B,
* C (4), x4 A, B (2), x8 A (1); the rest go to VSS. Every unit stays on inn in every mode, so inn's
* own capacitance to ground (about 10 fF drawn, the top plates' fringe to the substrate) adds the
* same error at every gain, and the D units are sized to take it. 200 fF units, not 100: the tail's
* noise reaches inn through the pair's 0.6 pF of gate in proportion to that over the units.
* 10.5 um wide: two columns of four in the strip.
XCA  inn  aout cap_cmim w=10.5u l=12.6u                     $ unit A, always on the output
XCB  inn  fb   cap_cmim w=10.5u l=12.6u                     $ unit B
XCC1 inn  fc   cap_cmim w=10.5u l=12.6u                     $ units C
XCC2 inn  fc   cap_cmim w=10.5u l=12.6u
XCD1 inn  VSS  cap_cmim w=10.5u l=12.5u                     $ units D, always on VSS: 198.7 fF against A's 200.3 (drawn)
XCD2 inn  VSS  cap_cmim w=10.5u l=12.5u
XCD3 inn  VSS  cap_cmim w=10.5u l=12.5u
XCD4 inn  VSS  cap_cmim w=10.5u l=12.5u

* unit selects, static in a conversion
XB1  fb   SB   aout VSS  sg13_hv_nmos w=2u l=0.45u ng=1     $ B on the output at x2, x4
XB2  fb   SB_N VSS  VSS  sg13_hv_nmos w=2u l=0.45u ng=1     $ B on VSS at x8
XC1  fc   SC   aout VSS  sg13_hv_nmos w=2u l=0.45u ng=1     $ C on the output at x2
XC2  fc   SC_N VSS  VSS  sg13_hv_nmos w=2u l=0.45u ng=1     $ C on VSS at x4, x8

* reset across the feedback: closed with the pixel's reset, a follower at every gain
XSR  inn  AMP_RST aout VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ NMOS: a few k at the 1.3-1.5 V common mode

* load: sets the noise bandwidth
XCL  aout VSS  cap_cmim w=21u l=31.7u                       $ 1.0 pF: the x8 loop's time constant 125-169 ns over the corners (colamp_ac)

* path to the comparator: the column line at x1, the output otherwise
XBP  CIN  BYP   COL  VSS sg13_hv_nmos w=2u l=0.45u ng=1     $ bypass
XGS  CIN  BYP_N aout VSS sg13_hv_nmos w=2u l=0.45u ng=1     $ gain path
.ends colamp
