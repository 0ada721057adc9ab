divider small-signal bandwidth, numerator current to y, in each chop phase
.include divider_stimulus.inc
.param numac=0.5

* the g1 stand-in is chopped as g1's x port is; INUM moves half the numerator across
XCHN vdd 0 chop np nn lp ln chopper

Xdut vdd 0 xp xn lp ln chop vcmy ibg ibo y divider_core
Xavg 0 y vcmy avp avn averager
CAP avp 0 1p
CAN avn 0 1p

* wire loads as in the top level
Cwlp lp 0 25f
Cwln ln 0 25f
Cwxp xp 0 30f
Cwxn xn 0 30f
Cwy y 0 30f
Cwcmy vcmy 0 60f

* the ripple loop's pump nodes are held for the small signal, because with CHOP held
* its correction pair closes a local loop around the ota that lowers the reference gain
Cholp xdut.xota.ip 0 1
Choln xdut.xota.in 0 1
Rhold xdut.xota.ip xdut.xota.in 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save y
foreach phase 1 0
  if $phase = 0
    alterparam chopv=0
    reset
    set phase_name = low
  else
    set phase_name = high
  end
  ac dec 40 1k 100meg
  let response = v(y)
  wrdata gain_{$phase_name}.txt real(response) imag(response)
  destroy all
end
.endc
.end
