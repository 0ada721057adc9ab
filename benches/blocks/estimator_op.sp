whole estimator operating point and a short chopped transient
.include ../estimator.inc
.param idc=10u vs=0.1

.control
set num_threads=1
op
print v(xdut.xp) v(xdut.xn) v(xdut.y) v(xdut.vcmy) v(xdut.vrefo) v(xdut.lp) v(xdut.ln) v(xdut.vreft) v(pd) v(xdut.xtia.vtia) v(xdut.ibt) v(xdut.ibs) v(xdut.ibg) v(xdut.ibo)
tran 10n 80u
let xdiff = v(xdut.xp) - v(xdut.xn)
let ydiff = v(xdut.y) - v(xdut.vcmy)
meas tran x_avg avg xdiff from=60u to=80u
meas tran y_avg avg ydiff from=60u to=80u
meas tran y_max max ydiff from=60u to=80u
meas tran y_min min ydiff from=60u to=80u
.endc
.end
