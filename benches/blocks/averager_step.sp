averager step response
VY yp 0 pwl(0 1.0 1u 1.0 1.002u 1.4)
VN yn 0 1.0
Xdut 0 yp yn outp outn averager
Cp outp 0 1p
Cn outn 0 1p
.tran 20n 80u
.meas tran t63 when v(outp)=1.2528 cross=1
.control
set num_threads=1
run
.endc
.end
