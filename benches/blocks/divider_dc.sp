divider transfer, y against the numerator current, in each chop phase
.param idc=2u
.param b=0.25 rf=12k x={b*rf*idc}
.param ig1=5.5u
.param vcmy={0.62*vdd} chopv={vdd}

VDD vdd 0 {vdd}
VCK ck 0 {chopv}
RCK ck chop 200
IBG ibg 0 10u
IBO ibo 0 10u

VXP xps 0 {0.15+x/2}
VXN xns 0 {0.15-x/2}
RXP xps xp 50k
RXN xns xn 50k
CXP xp 0 160p
CXN xn 0 160p

* g1 stand-in; INUM moves half the numerator from one side to the other
IG1P np 0 {ig1}
IG1N nn 0 {ig1}
INUM np nn 0
XCHN vdd 0 chop np nn lp ln chopper

VCM vcms 0 {vcmy}
RCM vcms vcmy 10k

Xdut vdd 0 xp xn lp ln chop vcmy ibg ibo y divider_core
Xavg 0 y vcmy avp avn averager
CAP avp 0 1p
CAN avn 0 1p

.control
set num_threads=1
save y vcmy lp ln
dc INUM -1.5n 1.5n 0.25n
let yh = v(y)-v(vcmy)
let dl = v(ln)-v(lp)
print yh dl
alterparam chopv=0
reset
dc INUM -1.5n 1.5n 0.25n
let yl = v(y)-v(vcmy)
let dl = v(ln)-v(lp)
print yl dl
.endc
.end
