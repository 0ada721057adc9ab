row-4 squarer bandwidth at a dc input, the divider balanced at Idc = 10 uA and then held
.include estimator.inc
.param idc=10u vs=0

* a 1 F capacitor holds G2's quad input at its balanced value for the ac run,
* because the closed divider loop would hold the squarer output node down below
* crossover; the loop stays closed at dc, so the operating point is the balanced one
Chold xdut.xdivider.qp 0 1

* the ripple loop's pump nodes are held the same way, because with CHOP held its
* correction pair feeds y back onto the loads and takes the gain down below 50 kHz
Cholp xdut.xdivider.xota.ip 0 1
Choln xdut.xdivider.xota.in 0 1
Rhold xdut.xdivider.xota.ip xdut.xdivider.xota.in 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach phase 0 1
  foreach level 0.25 0.5
    alterparam chop_start = $phase
    alterparam vdiff = $level
    reset
    ac dec 20 10k 1g
    let response = v(xdut.lp) - v(xdut.ln)
    if $phase = 0
      set phase_name = low
    else
      set phase_name = high
    end
    if $level = 0.25
      set level_name = mv250
    else
      set level_name = mv500
    end
    wrdata squarer_{$phase_name}_{$level_name}.txt real(response) imag(response)
    destroy all
  end
end
.endc
.end
