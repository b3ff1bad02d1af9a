* pixel: reset level, transfer and column headroom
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
VVRD vrd0 0 DC 2.2 AC 0
RVRD vrd0 VRD 1k
VRG rg0 0 PWL(0 0 200n 0 230n {vdd})
RRG rg0 RG_N 1k
VTX tx0 0 PWL(0 0 20n 0 50n {vdd} 150n {vdd} 180n 0 1500n 0 1530n {vdd} 1770n {vdd} 1800n 0 3800n 0 3830n {vdd} 4070n {vdd} 4100n 0)
RTX tx0 TX 1k
VSEL sel0 0 {vdd}
RSEL sel0 SEL 1k
* AZ held (auto-zero) throughout: the comparator input is a fixed load on the column
VAZ az0 0 {vdd}
RAZ az0 AZ 2k
CAZ AZ 0 20p
VAZN azn0 0 0
RAZN azn0 AZ_N 2k
CAZN AZ_N 0 20p
* ramp at its start level: rampbuf through 1 kOhm into its 20 pF hold
VR r0 0 1.5
RR r0 RAMP 1k
CR RAMP 0 20p
.include pd_model.inc
XPD PD TX 0 pd_model iph=2n texp=1u tstart=250n
* gain x1: the column line reaches the comparator through the bypass; the gain stage follows the
* line with its reset closed (its output is not on the comparator)
.param gain=0 amp_rst=1
.include gain_lines.inc
XCOL PD VRD RG_N TX SEL COL RAMP AZ AZ_N bn bnc bp bk bt BYP BYP_N SB SB_N SC SC_N AMP_RST CMP VDDA VDDD 0 column
* the pixel array's column line, 2 pF
CCOL COL 0 2p
CFF CMP 0 15f
* calibration charge into fd (ideal bench source, off except 6100..7100 ns)
ICAL 0 xcol.xpix.fd PULSE(0 2n 6100n 1n 1n 1u 1)
* second column, pixel deselected, for the sink's compliance: its column line forced
VSEL2 sel2 0 0
XPD2 PD2 TX2 0 pd_model iph=0 texp=1u tstart=10n
XCOL2 PD2 VRD rg2 tx2 sel2 COL2 RAMP AZ AZ_N bn bnc bp bk bt BYP BYP_N SB SB_N SC SC_N AMP_RST CMP2 VDDA VDDD 0 column
VRG2 rg2 0 {vdd}
VTX2 tx2 0 0
CFF2 CMP2 0 15f
VFC fcol 0 1.5
RFC fcol COL2 1
* tight tolerances and gmin: the second-pulse figure resolves 0.05 mV on a 2.2 V node (the
* default reltol leaves ~0.2 mV of error, gmin 1e-12 S drains fd by ~1 mV/us)
.options gmin=1e-15
.options method=gear reltol=1e-6 vntol=1e-8 abstol=1e-15
.control
save v(xcol.xpix.fd) v(COL) v(xcol.xpix.sfs) i(VFC)
tran 1n 9150n 0 2n
meas tran fd_r find v(xcol.xpix.fd) at=1450n > /dev/null
meas tran col_r find v(COL) at=1450n > /dev/null
meas tran sfs_r find v(xcol.xpix.sfs) at=1450n > /dev/null
meas tran fd_1 find v(xcol.xpix.fd) at=3790n > /dev/null
meas tran col_1 find v(COL) at=3790n > /dev/null
meas tran fd_2 find v(xcol.xpix.fd) at=6090n > /dev/null
meas tran fd_3 find v(xcol.xpix.fd) at=9100n > /dev/null
let q_ph = 2e-15
let dfd1 = fd_1 - fd_r
let dfd2 = fd_2 - fd_1
let dcal = fd_3 - fd_2
let c_fd = 1e15*q_ph/abs(dcal)
let xerr = 100*((dfd1 - dfd2)/(-dcal) - 1)
let lsb2 = abs(dfd2)/0.48828e-3
let vgs = fd_r - sfs_r
let a_lg = (col_1 - col_r)/dfd1
let col_fs = col_r - 0.5*a_lg
echo "fd_reset_v = $&fd_r"
echo "sf_vgs_v = $&vgs"
echo "col_reset_v = $&col_r"
echo "col_fs_v = $&col_fs"
echo "fd_step_v = $&dfd1"
echo "c_fd_ff = $&c_fd"
echo "fd_transfer_err_pct = $&xerr"
echo "fd_second_tx_lsb = $&lsb2"
set s_fdr = "$&fd_r"
set s_colfs = "$&col_fs"
* The runs below need only the default tolerances and gmin: at the first run's, the k_RD reset's
* operating point and every point of the compliance sweep fell back to a transient one at tt
option gmin=1e-12 reltol=1e-4 vntol=1e-6 abstol=1e-12
* k_RD: the reset at VRD and at VRD - 0.1 V, whose tolerance errors the two runs share
tran 1n 1460n 0 2n
meas tran fd_ra find v(xcol.xpix.fd) at=1450n > /dev/null
set s_fda = "$&fd_ra"
alter VVRD dc = 2.1
tran 1n 1460n 0 2n
meas tran fd_rb find v(xcol.xpix.fd) at=1450n > /dev/null
let k_rd = ($s_fda - fd_rb)/0.1
echo "k_rd = $&k_rd"
alter VVRD dc = 2.2
* sink compliance: sweep the forced column line of the deselected column (a 1% current drop)
dc VFC 1.5 0.05 -0.005
let isk = -i(VFC)
meas dc i15 find isk at=1.5 > /dev/null
let isn = isk/i15
meas dc v_cmp when isn=0.99 fall=1 > /dev/null
let i_col_ua = i15*1e6
let margin = $s_colfs - v_cmp
echo "i_col_ua = $&i_col_ua"
echo "sink_compliance_v = $&v_cmp"
echo "col_fs_margin_v = $&margin"
* a_sf at mid window: reset on, VRD = V_R - 0.25 V
alter VRG pwl = [ 0 0 1 0 ]
let vmid = $s_fdr - 0.25
alter VVRD dc = vmid
alter VVRD acmag = 1
ac lin 1 10k 10k
let a_sf = mag(v(COL)/v(xcol.xpix.fd))
echo "a_sf = $&a_sf"
.endc
.end
