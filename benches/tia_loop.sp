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

ac dec 10 1k 1g
let tloop = -v(pd) / v(xdut.sense)
set wr_singlescale
set wr_vecnames
wrdata loop_tia.txt real(tloop) imag(tloop)
.endc
.end
