output change for 1 fF from each ripple-demodulator clock phase to each pump node, zero amplitude and Idc = 2 uA
.include ../estimator.inc
.param vs=0 idc=2u
.param c_ch_ip=0 c_ch_in=0 c_chb_ip=0 c_chb_in=0

* the clock phases of the ripple demodulator xchr, named inside the flattened ota
Cchip xdut.xdivider.xota.xchr.ch xdut.xdivider.xota.ip {c_ch_ip}
Cchin xdut.xdivider.xota.xchr.ch xdut.xdivider.xota.in {c_ch_in}
Cchbip xdut.xdivider.xota.xchr.chb xdut.xdivider.xota.ip {c_chb_ip}
Cchbin xdut.xdivider.xota.xchr.chb xdut.xdivider.xota.in {c_chb_in}

* the offset deck's run and window: 50 ns steps, output averaged over 180 to 200 us
* a failed measure keeps the sentinel, and a run that stops short of 200 us voids the window
.control
set num_threads=1
save outp outn
set failed = 0
set worst = 0
set run = 0
foreach pair none ch_ip ch_in chb_ip chb_in
  alterparam c_ch_ip = 0
  alterparam c_ch_in = 0
  alterparam c_chb_ip = 0
  alterparam c_chb_in = 0
  if $run > 0
    alterparam c_{$pair} = 1f
  end
  reset
  tran 50n 200u
  let differential = v(outp) - v(outn)
  let last_time = time[length(time) - 1]
  let out_settled = 1e3
  meas tran out_settled avg differential from=180u to=200u
  if out_settled > 10 or last_time < 199.9u
    echo "error: the run with $pair reached $&last_time s and measured $&out_settled V"
    set failed = 1
  end
  let out_mv = out_settled*1e3
  if $failed = 0
    if $run = 0
      set reference = "$&out_mv"
      echo "out_reference_mv = $reference"
    else
      let shift = out_mv - $reference
      echo "{$pair}_mv_per_ff = $&shift"
      let magnitude = abs(shift)
      if magnitude > $worst
        set worst = "$&magnitude"
      end
    end
  end
  let next = $run + 1
  set run = "$&next"
  destroy all
end
if $failed = 0
  echo "worst_mv_per_ff = $worst"
end
.endc
.end
