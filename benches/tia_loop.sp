ambient converter loop gain
.param idc=2u
.param cpd=20p

VDD vdd 0 {vdd}
IB ib 0 10u
VREF vrefsrc 0 {vdd/18}
RREF vrefsrc vreft 10k
CREF vreft 0 10p

* photodiode
VPDM pd pdi 0
IPD pdi 0 {idc}
CPD pd 0 {cpd}

* G2 gate load behind the chopper
CXP xp 0 100f
CXN xn 0 100f

Xdut vdd 0 pd vreft ib xp xn ambient_tia

* injection across the gate resistor opens the loop at the OTA input
VINJ xdut.sense pd dc 0 ac 1

.control
set num_threads=1
op
let vdd_minus_vtia = v(vdd) - v(xdut.vtia)
let pd_minus_vreft = v(pd) - v(vreft)
let supply_ua = -(i(vdd) + i(vpdm)) * 1e6
print vdd_minus_vtia pd_minus_vreft supply_ua
print v(xdut.vtia) v(pd) v(xp) v(xn) v(xdut.o2) v(xdut.o1) v(xdut.f1) v(xdut.f2) v(xdut.s1) v(xdut.ncas) v(xdut.nb) v(ib) v(xdut.p1) v(xdut.p2) v(xdut.pcas)

ac dec 10 1k 1g
let tloop = -v(pd) / v(xdut.sense)
let tmag = db(tloop)
let tph = 180 / pi * cph(tloop)
wrdata tia_loop.txt tloop
meas ac fc_hz when tmag=0 fall=1
meas ac ph_fc find tph at=fc_hz
let pm_deg = 180 + ph_fc
print pm_deg fc_hz
.endc
.end
