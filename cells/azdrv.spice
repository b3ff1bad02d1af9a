* azdrv: AZ_IN (1.2 V logic) -> AZ (0/VDDA copy) and AZ_N (complement), each line driving 20 pF (the
* other columns, in the analog top) plus this column's auto-zero switch gates.
* Ports: AZ_IN, AZ, AZ_N, VDDA, VDDD, VSS.  AZ = VDDA: auto-zero switches closed.
* Edges: 10-16 ns (10-90%) into 20 pF over the corners and supply pairs (limit ~50 ns): 3x margin for
* a longer AZ line; both lines take one lvlup and two inverters, so AZ
* and AZ_N switch within ~1-2 ns of each other.
* Power: no static current; per AZ cycle each 20 pF line takes C*VDDA^2 = 218 pJ at 3.3 V (the load's
* own charge, the bulk of it). Simulated (ramp bench, tt): 33 uW averaged over a 13.3 us row with one AZ
* pulse, i.e. 442 pJ per row, against 436 pJ for the two lines' C*V^2: crowbar and gates ~1.5%.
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
