* ambient-current converter with its denominator low-pass
.subckt ambient_tia VDD VSS PD VREFT IB XP XN

* bias mirror, 2 uA a unit
* short pfets because sky130 pfet threshold rises with length, which keeps IB above
* 0.5 V at 1.62 V
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMT1 s1 IB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT2 s2 IB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT3 ncas IB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRC ncas nb VSS sky130_fd_pr__res_high_po w=0.35 l=99.39
XMNB nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD pdio pdio VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRP pdio pcas VSS sky130_fd_pr__res_high_po w=0.35 l=149.56
XMNP pcas nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the gate net is kept apart from PD by a short resistor, so the loop bench can put its
* injection source across it
XRIN PD sense VSS sky130_fd_pr__res_high_po w=1 l=1.91

* degenerated pfet pair, gm near 3 uS, so a 5 pF Cc puts the loop crossing near 150 kHz
XM1 f1 sense s1 s1 sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 f2 VREFT s2 s2 sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRD s1 s2 VSS sky130_fd_pr__res_high_po w=0.35 l=300.10

* folding sinks and cascodes
XMN1 f1 nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 f2 nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC1 o1 ncas f1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 o2 ncas f2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascoded load mirror
XML1 p1 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XML2 p2 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLC1 o1 pcas p1 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLC2 o2 pcas p2 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output stage
* sized to source 110 uA with under 0.1 V across it at ss_hot and 1.62 V
XMO vtia o2 VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XMS vtia nb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRZ o2 cz VSS sky130_fd_pr__res_high_po w=0.35 l=9.07
XCC cz vtia sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* feedback, 12.0 kOhm together with the 684 kOhm low-pass divider
XRF vtia PD VSS sky130_fd_pr__res_high_po w=1 l=36.38
XCF vtia PD sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* low-pass, b = 1/4 from four equal units, 128 kOhm at each output
XR1A vtia r1a VSS sky130_fd_pr__res_high_po w=0.35 l=170.64
XR1B r1a r1b VSS sky130_fd_pr__res_high_po w=0.35 l=170.64
XR1C r1b XP VSS sky130_fd_pr__res_high_po w=0.35 l=170.64
XR2 XP PD VSS sky130_fd_pr__res_high_po w=0.35 l=170.64
XR3 PD XN VSS sky130_fd_pr__res_high_po w=0.35 l=127.69

* 30 pF across the outputs and 2 pF to ground on each, pole near 20 kHz
XCD1 XP XN sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCD2 XP XN sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCD3 XP XN sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCD4 XP XN sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCD5 XP XN sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCD6 XP XN sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCSP XP VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCSN XN VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
.ends ambient_tia
