* col_sink: cascoded column current sink
.subckt col_sink COL VBN VBNC VSS
* three unit sinks, the bias's unit device, separate instances so their mismatch
* averages (sigma(I)/I ~ 1.5%/sqrt(3)); l=4u: 1/f and lambda small. 3 x 1 uA = 3 uA.
XMS1 sn VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XMS2 sn VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XMS3 sn VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1
* cascodes w=1u l=1u per unit as the bias replica: I_col moves 0.04% over a 0.9-1.4 V column
* (A_SF and settling independent of the code). Compliance (I_col -1%) 0.34 V at tt on the
* bias cell; the column's lowest level (full scale) stays 0.62 V above it (pixel bench, schematic).
XMC1 COL VBNC sn VSS sg13_hv_nmos w=1u l=1u ng=1
XMC2 COL VBNC sn VSS sg13_hv_nmos w=1u l=1u ng=1
XMC3 COL VBNC sn VSS sg13_hv_nmos w=1u l=1u ng=1
.ends col_sink
