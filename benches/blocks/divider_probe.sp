divider offset probes at internal nodes
.param idc=2u
.param b=0.25 rf=12k x={b*rf*idc}
* num puts y at half of full scale for x = 6 mV
.param num=0 ig1=5.5u ios=0 if1=0 im1=0 ifa=0 ic1=0 iyo=0 iqp=0
.param vcmy={0.62*vdd}

VDD vdd 0 {vdd}
VCK ck 0 pulse(0 {vdd} 0 2n 2n 1.109u 2.2222u)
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

* g1 stand-in, chopped as g1's x port is; the numerator steps on at 10 us
IG1P np 0 {ig1}
IG1N nn 0 {ig1}
INUM np nn pwl(0 0 10u 0 10.1u {num/2})
XCHN vdd 0 chop np nn lp ln chopper

* unchopped offset current at LP, standing for feedthrough and load mismatch
IOS lp 0 {ios}
IF1 xdut.xota.f1 0 {if1}
IM1 xdut.xota.m1 0 {im1}
IFA xdut.xg2.fa 0 {ifa}
IC1 xdut.xota.c1 0 {ic1}
IYO xdut.yo 0 {iyo}
IQP xdut.qp 0 {iqp}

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
save y vcmy avp avn chop vdd#branch @ig1p[current] @ig1n[current] @inum[current]
tran 2n 120u 0 5n
let yv = v(y)-v(vcmy)
let avg = v(avp)-v(avn)
meas tran y_before avg yv from=1.1111u to=9.9999u
meas tran y_settled avg yv from=100u to=120u
meas tran y_max max yv from=100u to=120u
meas tran y_min min yv from=100u to=120u
meas tran out_end avg avg from=100u to=120u
meas tran ivdd avg i(vdd) from=100u to=120u
let ig1 = @ig1p[current]+@ig1n[current]
meas tran ig1_avg avg ig1 from=100u to=120u
let ripple_pp = y_max-y_min
let y_step = y_settled-y_before
* the g1 stand-in draws its current through the loads and is not the core's
let core_ua = (-ivdd-ig1_avg)*1e6
print y_before y_settled y_step ripple_pp out_end core_ua
wrdata divider_tran.txt yv avg
.endc
.end
