* divider core: chopped miller ota with g2 and the divider d in its feedback
.subckt divider_core VDD VSS XP XN LP LN CHOP VCMY IBG IBO Y

* x port modulator; internal nets must not reuse the port names in another case
XCHX VDD VSS CHOP XP XN xg2p xg2n chopper

* g2, outputs crossed onto the loads so that it subtracts from g1
XG2 VDD VSS xg2p xg2n qp VCMY LN LP IBG gilbert

* loads: a pfet source mirrored from IBO carries 5 uA of the 11 uA of g1 and
* g2, so the resistor can be 50 kOhm for the same 0.3 V drop and the loop gain
* is 1.6 times that of a plain 30 kOhm load
XMLP LP IBO VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLN LN IBO VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRLP VDD LP VSS sky130_fd_pr__res_high_po w=0.35 l=49
XRLN VDD LN VSS sky130_fd_pr__res_high_po w=0.35 l=49

* divider d = 1/8 from eight equal units, 294 kOhm in all
XRD1 Y rd1 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD2 rd1 rd2 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD3 rd2 rd3 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD4 rd3 rd4 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD5 rd4 rd5 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD6 rd5 rd6 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD7 rd6 qp VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD8 qp VCMY VSS sky130_fd_pr__res_high_po w=0.35 l=36

* about one seventh of the 0.45 pF quad gate load, so that d stays flat
* instead of a 12 MHz pole from 32 kOhm into the quad
XCD Y qp sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6

* error amplifier, LN on the non-inverting input
XOTA VDD VSS LN LP CHOP yo IBO miller_ota

* about 1 kOhm from the ota to its load, where the loop is opened in test;
* it stays under 1% of the load impedance up to 10 MHz
XRY yo Y VSS sky130_fd_pr__res_high_po w=1 l=2
.ends divider_core
