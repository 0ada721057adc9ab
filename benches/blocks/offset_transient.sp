chopped output at zero amplitude and Idc = 2 uA, one mismatch sample a run
.include ../estimator.inc
.param vs=0 idc=2u

.control
set num_threads=1
tran 10n 80u
let differential = v(outp) - v(outn)
let swing = v(xdut.y) - v(xdut.vcmy)
meas tran out_mean avg differential from=60u to=80u
meas tran y_highest max swing from=60u to=80u
meas tran y_lowest min swing from=60u to=80u
.endc
.end
