divider core loop gain by double injection at the ota output in the whole estimator, in each chop phase
.include estimator.inc
.param vs=0 toneac=0 vdiff=0.354 vac=0 iac=0

* the ripple loop's pump nodes are held for the small signal, by their extracted names,
* because with CHOP held its correction pair closes a local loop around the ota
Cholp xdut.xdivider.xota_ip 0 1
Choln xdut.xdivider.xota_in 0 1
Rhold xdut.xdivider.xota_ip xdut.xdivider.xota_in 1meg

.include loop_injection.inc
