whole estimator settling at Idc = 2 uA and vs = 500 mV with the chopper running
.include ../estimator.inc
.param idc=2u vs=0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 80u
let y_minus_vcmy = v(xdut.y) - v(xdut.vcmy)
let output = v(outp) - v(outn)
linearize y_minus_vcmy output
wrdata settle.txt y_minus_vcmy output
meas tran out_late avg output from=60u to=80u
.endc
.end
