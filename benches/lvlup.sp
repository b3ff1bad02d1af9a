* lvlup: up-shifters at the mixed supply pairs
.include ../cells/lvlup.spice
.include ../cells/vrdmux.spice
.include ../cells/gaindrv.spice
.param pva=3.0 pvd=1.08
VA VDDA 0 {pva}
VD VDDD 0 {pvd}
VIN src 0 PULSE(0 {pvd} 20n 0.2n 0.2n 200n 400n)
RIN src IN 1k                                             $ logic source impedance
* --- azdrv with its real loads
XAZ IN AZ AZ_N VDDA VDDD 0 azdrv
XCAZ AZ 0 cap_cmim w=115.3u l=115.3u                      $ 20 pF: the other columns' AZ lines
XCAZN AZ_N 0 cap_cmim w=115.3u l=115.3u                   $ 20 pF on AZ_N
* this column's AZ switch gates (comparator: two transmission gates, two PMOS, sizes as drawn there ~1u/0.45u)
XG1 g1 AZ n1 0 sg13_hv_nmos w=1u l=0.45u ng=1
XG2 g1 AZ n1 0 sg13_hv_nmos w=1u l=0.45u ng=1
XG3 g1 AZ_N n1 VDDA sg13_hv_pmos w=1u l=0.4u ng=1
XG4 g1 AZ_N n1 VDDA sg13_hv_pmos w=1u l=0.4u ng=1
VG1 g1 0 2.2
VN1 n1 0 2.2
* --- stand-alone shifter with rampgen's RAMP_RST load: reset TG (NMOS 2u/0.45u on OUT, PMOS 4u/0.4u on OUT_N)
XLS IN R R_N VDDA VDDD 0 lvlup
XT1 t1 R  t2 0    sg13_hv_nmos w=2u l=0.45u ng=1
XT2 t1 R_N t2 VDDA sg13_hv_pmos w=4u l=0.4u ng=1
VT1 t1 0 1.7
VT2 t2 0 1.7
CWR R 0 10f                                               $ estimated wire load, ~40 um route in rampgen
CWRN R_N 0 10f                                            $ estimated wire load
* --- gaindrv with its real loads: every input on IN, each of its seven lines 5 pF (the columns'
* switch gates and the wire across the array, as on the macro's top level)
XGD IN IN IN IN GAR GB GBN GSB GSBN GSC GSCN VDDA VDDD 0 gaindrv
XCG1 GAR  0 cap_cmim w=57.7u l=57.7u                      $ 5 pF
XCG2 GB   0 cap_cmim w=57.7u l=57.7u                      $ 5 pF
XCG3 GBN  0 cap_cmim w=57.7u l=57.7u                      $ 5 pF
XCG4 GSB  0 cap_cmim w=57.7u l=57.7u                      $ 5 pF
XCG5 GSBN 0 cap_cmim w=57.7u l=57.7u                      $ 5 pF
XCG6 GSC  0 cap_cmim w=57.7u l=57.7u                      $ 5 pF
XCG7 GSCN 0 cap_cmim w=57.7u l=57.7u                      $ 5 pF
* --- vrdmux (its own shifter) into the pixel's reset drain
VVRD VRDS 0 2.3
RVRD VRDS VRD 1k                                          $ chip's VRD source impedance
VVRT VRTS 0 1.9
RVRT VRTS VRDT 1k                                         $ tester's VRD_T source impedance
XVRD VRD VRDT IN VPIX VDDA VDDD 0 vrdmux
XPR  FD VDDA VPIX VDDA sg13_hv_pmos w=0.5u l=0.5u ng=1    $ pixel reset PMOS, off (RG_N high)
CFD  FD 0 3f                                              $ FD (estimate, the pixel's own node)
CWP  VPIX 0 50f                                           $ estimated wire load: VRD_PIX line to the pixel
.options method=gear reltol=1e-4
.control
save v(IN) v(AZ) v(AZ_N) v(R) v(R_N) v(xaz.q) v(xvrd.sh) v(VPIX) v(GAR) v(GBN)
* crossings are counted on a 10 ps grid (no .meas: its lines would print as figures):
* first crossing of s through th, rising (up) or falling (dn), inside the window [a, b)
define tup(s, t, th, a, b) a + mean((t ge a)*(t lt b)*(s lt th))*length(t)*1e-11
define tdn(s, t, th, a, b) a + mean((t ge a)*(t lt b)*(s gt th))*length(t)*1e-11
* accumulators are shell variables: every tran opens a new plot with its own vectors
set dmax = 0
set emax = 0
set ok = 1
set smax = 0
foreach va 3.0 3.6
  foreach vd 1.08 1.32
    alterparam pva = $va
    alterparam pvd = $vd
    reset
    tran 0.01n 420n 0 0.1n
    linearize v(IN) v(AZ) v(AZ_N) v(R) v(R_N) v(xaz.q) v(xvrd.sh) v(VPIX) v(GAR) v(GBN)
    let hd = $vd/2
    let ha = $va/2
    let lo = 0.1*$va
    let hi = 0.9*$va
    * IN rises at 20 ns, falls at 220 ns: windows [15, 215) and [215, 415) ns
    let ti1 = tup(v(IN), time, hd, 15e-9, 215e-9)
    let ti2 = tdn(v(IN), time, hd, 215e-9, 415e-9)
    let tq1 = tup(v(xaz.q), time, ha, 15e-9, 215e-9) - ti1
    let tq2 = tdn(v(xaz.q), time, ha, 215e-9, 415e-9) - ti2
    let tr1 = tup(v(R), time, ha, 15e-9, 215e-9) - ti1
    let tr2 = tdn(v(R), time, ha, 215e-9, 415e-9) - ti2
    let tn1 = tdn(v(R_N), time, ha, 15e-9, 215e-9) - ti1
    let tn2 = tup(v(R_N), time, ha, 215e-9, 415e-9) - ti2
    let ea1 = tup(v(AZ), time, hi, 15e-9, 215e-9) - tup(v(AZ), time, lo, 15e-9, 215e-9)
    let ea2 = tdn(v(AZ), time, lo, 215e-9, 415e-9) - tdn(v(AZ), time, hi, 215e-9, 415e-9)
    let eb1 = tdn(v(AZ_N), time, lo, 15e-9, 215e-9) - tdn(v(AZ_N), time, hi, 15e-9, 215e-9)
    let eb2 = tup(v(AZ_N), time, hi, 215e-9, 415e-9) - tup(v(AZ_N), time, lo, 215e-9, 415e-9)
    * settled levels: high state at 210 ns, low state at 415 ns (10 ps grid: index = t/10 ps)
    let qh = v(xaz.q)[21000]
    let ql = v(xaz.q)[41500]
    let rh = v(R)[21000]
    let rl = v(R)[41500]
    let nh = v(R_N)[41500]
    let nl = v(R_N)[21000]
    let azh = v(AZ)[21000]
    let azl = v(AZ)[41500]
    let bzh = v(AZ_N)[41500]
    let bzl = v(AZ_N)[21000]
    let tv1 = tup(v(xvrd.sh), time, ha, 15e-9, 215e-9) - ti1
    let tv2 = tdn(v(xvrd.sh), time, ha, 215e-9, 415e-9) - ti2
    * gaindrv: AMP_RST (= IN) and BYP_N (= not IN) at their 5 pF, delay to VDDA/2
    let tg1 = tup(v(GAR), time, ha, 15e-9, 215e-9) - ti1
    let tg2 = tdn(v(GAR), time, ha, 215e-9, 415e-9) - ti2
    let tb1 = tdn(v(GBN), time, ha, 15e-9, 215e-9) - ti1
    let tb2 = tup(v(GBN), time, ha, 215e-9, 415e-9) - ti2
    let gh = v(GAR)[21000]
    let gl = v(GAR)[41500]
    let bh = v(GBN)[41500]
    let bl = v(GBN)[21000]
    let vh = v(xvrd.sh)[21000]
    let vl = v(xvrd.sh)[41500]
    * VRD_PIX settling: samples off their final value by > 0.1 mV after the input edge, x 10 ps
    let pf1 = v(VPIX)[21000]
    let pf2 = v(VPIX)[41500]
    let st1 = mean((time ge ti1)*(time lt 210e-9)*(abs(v(VPIX) - pf1) gt 1e-4))*length(time)*1e-2
    let st2 = mean((time ge ti2)*(time lt 415e-9)*(abs(v(VPIX) - pf2) gt 1e-4))*length(time)*1e-2
    let sm = max(st1, st2)
    if sm > $smax
      set smax = "$&sm"
    end
    if vh < hi
      set ok = 0
    end
    if vl > lo
      set ok = 0
    end
    let dm = max(max(max(max(max(tq1, tq2), max(tr1, tr2)), max(tn1, tn2)), max(tv1, tv2)), max(max(tg1, tg2), max(tb1, tb2)))*1e9
    let em = max(max(ea1, ea2), max(eb1, eb2))*1e9
    let lowv = max(max(max(max(ql, rl), max(nl, azl)), bzl), max(gl, bl))
    let highv = min(min(min(min(qh, rh), min(nh, azh)), bzh), min(gh, bh))
    if dm > $dmax
      set dmax = "$&dm"
    end
    if em > $emax
      set emax = "$&em"
    end
    if lowv > lo
      set ok = 0
    end
    if highv < hi
      set ok = 0
    end
    let gd = max(max(tg1, tg2), max(tb1, tb2))*1e9
    echo "pair VDDA=$va VDDD=$vd: worst shifter delay $&dm ns, gain lines $&gd ns, worst AZ edge $&em ns, worst low $&lowv V, worst high $&highv V, VRD_PIX $&pf1 / $&pf2 V, settled in $&sm ns"
  end
end
echo "lvlup_delay_ns = $dmax"
echo "lvlup_ok = $ok"
echo "az_edge_ns = $emax"
echo "vrd_settle_ns = $smax"
.endc
.end
