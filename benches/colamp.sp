* colamp: closed-loop gain of the column gain stage at x2, x4 and x8
VA VDDA 0 {vdd}
VD VDDD 0 {vddd}
* bias: cells/bias.spice fed 1.00 uA into IREF through a cascoded source's 1 GOhm, on its
* own VDDA source; the lines carry their wire along the row
.include ../cells/bias.spice
VAB VDDAB 0 {vdd}
IIREF VDDAB IREF 1u
RIREF VDDAB IREF 1G
XBIAS IREF rbn rbnc vbc vbo bn bnc bp bk bt VDDAB 0 bias
CWBN bn 0 0.5p
CWBNC bnc 0 0.5p
CWBP bp 0 0.5p
* the pixel held in reset, so that FD follows the reset drain: a full-scale step of the gain
* (0.5 V / G at FD) at 2 us, through the chip's 1 kOhm
.param dfd=0.0625
VVRD vrd0 0 PWL(0 2.2 2u 2.2 2.02u {2.2 - dfd})
RVRD vrd0 VRD 1k
VRG rg0 0 0
RRG rg0 RG_N 1k
VTX tx0 0 0
RTX tx0 TX 1k
VSEL sel0 0 {vdd}
RSEL sel0 SEL 1k
* AZ released at 0.5 us: the comparator's input is its floating gate behind C_C, as in a ramp
VAZ az0 0 PWL(0 {vdd} 0.5u {vdd} 0.52u 0)
RAZ az0 AZ 2k
CAZ AZ 0 20p
VAZN azn0 0 PWL(0 0 0.5u 0 0.52u {vdd})
RAZN azn0 AZ_N 2k
CAZN AZ_N 0 20p
* ramp at its start level: rampbuf through 1 kOhm into its 20 pF hold
VR r0 0 1.5
RR r0 RAMP 1k
CR RAMP 0 20p
.include pd_model.inc
XPD PD TX 0 pd_model iph=0 texp=1u tstart=10n
* the gain driver (cells/gaindrv.spice) from 1.2 V requests through 1 kOhm, x8 first, with the other
* columns' switch gates on its lines; the amplifier's reset opens at 1 us
.include ../cells/gaindrv.spice
VBYPI bypi 0 0
RBYPI bypi BYP_IN 1k
VSBI sbi 0 0
RSBI sbi SB_IN 1k
VSCI sci 0 0
RSCI sci SC_IN 1k
VARI ari 0 PWL(0 {vddd} 1u {vddd} 1.0002u 0)
RARI ari AMP_RST_IN 1k
XGD AMP_RST_IN BYP_IN SB_IN SC_IN AMP_RST BYP BYP_N SB SB_N SC SC_N VDDA VDDD 0 gaindrv
XLAR AMP_RST 0 cap_cmim w=57.7u l=57.7u
XLBY BYP 0 cap_cmim w=57.7u l=57.7u
XLBN BYP_N 0 cap_cmim w=57.7u l=57.7u
XLSB SB 0 cap_cmim w=57.7u l=57.7u
XLSN SB_N 0 cap_cmim w=57.7u l=57.7u
XLSC SC 0 cap_cmim w=57.7u l=57.7u
XLCN SC_N 0 cap_cmim w=57.7u l=57.7u
XCOL PD VRD RG_N TX SEL COL RAMP AZ AZ_N bn bnc bp bk bt BYP BYP_N SB SB_N SC SC_N AMP_RST CMP VDDA VDDD 0 column
* the pixel array's column line, 2 pF
CCOL COL 0 2p
CFF CMP 0 15f
.options method=gear reltol=1e-5
.control
save v(COL) v(xcol.xamp.aout) v(VDDD)
op
let vdd12 = v(VDDD)
set s_vddd = "$&vdd12"

* x8, x4 (unit B on the output), x2 (units B and C): each steps FD by 0.5 V / G
foreach g 8 4 2
  if $g = 4
    alter VSBI dc = $s_vddd
  end
  if $g = 2
    alter VSCI dc = $s_vddd
  end
  let step = 0.5/$g
  let v_low = 2.2 - step
  set s_low = "$&v_low"
  alter VVRD pwl = [ 0 2.2 2u 2.2 2.02u $s_low ]
  tran 1n 4u
  meas tran col_1_$g find v(COL) at=1.9u > /dev/null
  meas tran col_2_$g find v(COL) at=3.9u > /dev/null
  meas tran out_0_$g find v(xcol.xamp.aout) at=0.99u > /dev/null
  meas tran out_1_$g find v(xcol.xamp.aout) at=1.9u > /dev/null
  meas tran out_2_$g find v(xcol.xamp.aout) at=3.9u > /dev/null
  let gain = (out_2_$g - out_1_$g)/(col_2_$g - col_1_$g)
  let swing = out_1_$g - out_2_$g
  let release = 1000*(out_1_$g - out_0_$g)
  echo "amp_gain_x$g = $&gain"
  echo "amp_swing_v_x$g = $&swing"
  echo "amp_release_mv_x$g = $&release"
end
.endc
.end
