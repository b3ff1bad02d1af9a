* azac: loop gain of the comparator's auto-zero loop
VA VDDA 0 {vdd}
VD VDDD 0 {vddd}
* bias: cells/bias.spice fed 1.00 uA into IREF through a cascoded source's 1 GOhm, on its
* own VDDA source so that i(VA) is the column's alone; the lines carry their wire along the row
.include ../cells/bias.spice
VAB VDDAB 0 {vdd}
IIREF VDDAB IREF 1u
RIREF VDDAB IREF 1G
XBIAS IREF rbn rbnc vbc vbo bn bnc bp bk bt VDDAB 0 bias
CWBN bn 0 0.5p
CWBNC bnc 0 0.5p
CWBP bp 0 0.5p
* reset drain 2.2 V, and the row lines at their reset-phase levels through the 1 kOhm driver
VVRD vrd0 0 2.2
RVRD vrd0 VRD 1k
VRG rg0 0 0
RRG rg0 RG_N 1k
VTX tx0 0 0
RTX tx0 TX 1k
VSEL sel0 0 {vdd}
RSEL sel0 SEL 1k
* AZ lines from the azdrv through 2 kOhm, with the other columns' 20 pF
VAZ az0 0 {vdd}
RAZ az0 AZ 2k
CAZ AZ 0 20p
VAZN azn0 0 0
RAZN azn0 AZ_N 2k
CAZN AZ_N 0 20p
* ramp at its start level: rampbuf through 1 kOhm into its 20 pF hold
VR r0 0 1.5
RR r0 RAMP 1k
CR RAMP 0 20p
* photodiode bench model (dark)
.include pd_model.inc
XPD PD TX 0 pd_model iph=0 texp=1u tstart=10n
* gain x1: the column line reaches the comparator through the bypass; the gain stage follows the
* line with its reset closed (its output is not on the comparator)
.param gain=0 amp_rst=1
.include gain_lines.inc
XCOL PD VRD RG_N TX SEL COL RAMP AZ AZ_N bn bnc bp bk bt BYP BYP_N SB SB_N SC SC_N AMP_RST CMP VDDA VDDD 0 column
* the pixel array's column line, 2 pF
CCOL COL 0 2p
* CMP into the synchroniser flop input (5 fF) and its wire (10 fF)
CFF CMP 0 15f
* AC probes: current injection into the loop's two nodes (one at a time)
Igc 0 xcol.xcmp.gc DC 0 AC 0
Iout 0 xcol.xcmp.out1 DC 0 AC 0
.control
save v(xcol.xcmp.gc) v(xcol.xcmp.out1)
alter Igc acmag = 1n
ac dec 40 1 10g
alter Igc acmag = 0
alter Iout acmag = 1n
ac dec 40 1 10g
let det = ac2.v(xcol.xcmp.out1)*ac1.v(xcol.xcmp.gc) - ac1.v(xcol.xcmp.out1)*ac2.v(xcol.xcmp.gc)
let yoo = ac1.v(xcol.xcmp.gc)/det
let yog = -ac1.v(xcol.xcmp.out1)/det
let ygo = -ac2.v(xcol.xcmp.gc)/det
let ygg = ac2.v(xcol.xcmp.out1)/det
let tl = (yog - ygo)*(-ygo)/(yoo*ygg - ygo*ygo)
let tldb = db(tl)
let tlph = cph(tl)*180/pi
let dc_gain_db = tldb[0]
meas ac f_ugf when tldb=0 > /dev/null
meas ac ph_ugf find tlph at=f_ugf > /dev/null
let pm = 180 + ph_ugf
let f_ugf_mhz = f_ugf/1e6
echo "pm_deg = $&pm"
echo "az_loop_ugf_mhz = $&f_ugf_mhz"
echo "az_loop_dc_gain_db = $&dc_gain_db"
.endc
.end
