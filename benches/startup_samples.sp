start-up over mismatch: supply ramped from zero with the photodiode dark, then Idc = 2 uA, against the same sample started from its operating point
.include estimator.inc
.param ramp=0 idc=2u vs=0.5

* y sits at a rail in the operating point and takes up to 150 us to settle from it,
* and as long after light in the ramped run, so both windows end later than in the
* startup bench; 50 ns steps as in the offset row, shared by both runs of a sample
.control
set num_threads=1
tran 50n 200u
let differential = v(outp) - v(outn)
meas tran out_settled avg differential from=180u to=200u

* start state of the operating-point run, which ngspice reaches by its transient fallback
let pump = v(xdut.xdivider.xota.ip) - v(xdut.xdivider.xota.in)
meas tran hold_start_v find v(xdut.xdivider.xota.hold) at=0
meas tran pump_start find pump at=0
let pump_start_mv = pump_start * 1e3
print pump_start_mv
alterparam ramp = 1
reset
tran 50n 300u
let differential = v(outp) - v(outn)
meas tran out_ramped avg differential from=280u to=300u
.endc
.end
