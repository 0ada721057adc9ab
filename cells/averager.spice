* output averager: one res_high_po and MIM low-pass on each output
.subckt averager VSS YP YN OUTP OUTN

* 1 Mohm in four segments, w = 0.35 um at about 930 ohm/um
XRP1 YP rp1 VSS sky130_fd_pr__res_high_po w=0.35 l=229
XRP2 rp1 rp2 VSS sky130_fd_pr__res_high_po w=0.35 l=229
XRP3 rp2 rp3 VSS sky130_fd_pr__res_high_po w=0.35 l=229
XRP4 rp3 OUTP VSS sky130_fd_pr__res_high_po w=0.35 l=229
XRN1 YN rn1 VSS sky130_fd_pr__res_high_po w=0.35 l=229
XRN2 rn1 rn2 VSS sky130_fd_pr__res_high_po w=0.35 l=229
XRN3 rn2 rn3 VSS sky130_fd_pr__res_high_po w=0.35 l=229
XRN4 rn3 OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=229

* 10 pF from four 35 um squares, so tau is near 10 us
XCP1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCP2 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCP3 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCP4 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCN1 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCN2 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCN3 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCN4 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
.ends averager
