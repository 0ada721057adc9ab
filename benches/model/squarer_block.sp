squarer block for the model: its numerator current against a dc input in each chop phase, and its pole
* vload holds the outputs at the divider's load level
.param vdiff=0 vload=1.2 chopv={vdd}

VDD vdd 0 {vdd}
VREF vddref 0 {vdd}
IREF vddref iref 10u
Xbias vdd 0 iref ibt ibs ibg ibo vreft vcmy vrefo bias
RBT vdd ibt 20k
RBG vdd ibg 200k
RBO vdd ibo 200k

VCK ck 0 {chopv}
RCK ck chop 200
Vtonep tonep 0 dc {0.9+vdiff/2} ac 0.5
Vtonen tonen 0 dc {0.9-vdiff/2} ac 0.5 180
Rtonep tonep vsp 1k
Rtonen tonen vsn 1k
VLP lp 0 {vload}
VLN ln 0 {vload}
Xdut vdd 0 vsp vsn chop vrefo ibs lp ln squarer

* the squarer pulls its currents out of the loads; num is lp's less ln's, as the divider block counts
* its stand-in, and common is their sum
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach phase 1 0
  if $phase = 0
    alterparam chopv = 0
  end
  foreach level 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5
    alterparam vdiff = $level
    reset
    op
    let num = i(vln)-i(vlp)
    let common = -i(vlp)-i(vln)
    let vpin = v(vsp)-v(vsn)
    let iin = (i(vtonen)-i(vtonep))/2
    echo "squarer: phase $phase vpin $&vpin num $&num common $&common iin $&iin"
  end
  alterparam vdiff = 0.25
  reset
  ac dec 20 10k 1g
  let response = i(vln)-i(vlp)
  wrdata squarer_ac_{$phase}.txt real(response) imag(response)
end
.endc
.end
