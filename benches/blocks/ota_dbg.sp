miller_ota debug
.param chopv={vdd} sg=1 vcm={vdd-0.3} vcmy={0.62*vdd}
VDD vdd 0 {vdd}
IIB ib 0 10u
VCK ck 0 {chopv}
RCK ck chop 200
VIP inps 0 dc {vcm} ac 1
RIP inps inp 20k
RIN inns inn 20k
ESV sv cmn out yref {sg*0.01}
VCM cmn 0 {vcm}
VYR yref 0 {vcmy+0.2}
RSV sv inns 1g
CSV inns 0 1
Xdut vdd 0 inp inn chop out ib miller_ota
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
show all > opinfo.txt
ac dec 10 1k 1g
let g = v(out)/(v(inp)-v(inn))
let gdb = db(g)
let gph = 180/pi*cph(g)
let g1 = v(xdut.o2)/(v(inp)-v(inn))
let g1db = db(g1)
let g1ph = 180/pi*cph(g1)
print frequency gdb gph g1db g1ph > acdbg.txt
.endc
.end
