* gain_lines: the gain driver's lines at one gain, for the column benches
* gain 0, 1, 2, 3 for x1, x2, x4, x8, decoded as the logic does; amp_rst 1 closes the amplifier's reset
.param byp_v={gain == 0 ? vdd : 0} sb_v={gain != 3 ? vdd : 0} sc_v={gain < 2 ? vdd : 0}
VBYP byp0 0 {byp_v}
RBYP byp0 BYP 2k
VBYPN bypn0 0 {vdd - byp_v}
RBYPN bypn0 BYP_N 2k
VSB sb0 0 {sb_v}
RSB sb0 SB 2k
VSBN sbn0 0 {vdd - sb_v}
RSBN sbn0 SB_N 2k
VSC sc0 0 {sc_v}
RSC sc0 SC 2k
VSCN scn0 0 {vdd - sc_v}
RSCN scn0 SC_N 2k
VAR amprst0 0 {amp_rst * vdd}
RAR amprst0 AMP_RST 2k
* the other columns' switch gates on the toggling line
CAR AMP_RST 0 5p
