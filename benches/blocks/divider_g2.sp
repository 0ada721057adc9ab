g2 gain and sign
.param vcmy={0.62*vdd} xd=0.1 qd=0.05
VDD vdd 0 {vdd}
IBG ibg 0 10u
VXP xp 0 {0.15+xd/2}
VXN xn 0 {0.15-xd/2}
VQP qp 0 {vcmy+qd/2}
VQN qn 0 {vcmy-qd/2}
VOP op 0 {vdd-0.3}
VON on 0 {vdd-0.3}
Xg vdd 0 xp xn qp qn op on ibg gilbert
.control
set num_threads=1
op
let idiff = -i(vop)+i(von)
print i(vop) i(von) idiff
let kk = idiff/(0.1*0.05)
print kk
print v(xg.fa) v(xg.fb) v(xg.sa) v(xg.sb) -i(vdd)
.endc
.end
