* numerator current into lp and out of ln, beside g1's own output
Inum xdut.ln xdut.lp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.y xdut.lp xdut.ln
foreach phase 0 1
  foreach level 0 0.354
    alterparam chop_start = $phase
    alterparam vdiff = $level
    reset
    op
    let lp_drop = v(vdd) - v(xdut.lp)
    let ln_drop = v(vdd) - v(xdut.ln)
    let y_level = v(xdut.y) - v(xdut.vcmy)
    echo "load drop: phase $phase vdiff $level lp $&lp_drop ln $&ln_drop y $&y_level"
    ac dec 40 100 10meg
    let response = v(xdut.y)
    if $phase = 0
      set phase_name = low
    else
      set phase_name = high
    end
    if $level = 0
      set level_name = mv0
    else
      set level_name = mv354
    end
    wrdata gain_{$phase_name}_{$level_name}.txt real(response) imag(response)
    destroy all
  end
end
.endc
.end
