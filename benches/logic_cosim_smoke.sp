* logic_cosim_smoke: the logic in d_cosim alone
.include logic_cosim.inc

VDDREF vref 0 {vddd}
* the 100 MHz clock is a digital ring inside the logic (benches/logic_cosim.inc), rising at 5.07 ns + k*10 ns
* reset released at 50 ns; START rises at 102 ns (between the edges at 95 and 105 ns): the
* synchroniser sees it at 105 and 115 ns, the conversion's count 0 starts at 125 ns. The second
* START rises at 6402 ns, so that its count 0 starts at 6425 ns.
VRST rst_s 0 PWL(0 0 50n 0 51n {vddd})
RRST rst_s RST_N 1k
VST st_s 0 PWL(0 0 102n 0 103n {vddd} 300n {vddd} 301n 0 6402n 0 6403n {vddd} 6600n {vddd} 6601n 0)
RST st_s START 1k
VTRIM trim_s 0 0
RTRIM trim_s TRIM_MODE 1k
VLONG long_s 0 0
RLONG long_s LONG 1k
* GAIN: x1 for the first conversion, x8 (11) from 6.2 us, between DONE and the second START
VG0 gain0_s 0 PWL(0 0 6200n 0 6201n {vddd})
RG0 gain0_s GAIN0 1k
VG1 gain1_s 0 PWL(0 0 6200n 0 6201n {vddd})
RG1 gain1_s GAIN1 1k
* CMP, first conversion: reset ramp released at count 98 = 1105 ns, rises 105 ns later at 1210 ns
* and falls after the ramp reset (count 162 = 1745 ns); signal ramp released at count 270 =
* 2825 ns, rises 1105 ns later at 3930 ns, 100 counts further in, and falls after DONE.
* Second conversion, x8: AZ's end and all after it 30 counts later (T_HGA), the signal ramp 40 more
* (T_HG): reset ramp released at count 128 = 7705 ns, rises at 8010 ns and falls after its reset
* (count 192 = 8345 ns); the signal ramp from count 340 = 9825 ns never crosses; DONE at count 660
* = 13025 ns.
* 1 ns edges (lvlshift edge <= 2 ns), 2 kOhm source.
VCMP cmp_s 0 PWL(0 0 1210n 0 1211n {vddd} 1760n {vddd} 1761n 0 3930n 0 3931n {vddd}
+ 6100n {vddd} 6101n 0 8010n 0 8011n {vddd} 8360n {vddd} 8361n 0)
RCMP cmp_s CMP 2k

XLOGIC RST_N START TRIM_MODE LONG CMP GAIN0 GAIN1 RG_N TX SEL AZ RAMP_RST STEP VRD_SEL
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 NEG OVF DONE AMP_RST BYP SB SC
+ serlume_logic

* loads: row lines (pixel gates + row wire, estimated), gaindrv's inputs and logic pins (estimated)
CRG RG_N 0 50f
CTX TX 0 50f
CSEL SEL 0 50f
CAZ AZ 0 10f
CRR RAMP_RST 0 10f
CSTP STEP 0 10f
CVRD VRD_SEL 0 10f
CARST AMP_RST 0 10f
CBYP BYP 0 10f
CSB SB 0 10f
CSC SC 0 10f
CDN DONE 0 5f
CNEG NEG 0 5f
COVF OVF 0 5f
CC0 CODE0 0 5f
CC1 CODE1 0 5f
CC2 CODE2 0 5f
CC3 CODE3 0 5f
CC4 CODE4 0 5f
CC5 CODE5 0 5f
CC6 CODE6 0 5f
CC7 CODE7 0 5f
CC8 CODE8 0 5f
CC9 CODE9 0 5f

.control
save v(vref) v(done) v(neg) v(ovf) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
save v(amp_rst) v(byp) v(sb) v(sc)
tran 0.5n 13.4u
* Read each result over 100 ns while DONE holds it, without .meas, which would print each bit as
* a figure. A value that moves inside its window reads -1.
let th = v(vref)[0]/2
let codes = (v(code0) gt th) + 2*(v(code1) gt th) + 4*(v(code2) gt th) + 8*(v(code3) gt th) + 16*(v(code4) gt th) + 32*(v(code5) gt th) + 64*(v(code6) gt th) + 128*(v(code7) gt th) + 256*(v(code8) gt th) + 512*(v(code9) gt th)
let negs = v(neg) gt th
let ovfs = v(ovf) gt th

* first conversion, x1: 6.2 to 6.3 us
let w = (time ge 6.2u) * (time le 6.3u)
let hi = vecmax(codes * w)
let lo = vecmin(codes * w + 2048 * (1 - w))
let code = hi * (hi eq lo) - (hi ne lo)
let hi = vecmax(negs * w)
let lo = vecmin(negs * w + 2 * (1 - w))
let neg = hi * (hi eq lo) - (hi ne lo)
let hi = vecmax(ovfs * w)
let lo = vecmin(ovfs * w + 2 * (1 - w))
let ovf = hi * (hi eq lo) - (hi ne lo)

* second conversion, x8, signal ramp without a crossing: 13.2 to 13.3 us
let w = (time ge 13.2u) * (time le 13.3u)
let hi = vecmax(codes * w)
let lo = vecmin(codes * w + 2048 * (1 - w))
let ovf_code = hi * (hi eq lo) - (hi ne lo)
let hi = vecmax(ovfs * w)
let lo = vecmin(ovfs * w + 2 * (1 - w))
let ovf_flag = hi * (hi eq lo) - (hi ne lo)

* DONE's first crossing of VDDD/2: earliest time point with DONE above it
let tdone = vecmin(time + 1 - (v(done) gt th))
let done_us = (tdone - 125n)*1e6
* AMP_RST: held through the x1 conversion (the stage parked, its reset closed), and its fall in
* the x8 one, given from that conversion's START (6.3 us after the first, so that the figure reads
* as the first conversion's count 60 would)
let w = (time gt 102n) * (time lt 6300n)
let amp_held = vecmin(v(amp_rst) * w + 2 * th * (1 - w)) gt th
let tamp = vecmin(time + 1 - (v(amp_rst) lt th) * (time gt 6402n))
let amp_rst_us = (tamp - 6300n)*1e6
echo "cosim_code = $&code"
echo "cosim_neg = $&neg"
echo "cosim_ovf = $&ovf"
echo "cosim_done_us = $&done_us"
echo "cosim_amp_rst_us = $&amp_rst_us"
echo "cosim_amp_rst_x1_held = $&amp_held"
echo "cosim_ovf_code = $&ovf_code"
echo "cosim_ovf_flag = $&ovf_flag"
.endc
.end
