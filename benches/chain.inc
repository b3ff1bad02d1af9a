* chain.inc: the whole chain for a transistor conversion
.include ../cells/serlume_top.spice
.include logic_cosim.inc
.include pd_model.inc

* FD and the photodiode node hold far less charge than ngspice's default charge tolerance (1e-14 C),
* so their truncation error went unchecked and the dark offset moved with the maximum step (14.3 to
* 15.9 LSB at tt). 1e-17 C brings them under the error control: on the extracted column the dark
* offset at tt is 6.266, 6.231 and 6.252 LSB at a 2, 1 and 0.5 ns maximum step.
.option chgtol=1e-17

.param trim_mode=0 long=0
* column gain: code 0..3 (x1, x2, x4, x8) on GAIN1 GAIN0; gain_b from tgain on, a change between
* conversions (the logic takes the pins at START)
.param gain=0 gain_b=-1 tgain=1
.param t4=1 t3=0 t2=0 t1=0 t0=0
* reset drain: the chip's level; in trim mode VRD_T is the second reset's level
.param vrd_hi=2.2 vrd_lo=2.2 vrd_lo2=2.2
* photo charge collected by the photodiode over 1 us before the transfer
* (0.65 fC: about 100 mV on the drawn column's FD at typical, whose wiring makes C_FD about
* 6.5 fF; the conv bench prints the step it measures)
.param qph=0.65f
* further conversions start every tstart2 - tstart (trim pairs, sequences); VRD_T moves to vrd_lo2
* before the second
.param tstart=100n tstart2=1 tstop=6.3u

VA VDDA 0 {vdd}
VD VDDD 0 {vddd}
* IREF: 1.00 uA from the chip's bias into the pin, with a cascoded source's output resistance (1 GOhm)
II VDDA IREF 1u
RIREF VDDA IREF 1G
* reset drain and the tester's second level, each through the chip's 100 ohm line
VVRD VRDS 0 {vrd_hi}
RVRD VRDS VRD 100
VVRDT VRDTS 0 PWL(0 {vrd_lo} {tstart2-100n} {vrd_lo} {tstart2-90n} {vrd_lo2})
RVRDT VRDTS VRD_T 100
* trim pins: static 1.2 V levels from fuses, through 1 kOhm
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
* logic reset released at 40 ns, START a 20 ns pulse at tstart and every tstart2 - tstart after; mode
* pins static
VRST RSTS 0 PWL(0 0 40n 0 40.2n {vddd})
RRST RSTS RST_N 1k
VSTART STARTS 0 PULSE(0 {vddd} {tstart} 0.2n 0.2n 19.8n {tstart2 - tstart})
RSTART STARTS START 1k
VTM TMS 0 {trim_mode*vddd}
RTM TMS TRIM_MODE 1k
VLONG LONGS 0 {long*vddd}
RLONG LONGS LONG 1k
VG0 G0S 0 PWL(0 {(gain - 2*floor(gain/2))*vddd} {tgain} {(gain - 2*floor(gain/2))*vddd}
+ {tgain+0.2n} {(gain_b < 0 ? gain - 2*floor(gain/2) : gain_b - 2*floor(gain_b/2))*vddd})
RG0 G0S GAIN0 1k
VG1 G1S 0 PWL(0 {floor(gain/2)*vddd} {tgain} {floor(gain/2)*vddd}
+ {tgain+0.2n} {(gain_b < 0 ? floor(gain/2) : floor(gain_b/2))*vddd})
RG1 G1S GAIN1 1k

xlogic RST_N START TRIM_MODE LONG CMP GAIN0 GAIN1 RG_NL TXL SEL AZ_IN RAMP_RST STEP VRD_SEL
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 NEG OVF DONE AMP_RST_IN BYP_IN SB_IN SC_IN
+ serlume_logic
xa PD VRD VRD_T VRD_SEL RG_N TX SEL IREF AZ_IN RAMP_RST STEP AMP_RST_IN BYP_IN SB_IN SC_IN T0 T1 T2 T3 T4
+ CMP RAMP VDDA VDDD 0 serlume_analog
* Row driver's power-on reset: RG_N low until 20 ns, in series with the logic's request. An idle FD
* has no DC path, and some mismatch samples then found no operating point; the conversion's own reset
* sets FD again.
VPOR RG_N RG_NL PWL(0 {-vdd} 20n {-vdd} 50n 0)
* Row driver's shutter pulse on TX during the first reset, in series with the logic's request: it
* leaves the PD node where every frame's transfer leaves it. The exposure runs from 0.6 to 1.6 us.
.param tshut=180n
VSHUT TX TXL PWL(0 0 {tshut} 0 {tshut+30n} {vdd} {tshut+220n} {vdd} {tshut+250n} 0)
xpd PD TX 0 pd_model iph={qph/1u} texp=1u tstart=600n
* Conversions in sequence: the photodiode model's TX-side node (0.1 fF on 10 TOhm) keeps the level
* where each transfer leaves it, and the next TX pulse shares charge with FD by the change, a
* pedestal that would differ from conversion to conversion (a bench artefact: an empty pinned
* photodiode returns to its own potential). The node's level just after the shutter pulse is sampled
* (START + 0.34 us, while the first reset holds FD at VRD), and set again at the same point of every
* later conversion, so that each conversion of a sequence runs on from the first one's state. The
* set must fall inside the reset (RG_N low to START + 0.40 us): a set while FD floats couples into
* FD through TX, and a level set before START moved again as the reset pulled FD to VRD; with a
* 1 MOhm switch into 10 fF the sample had settled to 98% only (doc/failures.md).
EPDS pd_sense 0 PD 0 1
SPDS pd_sense pd_held pd_sample 0 pd_switch
CPDH pd_held 0 10f
VPDS pd_sample 0 PWL(0 0 {tshut+260n} 0 {tshut+261n} 1 {tshut+300n} 1 {tshut+301n} 0)
EPDH pd_fix 0 pd_held 0 1
VPDC pd_set 0 PULSE(0 1 {tstart2 + tshut + 260n - tstart} 1n 1n 40n {tstart2 - tstart})
SPD PD pd_fix pd_set 0 pd_switch
.model pd_switch sw vt=0.5 vh=0.1 ron=1k roff=1e16
