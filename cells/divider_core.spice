* divider core: chopped miller ota with g2 and the divider d in its feedback
.subckt divider_core VDD VSS XP XN LP LN CHOP VCMY IBG IBO Y

* x port modulator
XCHX VDD VSS CHOP XP XN xp xn chopper

* g2, outputs crossed onto the loads so that it subtracts from g1
XG2 VDD VSS xp xn qp VCMY LN LP IBG gilbert

* loads: a pfet source carries 5 uA of the 11 uA from g1 and g2, so the
* resistor can be 50 kOhm for the same 0.3 V drop and the loop gain rises
XMLP LP IBO VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLN LN IBO VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRLP VDD LP VSS sky130_fd_pr__res_high_po w=0.35 l=49
XRLN VDD LN VSS sky130_fd_pr__res_high_po w=0.35 l=49

* divider d = 1/8 in equal units, trimmed flat by a cap across the top leg
XRD1 Y rd1 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD2 rd1 rd2 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD3 rd2 rd3 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD4 rd3 rd4 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD5 rd4 rd5 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD6 rd5 rd6 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD7 rd6 qp VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD8 qp VCMY VSS sky130_fd_pr__res_high_po w=0.35 l=36
XCD Y qp sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5

* error amplifier, LN on the non-inverting input
XOTA VDD VSS LN LP CHOP Y IBO miller_ota
.ends divider_core
