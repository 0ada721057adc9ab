row-1 law over the ambient current at vs = 500 mV
.include estimator.inc

.control
set num_threads=1
foreach level 2u 5u 14u 37u 100u
  foreach amplitude 0 0.5
    alterparam idc = $level
    alterparam vs = $amplitude
    reset
    tran 10n 80u
    let differential = v(outp) - v(outn)
    meas tran out avg differential from=60u to=80u
    echo "point: idc $level vs $amplitude out $&out"
    destroy all
  end
end
.endc
.end
