* dark: column offset after digital CDS, dark input
.include chain.inc
.param qph=0 tstop=3.6u

.control
save v(cmp) v(ramp_rst) v(vddd)
tran 2n 3.6u
meas tran vddd_now find v(vddd) at=10n
let half = vddd_now / 2
meas tran t_ramp1 when v(ramp_rst)=$&half fall=1 from=100n
meas tran t_trip1 when v(cmp)=$&half rise=1 from=$&t_ramp1
meas tran t_ramp2 when v(ramp_rst)=$&half fall=2 from=100n
meas tran t_trip2 when v(cmp)=$&half rise=1 from=$&t_ramp2
let landing = (t_trip1 - t_ramp1) / 10n
let offset = ((t_trip2 - t_ramp2) - (t_trip1 - t_ramp1)) / 10n
echo "reset_landing_counts = $&landing"
echo "offset_lsb = $&offset"
.endc
.end
