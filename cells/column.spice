* column core: pixel, column sink, gain stage, comparator, level shifter
.include pixel.spice
.include col_sink.spice
.include colamp.spice
.include comparator.spice
.include lvlshift.spice

.subckt column PD VRD RG_N TX SEL COL RAMP AZ AZ_N VBN VBNC VBP VBNK VBNT BYP BYP_N SB SB_N SC SC_N AMP_RST
+ CMP VDDA VDDD VSS
xpix  PD VRD RG_N TX SEL COL VDDA VSS pixel
xsink COL VBN VBNC VSS col_sink
xamp  COL CIN BYP BYP_N SB SB_N SC SC_N AMP_RST VBP VBNC VDDA VSS colamp
xcmp  RAMP CIN AZ AZ_N VBNT VBNK cmp3 VDDA VSS comparator
xls   cmp3 CMP VDDD VSS lvlshift
.ends column
