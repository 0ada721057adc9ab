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
  destroy all
end
.endc
.end
