* a schematic, which has devices and no extracted capacitors
.subckt core VDD VSS CHOP ch chb ip in
X0 sa ch ip VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 ip VSS sky130_fd_pr__cap_mim_m3_1 l=21.5 w=21.5
.ends core
