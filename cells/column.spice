* column: the Serlume column core (pixel, column sink, comparator, level shifter).
* Ports (binding order): PD VRD RG_N TX SEL RAMP AZ AZ_N VBN VBNC CMP VDDA VDDD VSS
* CMP (0/VDDD) rises when the falling RAMP has fallen, since auto-zero, by more than the
* column line has fallen (plus the step). AZ high = auto-zero.
.include pixel.spice
.include col_sink.spice
.include comparator.spice
.include lvlshift.spice
.subckt column PD VRD RG_N TX SEL RAMP AZ AZ_N VBN VBNC CMP VDDA VDDD VSS
xpix  PD VRD RG_N TX SEL col VDDA VSS pixel
xsink col VBN VBNC VSS col_sink
xcmp  RAMP col AZ AZ_N VBN cmp3 VDDA VSS comparator
xls   cmp3 CMP VDDD VSS lvlshift
* estimated wire loads (ideal C, until the layout's extraction replaces them):
* column line through the pixel array, 2 pF
Ccol col VSS 2p
* comparator output to the level shifter, 5 fF
Ccmp3 cmp3 VSS 5f
* level shifter to the counter's synchroniser flop, 10 fF
Ccmp CMP VSS 10f
.ends column
