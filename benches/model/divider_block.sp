divider block for the model: y against the numerator at six x levels in each chop phase, its range and its crossover
.include ../divider_stimulus.inc
.param num=0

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

* the ripple loop's pump nodes are held for the crossover, as in divider_ac; the dc sweeps
* do not see the capacitors
Cholp xdut.xota.ip 0 1
Choln xdut.xota.in 0 1

* each sweep takes y from about -0.1 to 0.45 V, so INUM scales with x
* INUM, the sweep column, carries half the numerator
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach phase 1 0
  if $phase = 0
    alterparam chopv = 0
  end
  foreach level 2u 5u 10u 14u 37u 100u
    alterparam idc = $level
    reset
    if $level = 2u
      dc INUM -4.2n 18.2n 1.4n
    end
    if $level = 5u
      dc INUM -10.5n 45.5n 3.5n
    end
    if $level = 10u
      dc INUM -21n 91n 7n
    end
    if $level = 14u
      dc INUM -29.4n 127.4n 9.8n
    end
    if $level = 37u
      dc INUM -77.7n 336.7n 25.9n
    end
    if $level = 100u
      dc INUM -210n 910n 70n
    end
    let yd = v(y)-v(vcmy)
    let x = v(xp)-v(xn)
    let load = (v(lp)+v(ln))/2
    wrdata divider_{$phase}_{$level}.txt yd x load
  end
end

* range, with the numerator well past full scale either way at x(2 uA)
alterparam chopv = {vdd}
alterparam idc = 2u
reset
dc INUM -40n 100n 5n
let yd = v(y)-v(vcmy)
wrdata divider_range.txt yd

* crossover from the numerator to y at x(2 uA)
alterparam numac = 0.5
reset
ac dec 40 1k 100meg
let response = v(y)
wrdata divider_ac.txt real(response) imag(response)
.endc
.end
