* two-stage miller ota, folded cascode first stage chopped at its folding nodes
* OUT follows INP - INN with CHOP high and INN - INP with CHOP low
.subckt miller_ota VDD VSS INP INN CHOP OUT IB

* pfet mirror from the bias sink, 4 um fingers of 1.25 uA so that the ratios hold
XMPB IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMPF1 f1 IB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPF2 f2 IB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPS OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPN nb IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPK nk IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail reference and cascode gates
XMNB nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNK nk nk VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNP pk nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP pk pk VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input pair in weak inversion; the 5 uA tail stays above the 4.8 uA fold
* current only at full imbalance, where the starved side cannot flip the sign
XMT tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1 f1 INN tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 f2 INP tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* demodulator at the folding nodes
XCHF VDD VSS CHOP f1 f2 c1 c2 chopper

* folded cascodes, 2.3 uA each
XMC1 o1 pk c1 VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC2 o2 pk c2 VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC3 o1 nk s1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC4 o2 nk s2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load mirror, chopped under its cascodes so that its mismatch moves to CHOP
XCHM VDD VSS CHOP m1 m2 s1 s2 chopper
XM3 m1 o1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 m2 o1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage, 6 uA
XM6 OUT o2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* miller cap and nulling resistor; Cc is small because the feedback factor
* of the divider loop is only about 3e-4 at x = 6 mV
XRZ o2 z VSS sky130_fd_pr__res_high_po w=0.35 l=20
XCC z OUT sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* ripple-reduction loop
* the chopped static offset leaves a 450 kHz triangle on OUT; its slope, sensed
* through XCS1 and demodulated by XCHR, is pumped onto XCI1/XCI2, and the pair
* XMR1/XMR2 returns a correction current to the folding nodes ahead of the
* demodulator, so the offset is nulled where it arises
XCS1 OUT sa sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XCS2 VSS sb sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XCHR VDD VSS CHOP sa sb ip in chopper
XCI1 ip VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCI2 ip VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCI5 ip VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCI3 in VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCI4 in VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCI6 in VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* pseudo-resistors of a few hundred gigaohm hold the pump nodes at nk
XPR1 pr1 ip ip ip sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPR2 pr1 nk nk nk sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPR3 pr2 in in in sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPR4 pr2 nk nk nk sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* correction pair, about 6 uS from 100 kohm of degeneration over a 2.5 uA tail,
* enough to null 2.5 uA of static offset
XMRT rt nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR1 f1 ip r1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2 f2 in r2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRR1 r1 rt VSS sky130_fd_pr__res_high_po w=0.35 l=54
XRR2 r2 rt VSS sky130_fd_pr__res_high_po w=0.35 l=54
.ends miller_ota
