* rampac: loop gain of the ramp integrator
VA   VDDA 0 {vdd}
VIR  VIRS 0 {vdd}
IIR  VIRS IREF 1u
RIR  VIRS IREF 100meg
XBIAS IREF VBN VBNC VBC VBO VBNCOL VBNCCOL VBPCOL VBNKCOL VBNTCOL VDDA 0 bias
* rampcore's control lines as its shifters leave them mid-ramp: reset open (RS=0, RS_N=VDDA), step
* applied (ST=VDDA, ST_N=0), code 16 (TN4 low = MSB on, TN3..TN0 high); static, through 1 k
RRS  RS   0    1k
RRSN RS_N VDDA 1k
RST  ST   VDDA 1k
RSTN ST_N 0    1k
RT0  TN0  VDDA 1k
RT1  TN1  VDDA 1k
RT2  TN2  VDDA 1k
RT3  TN3  VDDA 1k
RT4  TN4  0    1k
* the full rampgen, held in reset with the step applied (its own shifters from 1.2 V logic through 1 k):
* it brings rampgen's file (and rampcore in it) into the run, and its held level is echoed beside the open
* core's DC point to show that point sits 0.3 V under the level the ramp starts from
VDD  VDDD 0 {vddd}
RHR  HRST VDDD 1k
RHS  HSTP VDDD 1k
RH0  HT0 0 1k
RH1  HT1 0 1k
RH2  HT2 0 1k
RH3  HT3 0 1k
RH4  HT4 VDDD 1k
XREF HRAMP HRST HSTP HT0 HT1 HT2 HT3 HT4 VBN VBNC VBC VBO VDDA VDDD 0 rampgen
XCLH HRAMP 0 cap_cmim w=115.3u l=115.3u                  $ 20 pF load of the held rampgen
* the core whose loop is opened
XCORE RAMP CB X RS RS_N ST ST_N TN0 TN1 TN2 TN3 TN4 VBN VBNC VBC VBO VDDA 0 rampcore
VINJ CB RAMP DC 0 AC 1                                   $ Middlebrook voltage injection
XCL  RAMP 0 cap_cmim w=115.3u l=115.3u                   $ 20 pF: rampbuf's load on the integrator's output
* DC-only loop closure (bench break circuitry): X -> 0.3 V -> 1e12 H -> RAMP
VOFS XDC  X DC -0.3
LDC  XDC  RAMP 1e12
.control
save v(RAMP) v(CB) v(X) v(HRAMP)
op
let vr = v(RAMP)
let vx = v(X)
let vh = v(HRAMP)
echo "op: open core RAMP $&vr V, X $&vx V; held level of the full rampgen $&vh V"
ac dec 40 1 1g
let t = -v(RAMP)/v(CB)
let tdb = db(t)
let tph = 180/pi*cph(t)
let a = -v(RAMP)/v(X)
let adb = db(a)
let dc_gain_db = adb[0]
* unity crossing: first point where |T| falls below 1, interpolated in log f
let above = tdb ge 0
let n = mean(above)*length(above)
let f = frequency
let ugf_hz = 0
let pm_deg = 0
if n lt 1
* no point of the loop gain reaches 0 dB: the loop has no gain at its operating point (a latched
* or dead loop), so it has no phase margin: the figure is 0 and the row fails
  echo "rampac: the loop gain never reaches 0 dB at this operating point: no phase margin"
else
  let i1 = n - 1
  let f1 = real(f[i1])
  let f2 = real(f[n])
  let g1 = tdb[i1]
  let g2 = tdb[n]
  let ugf_hz = exp(ln(f1) + (ln(f2) - ln(f1))*g1/(g1 - g2))
  let p1 = tph[i1]
  let p2 = tph[n]
  let ph_ugf = p1 + (p2 - p1)*g1/(g1 - g2)
  let pm_deg = 180 + ph_ugf
end
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"
.endc
.end
