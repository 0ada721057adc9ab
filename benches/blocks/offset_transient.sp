chopped output at zero amplitude and Idc = 2 uA against the mean of the two chopper-phase operating points
.include ../estimator.inc
.param vs=0 idc=2u

.control
set num_threads=1
alterparam chop_start = 1
reset
op
let out_high = v(outp) - v(outn)
print out_high
alterparam chop_start = 0
reset
op
let out_low = v(outp) - v(outn)
let out_phase_mean = (op1.out_high + out_low) / 2
print out_low out_phase_mean
tran 10n 80u
let differential = v(outp) - v(outn)
let swing = v(xdut.y) - v(xdut.vcmy)
meas tran out_mean avg differential from=60u to=80u
meas tran y_highest max swing from=60u to=80u
meas tran y_lowest min swing from=60u to=80u
let transient_minus_phase_mean = out_mean - op2.out_phase_mean
print transient_minus_phase_mean
.endc
.end
