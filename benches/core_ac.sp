row 3 in the whole estimator on the drawn core, numerator current at the loads to y at Idc = 2 uA
.include estimator.inc
.param idc=2u vs=0 toneac=0

* the ripple loop's pump nodes are held for the small signal, by their extracted names
Cholp xdut.xdivider.xota_ip 0 1
Choln xdut.xdivider.xota_in 0 1
Rhold xdut.xdivider.xota_ip xdut.xdivider.xota_in 1meg

.include row3_ac.inc
