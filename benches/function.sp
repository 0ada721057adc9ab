main function: ambient ratio and amplitude ratio
.include estimator.inc

.control
set num_threads=1
foreach level 10u 100u
  alterparam idc = $level
  foreach amplitude 0 0.5
    alterparam vs = $amplitude
    reset
    tran 10n 80u
    let differential = v(outp) - v(outn)
    meas tran out avg differential from=60u to=80u
    echo "point: idc $level vs $amplitude out $&out"
    destroy all
  end
end
alterparam idc = 10u
alterparam vs = 0.25
reset
tran 10n 80u
let differential = v(outp) - v(outn)
meas tran out avg differential from=60u to=80u
echo "point: idc 10u vs 0.25 out $&out"
.endc
.end
