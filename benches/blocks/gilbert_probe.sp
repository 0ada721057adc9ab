gilbert probe
VDD vdd 0 {vdd}
IB ib 0 10u
VXP xp 0 0.25
VXN xn 0 0.15
VQP qp 0 1.126
VQN qn 0 1.106
Xdut vdd 0 xp xn qp qn outp outn ib gilbert
XRLP vdd loadp 0 sky130_fd_pr__res_high_po w=0.35 l=32
XRLN vdd loadn 0 sky130_fd_pr__res_high_po w=0.35 l=32
VMP loadp outp 0
VMN loadn outn 0
.control
set num_threads=1
op
print @m.xdut.xpxa.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpxb.msky130_fd_pr__pfet_01v8[id] v(xdut.sa) v(xdut.sb) @m.xdut.xpxa.msky130_fd_pr__pfet_01v8[gm]
print @m.xdut.xqa1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xqa2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xqb1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xqb2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xqa1.msky130_fd_pr__nfet_01v8_lvt[gm]
print i(vmp) i(vmn)
.endc
.end
