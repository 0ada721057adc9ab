* a capacitor value that is no number
.subckt core VDD VSS CHOP ch chb ip in
C0 ch ip 0.1q
C1 chb in 30a
.ends core
