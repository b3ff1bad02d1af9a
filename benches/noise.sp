* noise: column noise at the trip point
.param rsw_scale=1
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
VVRD vrd0 0 DC 2.2 AC 1
RVRD vrd0 VRD 1k
VRG rg0 0 0
RRG rg0 RG_N 1k
VTX tx0 0 0
RTX tx0 TX 1k
VSEL sel0 0 {vdd}
RSEL sel0 SEL 1k
* AZ low: the dummies conduct, as in the comparison phase; AZ_N sets the switches' resistance
VAZ az0 0 0
RAZ az0 AZ 2k
CAZ AZ 0 20p
VAZN azn0 0 0
RAZN azn0 AZ_N 2k
CAZN AZ_N 0 20p
* ramp at its start level: rampbuf through 1 kOhm into its 20 pF hold
VR r0 0 1.5
RR r0 RAMP 1k noisy=0
CR RAMP 0 20p
.include pd_model.inc
XPD PD TX 0 pd_model iph=0 texp=1u tstart=10n
* gain x1 (the column line reaches the comparator through the bypass, the stage follows the line); the
* amplifier's reset closed for the first balance, then held weakly on as the AZ switches are
.param gain=0 amp_rst=1
.include gain_lines.inc
XCOL PD VRD RG_N TX SEL COL RAMP AZ AZ_N bn bnc bp bk bt BYP BYP_N SB SB_N SC SC_N AMP_RST CMP VDDA VDDD 0 column
* the pixel array's column line, 2 pF
CCOL COL 0 2p
CFF CMP 0 15f
* replicas of the AZ switch (w=1u l=0.5u, well at VDDA as in the cell) and of RST
* (w=0.3u l=0.45u, well at VDDA), for the bisection
VRAS ras 0 2.3
VRAD rad 0 2.29
VRAZ raz 0 2.3
XRA1 rad rg_a ras VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XRA0 raz rg_a ras VDDA sg13_hv_pmos w=1u l=0.5u ng=1
VRGA rg_a 0 2.3
VRRS rrs 0 2.2
VRRD rrd 0 2.19
VRRZ rrz 0 2.2
XRR1 rrd rg_r rrs VDDA sg13_hv_pmos w=0.3u l=0.45u ng=1
XRR0 rrz rg_r rrs VDDA sg13_hv_pmos w=0.3u l=0.45u ng=1
VRGR rg_r 0 2.2
* replica of the amplifier's reset switch (NMOS w=2u l=0.45u, body at VSS as in the cell)
VMRS mrs 0 1.35
VMRD mrd 0 1.34
VMRZ mrz 0 1.35
XMR1 mrd rg_m mrs 0 sg13_hv_nmos w=2u l=0.45u ng=1
XMR0 mrz rg_m mrs 0 sg13_hv_nmos w=2u l=0.45u ng=1
VRGM rg_m 0 1.8
.options gmin=1e-15 abstol=1e-15
* carries rsw_scale into .control
VSCL scl 0 {rsw_scale}
.control
save all
* 1) balance with the switches fully on (loop state in shell variables: each op is a new plot)
op
let vb = v(xcol.xcmp.gc)
let vbd = vb - 0.01
let vrd_dc = v(vrd)
let vrdd = vrd_dc - 0.01
let vm = v(xcol.xamp.inn)
let vmd = vm - 0.01
alter VMRS dc = vm
alter VMRZ dc = vm
alter VMRD dc = vmd
alter VRAS dc = vb
alter VRAZ dc = vb
alter VRAD dc = vbd
alter VRRS dc = vrd_dc
alter VRRZ dc = vrd_dc
alter VRRD dc = vrdd
let ra_t = 1e10*v(scl)
let rr_t = 1e13
let alo = vb - 1.5
let ahi = vb + 0.5
let rlo = vrd_dc - 1.5
let rhi = vrd_dc + 0.5
let mlo = vm
let mhi = vm + 1.5
set s_rat = "$&ra_t"
set s_rrt = "$&rr_t"
set s_alo = "$&alo"
set s_ahi = "$&ahi"
set s_rlo = "$&rlo"
set s_rhi = "$&rhi"
set s_mlo = "$&mlo"
set s_mhi = "$&mhi"
* 2) bisect each replica's gate voltage for R = 10 GOhm (AZ and the amplifier's reset) and
*    10 TOhm (RST) x rsw_scale; the NMOS replica conducts more as its gate rises
repeat 28
  let am = ($s_alo + $s_ahi)/2
  let rm = ($s_rlo + $s_rhi)/2
  let mm = ($s_mlo + $s_mhi)/2
  set s_am = "$&am"
  set s_rm = "$&rm"
  set s_mm = "$&mm"
  alter VRGA dc = $s_am
  alter VRGR dc = $s_rm
  alter VRGM dc = $s_mm
  op
  let ia = abs(i(VRAD) - i(VRAZ))
  let ir = abs(i(VRRD) - i(VRRZ))
  let im = abs(i(VMRD) - i(VMRZ))
  if 0.01/im < $s_rat
    set s_mhi = "$s_mm"
  else
    set s_mlo = "$s_mm"
  end
  if 0.01/ia < $s_rat
    set s_alo = "$s_am"
  else
    set s_ahi = "$s_am"
  end
  if 0.01/ir < $s_rrt
    set s_rlo = "$s_rm"
  else
    set s_rhi = "$s_rm"
  end
end
alter VAZN dc = $s_am
alter VRG dc = $s_rm
alter VAR dc = $s_mm
alter VRGA dc = $s_am
alter VRGR dc = $s_rm
alter VRGM dc = $s_mm
op
let r_az_g = 0.01/abs(i(VRAD) - i(VRAZ))/1e9
let r_rst_t = 0.01/abs(i(VRRD) - i(VRRZ))/1e12
let vbal = 1000*abs(v(xcol.xcmp.gc) - v(xcol.xcmp.out1))
let vbal_r = 1000*abs(v(xcol.xcmp.gr) - v(xcol.xcmp.d1))
echo "vbal_err_mv = $&vbal"
echo "vbal_err_ramp_side_mv = $&vbal_r"
echo "r_az_gohm = $&r_az_g"
echo "r_rst_tohm = $&r_rst_t"
let r_amp_g = 0.01/abs(i(VMRD) - i(VMRZ))/1e9
let vamp = 1000*abs(v(xcol.xamp.inn) - v(xcol.xamp.aout))
echo "r_amp_rst_gohm = $&r_amp_g"
echo "amp_hold_err_mv = $&vamp"
let fd_dc = v(xcol.xpix.fd)
echo "fd_dc_v = $&fd_dc"
* 3) output noise spectrum at the first-stage output
noise v(xcol.xcmp.out1) VVRD dec 20 1 10g
* the current plot is the integrated noise (unweighted, not a figure); the spectrum plot is
* the one before it
setplot previous
wrdata noise_out.txt onoise_spectrum

* 4) FD -> out1 gain
ac dec 20 1 10g
let h = mag(v(xcol.xcmp.out1)/v(xcol.xpix.fd))
wrdata gain.txt h
meas ac h30k find h at=30k > /dev/null
echo "gain_fd_out1_30k = $&h30k"
.endc
.end
