* powerup: ramp generator from a cold start
.include ../cells/serlume_top.spice
.include pd_model.inc

.param tramp=10u tper=2u trst=0.8u

* supplies, reset drain and IREF from 0
VA VDDA 0 PWL(0 0 {tramp} {vdd})
VD VDDD 0 PWL(0 0 {tramp} {vddd})
II VDDA IREF PWL(0 0 {tramp} 1u)
RIREF VDDA IREF 1G
VVRD VRDS 0 PWL(0 0 {tramp} 2.2)
RVRD VRDS VRD 100
RVRDT VRDS VRD_T 100

* logic levels follow VDDD: AZ idle high, STEP low, code 16, RAMP_RST a pulse train
VPER PER 0 PULSE(1 0 {trst} 10n 10n {tper-trst-20n} {tper})
BRR RRS 0 V = v(VDDD) * v(PER)
RRR RRS RAMP_RST 1.5k
BAZ AZS 0 V = v(VDDD)
RAZ AZS AZ_IN 1.5k
* gain x1 and the amplifier's reset closed, as the logic holds them while idle
RARI AZS AMP_RST_IN 1.5k
RBYI AZS BYP_IN 1.5k
RSBI AZS SB_IN 1.5k
RSCI AZS SC_IN 1.5k
RSTP STEP 0 1.5k
RSEL VRD_SEL 0 1.5k
BT4 T4S 0 V = v(VDDD)
RT4 T4S T4 1k
RT3 T3 0 1k
RT2 T2 0 1k
RT1 T1 0 1k
RT0 T0 0 1k

* row lines idle: RG_N at VDDA (reset off), TX and SEL low; no photo charge
BRG RGS 0 V = v(VDDA)
RRG RGS RG_N 1k
RTX TX 0 1k
RSL SEL 0 1k
xpd PD TX 0 pd_model iph=0 texp=1u tstart=1u

xa PD VRD VRD_T VRD_SEL RG_N TX SEL IREF AZ_IN RAMP_RST STEP AMP_RST_IN BYP_IN SB_IN SC_IN T0 T1 T2 T3 T4
+ CMP RAMP VDDA VDDD 0 serlume_analog

.control
save v(ramp)
tran 5n 60u uic
let n = 30
let slope = vector(30)
let held = vector(30)
let k = 0
while k lt n
  let t_rel = k * 2u + 0.8u
  let t_a = t_rel + 0.3u
  let t_b = t_rel + 1.1u
  meas tran v_held find v(ramp) at=$&t_rel
  meas tran v_a find v(ramp) at=$&t_a
  meas tran v_b find v(ramp) at=$&t_b
  let held[k] = v_held
  let slope[k] = (v_a - v_b) / 0.8u
  let k = k + 1
end
let last = n - 1
let ready = 0
let k = 0
while k lt n
  let err_slope = abs(slope[k] / slope[last] - 1)
  let err_held = abs(held[k] - held[last])
  let bad = (err_slope gt 1e-3) + (err_held gt 1e-3)
  if bad gt 0
    let ready = (k + 1) * 2u + 0.8u
  end
  let k = k + 1
end
* the run must end settled: the last three ramps agree within 0.01%
let tail = abs(slope[last - 2] / slope[last] - 1)
let ready_us = ready * 1e6
let slope_mv = slope[last] * 10n * 1000
let tail_ppm = tail * 1e6
echo "powerup_ready_us = $&ready_us"
echo "powerup_slope_mv_per_count = $&slope_mv"
echo "powerup_tail_ppm = $&tail_ppm"
.endc
.end
