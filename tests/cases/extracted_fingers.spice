* pair, extracted by Magic
.subckt pair IN OUT TAIL VDD VSS
X0 OUT IN TAIL VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X1 TAIL IN OUT VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X2 OUT IN TAIL VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=2u l=1u pre_layout=0
X3 OUT IN TAIL VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X4 VSS VSS VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X5 OUT VDD VDD VDD sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=3u l=0.45u pre_layout=0
X6 IN TAIL cap_cmim l=8u w=8u
C0 IN VSS 1.5f
C1 OUT TAIL 0.25f
.ends pair
