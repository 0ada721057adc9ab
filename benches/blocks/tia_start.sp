ambient converter start-up and ambient step
.param idc=2u

VDD vdd 0 pwl(0 0 20u {vdd})
IB ib 0 10u
VREF vrefsrc 0 pwl(0 0 20u {vdd/18})
RREF vrefsrc vreft 10k
CREF vreft 0 10p

* photodiode, stepped to 100 uA at 200 us and back at 300 us
VPDM pd pdi 0
IPD pdi 0 pwl(0 0 20u {idc} 200u {idc} 200.1u 100u 300u 100u 300.1u {idc})
CPD pd 0 20p
CXP xp 0 100f
CXN xn 0 100f

Xdut vdd 0 pd vreft ib xp xn ambient_tia

.tran 50n 450u
.meas tran vtia_start find v(xdut.vtia) at=190u
.meas tran pd_start find v(pd) at=190u
.meas tran vtia_high find v(xdut.vtia) at=295u
.meas tran vtia_end find v(xdut.vtia) at=445u
.meas tran pd_end find v(pd) at=445u
.meas tran x_high_mv find par('(v(xp)-v(xn))*1e3') at=295u
.meas tran vtia_peak max v(xdut.vtia) from=200u to=300u
.meas tran pd_min min v(pd) from=200u to=300u
.meas tran pd_max max v(pd) from=300u to=400u
.control
set num_threads=1
run
meas tran vref_dc find v(vreft) at=190u
let lo = vref_dc - 1m
let hi = vref_dc + 1m
meas tran t_up when v(pd)=$&lo rise=1 td=200u
meas tran t_down when v(pd)=$&hi fall=1 td=300u
let settle_up_us = (t_up - 200e-6) * 1e6
let settle_down_us = (t_down - 300e-6) * 1e6
print settle_up_us settle_down_us
.endc
.end
