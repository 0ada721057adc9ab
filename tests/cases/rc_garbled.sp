rc step with a garbled resistor line
V1 in 0 pwl(0 0 1n 1)
R1 in out
C1 out 0 1n
.control
set num_threads=1
tran 0.1u 2u
linearize
let response = v(out)
set wr_singlescale
set wr_vecnames
wrdata out.txt response
.endc
.end
