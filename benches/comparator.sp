* comparator: crossing-to-CMP delay of the column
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
VVRD vrd0 0 2.2
RVRD vrd0 VRD 1k
* row driver: 0/VDDA, 30 ns edges, 1 kOhm. A TX pulse at 2..18 counts empties the PD
* (global reset with RG_N low), exposure 25..125 counts, signal TX 152..182.
VRG rg0 0 PWL(0 0 200n 0 230n {vdd})
RRG rg0 RG_N 1k
VTX tx0 0 PWL(0 0 20n 0 50n {vdd} 150n {vdd} 180n 0 1520n 0 1550n {vdd} 1790n {vdd} 1820n 0)
RTX tx0 TX 1k
VSEL sel0 0 {vdd}
RSEL sel0 SEL 1k
* AZ lines: azdrv through 1 kOhm (assumed output resistance) with 20 pF (the other columns)
VAZ az0 0 PULSE({vdd} 0 700n 2n 2n 100u 200u)
RAZ az0 AZ 1k
CAZ AZ 0 20p
VAZN azn0 0 PULSE(0 {vdd} 700n 2n 2n 100u 200u)
RAZN azn0 AZ_N 1k
CAZN AZ_N 0 20p
* ramp through 1 kOhm into rampbuf's 20 pF hold: 1.5 V start, +10 mV step (5 ns) at 730 ns, released
* at 780 ns, 0.042 mV/ns;
* reset at 1420 ns; step at 2420 ns, released at 2500 ns for 320 counts.
* The first STEP comes 3 counts after AZ falls, as in the sequencer: at the same count the AZ
* switches are still closing, and the reset ramp's step comes out up to 6 mV smaller.
VR r0 0 PWL(0 1.5 730n 1.5 735n 1.51 780n 1.51 1420n 1.48312 1430n 1.5 2420n 1.5 2425n 1.51 2500n 1.51 5700n 1.3756)
RR r0 RAMP 1k
CR RAMP 0 20p
* pinned photodiode: 0.4 fC (about 100 mV at FD, C_FD ~ 4 fF)
.include pd_model.inc
XPD PD TX 0 pd_model iph=0.4n texp=1u tstart=250n
* gain x1: the column line reaches the comparator through the bypass; the gain stage follows the
* line with its reset closed (its output is not on the comparator)
.param gain=0 amp_rst=1
.include gain_lines.inc
XCOL PD VRD RG_N TX SEL COL RAMP AZ AZ_N bn bnc bp bk bt BYP BYP_N SB SB_N SC SC_N AMP_RST CMP VDDA VDDD 0 column
* the pixel array's column line, 2 pF
CCOL COL 0 2p
* CMP into the synchroniser flop input (5 fF) and its wire (10 fF)
CFF CMP 0 15f
.options method=gear reltol=1e-4
.control
save v(CMP) v(VDDD) v(VDDA) v(xcol.xcmp.gr) v(xcol.xcmp.gc) i(VA) i(VD)
op
let vdl = v(VDDD)
let vda = v(VDDA)
set s_vdl = "$&vdl"
set s_vda = "$&vda"
* 1) the reset ramp 32x slower, no signal: the static trip level gd_trip
alter VR pwl = [ 0 1.5 730n 1.5 735n 1.51 780n 1.51 16780n 1.489 ]
alter VTX pwl = [ 0 0 20n 0 50n $s_vda 150n $s_vda 180n 0 ]
tran 1n 9000n 0 5n
let cmpn = v(CMP)/$s_vdl
let gd = v(xcol.xcmp.gr) - v(xcol.xcmp.gc)
meas tran t_sl when cmpn=0.5 rise=1 from=780n to=9000n > /dev/null
meas tran gd_trip find gd at=t_sl > /dev/null
set s_gdt = "$&gd_trip"
* 2) the conversion, nominal ramp, with the signal
alter VR pwl = [ 0 1.5 730n 1.5 735n 1.51 780n 1.51 1420n 1.48312 1430n 1.5 2420n 1.5 2425n 1.51 2500n 1.51 5700n 1.3756 ]
alter VTX pwl = [ 0 0 20n 0 50n $s_vda 150n $s_vda 180n 0 1520n 0 1550n $s_vda 1790n $s_vda 1820n 0 ]
tran 0.2n 5700n 0 1n
let cmpn = v(CMP)/$s_vdl
let dd = v(xcol.xcmp.gr) - v(xcol.xcmp.gc) - $s_gdt
meas tran t_xr when dd=0 fall=1 from=780n to=1420n > /dev/null
meas tran t_cr when cmpn=0.5 rise=1 from=780n to=1420n > /dev/null
meas tran t_xs when dd=0 fall=1 from=2500n to=5700n > /dev/null
meas tran t_cs when cmpn=0.5 rise=1 from=2500n to=5700n > /dev/null
meas tran cmp_88 find cmpn at=880n > /dev/null
meas tran cmp_258 find cmpn at=2580n > /dev/null
meas tran tr10 when cmpn=0.1 rise=1 from=780n to=1420n > /dev/null
meas tran tr90 when cmpn=0.9 rise=1 from=780n to=1420n > /dev/null
meas tran ia avg i(VA) from=0 to=5700n > /dev/null
meas tran id avg i(VD) from=0 to=5700n > /dev/null
let dly_r = (t_cr - t_xr)/1e-8
let dly_s = (t_cs - t_xs)/1e-8
let land_r = (t_cr - 780e-9)/1e-8
let dmax = dly_r
if dly_s > dly_r
  let dmax = dly_s
end
let low_after = 0
if (cmp_88 < 0.2) & (cmp_258 < 0.2)
  let low_after = 1
end
let edge = (tr90 - tr10)/1e-9
let iva = -ia/1e-6
let pls = -id*$s_vdl/1e-6
echo "cmp_delay_counts = $&dmax"
echo "cmp_delay_reset_counts = $&dly_r"
echo "cmp_delay_signal_counts = $&dly_s"
echo "cmp_land_reset_count = $&land_r"
echo "cmp_low_after_step = $&low_after"
echo "cmp_edge_ns = $&edge"
echo "column_ivdda_ua = $&iva"
echo "lvlshift_power_uw = $&pls"
.endc
.end
