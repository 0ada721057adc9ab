ambient converter levels and low-pass
.param idc=2u
.param rsc=1e15
.param cpd=20p

VDD vdd 0 {vdd}
IB ib 0 10u
VREF vrefsrc 0 {vdd/18}
RREF vrefsrc vreft 10k
CREF vreft 0 10p

VPDM pd pdi 0
IPD pdi 0 dc {idc} ac 1
CPD pd 0 {cpd}

* chopper load as its mean resistance between the outputs
RSC xp xn {rsc}
CXP xp 0 100f
CXN xn 0 100f
ITEST 0 xp dc 0 ac 0

Xdut vdd 0 pd vreft ib xp xn ambient_tia

.control
set num_threads=1
op
let vtia = v(xdut.vtia)
let pd_minus_vreft = v(pd) - v(vreft)
let rf_kohm = (v(xdut.vtia) - v(pd)) / i(vpdm) / 1e3
let x_mv = (v(xp) - v(xn)) * 1e3
let b = (v(xp) - v(xn)) / (v(xdut.vtia) - v(pd))
let xn_minus_pd = v(xn) - v(pd)
let vdd_minus_vtia = v(vdd) - v(xdut.vtia)
let supply_ua = -(i(vdd) + i(vpdm)) * 1e6
print vtia pd_minus_vreft rf_kohm x_mv b xn_minus_pd vdd_minus_vtia supply_ua v(xp) v(xn)

ac dec 20 10 100meg
let hx = (v(xp) - v(xn)) / (v(xp)[0] - v(xn)[0])
let hxdb = db(hx)
meas ac pole_hz when hxdb=-3.0103 fall=1
let zt = v(xdut.vtia) - v(pd)
let ztdb = db(zt / zt[0])
meas ac tia_bw_hz when ztdb=-3.0103 fall=1
let peak_db = vecmax(ztdb)
print peak_db

alter ipd acmag=0
alter itest acmag=1
ac dec 5 10 100
let zout_kohm = abs(v(xp)[0]) / 1e3
print zout_kohm
.endc
.end
