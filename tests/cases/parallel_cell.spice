* parallel copies: a cell with a child cell
.subckt pair A B VDD VSS
XM1 A B VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XM2 B B VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=2
XC1 A B cap_cmim w=10u l=10u
Cw1 A VSS 2p
xin A n1 VDD VSS inner
.ends pair
.subckt inner X Y VDD VSS
XM3 X Y VSS
+ VSS sg13_lv_nmos w=1u l=0.13u
.ends inner
