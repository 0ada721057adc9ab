row-5 output at zero amplitude and Idc = 2 uA, one operating point in each chopper phase
.include estimator.inc
.param vs=0 idc=2u

.control
set num_threads=1
alterparam chop_start = 1
reset
op
let out_high = v(outp) - v(outn)
let y_high = v(xdut.y)
let vcmy_high = v(xdut.vcmy)
print out_high y_high vcmy_high
alterparam chop_start = 0
reset
op
let out_low = v(outp) - v(outn)
let y_low = v(xdut.y)
let vcmy_low = v(xdut.vcmy)
print out_low y_low vcmy_low
.endc
.end
