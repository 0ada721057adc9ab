* whole estimator in its testbench
.include stimulus.inc
.include ../cells/snr_estimator.spice
Xdut vdd 0 pd vsp vsn iref chop outp outn snr_estimator
