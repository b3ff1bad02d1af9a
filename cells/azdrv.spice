* azdrv: auto-zero line driver
.include lvlup.spice
.subckt azdrv AZ_IN AZ AZ_N VDDA VDDD VSS
XLS  AZ_IN Q QN VDDA VDDD VSS lvlup                       $ own 1.2 -> 3.3 V shifter
* --- AZ path: Q -> inverter -> final inverter -> AZ (= Q)
XA1P A1 Q  VDDA VDDA sg13_hv_pmos w=6u l=0.4u ng=2        $ pre-driver: 1/5 of the final stage
XA1N A1 Q  VSS  VSS  sg13_hv_nmos w=3u l=0.45u ng=1       $ pre-driver pull-down
XA2P AZ A1 VDDA VDDA sg13_hv_pmos w=32u l=0.4u ng=8       $ ~2 mA at ss 3.0 V: 20 pF 10-90% in ~13-16 ns (lvlup bench)
XA2N AZ A1 VSS  VSS  sg13_hv_nmos w=12u l=0.45u ng=4      $ ~2.4 mA at ss 3.0 V: fall ~12 ns
* --- AZ_N path: QN -> inverter -> final inverter -> AZ_N (= QN)
XB1P B1 QN VDDA VDDA sg13_hv_pmos w=6u l=0.4u ng=2        $ as XA1P
XB1N B1 QN VSS  VSS  sg13_hv_nmos w=3u l=0.45u ng=1       $ as XA1N
XB2P AZ_N B1 VDDA VDDA sg13_hv_pmos w=32u l=0.4u ng=8     $ as XA2P
XB2N AZ_N B1 VSS  VSS  sg13_hv_nmos w=12u l=0.45u ng=4    $ as XA2N
* estimated wire load: A1/B1 local route ~10 um
CWA A1 VSS 5f                                             $ estimated wire load
CWB B1 VSS 5f                                             $ estimated wire load
.ends azdrv
