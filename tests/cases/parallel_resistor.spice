* parallel copies: a cell with a resistor, which the copies do not scale
.subckt pair A B VDD VSS
XM1 A B VSS VSS sg13_hv_nmos w=1u l=1u ng=1
R1 A VDD 10k
.ends pair
