converter block for the model: x against the ambient current, its pole and the references
.param idc=10u

VDD vdd 0 {vdd}
VREF vddref 0 {vdd}
IREF vddref iref 10u
Xbias vdd 0 iref ibt ibs ibg ibo vreft vcmy vrefo bias
RBS vdd ibs 200k
RBG vdd ibg 200k
RBO vdd ibo 200k

Iphoto pd 0 dc {idc} ac 1
Cphoto pd 0 20p
Xdut vdd 0 pd vreft ibt xp xn ambient_tia

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vreft_ratio = v(vreft)/v(vdd)
let vcmy_ratio = v(vcmy)/v(vdd)
let iref_v = v(iref)
print vreft_ratio vcmy_ratio iref_v
dc Iphoto 1u 100u 1u
let x = v(xp)-v(xn)
let pd_error = v(pd)-v(vreft)
wrdata tia_dc.txt x pd_error
ac dec 20 100 10meg
let response = v(xp)-v(xn)
wrdata tia_ac.txt real(response) imag(response)
.endc
.end
