* a measure outside its run
V1 a 0 1
R1 a 0 1k
.control
tran 1n 10n
meas tran t_late when v(a)=0.5 rise=1 from=20n to=30n
.endc
.end
