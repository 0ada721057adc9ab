* pump pair and two clock phases, with capacitor lines as Magic and signoff write them
.subckt core VDD VSS CHOP ch chb ip in
X0 sa ch ip VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 ip VSS sky130_fd_pr__cap_mim_m3_1 l=21.5 w=21.5
X2 in VSS sky130_fd_pr__cap_mim_m3_1 l=21.5 w=21.5
C0 ch ip 0.1f
C1 in ch 0.25f $ **FLOATING
Cw2 chb ip 1.9e-16
C3 chb in
+ 30a
C4 ip ch 20a
C5 CHOP VSS 4.05931e-15
C6 ip in 11.3f
C7 a_5356_4986# ip 0.13285f
C8 ch fp 40a
C9 fn ch 0.015f
C10 chb fn 70a
.ends core

* the same names in another cell, which must not count
.subckt other ch ip in
C0 ch ip 5f
C1 ch in 7f
.ends other
