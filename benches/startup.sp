start-up: supply ramped from zero with the photodiode dark, then Idc = 2 uA
.include estimator.inc
.param ramp=1 idc=2u vs=0.5

.control
set num_threads=1
tran 10n 180u
let differential = v(outp) - v(outn)
meas tran out_ramped avg differential from=160u to=180u
alterparam ramp = 0
reset
tran 10n 80u
let differential = v(outp) - v(outn)
meas tran out_settled avg differential from=60u to=80u
.endc
.end
