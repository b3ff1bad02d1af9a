* dark_hg: column offset after digital CDS at x8, dark input, referred to FD
.include chain.inc
.param qph=0 tstop=4.7u gain=3

.control
save v(cmp) v(ramp_rst) v(vddd) v(xa.rampi) v(tx) v(vdda) v(xa.xcol.xpix_fd)
tran 2n 4.7u
meas tran vddd_now find v(vddd) at=10n
let half = vddd_now / 2
meas tran t_ramp1 when v(ramp_rst)=$&half fall=1 from=100n
meas tran t_trip1 when v(cmp)=$&half rise=1 from=$&t_ramp1
meas tran t_ramp2 when v(ramp_rst)=$&half fall=2 from=100n
meas tran t_trip2 when v(cmp)=$&half rise=1 from=$&t_ramp2
let landing = (t_trip1 - t_ramp1) / 10n
* CMP at the end of each ramp's 10-count blanking: still high there, the counter takes the blanking's
* end for the crossing (the trip times above would not show it)
let t_bl1 = t_ramp1 + 100n
let t_bl2 = t_ramp2 + 100n
meas tran cmp_bl1 find v(cmp) at=$&t_bl1
meas tran cmp_bl2 find v(cmp) at=$&t_bl2
let cmp_clear = (cmp_bl1 lt half) * (cmp_bl2 lt half)
let offset = ((t_trip2 - t_ramp2) - (t_trip1 - t_ramp1)) / 10n
* the integrator's own slope over counts 10..60 of the signal ramp: the offset in counts at this
* die's slope, over the gain, is the offset at FD (the ramp reaches the columns through a copy of
* the pixel's follower, so the follower's gain cancels)
let t_a = t_ramp2 + 100n
let t_b = t_ramp2 + 600n
meas tran ramp_a find v(xa.rampi) at=$&t_a
meas tran ramp_b find v(xa.rampi) at=$&t_b
let slope_uv = (ramp_a - ramp_b) / 50 * 1e6
let offset_fd = offset * slope_uv / 8
* the dark step at FD over the TX pulse (TX's second; the first is the shutter): the pixel's part,
* from the channel charge that TX leaves on FD; the drawn column's node name (extracted netlist)
meas tran vdda_now find v(vdda) at=10n
let half_a = vdda_now / 2
meas tran t_tx_on when v(tx)=$&half_a rise=2
meas tran t_tx_off when v(tx)=$&half_a fall=2
let t_fd_a = t_tx_on - 100n
let t_fd_b = t_tx_off + 500n
meas tran fd_a find v(xa.xcol.xpix_fd) at=$&t_fd_a
meas tran fd_b find v(xa.xcol.xpix_fd) at=$&t_fd_b
let fd_step = (fd_a - fd_b) * 1e6
* the rest is the column's own: follower, gain stage and comparator, referred to FD
let stage_fd = offset_fd - fd_step
echo "fd_dark_step_uv = $&fd_step"
echo "stage_offset_fd_uv = $&stage_fd"
echo "cmp_clear_at_blank_end = $&cmp_clear"
echo "reset_landing_counts = $&landing"
echo "offset_lsb = $&offset"
echo "ramp_slope_uv = $&slope_uv"
echo "offset_fd_uv = $&offset_fd"
.endc
.end
