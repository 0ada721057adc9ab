* break across the 1 kOhm resistor between the ota output yo and its load y;
* the source sets y - yo, so the resistor carries none of the measured current
Vinj xdut.y xdut.xdivider.yo dc 0 ac {vac}
Iinj 0 xdut.y dc 0 ac {iac}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach phase 1 0
  if $phase = 1
    set phase_name = high
  else
    set phase_name = low
  end
  alterparam chop_start = $phase
  alterparam vac=1
  alterparam iac=0
  reset
  op
  let yv = v(xdut.y) - v(xdut.vcmy)
  print yv
  ac dec 40 100 1g
  let vx = v(xdut.xdivider.yo)
  let vy = v(xdut.y)
  set voltage_plot = $curplot
  alterparam vac=0
  alterparam iac=1
  reset
  ac dec 40 100 1g
  let ix = i(vinj)
  let vx = {$voltage_plot}.vx
  let vy = {$voltage_plot}.vy
  wrdata dinj_{$phase_name}.txt real(vx) imag(vx) real(vy) imag(vy) real(ix) imag(ix)
  destroy all
end
.endc
.end
