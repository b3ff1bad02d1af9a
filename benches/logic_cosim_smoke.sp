* logic_cosim_smoke: the logic in d_cosim alone
.include logic_cosim.inc

VDDREF vref 0 {vddd}
* the 100 MHz clock is a digital ring inside the logic (benches/logic_cosim.inc), rising at 5.07 ns + k*10 ns
* reset released at 50 ns; START rises at 102 ns (between the edges at 95 and 105 ns): the
* synchroniser sees it at 105 and 115 ns, the conversion's count 0 starts at 125 ns
VRST rst_s 0 PWL(0 0 50n 0 51n {vddd})
RRST rst_s RST_N 1k
VST st_s 0 PWL(0 0 102n 0 103n {vddd} 300n {vddd} 301n 0)
RST st_s START 1k
VTRIM trim_s 0 0
RTRIM trim_s TRIM_MODE 1k
VLONG long_s 0 0
RLONG long_s LONG 1k
* CMP: reset ramp released at count 78 = 905 ns: rises at 905 + 305 = 1210 ns, falls after
* the ramp reset (1560 ns); signal ramp released at count 250 = 2625 ns: rises at
* 2625 + 1305 = 3930 ns. 1 ns edges (lvlshift edge <= 2 ns), 2 kOhm source.
VCMP cmp_s 0 PWL(0 0 1210n 0 1211n {vddd} 1560n {vddd} 1561n 0 3930n 0 3931n {vddd})
RCMP cmp_s CMP 2k

XLOGIC RST_N START TRIM_MODE LONG CMP RG_N TX SEL AZ RAMP_RST STEP VRD_SEL
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 NEG OVF DONE serlume_logic

* loads: row lines (pixel gates + row wire, estimated) and logic pins (estimated)
CRG RG_N 0 50f
CTX TX 0 50f
CSEL SEL 0 50f
CAZ AZ 0 10f
CRR RAMP_RST 0 10f
CSTP STEP 0 10f
CVRD VRD_SEL 0 10f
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
tran 0.5n 6.3u
* read the outputs at the last point (6.3 us, after DONE) without .meas, which would print each
* bit as a figure
let n = length(time) - 1
let th = v(vref)[n]/2
let code = (v(code0)[n] gt th) + 2*(v(code1)[n] gt th) + 4*(v(code2)[n] gt th) + 8*(v(code3)[n] gt th) + 16*(v(code4)[n] gt th) + 32*(v(code5)[n] gt th) + 64*(v(code6)[n] gt th) + 128*(v(code7)[n] gt th) + 256*(v(code8)[n] gt th) + 512*(v(code9)[n] gt th)
let neg = v(neg)[n] gt th
let ovf = v(ovf)[n] gt th
* DONE's first crossing of VDDD/2: earliest time point with DONE above it
let tdone = vecmin(time + 1 - (v(done) gt th))
let done_us = (tdone - 125n)*1e6
echo "cosim_code = $&code"
echo "cosim_neg = $&neg"
echo "cosim_ovf = $&ovf"
echo "cosim_done_us = $&done_us"
.endc
.end
