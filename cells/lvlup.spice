* lvlup: 1.2 to 3.3 V level shifter
.subckt lvlup IN OUT OUT_N VDDA VDDD VSS
* --- 1.2 V side: complement of IN (LV devices, VDDD)
XIP  INB IN VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1   $ 2:1 to the NMOS for a balanced LV inverter
XIN  INB IN VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ min-ish: only drives one HV gate (~3 fF)
* --- latch at VDDA
XN1  QN  IN  VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1     $ pull-down on VDDD gate drive: ~60 uA at ss 1.08 V
XN2  Q   INB VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1     $ mirror of XN1
XP1  QN  Q   VDDA VDDA sg13_hv_pmos w=0.5u l=3u ng=1    $ weak: ~8 uA fully on, so XN1 wins at every corner
XP2  Q   QN  VDDA VDDA sg13_hv_pmos w=0.5u l=3u ng=1    $ mirror of XP1
* --- output buffers at VDDA: restore sharp edges and isolate the latch from the load
XB1P OUT   QN VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1   $ OUT = not QN = IN; 2u/0.4u drives ~100 fF in ~1 ns
XB1N OUT   QN VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1  $ half the PMOS width: similar edges
XB2P OUT_N Q  VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1   $ OUT_N = not Q
XB2N OUT_N Q  VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1  $ as XB1N
.ends lvlup
