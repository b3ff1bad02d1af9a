* bias: bias lines from IREF
.subckt bias IREF VBN VBNC VBC VBO VBNCOL VBNCCOL VBPCOL VBNKCOL VBNTCOL VDDA VSS
* --- VBN: the IREF diode itself. The unit device of the definition; IREF pin = VBN line.
XN0  IREF IREF VSS VSS sg13_hv_nmos w=1u l=4u ng=1   $ unit: defines VBN by construction
XRF  IREF VBN VSS rppd w=0.5u l=20u                    $ 10 k series into the line: with XC0 a 10 ns filter that keeps line kicks off the pin
* --- VBO: 1 uA copy of IREF pulled from a unit PMOS diode
XN1  VBO  VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1     $ unit copy of IREF, l=4u for lambda < 1.5%/V
XP1  VBO  VBO VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1   $ unit PMOS diode: defines VBO by construction
* --- VBNC: unit PMOS source feeds a unit NMOS cascode diode over its self-cascode partner to VSS
XP2  VBNC VBO VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1   $ unit copy, 1 uA into the VBNC replica
XN2  VBNC VBNC NRC VSS sg13_hv_nmos w=1u l=1u ng=1    $ replica of the users' cascode (w=1u l=1u per uA), body at VSS as theirs
XN2B NRC  VBNC VSS VSS sg13_hv_nmos w=1u l=8u ng=1    $ self-cascode bottom: l=8u (2x unit) sets its V_DS ~0.27 V at 1 uA
* --- VBC: unit NMOS sink pulls 1 uA through a unit PMOS cascode diode over its self-cascode partner
XN3  VBC  VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1     $ unit copy, 1 uA
XP3  VBC  VBC PRC VDDA sg13_hv_pmos w=2u l=1u ng=1    $ replica of the users' PMOS cascode (w=2u l=1u per uA), body at VDDA
XP3B PRC  VBC VDDA VDDA sg13_hv_pmos w=2u l=8u ng=1   $ self-cascode top: l=8u sets the users' source V_SD ~0.28 V at 1 uA
* --- the columns' own VBN and VBNC: replicas fed from VBO, so that the comparators' kicks (OUT2, tail
*     and gates through their sinks' overlap) stay off the ramp generator's VBN. Four units each:
*     the lines recover from those kicks 4x faster than a unit diode would (about 0.1 us)
XP4  VBNCOL  VBO     VDDA VDDA sg13_hv_pmos w=8u l=4u ng=4 $ 4 unit fingers, 4 uA
XN4  VBNCOL  VBNCOL  VSS  VSS  sg13_hv_nmos w=4u l=4u ng=4 $ 4 unit fingers at IREF's density: the columns' VBN
XP5  VBNCCOL VBO     VDDA VDDA sg13_hv_pmos w=8u l=4u ng=4 $ 4 unit fingers, 4 uA
XN5  VBNCCOL VBNCCOL NRCC VSS  sg13_hv_nmos w=4u l=1u ng=4 $ 4 x XN2: the columns' VBNC
XN5B NRCC    VBNCCOL VSS  VSS  sg13_hv_nmos w=4u l=8u ng=4 $ 4 x XN2B
* --- the comparators' second stages: a line of their own, so that their switching, which every column
*     of the array does at the same instants, stays off VBNCOL and so off the column sinks' current.
*     Sixteen units and 10 pF, so that the line holds when the 40 sinks kick it together as CMP clears
*     after AZ's release (four units and 1 pF slowed that clearing by 2 counts at ff_hot)
XP7  VBNKCOL VBO     VDDA VDDA sg13_hv_pmos w=32u l=4u ng=16 $ 16 unit fingers, 16 uA
XN7  VBNKCOL VBNKCOL VSS  VSS  sg13_hv_nmos w=8u l=2u ng=8   $ eight fingers of the stage-2 sink (w=1u l=2u), 2 uA each
* --- the comparators' tails: a line of their own as well, so that VBNCOL carries the column sinks alone.
*     The 40 tails' drains jump together when the comparators release auto-zero and at STEP; on VBNCOL
*     that moved every sink's current, and at x8 the column line's shift came out 8 times larger
XP8  VBNTCOL VBO     VDDA VDDA sg13_hv_pmos w=8u l=4u ng=4 $ 4 unit fingers, 4 uA
XN8  VBNTCOL VBNTCOL VSS  VSS  sg13_hv_nmos w=4u l=4u ng=4 $ 4 unit fingers: the comparators' tails copy 1u/4u per uA
* --- the column amplifiers' tail line: four unit copies of IREF into a four-unit PMOS diode
*     (30 uA in the tails, from six copies, settled faster but took the x8 gain to 7.92-7.94 and
*     the chain's x8/x1 ratio to 7.84 at ff_hot, against 7.84-8.16)
XN6  VBPCOL  VBN     VSS  VSS  sg13_hv_nmos w=4u l=4u ng=4 $ 4 unit fingers: 4 uA
XP6  VBPCOL  VBPCOL  VDDA VDDA sg13_hv_pmos w=8u l=4u ng=4 $ 4 fingers of the 2u/4u unit diode: the tails copy 2u/4u per uA
* --- decoupling: each line held by 1 pF MIM to its own rail (switching kick from the users)
XC0  VBN  VSS  cap_cmim w=25.8u l=25.8u               $ 1.0 pF
XC1  VBNC VSS  cap_cmim w=25.8u l=25.8u               $ 1.0 pF
XC2  VDDA VBO  cap_cmim w=25.8u l=25.8u               $ 1.0 pF, to VDDA so VBO rides the supply
XC3  VDDA VBC  cap_cmim w=25.8u l=25.8u               $ 1.0 pF, to VDDA
XC4  VBNCOL  VSS cap_cmim w=25.8u l=25.8u             $ 1.0 pF
XC5  VBNCCOL VSS cap_cmim w=25.8u l=25.8u             $ 1.0 pF
XC7  VBNKCOL VSS cap_cmim w=81.6u l=81.6u             $ 10 pF
XC8  VBNTCOL VSS cap_cmim w=25.8u l=25.8u             $ 1.0 pF
XC6  VDDA VBPCOL cap_cmim w=25.8u l=25.8u             $ 1.0 pF, to VDDA: the tails switch on and off with the gain
.ends bias
