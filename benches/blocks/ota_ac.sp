miller_ota open-loop gain in each chop phase
.param chopv={vdd} sg=1 vcm={vdd-0.3} vcmy={0.62*vdd}

VDD vdd 0 {vdd}
IIB ib 0 10u
VCK ck 0 {chopv}
RCK ck chop 200

* inputs from the load resistors of the divider
VIP inps 0 dc {vcm} ac 1
RIP inps inp 20k
RIN inns inn 20k

* dc servo on inn, open above a nanohertz; its sign follows the phase
ESV sv cmn out yref {sg*0.01}
VCM cmn 0 {vcm}
VYR yref 0 {vcmy+0.2}
RSV sv inns 1g
CSV inns 0 1

Xdut vdd 0 inp inn chop out ib miller_ota

* next stage: divider d, quad gates behind it, averager
VCY vcys 0 {vcmy}
RCY vcys vcmy 10k
RD out vcmy 400k
CQ out 0 80f
Xavg 0 out vcmy avp avn averager
CAP avp 0 1p
CAN avn 0 1p

.control
set num_threads=1
save all
op
print v(out) v(inp) v(inn) v(xdut.o1) v(xdut.o2) v(xdut.f1) v(xdut.c1) v(xdut.tail) v(xdut.s1) v(xdut.m1) v(xdut.nk) v(xdut.pk) v(xdut.nb) v(ib)
print -i(vdd)
ac dec 20 1 1g
let g = v(out)/(v(inp)-v(inn))
let gdb = db(g)
let gph = 180/pi*cph(g)
meas ac a0_high find gdb at=10
meas ac ugf_high when gdb=0
meas ac ph7m_high find gph at=7e6
meas ac db7m_high find gdb at=7e6
meas ac db100k_high find gdb at=1e5
alterparam chopv=0
alterparam sg=-1
reset
op
print v(out) v(inp) v(inn) v(xdut.o1) v(xdut.o2)
ac dec 20 1 1g
let g = v(out)/(v(inp)-v(inn))
let gdb = db(g)
let gph = 180/pi*cph(g)
meas ac a0_low find gdb at=10
meas ac ugf_low when gdb=0
meas ac ph7m_low find gph at=7e6
meas ac db7m_low find gdb at=7e6
.endc
.end
