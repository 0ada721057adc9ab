start-up: supply ramped from zero with the photodiode dark, then Idc = 2 uA
.include estimator.inc
.param ramp=1 idc=2u vs=0.5

* y starts at a rail in both runs and takes up to 150 us to settle from it at
* ss_hot, so both runs end late
.control
set num_threads=1
tran 10n 300u
let differential = v(outp) - v(outn)
meas tran out_ramped avg differential from=280u to=300u
alterparam ramp = 0
reset
tran 10n 200u
let differential = v(outp) - v(outn)
meas tran out_settled avg differential from=180u to=200u
.endc
.end
