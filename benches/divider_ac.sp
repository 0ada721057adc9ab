divider small-signal bandwidth, numerator current to y, in each chop phase
.param idc=2u
.param b=0.25 rf=12k x={b*rf*idc}
* num puts y at half of full scale for x = 6 mV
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
set wr_singlescale
set wr_vecnames
save y
foreach phase 1 0
  if $phase = 0
    alterparam chopv=0
    reset
    set phase_name = low
  else
    set phase_name = high
  end
  ac dec 40 1k 100meg
  let response = v(y)
  wrdata gain_{$phase_name}.txt real(response) imag(response)
  destroy all
end
.endc
.end
