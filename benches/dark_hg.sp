* dark_hg: column offset after digital CDS at x8, dark input, referred to FD
.include chain.inc
.param qph=0 tstop=4.2u gain=3

.control
save v(cmp) v(ramp_rst) v(vddd) v(xa.rampi)
tran 2n 4.2u
meas tran vddd_now find v(vddd) at=10n
let half = vddd_now / 2
meas tran t_ramp1 when v(ramp_rst)=$&half fall=1 from=100n
meas tran t_trip1 when v(cmp)=$&half rise=1 from=$&t_ramp1
meas tran t_ramp2 when v(ramp_rst)=$&half fall=2 from=100n
meas tran t_trip2 when v(cmp)=$&half rise=1 from=$&t_ramp2
let landing = (t_trip1 - t_ramp1) / 10n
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
echo "reset_landing_counts = $&landing"
echo "offset_lsb = $&offset"
echo "ramp_slope_uv = $&slope_uv"
echo "offset_fd_uv = $&offset_fd"
.endc
.end
