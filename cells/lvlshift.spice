* lvlshift: 3.3 to 1.2 V level shifter for CMP
.subckt lvlshift IN OUT VDDD VSS
* thick PMOS w=3u l=0.45u: must pull x up from V_SG = VDDD = 1.08 V at ss_cold (|V_TP|
* ~0.9-1.0 V); wide, short. Well at VDDD.
XP1 x IN VDDD VDDD sg13_hv_pmos w=3u l=0.45u ng=1
* thick NMOS w=1u l=0.45u: the timed edge (IN rising at the crossing) pulls x down with
* V_GS up to VDDA.
XN1 x IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* thin-oxide output inverter, w 1u/0.5u l=0.13u: drives the flop D input plus wire
* (~10 fF) in well under 1 ns at VDDD = 1.08 V.
XP2 OUT x VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XN2 OUT x VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends lvlshift
