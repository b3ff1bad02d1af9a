* ramp: ramp generator and rampbuf transient
.param b0=0 b1=0 b2=0 b3=0 b4=1
VA   VDDA 0 {vdd}                    $ bias + rampgen supply (measured)
VAZ  VDDAZ 0 {vdd}                   $ azdrv supply (measured apart)
VD   VDDD 0 {vddd}
* IREF: the chip's 1 uA with 100 MEG in parallel, from its own supply so VA measures only this IP
VIR  VIRS 0 {vdd}
IIR  VIRS IREF 1u
RIR  VIRS IREF 100meg
XBIAS IREF VBN VBNC VBC VBO VBNCOL VBNCCOL VBPCOL VBNKCOL VBNTCOL VDDA 0 bias
XRAMP RAMP RST STP T0 T1 T2 T3 T4 VBN VBNC VBC VBO VDDA VDDD 0 rampgen
* rampbuf carries the integrator's 20 pF load and its own 20 pF hold on its output
XBUF RAMP BUF VBN VBNC VDDA 0 rampbuf
* the other columns: the analog top's stand-in for 39 of them (comparators and sinks), released with AZ
* below, on their own supply so that VA measures only this IP
.include ../cells/other_columns.spice
VOTH VDDO 0 {vdd}
XOTH BUF AZ AZ_N VBNCOL VBNCCOL VBNKCOL VBNTCOL VDDO 0 other_columns
* logic drivers: 1.2 V, 200 ps edges, 1 k source impedance
VRST RSTS 0 PWL(0 {vddd} 2.0799u {vddd} 2.0801u 0 2.7199u 0 2.7201u {vddd} 3.7999u {vddd} 3.8001u 0 17.8999u 0 17.9001u {vddd})
RRST RSTS RST 1k
VSTP STPS 0 PWL(0 0 1.9999u 0 2.0001u {vddd} 2.7199u {vddd} 2.7201u 0 3.7199u 0 3.7201u {vddd} 17.8999u {vddd} 17.9001u 0)
RSTP STPS STP 1k
VT0 T0S 0 {vddd*b0}
RT0 T0S T0 1k
VT1 T1S 0 {vddd*b1}
RT1 T1S T1 1k
VT2 T2S 0 {vddd*b2}
RT2 T2S T2 1k
VT3 T3S 0 {vddd*b3}
RT3 T3S T3 1k
VT4 T4S 0 {vddd*b4}
RT4 T4S T4 1k
* azdrv with its loads (20 pF per line). AZ is high at the start, as the sequencer holds it in reset,
* so that the columns' gates start from their balance: then one AZ pulse as in a conversion.
VAZI AZS 0 PWL(0 {vddd} 0.4999u {vddd} 0.5001u 0 1.2999u 0 1.3001u {vddd} 1.9999u {vddd} 2.0001u 0)
RAZI AZS AZI 1k
XAZ  AZI AZ AZ_N VDDAZ VDDD 0 azdrv
XCA  AZ 0 cap_cmim w=115.3u l=115.3u                     $ 20 pF: the other columns' AZ gates and wire
XCB  AZ_N 0 cap_cmim w=115.3u l=115.3u                   $ 20 pF on AZ_N
.options method=gear reltol=1e-4
.control
save v(RAMP) v(BUF) v(VDDAZ) i(VA) i(VAZ) i(VD)
* count n of the signal ramp sits at index 3800 + 10 n of the 1 ns grid (release at 3.8000 us). Each tran
* opens a new plot, so results pass between runs as shell variables.
foreach code 16 0 31
  if $code = 16
    alterparam b4 = 1
    alterparam b3 = 0
    alterparam b2 = 0
    alterparam b1 = 0
    alterparam b0 = 0
  end
  if $code = 0
    alterparam b4 = 0
  end
  if $code = 31
    alterparam b4 = 1
    alterparam b3 = 1
    alterparam b2 = 1
    alterparam b1 = 1
    alterparam b0 = 1
  end
  reset
  tran 1n 17.85u 0 5n
  linearize v(RAMP) v(BUF) v(VDDAZ) i(VA) i(VAZ) i(VD)
  let r = v(RAMP)
  let b = v(BUF)
  let v10 = r[3900]
  let vend = r[14680]
  let drop = v10 - vend
  let s = drop/1078*1e3
  echo "code $code: slope $&s mV per count, RAMP at count 10 $&v10 V, at count 1088 $&vend V"
  if $code = 16
    set s16 = "$&s"
    set wr_singlescale
    wrdata ramp_code16.txt v(RAMP) v(BUF)
    let vh1 = r[1990]
    let vs1 = r[2078]
    let vh2 = r[3710]
    let vs2 = r[3798]
    let st1 = (vs1 - vh1)*1e3
    let st2 = (vs2 - vh2)*1e3
    let rep = (vs2 - vs1)*1e6
    set step_mv = "$&st2"
    let bg = (b[3900] - b[14680])/drop
    set buf_gain = "$&bg"
    set step_repeat_uv = "$&rep"
    let seg = r[3900,14680]
    let k = vector(10781)
    let line = v10 - drop*k/10780
    let inl = vecmax(abs(seg - line))/abs(drop)*100
    set ramp_inl_pct = "$&inl"
    let ia = -i(VA)
    let iid = mean(ia[200,1200])*1e6
    let irp = mean(ia[3900,14680])*1e6
    set i_idle_ua = "$&iid"
    set i_ramp_ua = "$&irp"
    let id = -i(VD)
    let idd = mean(id[200,1200])*1e6
    * azdrv: energy of one AZ pulse (1.2-3.0 us holds both edges) spread over one 13.3 us row
    let paz = mean(-i(VAZ)[1200,3000]*v(VDDAZ)[1200,3000])*1.8e-6/13.3e-6*1e6
    set azdrv_uw = "$&paz"
    echo "code 16: held $&vh1 V, stepped $&vs1 V (step $&st1 mV); again held $&vh2 V, stepped $&vs2 V (step $&st2 mV)"
    echo "code 16: VDDD current with reset held $&idd uA"
    let c0 = r[3800]
    let c5 = r[3850]
    let c12 = r[3920]
    let dev0 = (c0 - (v10 + drop*10/1078))*1e3
    let dev5 = (c5 - (v10 + drop*5/1078))*1e3
    let dev12 = (c12 - (v10 - drop*2/1078))*1e3
    echo "code 16: ramp start against the end-point line extended back: count 0 $&dev0 mV, count 5 $&dev5 mV, count 12 $&dev12 mV"
  end
  if $code = 0
    set s0 = "$&s"
  end
  if $code = 31
    set s31 = "$&s"
    let sw = r[3798] - r[17800]
    let swp = ((r[17300] - r[17800])/50)/(drop/1078)*100
    set swing_v = "$&sw"
    set swing_slope_pct = "$&swp"
    let bdrop = b[3900] - b[14680]
    let bsw = b[3798] - b[17800]
    let bsp = ((b[17300] - b[17800])/50)/(bdrop/1078)*100
    set buf_swing_v = "$&bsw"
    set buf_slope_pct = "$&bsp"
    let b10 = b[3900]
    let b1400 = b[17800]
    echo "code 31: BUF at count 10 $&b10 V, at count 1400 $&b1400 V"
  end
end
* trim sweep: every code 0..31 from its own operating point (the trim pins are static in use), signal
* ramp slope over counts 20..120; increments between adjacent codes in units of the mean increment
set sks = ( )
foreach kc 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let q4 = floor($kc/16)
  let q3 = floor($kc/8) - 2*floor($kc/16)
  let q2 = floor($kc/4) - 2*floor($kc/8)
  let q1 = floor($kc/2) - 2*floor($kc/4)
  let q0 = $kc - 2*floor($kc/2)
  set v4 = "$&q4"
  set v3 = "$&q3"
  set v2 = "$&q2"
  set v1 = "$&q1"
  set v0 = "$&q0"
  alterparam b4 = $v4
  alterparam b3 = $v3
  alterparam b2 = $v2
  alterparam b1 = $v1
  alterparam b0 = $v0
  reset
  tran 1n 5.0u 0 5n
  linearize v(RAMP)
  let r = v(RAMP)
  let sc = (r[4000] - r[5000])/100*1e3
  set sks = ( $sks "$&sc" )
end
let skv = vector(32)
let kc = 0
foreach val $sks
  let skv[kc] = $val
  let kc = kc + 1
end
let stp = (skv[31] - skv[0])/31
let dk = (skv[1,31] - skv[0,30])/stp
let dmin = vecmin(dk)
let dmax = vecmax(dk)
echo "trim sweep, slope per code 0..31 (mV per count): $sks"
let lo = ($s0/$s16 - 1)*100
let hi = ($s31/$s16 - 1)*100
echo "slope_mid_mv = $s16"
echo "slope_min_mv = $s0"
echo "slope_max_mv = $s31"
echo "trim_span_pct_lo = $&lo"
echo "trim_span_pct_hi = $&hi"
echo "step_mv = $step_mv"
echo "step_repeat_uv = $step_repeat_uv"
echo "ramp_inl_pct = $ramp_inl_pct"
echo "swing_v = $swing_v"
echo "swing_slope_pct = $swing_slope_pct"
echo "buf_gain = $buf_gain"
echo "buf_swing_v = $buf_swing_v"
echo "buf_slope_pct = $buf_slope_pct"
echo "i_idle_ua = $i_idle_ua"
echo "i_ramp_ua = $i_ramp_ua"
echo "azdrv_uw = $azdrv_uw"
echo "trim_step_min_lsb = $&dmin"
echo "trim_step_max_lsb = $&dmax"
.endc
.end
