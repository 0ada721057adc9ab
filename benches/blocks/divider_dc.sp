divider transfer, y against the numerator current at x = 6 and 300 mV, in each chop phase
.include ../divider_stimulus.inc
.include ../constants.inc
.param num=0
Vfs fsv 0 {full_scale}

* the g1 stand-in is chopped as g1's x port is; INUM moves half the numerator across
XCHN vdd 0 chop np nn lp ln chopper

Xdut vdd 0 xp xn lp ln chop vcmy ibg ibo y divider_core
* the pump nodes see only the pseudo-resistors at dc, so their difference is left to the solver's
* tolerance, and the correction pair turns a fraction of a millivolt of it into nanoamperes at the
* loads; tying them holds the ripple loop at rest
Rpump xdut.xota.ip xdut.xota.in 1meg
Xavg 0 y vcmy avp avn averager
CAP avp 0 1p
CAN avn 0 1p

.control
set num_threads=1
save y vcmy fsv

* slope from the chord through zero and the sixth point; the error from that chord over y = -0.12
* to 0.42 V, as a share of full scale
* x = 6 mV: numerator from -8.4 to 36.4 nA, y from about -0.06 V to full scale
dc INUM -4.2n 18.2n 1.4n
let num = 2e-9*(vector(17)*1.4-4.2)
let yv = v(y)-v(vcmy)
let g = (yv[9]-yv[3])/(num[9]-num[3])
let e = (yv-g*num-(yv[3]-g*num[3]))*(yv lt 0.42)*(yv gt -0.12)
let y6_high_v_per_na = g*1e-9
let lin6_high_pct = 100*vecmax(abs(e))/v(fsv)[0]
print y6_high_v_per_na lin6_high_pct
print num yv
alterparam chopv=0
reset
dc INUM -4.2n 18.2n 1.4n
let num = 2e-9*(vector(17)*1.4-4.2)
let yv = v(y)-v(vcmy)
let g = (yv[9]-yv[3])/(num[9]-num[3])
let e = (yv-g*num-(yv[3]-g*num[3]))*(yv lt 0.42)*(yv gt -0.12)
let y6_low_v_per_na = g*1e-9
let lin6_low_pct = 100*vecmax(abs(e))/v(fsv)[0]
print y6_low_v_per_na lin6_low_pct
print yv

* x = 300 mV: fifty times the numerator for the same y
alterparam chopv={vdd}
alterparam idc=100u
reset
dc INUM -210n 910n 70n
let num = 2e-9*(vector(17)*70-210)
let yv = v(y)-v(vcmy)
let g = (yv[9]-yv[3])/(num[9]-num[3])
let e = (yv-g*num-(yv[3]-g*num[3]))*(yv lt 0.42)*(yv gt -0.12)
let y300_high_v_per_na = g*1e-9
let lin300_high_pct = 100*vecmax(abs(e))/v(fsv)[0]
print y300_high_v_per_na lin300_high_pct
print num yv
alterparam chopv=0
reset
dc INUM -210n 910n 70n
let num = 2e-9*(vector(17)*70-210)
let yv = v(y)-v(vcmy)
let g = (yv[9]-yv[3])/(num[9]-num[3])
let e = (yv-g*num-(yv[3]-g*num[3]))*(yv lt 0.42)*(yv gt -0.12)
let y300_low_v_per_na = g*1e-9
let lin300_low_pct = 100*vecmax(abs(e))/v(fsv)[0]
print y300_low_v_per_na lin300_low_pct
print yv

let slope_ratio = dc1.y6_high_v_per_na/dc3.y300_high_v_per_na
print slope_ratio
.endc
.end
