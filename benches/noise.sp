output noise at Idc = 10 uA and vs = 100 mV, estimated from .noise with the chopper held in each phase
.include estimator.inc
.param idc=10u vs=0.1 tone=0

* the tone enters the operating point as a dc difference at its rms, vs/sqrt(2), since the
* squarer's output under the tone averages to its output at that level
.param vdiff={tone*vs/sqrt(2)}

* with CHOP held, the ripple loop's correction pair feeds y back onto the loads below about
* 50 kHz, which the running chopper does not do, so its pump nodes are held for the small signal
Cholp xdut.xdivider.xota.ip 0 1
Choln xdut.xdivider.xota.in 0 1
Rhold xdut.xdivider.xota.ip xdut.xdivider.xota.in 1meg

* ngspice refuses .noise under KLU, so the deck asks for Sparse whatever the build's default
.options sparse

* the signal is each held phase's own output, the operating point with the tone less the one
* without it, rather than k vs^2/Idc, so that noise and signal pass the same held circuit

* the band runs from 10 Hz to 10 MHz. The averager's pole near 16 kHz sets its width, and only
* the held phase's flicker noise depends on the lower end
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
  alterparam tone = 0
  reset
  op
  let out_zero = v(outp) - v(outn)
  echo "out_zero_$phase_name = $&out_zero"
  destroy all
  alterparam tone = 1
  reset
  op
  let out_tone = v(outp) - v(outn)
  echo "out_tone_$phase_name = $&out_tone"
  noise v(outp,outn) vtonep dec 20 10 10meg 1
  setplot noise1
  wrdata density_{$phase_name}.txt onoise_spectrum
  setplot noise2
  print all > summary_{$phase_name}.txt
  destroy all
end
.endc
.end
