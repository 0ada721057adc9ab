chopper switching at 450 kHz
VDD vdd 0 {vdd}
VCK ck 0 pulse(0 {vdd} 0 2n 2n 1.109u 2.222u)
RCK ck chop 200
VA ap 0 1.2
VB an 0 0.3
Xdut vdd 0 chop ap an bp bn chopper
RLP bp 0 1meg
RLN bn 0 1meg
.tran 2n 10u
.meas tran vbp_high avg v(bp) from=0.5u to=1u
.meas tran vbp_low avg v(bp) from=1.7u to=2.1u
.control
set num_threads=1
run
.endc
.end
