* pair, extracted by Magic
.subckt pair IN OUT TAIL VSS
X0 OUT IN TAIL VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p w=1u l=1u pre_layout=0
.ends pair
