* gaindrift template with FD named in the measures, not on a 'set fd' line
.include ../../benches/pd_model.inc
.control
tran 0.5n 8000n 0 2n
meas tran fd_a find v(xa.xcol.xpix.fd) at=1720n
.endc
.end
