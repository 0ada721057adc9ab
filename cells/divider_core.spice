* divider core: chopped miller ota with g2 and the divider d in its feedback
.subckt divider_core VDD VSS XP XN LP LN CHOP VCMY IBG IBO Y

* x port modulator; internal nets must not reuse the port names in another case
XCHX VDD VSS CHOP XP XN xg2p xg2n chopper

* g2, outputs crossed onto the loads so that it subtracts from g1
XG2 VDD VSS xg2p xg2n qp VCMY LN LP IBG gilbert

* loads: the pfet sources carry 43 uA of the 48 uA that g1 and g2 sink from each load
* at tt, and the resistors the rest; below the quads' least current, so the pfets stay
* saturated at 85 C, and long devices at an overdrive near 0.2 V give the least noise
* and mismatch current per microampere and a small drain
XMLP LP lg VDD VDD sky130_fd_pr__pfet_01v8 w=76 l=2 nf=8 ad=22.04 as=22.04 pd=152.58 ps=152.58
XMLN LN lg VDD VDD sky130_fd_pr__pfet_01v8 w=76 l=2 nf=8 ad=22.04 as=22.04 pd=152.58 ps=152.58

* load bias, 2.5 uA from g2's bias mirror, so the loads track the quad currents;
* a wider diode saturates the loads further but raises the loop gain at ff_cold, where
* g2's x offset at 2 uA then sets off an oscillation at half the CHOP rate
XMLB lg lg VDD VDD sky130_fd_pr__pfet_01v8 w=3.25 l=2 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XPLM nl IBG VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNLD nl nl VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNLS lg nl VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRLP VDD LP VSS sky130_fd_pr__res_high_po w=0.35 l=39
XRLN VDD LN VSS sky130_fd_pr__res_high_po w=0.35 l=39

* divider d = 1/4 from eight equal units, 268 kOhm in all
XRD1 Y rd1 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD2 rd1 rd2 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD3 rd2 rd3 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD4 rd3 rd4 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD5 rd4 rd5 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD6 rd5 qp VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD7 qp rd7 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD8 rd7 VCMY VSS sky130_fd_pr__res_high_po w=0.35 l=36

* a third of the quad gate load, so that d stays flat instead of a pole near
* 2 MHz from 50 kOhm into 1.6 pF of quad gates
XCD Y qp sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* error amplifier, LN on the non-inverting input
XOTA VDD VSS LN LP CHOP yo IBO miller_ota

* about 1 kOhm from the ota to its load, where the loop is opened in test;
* it stays under 1% of the load impedance up to 10 MHz
XRY yo Y VSS sky130_fd_pr__res_high_po w=1 l=2
.ends divider_core
