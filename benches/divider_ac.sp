divider small-signal bandwidth, numerator current to y, in each chop phase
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

* g1 stand-in, chopped as g1's x port is; INUM moves half the numerator across
IG1P np 0 {ig1+num/2}
IG1N nn 0 {ig1-num/2}
INUM np nn dc 0 ac 0.5
XCHN vdd 0 chop np nn lp ln chopper

VCM vcms 0 {vcmy}
RCM vcms vcmy 10k
VRO vros 0 {vcmy}
RRO vros vrefo 10k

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
save y

ac dec 40 100 100meg
let zdb = db(v(y))
let ref = -1000
meas ac ref find zdb at=1e3
let f3 = -1
meas ac f3 when zdb=ref-3 fall=1
setplot const
let zref_high_db = ac1.ref
let bw_high_khz = ac1.f3/1e3

alterparam chopv=0
reset
ac dec 40 100 100meg
let zdb = db(v(y))
let ref = -1000
meas ac ref find zdb at=1e3
let f3 = -1
meas ac f3 when zdb=ref-3 fall=1
setplot const
let zref_low_db = ac2.ref
let bw_low_khz = ac2.f3/1e3

print zref_high_db zref_low_db bw_high_khz bw_low_khz
if bw_high_khz > 0 and bw_low_khz > 0 and zref_high_db > -1000 and zref_low_db > -1000
  let bw_khz = min(bw_high_khz, bw_low_khz)
  print bw_khz
else
  echo error: no -3 dB point found
end
.endc
.end
