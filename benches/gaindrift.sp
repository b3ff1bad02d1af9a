* gaindrift: FD-to-code gain at both ends of the temperature range
.include ../cells/serlume_top.spice
.include pd_model.inc

.param t4=1 t3=1 t2=0 t1=1 t0=0
.param qph=0.65f

VA VDDA 0 {vdd}
VD VDDD 0 {vddd}
* IREF: 1.00 uA into the pin with a cascoded source's 1 GOhm
II VDDA IREF 1u
RIREF VDDA IREF 1G
VVRD VRDS 0 2.2
RVRD VRDS VRD 100
VVRDT VRD_T 0 2.2
VVSEL VRD_SEL 0 0
* trim pins: static levels through 1 kOhm
VT0 T0S 0 {t0*vddd}
RT0 T0S T0 1k
VT1 T1S 0 {t1*vddd}
RT1 T1S T1 1k
VT2 T2S 0 {t2*vddd}
RT2 T2S T2 1k
VT3 T3S 0 {t3*vddd}
RT3 T3S T3 1k
VT4 T4S 0 {t4*vddd}
RT4 T4S T4 1k

* sequencer lines, 1.2 V with 200 ps edges through 1 kOhm: AZ 0..90, STEP 93..162 and from
* 265, RAMP_RST low 98..162 (reset ramp) and from 270 (signal ramp)
VAZI AZS 0 PWL(0 {vddd} 1000n {vddd} 1000.2n 0)
RAZI AZS AZ_IN 1k
VSTP STS 0 PWL(0 0 1030n 0 1030.2n {vddd} 1720n {vddd} 1720.2n 0 2750n 0 2750.2n {vddd})
RSTP STS STEP 1k
VRR RRS 0 PWL(0 {vddd} 1080n {vddd} 1080.2n 0 1720n 0 1720.2n {vddd} 2800n {vddd} 2800.2n 0)
RRR RRS RAMP_RST 1k
* gain x1: BYP, SB, SC high; the amplifier's reset 0..60, as the sequencer gives it
VARI ARS 0 PWL(0 {vddd} 700n {vddd} 700.2n 0)
RARI ARS AMP_RST_IN 1k
VGXI GXS 0 {vddd}
RBYI GXS BYP_IN 1k
RSBI GXS SB_IN 1k
RSCI GXS SC_IN 1k
* row driver, 0/VDDA with 30 ns edges through 1 kOhm: RG_N low 0..40, SEL high, the shutter
* TX pulse during the reset (counts 5..30), the signal TX 172..202
VRG RGS 0 PWL(0 0 500n 0 530n {vdd})
RRG RGS RG_N 1k
VSEL SELS 0 {vdd}
RSEL SELS SEL 1k
VTX TXS 0 PWL(0 0 150n 0 180n {vdd} 370n {vdd} 400n 0 1820n 0 1850n {vdd} 2090n {vdd} 2120n 0)
RTX TXS TX 1k
* exposure 0.6..1.6 us
xpd PD TX 0 pd_model iph={qph/1u} texp=1u tstart=600n

xa PD VRD VRD_T VRD_SEL RG_N TX SEL IREF AZ_IN RAMP_RST STEP AMP_RST_IN BYP_IN SB_IN SC_IN T0 T1 T2 T3 T4
+ CMP RAMP VDDA VDDD 0 serlume_analog

.control
* FD's name in the run's netlist: benches/gaindrift.py writes it on this line
set fd = xa.xcol.xpix.fd
save v(CMP) v(RAMP) v(VDDD) v(xa.COL) v($fd)
let t_r1 = 1080e-9
let t_r1end = 1720e-9
let t_r2 = 2800e-9
foreach k 1 2
  if $k = 1
    set tc = -20
    set tn = cold
  else
    set tc = 85
    set tn = hot
  end
  reset
  option temp = $tc
  * Run to count 790, 200 counts past DONE: the schematic's FD (3.9 fF) takes the same charge as
  * a step of about 180 mV, whose signal crossing comes near count 670.
  tran 0.5n 8000n 0 2n
  let half = v(VDDD)[0]/2
  * crossings: CMP's rise after each ramp's blanking (10 counts)
  let from_r = t_r1 + 100e-9
  let from_s = t_r2 + 100e-9
  meas tran t_cr_$k when v(CMP)=$&half rise=1 from=$&from_r to=$&t_r1end > /dev/null
  meas tran t_cs_$k when v(CMP)=$&half rise=1 from=$&from_s to=8000n > /dev/null
  * the FD step (before TX and after it has settled) and the column at each CMP edge
  meas tran fd_a_$k find v($fd) at=1720n > /dev/null
  meas tran fd_b_$k find v($fd) at=2620n > /dev/null
  let t_cr = t_cr_$k
  let t_cs = t_cs_$k
  meas tran col_r_$k find v(xa.COL) at=$&t_cr > /dev/null
  meas tran col_s_$k find v(xa.COL) at=$&t_cs > /dev/null
  * ramp start levels (just before each release) and the signal ramp at count 10
  let t_h1 = t_r1 - 2e-9
  let t_h2 = t_r2 - 2e-9
  meas tran ramp_h1_$k find v(RAMP) at=$&t_h1 > /dev/null
  meas tran ramp_h2_$k find v(RAMP) at=$&t_h2 > /dev/null
  meas tran ramp_s10_$k find v(RAMP) at=$&from_s > /dev/null
  meas tran ramp_cs_$k find v(RAMP) at=$&t_cs > /dev/null
  meas tran ramp_cr_$k find v(RAMP) at=$&t_cr > /dev/null
  let n_r = (t_cr - t_r1)/10e-9
  let n_s = (t_cs - t_r2)/10e-9
  let code = n_s - n_r
  let dfd = fd_a_$k - fd_b_$k
  let dcol = col_r_$k - col_s_$k

  * split the code: code = (D_s - D_r)/s_eff with D the ramp's drop at its CMP edge, and
  * D_s - D_r = dcol + held - (e_s - e_r), e the ramp minus the column at the CMP edge
  let held = ramp_h2_$k - ramp_h1_$k
  let dram = (ramp_h2_$k - ramp_cs_$k) - (ramp_h1_$k - ramp_cr_$k)
  let de = (ramp_cs_$k - col_s_$k) - (ramp_cr_$k - col_r_$k)
  let s_eff = dram/code
  let s_lin = (ramp_s10_$k - ramp_cs_$k)/(n_s - 10)
  let code100 = code*0.1/dfd
  let asf = dcol/dfd
  let path = 1 + (held - de)/dcol
  let start = s_eff/s_lin
  let s_mv = s_lin*1e3
  let de_mv = de*1e3
  let held_mv = held*1e3
  let dfd_mv = dfd*1e3
  echo "gaindrift: $tc C: counts reset $&n_r signal $&n_s, code $&code, FD step $&dfd_mv mV"
  echo "code_100mv_$tn = $&code100"
  echo "a_sf_$tn = $&asf"
  echo "slope_mv_$tn = $&s_mv"
  echo "ramp_start_$tn = $&start"
  echo "cmp_edge_diff_mv_$tn = $&de_mv"
  echo "held_diff_mv_$tn = $&held_mv"
  set g_$k = "$&code100"
  set a_$k = "$&asf"
  set s_$k = "$&s_lin"
  set r_$k = "$&start"
  set p_$k = "$&path"
end

* drifts from -20 C to 85 C, each as its share of the gain's (a faster ramp lowers the gain)
let gdr = ($g_2/$g_1 - 1)*100
let adr = ($a_2/$a_1 - 1)*100
let sdr = ($s_1/$s_2 - 1)*100
let rdr = ($r_1/$r_2 - 1)*100
let pdr = ($p_2/$p_1 - 1)*100
echo "gain_drift_pct = $&gdr"
echo "a_sf_drift_pct = $&adr"
echo "slope_drift_pct = $&sdr"
echo "ramp_start_drift_pct = $&rdr"
echo "cmp_drift_pct = $&pdr"
.endc
.end
