* folded gilbert multiplier: I(OUTP) - I(OUTN) = +K*(XP-XN)*(QP-QN), currents into the outputs
.subckt gilbert VDD VSS XP XN QP QN OUTP OUTN IB

* bias mirror from IB, 2.5 uA units
* short, wide pfets because their vth is near 1 V and the IB pin must stay above 0.5 V at 1.62 V
XPB IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XPTA sa IB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPTB sb IB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPN nb IB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNB nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* x pair
* each device sits in its own well tied to its source, so the sources stay low enough at 1.62 V
XPXA fa XP sa sa sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPXB fb XN sb sb sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* degeneration, 400 kOhm between the sources
* no dc current flows in it, so it costs no headroom
XRD1 sa rd1 VSS sky130_fd_pr__res_high_po w=0.35 l=107
XRD2 rd1 rd2 VSS sky130_fd_pr__res_high_po w=0.35 l=107
XRD3 rd2 rd3 VSS sky130_fd_pr__res_high_po w=0.35 l=107
XRD4 rd3 sb VSS sky130_fd_pr__res_high_po w=0.35 l=107

* folding sinks, 3 units each
XNFA fa nb VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNFB fb nb VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* quad
* 55 um2 a device for a 3-sigma q offset near 2 mV, v_ov about 0.25 V at 2.75 uA
XQA1 OUTP QP fa VSS sky130_fd_pr__nfet_01v8_lvt w=4.2 l=13 ad=1.22 as=1.22 pd=8.98 ps=8.98
XQA2 OUTN QN fa VSS sky130_fd_pr__nfet_01v8_lvt w=4.2 l=13 ad=1.22 as=1.22 pd=8.98 ps=8.98
XQB1 OUTN QP fb VSS sky130_fd_pr__nfet_01v8_lvt w=4.2 l=13 ad=1.22 as=1.22 pd=8.98 ps=8.98
XQB2 OUTP QN fb VSS sky130_fd_pr__nfet_01v8_lvt w=4.2 l=13 ad=1.22 as=1.22 pd=8.98 ps=8.98
.ends gilbert
