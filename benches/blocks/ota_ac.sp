miller_ota open-loop gain in each chop phase
.param chopv={vdd} sg=1 vcm={vdd-0.3} vcmy={0.62*vdd}

VDD vdd 0 {vdd}
IIB ib 0 2.5u
VCK ck 0 {chopv}
RCK ck chop 200

* inputs through the 50 kOhm loads of the divider
VIP inps 0 dc {vcm} ac 1
RIP inps inp 50k
RIN inns inn 50k

* dc servo on inn, open above a few microhertz; its sign follows the phase
* the correction pair sinks its tail current from the inputs, so the servo reaches inn through an
* inductor that carries it at dc
ESV sv cmn out yref {sg*0.01}
VCM cmn 0 {vcm}
VYR yref 0 {vcmy+0.2}
LSV sv inns 1g
CSV inns 0 1

Xdut vdd 0 inp inn chop out ib miller_ota

* load: divider d with the quad gates behind it, averager, wire
VCY vcys 0 {vcmy}
RCY vcys vcmy 10k
RD out vcmy 294k
CD out 0 80f
Xavg 0 out vcmy avp avn averager
CAP avp 0 1p
CAN avn 0 1p
Cwy out 0 30f

.control
set num_threads=1
save out inp inn ib vdd#branch xdut.f1 xdut.c1 xdut.o1 xdut.o2 xdut.s1 xdut.tail

* the dominant pole is near 5 Hz, so the dc gain is read at 0.1 Hz
op
print v(out) v(ib) v(xdut.f1) v(xdut.c1) v(xdut.o1) v(xdut.o2) v(xdut.s1) v(xdut.tail)
let idd_ua = -i(vdd)*1e6
print idd_ua
ac dec 20 10m 1g
let g = v(out)/(v(inp)-v(inn))
let gdb = db(g)
let gph = 180/pi*cph(g)
let a0 = -1000
let a100k = -1000
let ph7m = 1000
meas ac a0 find gdb at=0.1
meas ac a100k find gdb at=1e5
meas ac ph7m find gph at=7e6
setplot const
let a0_high_db = ac1.a0
let gbw_high_mhz = 0.1*10^(ac1.a100k/20)
let lag7m_high_deg = -90-ac1.ph7m

alterparam chopv=0
alterparam sg=-1
reset
op
ac dec 20 10m 1g
let g = -v(out)/(v(inp)-v(inn))
let gdb = db(g)
let gph = 180/pi*cph(g)
let a0 = -1000
let a100k = -1000
let ph7m = 1000
meas ac a0 find gdb at=0.1
meas ac a100k find gdb at=1e5
meas ac ph7m find gph at=7e6
setplot const
let a0_low_db = ac2.a0
let gbw_low_mhz = 0.1*10^(ac2.a100k/20)
let lag7m_low_deg = -90-ac2.ph7m

if ac1.a0 > -1000 and ac2.a0 > -1000 and ac1.a100k > -1000 and ac2.a100k > -1000 and ac1.ph7m < 1000 and ac2.ph7m < 1000
  print a0_high_db a0_low_db gbw_high_mhz gbw_low_mhz lag7m_high_deg lag7m_low_deg
else
  echo error: a gain measure failed
end
.endc
.end
