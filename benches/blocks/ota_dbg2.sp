resistor check
VDD vdd 0 1
XR1 vdd a 0 sky130_fd_pr__res_high_po w=0.35 l=10
VA a 0 0
XR2 vdd b 0 sky130_fd_pr__res_high_po w=0.35 l=30
VB b 0 0
XR3 vdd c 0 sky130_fd_pr__res_high_po w=0.35 l=100
VC c 0 0
XC1 vdd d sky130_fd_pr__cap_mim_m3_1 w=10 l=10
VD d 0 0
.control
set num_threads=1
op
print 1/i(va) 1/i(vb) 1/i(vc)
ac lin 1 1e6 1e6
print i(vd)/(2*pi*1e6)
.endc
.end
