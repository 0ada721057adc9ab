divider core loop gain by double injection at the ota output, in each chop phase
.include divider_stimulus.inc
.param vac=0 iac=0

* the g1 stand-in feeds the loads straight; its chopping is the sign of num in each phase
Vstp np lp 0
Vstn nn ln 0

Xdut vdd 0 xp xn lp ln chop vcmy ibg ibo y divider_core

* the averager's input as the core sees it: 1 MOhm into 10 pF, and its wiring
Rav y avp 1meg
Cav avp 0 10p
Cwy y 0 30f
Cwlp lp 0 25f
Cwln ln 0 25f
Cwxp xp 0 30f
Cwxn xn 0 30f
Cwcmy vcmy 0 60f

* the ripple loop's pump nodes are held for the small signal, because with CHOP held
* its correction pair closes a local loop around the ota that lowers the reference gain
Cholp xdut.xota.ip 0 1
Choln xdut.xota.in 0 1
Rhold xdut.xota.ip xdut.xota.in 1meg

* break across the 1 kOhm resistor between the ota output yo and its load y;
* the source sets y - yo, so the resistor carries none of the measured current
Vinj y xdut.yo dc 0 ac {vac}
Iinj 0 y dc 0 ac {iac}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level 1 0
  if $level = 1
    alterparam chopv={vdd}
    alterparam num=15n
    set phase = high
  else
    alterparam chopv=0
    alterparam num=-15n
    set phase = low
  end
  alterparam vac=1
  alterparam iac=0
  reset
  op
  let yv = v(y)-v(vcmy)
  print yv
  ac dec 40 100 1g
  let vx = v(xdut.yo)
  let vy = v(y)
  set voltage_plot = $curplot
  alterparam vac=0
  alterparam iac=1
  reset
  ac dec 40 100 1g
  let ix = i(vinj)
  let vx = {$voltage_plot}.vx
  let vy = {$voltage_plot}.vy
  wrdata dinj_{$phase}.txt real(vx) imag(vx) real(vy) imag(vy) real(ix) imag(ix)
  destroy all
end
.endc
.end
