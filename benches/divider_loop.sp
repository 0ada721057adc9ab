divider loop gain in each chop phase
.param idc=2u
.param b=0.25 rf=12k x={b*rf*idc}
.param num=1.2n ig1=5.5u
.param vcmy={0.62*vdd} chopv={vdd}

VDD vdd 0 {vdd}
VCK ck 0 {chopv}
RCK ck chop 200
IBG ibg 0 10u
IBO ibo 0 10u

* denominator from the low-pass, 50 kOhm and 20 kHz
VXP xps 0 {0.15+x/2}
VXN xns 0 {0.15-x/2}
RXP xps xp 50k
RXN xns xn 50k
CXP xp 0 160p
CXN xn 0 160p

* g1 stand-in: its dc output currents and the numerator, chopped as g1's x port is
IG1P np 0 {ig1+num/2}
IG1N nn 0 {ig1-num/2}
XCHN vdd 0 chop np nn lp ln chopper

VCM vcms 0 {vcmy}
RCM vcms vcmy 10k
VRO vros 0 {vcmy}
RRO vros vrefo 10k

* the test current across the ota's 1 kOhm output resistor is a series
* source between the ota output and its load
IINJ xdut.yo y dc 0 ac 1

Xdut vdd 0 xp xn lp ln chop vcmy ibg ibo y divider_core
Xavg 0 y vrefo avp avn averager
CAP avp 0 1p
CAN avn 0 1p

* wire loads as in the top level
Cwlp lp 0 25f
Cwln ln 0 25f
Cwxp xp 0 30f
Cwxn xn 0 30f
Cwy y 0 30f
Cwcmy vcmy 0 60f

.control
set num_threads=1
save y vcmy lp ln xdut.yo

op
let yv = v(y)-v(vcmy)
print yv
ac dec 40 100 1g
let t = -v(xdut.yo)/v(y)
let tdb = db(t)
let tph = 180/pi*cph(t)
wrdata loop_t_high.txt t
let fc = -1
let ph = 0
meas ac fc when tdb=0 fall=1
meas ac ph find tph when tdb=0 fall=1
let pm = 180+ph
let a0 = tdb[0]
setplot const
let fc_high_khz = ac1.fc/1e3
let pm_high = ac1.pm
let a0_high_db = ac1.a0

alterparam chopv=0
reset
op
let yv = v(y)-v(vcmy)
print yv
ac dec 40 100 1g
let t = -v(xdut.yo)/v(y)
let tdb = db(t)
let tph = 180/pi*cph(t)
wrdata loop_t_low.txt t
let fc = -1
let ph = 0
meas ac fc when tdb=0 fall=1
meas ac ph find tph when tdb=0 fall=1
let pm = 180+ph
let a0 = tdb[0]
setplot const
let fc_low_khz = ac2.fc/1e3
let pm_low = ac2.pm
let a0_low_db = ac2.a0

print a0_high_db a0_low_db fc_high_khz fc_low_khz pm_high pm_low
if fc_high_khz > 0 and fc_low_khz > 0
  let pm_deg = min(pm_high, pm_low)
  print pm_deg
else
  echo error: no loop crossover found
end
.endc
.end
