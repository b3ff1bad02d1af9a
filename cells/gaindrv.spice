* gaindrv: gain-select and amplifier-reset line driver
.include lvlup.spice
.subckt gaindrv AMP_RST_IN BYP_IN SB_IN SC_IN AMP_RST BYP BYP_N SB SB_N SC SC_N VDDA VDDD VSS
* own 1.2 -> 3.3 V shifter for each line; their buffers drive the columns' switch gates (about 5 pF a line)
XLR  AMP_RST_IN AMP_RST AMP_RST_N VDDA VDDD VSS lvlup
XLB  BYP_IN     BYP     BYP_N     VDDA VDDD VSS lvlup
XLSB SB_IN      SB      SB_N      VDDA VDDD VSS lvlup
XLSC SC_IN      SC      SC_N      VDDA VDDD VSS lvlup
.ends gaindrv
