* serlume_analog: analog top of the macro
* vrdmux and the stand-in for the other columns are not in the sign-off's cell list, so they are
* included here
.include vrdmux.spice
.include other_columns.spice

.subckt serlume_analog PD VRD VRD_T VRD_SEL RG_N TX SEL IREF AZ_IN RAMP_RST STEP AMP_RST_IN BYP_IN SB_IN SC_IN
+ T0 T1 T2 T3 T4 CMP RAMP VDDA VDDD VSS
xbias IREF VBN VBNC VBC VBO VBNCOL VBNCCOL VBPCOL VBNKCOL VBNTCOL VDDA VSS bias
xramp RAMPI RAMP_RST STEP T0 T1 T2 T3 T4 VBN VBNC VBC VBO VDDA VDDD VSS rampgen
xrbuf RAMPI RAMP VBN VBNC VDDA VSS rampbuf
xaz AZ_IN AZ AZ_N VDDA VDDD VSS azdrv
xgd AMP_RST_IN BYP_IN SB_IN SC_IN AMP_RST BYP BYP_N SB SB_N SC SC_N VDDA VDDD VSS gaindrv
xvrd VRD VRD_T VRD_SEL VRD_PIX VDDA VDDD VSS vrdmux
xcol PD VRD_PIX RG_N TX SEL COL RAMP AZ AZ_N VBNCOL VBNCCOL VBPCOL VBNKCOL VBNTCOL BYP BYP_N SB SB_N SC SC_N AMP_RST CMP VDDA
+ VDDD VSS column
* Loads outside the drawn core: the pixel array's column line and the wire from CMP to the counter.
ccol COL VSS 2p                                          $ column line through the array, estimated
ccmp CMP VSS 10f                                         $ CMP wire to the synchroniser flop, estimated
* The other 39 columns: their comparators on RAMP and on the comparators' lines, whose AZ switches
* release with this column's and whose stages switch with it, and their column sinks on VBNCOL and
* VBNCCOL, on their own supply branch so that the power bench can leave their current out.
voth VDDA VDDA_OTH 0
xoth RAMP AZ AZ_N VBNCOL VBNCCOL VBNKCOL VBNTCOL VDDA_OTH VSS other_columns
* The other columns' AZ switch gates on AZ and AZ_N, plus the lines' wire: 20 pF each, drawn as MIM
* so that it moves with the cap corner as the real load does. 115.5 um square = 20.0 pF at
* 1.5 fF/um^2.
xcload_az AZ VSS cap_cmim w=115.5u l=115.5u
xcload_azn AZ_N VSS cap_cmim w=115.5u l=115.5u
* Their gain-select and amplifier-reset switch gates with the lines' wire: about 5 pF a line, 57.7 um
* square
xcload_amp_rst AMP_RST VSS cap_cmim w=57.7u l=57.7u
xcload_byp BYP VSS cap_cmim w=57.7u l=57.7u
xcload_byp_n BYP_N VSS cap_cmim w=57.7u l=57.7u
xcload_sb SB VSS cap_cmim w=57.7u l=57.7u
xcload_sb_n SB_N VSS cap_cmim w=57.7u l=57.7u
xcload_sc SC VSS cap_cmim w=57.7u l=57.7u
xcload_sc_n SC_N VSS cap_cmim w=57.7u l=57.7u
* Estimated wire loads of the bias lines (0.5 pF each): the columns' VBNCOL and VBNCCOL run along the
* row of columns, the ramp generator's VBN and VBNC to rampbuf.
cw_vbn VBN VSS 0.5p
cw_vbnc VBNC VSS 0.5p
cw_vbncol VBNCOL VSS 0.5p
cw_vbnccol VBNCCOL VSS 0.5p
cw_vbpcol VBPCOL VSS 0.5p
cw_vbnkcol VBNKCOL VSS 0.5p
cw_vbntcol VBNTCOL VSS 0.5p
cw_vbc VBC VSS 0.5p
cw_vbo VBO VSS 0.5p
.ends serlume_analog
