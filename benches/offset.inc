* row-5 run shared by the offset decks: zero amplitude, Idc = 2 uA, one mismatch sample a run
.include estimator.inc
.param vs=0 idc=2u

* the ripple-reduction loop needs up to 150 us to null a large static offset,
* so the output is averaged over the last whole 20 us period of 200 us
* at zero amplitude only the CHOP edges move, and they are breakpoints, so 50 ns steps
* serve; on three samples at tt they matched 10 ns steps to 0.1% of full scale in half the time
.control
set num_threads=1
tran 50n 200u

* start state: the operating point comes from ngspice's transient fallback, so the
* pump hold and the pump difference are printed as the run found them
let pump = v(xdut.xdivider.xota.ip) - v(xdut.xdivider.xota.in)
meas tran hold_start_v find v(xdut.xdivider.xota.hold) at=0
meas tran pump_start find pump at=0
let pump_start_mv = pump_start * 1e3
print pump_start_mv
let differential = v(outp) - v(outn)
let swing = v(xdut.y) - v(xdut.vcmy)
meas tran out_settled avg differential from=180u to=200u
meas tran swing_highest max swing from=180u to=200u
meas tran swing_lowest min swing from=180u to=200u
.endc
