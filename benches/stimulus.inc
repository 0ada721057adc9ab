* sources and loads around the estimator
.param idc=2u vs=0.5 fchop=450k duty=0.5 ftone=1meg chop_start=0 ramp=0 vdiff=0 toneac=0.5

* ramp = 1 brings the supply up from zero in 20 us and keeps the photodiode dark until 100 us
Vsupply vdd 0 pwl(0 {vdd*(1-ramp)} 20u {vdd})
Vref vddref 0 pwl(0 {vdd*(1-ramp)} 20u {vdd})
Iref vddref iref 10u

* chopper clock, 2 ns edges through 200 ohm, high for duty of each period
* chop_start = 1 starts the clock high, which is the CHOP phase an operating point sees
Vclock clock 0 pulse({chop_start*vdd} {vdd-chop_start*vdd} 0 2n 2n {(chop_start+duty-2*chop_start*duty)/fchop-2n} {1/fchop})
Rclock clock chop 200

* front end, 1 kohm per side, with a dc differential vdiff for the small-signal benches
Vtonep tonep 0 dc {0.9+vdiff/2} ac {toneac} sin({0.9+vdiff/2} {vs/2} {ftone})
Vtonen tonen 0 dc {0.9-vdiff/2} ac {toneac} 180 sin({0.9-vdiff/2} {-vs/2} {ftone})
Rtonep tonep vsp 1k
Rtonen tonen vsn 1k

* photodiode
Iphoto pd 0 pwl(0 {idc*(1-ramp)} 100u {idc*(1-ramp)} 101u {idc})
Cphoto pd 0 20p

Cloadp outp 0 1p
Cloadn outn 0 1p
