divider recovery from dark, chopper running
.param idc=2u
.param b=0.25 rf=12k x={b*rf*idc}
* num puts y at half of full scale for x = 6 mV
* ig1 is g1's quad current on each load at tt
.param num=15n ig1=24u
.param vcmy={0.62*vdd}

VDD vdd 0 {vdd}
VCK ck 0 pulse(0 {vdd} 0 2n 2n 1.109u 2.2222u)
RCK ck chop 200
IBG ibg 0 2.5u
IBO ibo 0 2.5u

* denominator from the low-pass, 50 kOhm and 20 kHz
* dark until 20 us, then x steps to its value behind the 8 us low-pass
VXP xps 0 pwl(0 0.15 20u 0.15 20.1u {0.15+x/2})
VXN xns 0 pwl(0 0.15 20u 0.15 20.1u {0.15-x/2})
RXP xps xp 50k
RXN xns xn 50k
CXP xp 0 160p
CXN xn 0 160p

* g1 stand-in with its numerator on throughout, chopped as g1's x port is
IG1P np 0 {ig1+num/2}
IG1N nn 0 {ig1-num/2}
XCHN vdd 0 chop np nn lp ln chopper

VCM vcms 0 {vcmy}
RCM vcms vcmy 10k

Xdut vdd 0 xp xn lp ln chop vcmy ibg ibo y divider_core
Xavg 0 y vcmy avp avn averager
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
save y vcmy
tran 2n 100u 0 5n
let yv = v(y)-v(vcmy)
meas tran y_dark avg yv from=15.5556u to=20u
meas tran y_end avg yv from=86.6667u to=97.7778u
* recovered once y is within 3% of its final value, low-pass of x included
let thr = 1.03*y_end
meas tran t_back when yv=$&thr fall=1 td=20u
let recover_us = t_back*1e6-20
print y_dark y_end recover_us
.endc
.end
