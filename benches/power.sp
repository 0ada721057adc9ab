row-6 supply power at Idc = 10 uA and vs = 500 mV, with the current of each block
.include stimulus.inc
.param idc=10u vs=0.5

* the blocks of the top level, each on its own supply branch
Vbias vdd vdd_bias 0
Vtia vdd vdd_tia 0
Vsquarer vdd vdd_squarer 0
Vdivider vdd vdd_divider 0
Xbias vdd_bias 0 iref ibt ibs ibg ibo vreft vcmy vrefo bias
Xtia vdd_tia 0 pd vreft ibt xp xn ambient_tia
Xsquarer vdd_squarer 0 vsp vsn chop vrefo ibs lp ln squarer
Xdivider vdd_divider 0 xp xn lp ln chop vcmy ibg ibo y divider_core
Xaverager 0 y vcmy outp outn averager

.control
set num_threads=1
tran 10n 40u
meas tran supply_amps avg i(vsupply) from=20u to=40u
meas tran bias_amps avg i(vbias) from=20u to=40u
meas tran tia_amps avg i(vtia) from=20u to=40u
meas tran squarer_amps avg i(vsquarer) from=20u to=40u
meas tran divider_amps avg i(vdivider) from=20u to=40u
let supply_amps = -supply_amps
let supply_volts = v(vdd)[0]
let photo_amps = @iphoto[current]
print supply_amps supply_volts photo_amps
.endc
.end
