averager block for the model: its series resistance and its pole into the output load
VY yp 0 dc 1 ac 1
VN yn 0 1
Xdut 0 yp yn outp outn averager
Cloadp outp 0 1p
Cloadn outn 0 1p
Iload outp 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Iload 0 1u 1u
let r_avg = (v(outp)[0]-v(outp)[1])/1u
print r_avg
ac dec 20 100 10meg
let response = v(outp)
wrdata averager_ac.txt real(response) imag(response)
.endc
.end
