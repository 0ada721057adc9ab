* two-stage miller ota, folded cascode first stage chopped at its folding nodes
* OUT follows INP - INN with CHOP high and INN - INP with CHOP low
.subckt miller_ota VDD VSS INP INN CHOP OUT IB

* pfet mirror from the constant-gm sink at IB, 4 um fingers of 1.25 uA
* the folding sources are long, because a cascode under them leaves no headroom
* for the folded cascodes at 1.62 V and 0 C
XMPB IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPF1 f1 IB VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=2 nf=9 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPF2 f2 IB VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=2 nf=9 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPS OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=2 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMPN nb IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPK nk IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail reference and cascode gates
XMNB nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNK nk nk VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNP pk nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP pk pk VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input pair in weak inversion, 8.75 uA a side; small, because its gates load
* the divider's load nodes, whose pole sets the margin at the top crossover,
* and its offset is chopped
XMT tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=2 nf=14 ad=8.12 as=8.12 pd=56.58 ps=56.58
XM1 f1 INN tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 f2 INP tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* demodulator at the folding nodes
XCHF VDD VSS CHOP f1 f2 c1 c2 chopper

* folded cascodes, 2.5 uA each; large and long because their mismatch lands after the demodulator
XMC1 o1 pk c1 VDD sky130_fd_pr__pfet_01v8 w=64 l=2 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMC2 o2 pk c2 VDD sky130_fd_pr__pfet_01v8 w=64 l=2 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMC3 o1 nk s1 VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC4 o2 nk s2 VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* load mirror, chopped under its cascodes so that its mismatch moves to CHOP
* long, so that the cascodes' mismatch moves its drains with little current
XCHM VDD VSS CHOP m1 m2 s1 s2 chopper
XM3 m1 o1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 m2 o1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output stage, 15 uA, for a second pole well above the top crossover
XM6 OUT o2 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* miller cap and nulling resistor; Cc sets the crossover at Idc = 2 uA above
* 50 kHz at ss_hot, and the nulling zero leads the load and folding poles
XRZ o2 z VSS sky130_fd_pr__res_high_po w=0.35 l=20
XCC z OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* ripple-reduction loop
* the chopped static error leaves a 450 kHz triangle on OUT; its slope, sensed
* through XCS1 and demodulated by XCHR, is pumped onto XCI1/XCI2, and the pair
* XMR1/XMR2 returns a correction current to the inputs, ahead of the gain of the
* first stage, so the folded branch never carries it
* sense caps well above the wiring on sa and sb, which CHOP swaps between
* the pump nodes as a leak across the integrator
XCS1 OUT sa sky130_fd_pr__cap_mim_m3_1 w=1.6 l=6.4
XCS2 VSS sb sky130_fd_pr__cap_mim_m3_1 w=1.6 l=6.4
XCHR VDD VSS CHOP sa sb ip in chopper
* the pump and filter capacitors stand on nk, so the pump nodes rise with it at
* power-up; on VSS they start at 0 V, the pseudo-resistors take milliseconds to
* lift them, and the correction pair stays off meanwhile
XCI1 ip nk sky130_fd_pr__cap_mim_m3_1 w=43 l=43
XCI2 in nk sky130_fd_pr__cap_mim_m3_1 w=43 l=43

* pseudo-resistors of a few hundred gigaohm hold the pump nodes at nk
XPR1 pr1 ip ip ip sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPR2 pr1 nk nk nk sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPR3 pr2 in in in sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPR4 pr2 nk nk nk sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* low-pass ahead of the correction pair, 0.5 MOhm and 3.7 pF, well below CHOP
* a clock step on a pump capacitor then reaches the pair as a small triangle
* out of step with CHOP instead of a square wave that the demodulator rectifies
XRFP1 ip rfp1 VSS sky130_fd_pr__res_high_po w=0.35 l=57
XRFP2 rfp1 rfp2 VSS sky130_fd_pr__res_high_po w=0.35 l=57
XRFP3 rfp2 rfp3 VSS sky130_fd_pr__res_high_po w=0.35 l=57
XRFP4 rfp3 rfp4 VSS sky130_fd_pr__res_high_po w=0.35 l=57
XRFP5 rfp4 rfp5 VSS sky130_fd_pr__res_high_po w=0.35 l=57
XRFP6 rfp5 rfp6 VSS sky130_fd_pr__res_high_po w=0.35 l=57
XRFP7 rfp6 rfp7 VSS sky130_fd_pr__res_high_po w=0.35 l=57
XRFP8 rfp7 ipf VSS sky130_fd_pr__res_high_po w=0.35 l=57
XRFN1 in rfn1 VSS sky130_fd_pr__res_high_po w=0.35 l=57
XRFN2 rfn1 rfn2 VSS sky130_fd_pr__res_high_po w=0.35 l=57
XRFN3 rfn2 rfn3 VSS sky130_fd_pr__res_high_po w=0.35 l=57
XRFN4 rfn3 rfn4 VSS sky130_fd_pr__res_high_po w=0.35 l=57
XRFN5 rfn4 rfn5 VSS sky130_fd_pr__res_high_po w=0.35 l=57
XRFN6 rfn5 rfn6 VSS sky130_fd_pr__res_high_po w=0.35 l=57
XRFN7 rfn6 rfn7 VSS sky130_fd_pr__res_high_po w=0.35 l=57
XRFN8 rfn7 inf VSS sky130_fd_pr__res_high_po w=0.35 l=57
XCF1 ipf nk sky130_fd_pr__cap_mim_m3_1 w=43 l=43
XCF2 inf nk sky130_fd_pr__cap_mim_m3_1 w=43 l=43

* hold: while y sits outside its range the output stage saturates and o2
* leaves its working level; the pump nodes are then tied to nk, so the
* integrator holds zero instead of winding up on a one-sided triangle
* current comparators on o2; each trips about 0.1 V from its working level
* at every corner, where y has left its range and the output stage saturates
XDH1 dh o2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDH2 dh IB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDL1 dl o2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDL2 dl IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDI1 dhb dh VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDI2 dhb dh VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* nand of dhb and dl; its pull-up is starved to about 30 nA into XCH, so the
* hold asserts only after about 10 us out of range and a clipped triangle
* peak does not trip it, while release is fast
XHN1 hs dhb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHN2 hold dl hs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHS hp IB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHP1 hold dhb hp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHP2 hold dl hp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCH hold VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XHI1 holdb hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHI2 holdb hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHI3 holdd holdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHI4 holdd holdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold switches, small and alike on both pump nodes
XSPN ip holdd nk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSPP ip holdb nk VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSNN in holdd nk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSNP in holdb nk VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* correction pair, undegenerated so that the pump nodes stay close together;
* every CHOP edge swaps the sense caps between them and leaks their difference
XMRT rt nb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMR1 INP ipf rt VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMR2 INN inf rt VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends miller_ota
