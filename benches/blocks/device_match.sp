quad device match
VDD vdd 0 {vdd}
I1 vdd a 2.75u
I2 vdd b 2.75u
XM1 a a 0 0 sky130_fd_pr__nfet_01v8_lvt w=4.2 l=13 ad=1.22 as=1.22 pd=8.98 ps=8.98
XM2 b b 0 0 sky130_fd_pr__nfet_01v8_lvt w=4.2 l=13 ad=1.22 as=1.22 pd=8.98 ps=8.98
I3 vdd c 2.5u
I4 vdd d 2.5u
XM3 c c 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4 d d 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
.control
set num_threads=1
op
let quad_mv = (v(a)-v(b))*1000
let input_mv = (v(c)-v(d))*1000
print quad_mv input_mv
.endc
.end
