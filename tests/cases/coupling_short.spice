* a capacitor line without its value
.subckt core VDD VSS CHOP ch chb ip in
C0 ch ip 0.1f
C1 chb in
.ends core
