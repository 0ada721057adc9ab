divider settling after a step of static current at the loads, chopper running
.include divider_stimulus.inc
* the step, 28% of the loads' full-scale current, scales with Idc as that current does
.param clocked=1 num={15n*idc/2u} istep={10n*idc/2u} tstep=100u

* the g1 stand-in is chopped as g1's x port is
XCHN vdd 0 chop np nn lp ln chopper

Xdut vdd 0 xp xn lp ln chop vcmy ibg ibo y divider_core
Xavg 0 y vcmy avp avn averager
CAP avp 0 1p
CAN avn 0 1p

* a static error current, which the ota's demodulator moves to CHOP and the ripple loop nulls
ISTAT lp ln dc 0 pwl(0 0 {tstep} 0 {tstep+0.1u} {istep})

* wire loads as in the top level
Cwlp lp 0 25f
Cwln ln 0 25f
Cwxp xp 0 30f
Cwxn xn 0 30f
Cwy y 0 30f
Cwcmy vcmy 0 60f

* the post step averages y over whole CHOP periods, so the chopped triangle does not read as ringing
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save y vcmy
tran 50n 300u
let yv = v(y)-v(vcmy)
wrdata settle.txt yv
let fchop_hz = 450k
let step_s = 100u
print fchop_hz step_s
.endc
.end
