rc step that stops at 1 us
V1 in 0 pwl(0 0 1n 1)
R1 in out 1k
C1 out 0 1n
.control
set num_threads=1
tran 0.1u 1u
linearize
let response = v(out)
set wr_singlescale
set wr_vecnames
wrdata out.txt response
.endc
.end
