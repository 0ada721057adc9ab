row-1 law over the tone amplitude at Idc = 10 uA
.include estimator.inc

.control
set num_threads=1
alterparam idc = 10u
foreach amplitude 0 0.1 0.15 0.22 0.33 0.5
  alterparam vs = $amplitude
  reset
  tran 10n 80u
  let differential = v(outp) - v(outn)
  meas tran out avg differential from=60u to=80u
  echo "point: idc 10u vs $amplitude out $&out"
  let xdiff = v(xdut.xp) - v(xdut.xn)
  let ydiff = v(xdut.y) - v(xdut.vcmy)
  meas tran x_avg avg xdiff from=60u to=80u
  meas tran y_avg avg ydiff from=60u to=80u
  destroy all
end
.endc
.end
