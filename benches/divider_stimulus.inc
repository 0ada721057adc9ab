* sources around the divider core: supply, chopper clock, bias sinks, denominator and g1 stand-in
.param idc=2u
.param b=0.25 rf=12k x={b*rf*idc}
* num puts y at about half of full scale for x = 6 mV
* ig1 is g1's quad current on each load at tt
.param num=15n ig1=24u numstep=0 tnum=10u numac=0
.param vcmy={0.62*vdd} chopv={vdd} clocked=0 duty=0.5 fchop=450k

VDD vdd 0 {vdd}

* the bias cell itself, so the ota current follows its constant-gm reference
VREF vddref 0 {vdd}
IREF vddref iref 10u
Xbias vdd 0 iref ibt ibs ibg ibo vreft vcmyref vrefo bias
RBT vdd ibt 20k
RBS vdd ibs 200k

* clocked = 0 holds CHOP at chopv for the ac and dc benches
VCK ck 0 pulse({chopv*(1-clocked)} {vdd*clocked+chopv*(1-clocked)} 0 2n 2n {duty/fchop-2n} {1/fchop})
RCK ck chop 200

* denominator from the low-pass, 50 kOhm and 20 kHz
VXP xps 0 {0.15+x/2}
VXN xns 0 {0.15-x/2}
RXP xps xp 50k
RXN xns xn 50k
CXP xp 0 160p
CXN xn 0 160p

* g1 stand-in: its dc output currents and the numerator; numstep is added at tnum
IG1P np 0 {ig1+num/2}
IG1N nn 0 {ig1-num/2}
INUM np nn dc 0 ac {numac} pwl(0 0 {tnum} 0 {tnum+0.1u} {numstep/2})

VCM vcms 0 {vcmy}
RCM vcms vcmy 10k
